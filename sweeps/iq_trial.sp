iq_trial bench
* ----------------------------------------------------------------------------
* iq_trial.sp  phase widths and handover levels at LO 2.9 GHz
* ----------------------------------------------------------------------------

.param a_rf=14.142m f_rf=3.0g a_rf2=0 f_rf2=3.02g a_lo=0.4472 f_lo=2.9g
.param ramp=0 t_ramp=100n
.include ../benches/fixture_iq.spice

.save v(xdut.g0) v(xdut.g90) v(xdut.g180) v(xdut.g270) v(xdut.vglo)
.save v(xdut.xcore.sp) v(xdut.xcore.sn) v(xdut.xip) v(xdut.xin) v(xdut.xqp) v(xdut.xqn)
.save v(xdut.qip) v(xdut.qin) v(xdut.qqp) v(xdut.qqn) v(ifip) v(ifin) v(ifqp) v(ifqn)

.control
set wr_singlescale
set wr_vecnames
tran 1p 60n 0 2p
wrdata iq_trial.data v(xdut.g0) v(xdut.g90) v(xdut.g180) v(xdut.g270) v(xdut.vglo) v(xdut.xcore.sp) v(xdut.xcore.sn) v(xdut.xip) v(xdut.xin) v(xdut.xqp) v(xdut.xqn) v(xdut.qip) v(xdut.qin) v(xdut.qqp) v(xdut.qqn) v(ifip) v(ifin) v(ifqp) v(ifqn)
meas tran sp_min min v(xdut.xcore.sp) from=50n to=60n
meas tran sn_min min v(xdut.xcore.sn) from=50n to=60n
meas tran g0_max max v(xdut.g0) from=50n to=60n
meas tran g0_min min v(xdut.g0) from=50n to=60n
meas tran vglo_v avg v(xdut.vglo) from=50n to=60n
.endc

.end
