iq_lo_ft bench
* ----------------------------------------------------------------------------
* iq_lo_ft.sp  LO feedthrough to the I and Q outputs under mismatch
* ----------------------------------------------------------------------------
* LO at 0 dBm and 0.9 GHz, where the IF stage passes f_LO most, RF source
* present and silent. Offsets in the pair and the switches are what leak,
* so each run is one mismatch sample.

.param a_rf=0 f_rf=1.0g a_rf2=0 f_rf2=1.02g a_lo=0.4472 f_lo=0.9g
.param ramp=0 t_ramp=100n
.include fixture_iq.spice

.save v(ifip) v(ifin) v(ifqp) v(ifqn)
.save v(xdut.qip) v(xdut.qin) v(xdut.qqp) v(xdut.qqn)

.control
set wr_singlescale
set wr_vecnames
tran 1p 60n 0 2p
wrdata iq_lo_ft.data v(ifip) v(ifin) v(ifqp) v(ifqn) v(xdut.qip) v(xdut.qin) v(xdut.qqp) v(xdut.qqn)
.endc

.end
