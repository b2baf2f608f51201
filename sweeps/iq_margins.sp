iq_margins sweep
* ----------------------------------------------------------------------------
* iq_margins.sp  stack voltages with each core device's Vdsat
* ----------------------------------------------------------------------------
* The iq_cg bench with the Vdsat of every core device, the IF pair's
* threshold and the channel currents at sp and sn added. Device probes need the schematic, so this
* runs with --schematic.

.param a_rf=14.142m f_rf=2.4g a_rf2=0 f_rf2=2.42g a_lo=0.4472 f_lo=2.3g
.param ramp=0 t_ramp=100n
.include ../benches/fixture_iq.spice

* Net probes
.save v(vdd) v(rfp) v(rfn) v(ifip) v(ifin) v(ifqp) v(ifqn)
.save v(xdut.gp) v(xdut.gn) v(xdut.vtail)
.save v(xdut.g0) v(xdut.g90) v(xdut.g180) v(xdut.g270)
.save v(xdut.qip) v(xdut.qin) v(xdut.qqp) v(xdut.qqn)
.save v(xdut.igip) v(xdut.igin) v(xdut.igqp) v(xdut.igqn)
.save v(xdut.isip) v(xdut.isin) v(xdut.isqp) v(xdut.isqn)
.save v(xdut.xcore.tail) v(xdut.xcore.sp) v(xdut.xcore.sn)

* Device probes
.save @m.xdut.xcore.xmt.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[vdsat]  @m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xcore.xsp0.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xsp1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xcore.xsp2.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xsp3.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xcore.xsn0.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xsn1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xcore.xsn2.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xsn3.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xcore.xmip.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xmin.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xcore.xmqp.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xmqn.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xcore.xmip.msky130_fd_pr__nfet_01v8[vth]   @m.xdut.xcore.xmin.msky130_fd_pr__nfet_01v8[vth]
.save @m.xdut.xcore.xmqp.msky130_fd_pr__nfet_01v8[vth]   @m.xdut.xcore.xmqn.msky130_fd_pr__nfet_01v8[vth]
.save @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[id]     @m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xcore.xsp0.msky130_fd_pr__nfet_01v8[id]    @m.xdut.xcore.xsp1.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xcore.xsp2.msky130_fd_pr__nfet_01v8[id]    @m.xdut.xcore.xsp3.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xcore.xsn0.msky130_fd_pr__nfet_01v8[id]    @m.xdut.xcore.xsn1.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xcore.xsn2.msky130_fd_pr__nfet_01v8[id]    @m.xdut.xcore.xsn3.msky130_fd_pr__nfet_01v8[id]

.control
set probes = ( v(vdd) v(rfp) v(rfn) v(ifip) v(ifin) v(ifqp) v(ifqn)
+ v(xdut.gp) v(xdut.gn) v(xdut.vtail)
+ v(xdut.g0) v(xdut.g90) v(xdut.g180) v(xdut.g270)
+ v(xdut.qip) v(xdut.qin) v(xdut.qqp) v(xdut.qqn)
+ v(xdut.igip) v(xdut.igin) v(xdut.igqp) v(xdut.igqn)
+ v(xdut.isip) v(xdut.isin) v(xdut.isqp) v(xdut.isqn)
+ v(xdut.xcore.tail) v(xdut.xcore.sp) v(xdut.xcore.sn)
+ @m.xdut.xcore.xmt.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[vdsat]  @m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xsp0.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xsp1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xsp2.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xsp3.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xsn0.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xsn1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xsn2.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xsn3.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xmip.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xmin.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xmqp.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xmqn.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xmip.msky130_fd_pr__nfet_01v8[vth]   @m.xdut.xcore.xmin.msky130_fd_pr__nfet_01v8[vth]
+ @m.xdut.xcore.xmqp.msky130_fd_pr__nfet_01v8[vth]   @m.xdut.xcore.xmqn.msky130_fd_pr__nfet_01v8[vth]
+ @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[id]     @m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcore.xsp0.msky130_fd_pr__nfet_01v8[id]    @m.xdut.xcore.xsp1.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcore.xsp2.msky130_fd_pr__nfet_01v8[id]    @m.xdut.xcore.xsp3.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcore.xsn0.msky130_fd_pr__nfet_01v8[id]    @m.xdut.xcore.xsn1.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xcore.xsn2.msky130_fd_pr__nfet_01v8[id]    @m.xdut.xcore.xsn3.msky130_fd_pr__nfet_01v8[id] )
.endc

.include ../benches/cg_bands.spice

.end
