bias_startup bench
* ----------------------------------------------------------------------------
* bias_startup.sp  bias generator start-up after a 100 ns supply ramp
* ----------------------------------------------------------------------------
* RF and LO are off. Only dl_bias comes from its layout, so the other leaf
* cells are included here.

.param a_rf=0 f_rf=2.4g a_rf2=0 f_rf2=2.42g a_lo=0 f_lo=2.3g ramp=1 t_ramp=100n
.include fixture.spice
.include ../cells/dl_rf_input.spice
.include ../cells/dl_lo_buffer.spice
.include ../cells/dl_core.spice
.include ../cells/dl_loads.spice

.control
set wr_singlescale
set wr_vecnames

* Bias outputs and the iref pin
* bias_startup_post.py holds the same list, so edit both together.
set nodes = ( v(xdut.vtail) v(xdut.vgrf) v(xdut.vglo) v(xdut.vgif) v(iref)
+ v(xdut.xbias.pgate) v(xdut.xbias.nx) )
save $nodes

* Operating point with the supply up
alterparam ramp = 0
reset
op
wrdata startup_op.data $nodes

* Ramp from zero
alterparam ramp = 1
reset
tran 1n 1500n 0 1n
wrdata startup.data $nodes
.endc

.end
