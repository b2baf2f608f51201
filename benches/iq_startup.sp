iq_startup bench
* ----------------------------------------------------------------------------
* iq_startup.sp  quadrature mixer self-biased nodes after a supply ramp
* ----------------------------------------------------------------------------

.param a_rf=0 f_rf=2.4g a_rf2=0 f_rf2=2.42g a_lo=0 f_lo=2.3g ramp=1 t_ramp=100n
.include fixture_iq.spice

.control
set wr_singlescale
set wr_vecnames

* Self-biased nodes
* iq_startup_post.py holds the same list, so edit both together. The inverter
* outputs stand for their inputs, which the feedback resistors hold at the
* same DC level.
set nodes = ( v(xdut.vtail) v(xdut.vgrf) v(xdut.vglo) v(xdut.vgif) v(iref)
+ v(xdut.xcore.tail) v(xdut.xcore.sp) v(xdut.xcore.sn) v(xdut.gp) v(xdut.gn)
+ v(xdut.xip) v(xdut.xin) v(xdut.xqp) v(xdut.xqn)
+ v(xdut.g0) v(xdut.g90) v(xdut.g180) v(xdut.g270)
+ v(xdut.qip) v(xdut.qin) v(xdut.qqp) v(xdut.qqn)
+ v(xdut.igip) v(xdut.igin) v(xdut.igqp) v(xdut.igqn)
+ v(xdut.isip) v(xdut.isin) v(xdut.isqp) v(xdut.isqn)
+ v(ifip) v(ifin) v(ifqp) v(ifqn) )
save $nodes

* Operating point with the supply up
* The post script compares the end of the ramp run with it, so that a latched
* state shows, and reads the switch gates and stack sources from it.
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
