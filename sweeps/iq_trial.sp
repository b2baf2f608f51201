iq_trial bench
* ----------------------------------------------------------------------------
* iq_trial.sp  phase widths and handover levels at LO 2.9 GHz
* ----------------------------------------------------------------------------

.param a_rf=14.142m f_rf=3.0g a_rf2=0 f_rf2=3.02g a_lo=0.4472 f_lo=2.9g
.param ramp=0 t_ramp=100n
.include ../benches/fixture_iq.spice

* Phases, stack and IF
.save v(vdd) v(xdut.vglo) v(xdut.g0) v(xdut.g90) v(xdut.g180) v(xdut.g270)
.save v(xdut.xcore.sp) v(xdut.xcore.sn)
.save v(xdut.qip) v(xdut.qin) v(xdut.qqp) v(xdut.qqn) v(ifip) v(ifin) v(ifqp) v(ifqn)

* LO chain nodes for the terminal voltages
.save v(xdut.xip) v(xdut.xin) v(xdut.xqp) v(xdut.xqn)
.save v(xdut.xlo.inip) v(xdut.xlo.inin) v(xdut.xlo.inqp) v(xdut.xlo.inqn)
.save v(xdut.xph.o0) v(xdut.xph.o90) v(xdut.xph.o180) v(xdut.xph.o270)
.save v(xdut.xph.p0) v(xdut.xph.p90) v(xdut.xph.p180) v(xdut.xph.p270)

.control
set wr_singlescale
set wr_vecnames
tran 1p 60n 0 2p
wrdata iq_trial.data v(vdd) v(xdut.vglo) v(xdut.g0) v(xdut.g90) v(xdut.g180) v(xdut.g270)
+ v(xdut.xcore.sp) v(xdut.xcore.sn) v(xdut.qip) v(xdut.qin) v(xdut.qqp) v(xdut.qqn)
+ v(ifip) v(ifin) v(ifqp) v(ifqn) v(xdut.xip) v(xdut.xin) v(xdut.xqp) v(xdut.xqn)
+ v(xdut.xlo.inip) v(xdut.xlo.inin) v(xdut.xlo.inqp) v(xdut.xlo.inqn)
+ v(xdut.xph.o0) v(xdut.xph.o90) v(xdut.xph.o180) v(xdut.xph.o270)
+ v(xdut.xph.p0) v(xdut.xph.p90) v(xdut.xph.p180) v(xdut.xph.p270)
.endc

.end
