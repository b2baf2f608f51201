iq_iip3 bench
* ----------------------------------------------------------------------------
* iq_iip3.sp  two-tone IIP3 of the I and Q paths
* ----------------------------------------------------------------------------
* Two tones of -20 dBm available each at 2.40 and 2.42 GHz, LO at 0 dBm and
* 2.30 GHz. The post script reads 50 to 100 ns, which holds whole periods
* of every tone and product.

.param a_rf=44.721m f_rf=2.40g a_rf2=44.721m f_rf2=2.42g a_lo=0.4472 f_lo=2.3g
.param ramp=0 t_ramp=100n
.include fixture_iq.spice

.save v(ifip) v(ifin) v(ifqp) v(ifqn)
.save v(xdut.qip) v(xdut.qin) v(xdut.qqp) v(xdut.qqn)

.control
set wr_singlescale
set wr_vecnames
tran 1p 100n 0 2p
wrdata iq_iip3.data v(ifip) v(ifin) v(ifqp) v(ifqn) v(xdut.qip) v(xdut.qin) v(xdut.qqp) v(xdut.qqn)
.endc

.end
