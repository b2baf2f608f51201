lo_ft bench
* ----------------------------------------------------------------------------
* lo_ft.sp  LO feedthrough to the IF output under mismatch
* ----------------------------------------------------------------------------
* LO at 0 dBm and 0.9 GHz, where the IF stage passes f_LO most, RF source
* present and silent. The pair's offset is what leaks, so each run is one
* mismatch sample.

.param a_rf=0 f_rf=1.0g a_rf2=0 f_rf2=1.02g a_lo=0.4472 f_lo=0.9g
.param ramp=0 t_ramp=100n
.include fixture.spice

.save v(ifp) v(ifn) v(xdut.qp) v(xdut.qn)

.control
set wr_singlescale
set wr_vecnames
tran 1p 60n 0 2p
wrdata lo_ft.data v(ifp) v(ifn) v(xdut.qp) v(xdut.qn)
.endc

.end
