lo_leak sweep
* ----------------------------------------------------------------------------
* lo_leak.sp  LO leakage back to the RF port
* ----------------------------------------------------------------------------
* LO at 0 dBm and 2.3 GHz, RF sources present and silent. The post script
* reads the RF pins over 50 to 60 ns.

.param a_rf=0 f_rf=2.4g a_rf2=0 f_rf2=2.42g a_lo=0.4472 f_lo=2.3g
.param ramp=0 t_ramp=100n
.include ../benches/fixture.spice

.save v(rfp) v(rfn)

.control
set wr_singlescale
set wr_vecnames
tran 1p 60n 0 2p
wrdata lo_leak.data v(rfp) v(rfn)
.endc

.end
