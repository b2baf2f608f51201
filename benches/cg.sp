cg bench
* ----------------------------------------------------------------------------
* cg.sp  conversion gain at 1.0, 2.4 and 3.0 GHz
* ----------------------------------------------------------------------------
* RF at -30 dBm available, LO at 0 dBm and 100 MHz below the RF.
* The post script reads the IF over 50 to 60 ns, and the terminal voltages
* of the core and the LO buffer there. Only nets are probed, because the
* core's devices are renumbered once it is extracted.

.param a_rf=14.142m f_rf=2.4g a_rf2=0 f_rf2=2.42g a_lo=0.4472 f_lo=2.3g
.param ramp=0 t_ramp=100n
.include fixture.spice

* Probes
* cg_post.py names the same nets, so edit both together.
.save v(vdd) v(rfp) v(rfn) v(ifp) v(ifn)
.save v(xdut.gp) v(xdut.gn) v(xdut.vtail) v(xdut.lbp) v(xdut.lbn)
.save v(xdut.qp) v(xdut.qn) v(xdut.igp) v(xdut.ign) v(xdut.isp) v(xdut.isn)
.save v(xdut.xcore.tail) v(xdut.xcore.sp) v(xdut.xcore.sn)
.save v(xdut.xop) v(xdut.xon) v(xdut.xlo.inp) v(xdut.xlo.inn)

.control
set probes = ( v(vdd) v(rfp) v(rfn) v(ifp) v(ifn)
+ v(xdut.gp) v(xdut.gn) v(xdut.vtail) v(xdut.lbp) v(xdut.lbn)
+ v(xdut.qp) v(xdut.qn) v(xdut.igp) v(xdut.ign) v(xdut.isp) v(xdut.isn)
+ v(xdut.xcore.tail) v(xdut.xcore.sp) v(xdut.xcore.sn)
+ v(xdut.xop) v(xdut.xon) v(xdut.xlo.inp) v(xdut.xlo.inn) )
.endc

.include cg_bands.spice

.end
