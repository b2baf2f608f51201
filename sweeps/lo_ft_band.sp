lo_ft band sweep
* ----------------------------------------------------------------------------
* lo_ft_band.sp  LO feedthrough at 0.9, 2.3 and 2.9 GHz
* ----------------------------------------------------------------------------

.param a_rf=0 f_rf=1.0g a_rf2=0 f_rf2=1.02g a_lo=0.4472 f_lo=0.9g
.param ramp=0 t_ramp=100n
.include ../benches/fixture.spice

.save v(ifp) v(ifn) v(xdut.qp) v(xdut.qn)

.control
set wr_singlescale
set wr_vecnames

* 0.9 GHz
tran 1p 60n 0 2p
wrdata lo_0g9.data v(ifp) v(ifn) v(xdut.qp) v(xdut.qn)

* 2.3 GHz
alterparam f_lo=2.3g
reset
tran 1p 60n 0 2p
wrdata lo_2g3.data v(ifp) v(ifn) v(xdut.qp) v(xdut.qn)

* 2.9 GHz
alterparam f_lo=2.9g
reset
tran 1p 60n 0 2p
wrdata lo_2g9.data v(ifp) v(ifn) v(xdut.qp) v(xdut.qn)
.endc

.end
