wake_up bench
* ----------------------------------------------------------------------------
* wake_up.sp  bias lines and IF tone after en rises
* ----------------------------------------------------------------------------

.param a_rf=0 f_rf=1.0g a_rf2=0 f_rf2=1.02g a_lo=0 f_lo=0.9g
.param ramp=0 t_ramp=1n
.include fixture.spice
.param en_from=0 en_to=1 t_en=10n

.control
set wr_singlescale
set wr_vecnames

* Bias lines
* wake_up_post.py holds the same list, so edit both together.
set nodes = ( v(xdut.vtail) v(xdut.vgrf) v(xdut.vglo) v(xdut.vgif) )
save v(en) v(ifp) v(ifn) $nodes

* Operating point with en high
alterparam en_from = 1
reset
op
wrdata wake_up_op.data $nodes

* en rising, LO and RF stopped
alterparam en_from = 0
reset
tran 1n 1500n 0 1n
wrdata wake_up_bias.data v(en) $nodes

* en rising, LO at 0 dBm, RF at -30 dBm
* A 50 ps step limit keeps 22 points in each LO period, and the step control
* adds more at the edges. Limits of 10 and 25 ps gave the same figures at
* ss_cold on the extracted cells, at up to four times the run time.
alterparam a_lo = 0.4472
alterparam a_rf = 14.142m
reset
tran 5p 400n 0 50p
wrdata wake_up_tone.data v(en) v(ifp) v(ifn)
.endc

.end
