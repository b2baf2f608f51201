iq_irr bench
* ----------------------------------------------------------------------------
* iq_irr.sp  image rejection of the I and Q outputs
* ----------------------------------------------------------------------------
* Each run is one mismatch sample.

.param a_rf=14.142m f_rf=3.0g a_rf2=0 f_rf2=3.02g a_lo=0.4472 f_lo=2.9g
.param ramp=0 t_ramp=100n
.include fixture_iq.spice

.save v(ifip) v(ifin) v(ifqp) v(ifqn)

.control
set wr_singlescale
set wr_vecnames
tran 1p 60n 0 2p
wrdata iq_irr.data v(ifip) v(ifin) v(ifqp) v(ifqn)
.endc

.end
