iip3 bench
* ----------------------------------------------------------------------------
* iip3.sp  two-tone IIP3 at 2.40 and 2.42 GHz
* ----------------------------------------------------------------------------
* Two tones of -20 dBm available each, LO at 0 dBm and 2.30 GHz.
* The post script reads the IF output and the quad drains over 50 to
* 100 ns, which holds whole periods of every tone and product.

.param a_rf=44.721m f_rf=2.40g a_rf2=44.721m f_rf2=2.42g a_lo=0.4472 f_lo=2.3g
.param ramp=0 t_ramp=100n
.include fixture.spice

.save v(ifp) v(ifn) v(xdut.qp) v(xdut.qn)

.control
set wr_singlescale
set wr_vecnames
tran 1p 100n 0 2p
wrdata iip3.data v(ifp) v(ifn) v(xdut.qp) v(xdut.qn)
.endc

.end
