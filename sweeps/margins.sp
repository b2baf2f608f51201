margins sweep
* ----------------------------------------------------------------------------
* margins.sp  stack voltages with each core device's Vdsat
* ----------------------------------------------------------------------------
* The cg bench with the Vdsat of every core device added. Device probes need
* the schematic, so this runs with --schematic, and an extracted run of the
* cg bench at the same corner is held against its Vdsat.

.param a_rf=14.142m f_rf=2.4g a_rf2=0 f_rf2=2.42g a_lo=0.4472 f_lo=2.3g
.param ramp=0 t_ramp=100n
.include ../benches/fixture.spice

* Probes
.save v(vdd) v(rfp) v(rfn) v(ifp) v(ifn)
.save v(xdut.gp) v(xdut.gn) v(xdut.vtail) v(xdut.lbp) v(xdut.lbn)
.save v(xdut.qp) v(xdut.qn) v(xdut.igp) v(xdut.ign) v(xdut.isp) v(xdut.isn)
.save v(xdut.xcore.tail) v(xdut.xcore.sp) v(xdut.xcore.sn)
.save v(xdut.xop) v(xdut.xon) v(xdut.xlo.inp) v(xdut.xlo.inn)
.save @m.xdut.xcore.xmt.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xcore.xm3.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xm4.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xcore.xm5.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xm6.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xcore.xm7.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xm8.msky130_fd_pr__nfet_01v8[vdsat]

.control
set probes = ( v(vdd) v(rfp) v(rfn) v(ifp) v(ifn)
+ v(xdut.gp) v(xdut.gn) v(xdut.vtail) v(xdut.lbp) v(xdut.lbn)
+ v(xdut.qp) v(xdut.qn) v(xdut.igp) v(xdut.ign) v(xdut.isp) v(xdut.isn)
+ v(xdut.xcore.tail) v(xdut.xcore.sp) v(xdut.xcore.sn)
+ v(xdut.xop) v(xdut.xon) v(xdut.xlo.inp) v(xdut.xlo.inn)
+ @m.xdut.xcore.xmt.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xm3.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xm4.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xm5.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xm6.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xm7.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xm8.msky130_fd_pr__nfet_01v8[vdsat] )
.endc

.include ../benches/cg_bands.spice

.end
