cg_power sweep
* ----------------------------------------------------------------------------
* cg_power.sp  gain, power and stack voltages at 2.4 GHz
* ----------------------------------------------------------------------------
* The sources and window of benches/cg.sp and benches/power.sp in one
* transient, for sweeps of a_lo and iref_dc.

.param a_rf=14.142m f_rf=2.4g a_rf2=0 f_rf2=2.42g a_lo=0.4472 f_lo=2.3g
.param ramp=0 t_ramp=100n
.include ../benches/fixture.spice

* Probes
* Nets named in CORE of benches/cg_post.py
.save i(vdd) i(vref) v(rfp) v(rfn) v(ifp) v(ifn)
.save v(xdut.gp) v(xdut.gn) v(xdut.vtail) v(xdut.lbp) v(xdut.lbn)
.save v(xdut.qp) v(xdut.qn) v(xdut.igp) v(xdut.ign) v(xdut.isp) v(xdut.isn)
.save v(xdut.xcore.tail) v(xdut.xcore.sp) v(xdut.xcore.sn)

.control
set wr_singlescale
set wr_vecnames
tran 1p 60n 0 2p
wrdata cg_power.data i(vdd) i(vref) v(rfp) v(rfn) v(ifp) v(ifn)
+ v(xdut.gp) v(xdut.gn) v(xdut.vtail) v(xdut.lbp) v(xdut.lbn)
+ v(xdut.qp) v(xdut.qn) v(xdut.igp) v(xdut.ign) v(xdut.isp) v(xdut.isn)
+ v(xdut.xcore.tail) v(xdut.xcore.sp) v(xdut.xcore.sn)
.endc

.end
