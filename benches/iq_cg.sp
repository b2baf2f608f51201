iq_cg bench
* ----------------------------------------------------------------------------
* iq_cg.sp  I and Q conversion gain at 1.0, 2.4 and 3.0 GHz
* ----------------------------------------------------------------------------
* Only nets are probed, because the core will be extracted and its devices
* renumbered.

.param a_rf=14.142m f_rf=2.4g a_rf2=0 f_rf2=2.42g a_lo=0.4472 f_lo=2.3g
.param ramp=0 t_ramp=100n
.include fixture_iq.spice

* Probes
* iq_cg_post.py names the same nets, so edit both together.
.save v(vdd) v(rfp) v(rfn) v(ifip) v(ifin) v(ifqp) v(ifqn)
.save v(xdut.gp) v(xdut.gn) v(xdut.vtail)
.save v(xdut.g0) v(xdut.g90) v(xdut.g180) v(xdut.g270)
.save v(xdut.qip) v(xdut.qin) v(xdut.qqp) v(xdut.qqn)
.save v(xdut.igip) v(xdut.igin) v(xdut.igqp) v(xdut.igqn)
.save v(xdut.isip) v(xdut.isin) v(xdut.isqp) v(xdut.isqn)
.save v(xdut.xcore.tail) v(xdut.xcore.sp) v(xdut.xcore.sn)

.control
set probes = ( v(vdd) v(rfp) v(rfn) v(ifip) v(ifin) v(ifqp) v(ifqn)
+ v(xdut.gp) v(xdut.gn) v(xdut.vtail)
+ v(xdut.g0) v(xdut.g90) v(xdut.g180) v(xdut.g270)
+ v(xdut.qip) v(xdut.qin) v(xdut.qqp) v(xdut.qqn)
+ v(xdut.igip) v(xdut.igin) v(xdut.igqp) v(xdut.igqn)
+ v(xdut.isip) v(xdut.isin) v(xdut.isqp) v(xdut.isqn)
+ v(xdut.xcore.tail) v(xdut.xcore.sp) v(xdut.xcore.sn) )
.endc

.include cg_bands.spice

.end
