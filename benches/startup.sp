startup bench
* ----------------------------------------------------------------------------
* startup.sp  self-biased nodes after a 100 ns supply ramp
* ----------------------------------------------------------------------------

.param a_rf=0 f_rf=2.4g a_rf2=0 f_rf2=2.42g a_lo=0 f_lo=2.3g ramp=1 t_ramp=100n
.include fixture.spice

.control
set wr_singlescale
set wr_vecnames

* Self-biased nodes
* startup_post.py holds the same list, so edit both together.
set nodes = ( v(xdut.vtail) v(xdut.vgrf) v(xdut.vglo) v(xdut.vgif) v(iref)
+ v(xdut.xbias.pgate) v(xdut.xbias.nx) v(xdut.xcore.tail)
+ v(xdut.xcore.sp) v(xdut.xcore.sn) v(xdut.qp) v(xdut.qn) v(ifp) v(ifn)
+ v(xdut.xlo.inp) v(xdut.xlo.inn) v(xdut.xop) v(xdut.xon)
+ v(xdut.lbp) v(xdut.lbn) v(xdut.gp) v(xdut.gn) v(xdut.igp) v(xdut.ign) )
save $nodes

* Operating point with the supply up
* The post script compares the end of the ramp run with it, so that a latched state shows.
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
