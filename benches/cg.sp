cg bench
* ----------------------------------------------------------------------------
* cg.sp  conversion gain at 1.0, 2.4 and 3.0 GHz
* ----------------------------------------------------------------------------
* RF at -30 dBm available, LO at 0 dBm and 100 MHz below the RF.
* The post script reads the IF over 50 to 60 ns and the stack margins there.

.param a_rf=14.142m f_rf=2.4g a_rf2=0 f_rf2=2.42g a_lo=0.4472 f_lo=2.3g
.param ramp=0 t_ramp=100n
.include fixture.spice

* Stack probes
.save v(rfp) v(rfn) v(ifp) v(ifn) v(xdut.qp) v(xdut.qn) v(xdut.lbp) v(xdut.lbn)
.save v(xdut.xcore.tail) v(xdut.xcore.sp) v(xdut.xcore.sn) v(xdut.isp) v(xdut.isn)
.save @m.xdut.xcore.xmt.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xcore.xm3.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xm4.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xcore.xm5.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xm6.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xcore.xm7.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xm8.msky130_fd_pr__nfet_01v8[vdsat]

.control
set wr_singlescale
set wr_vecnames

* 1.0 GHz
alterparam f_rf=1.0g
alterparam f_lo=0.9g
reset
tran 1p 60n 0 2p
wrdata cg_1g0.data v(rfp) v(rfn) v(ifp) v(ifn) v(xdut.qp) v(xdut.qn) v(xdut.lbp) v(xdut.lbn)
+ v(xdut.xcore.tail) v(xdut.xcore.sp) v(xdut.xcore.sn) v(xdut.isp) v(xdut.isn)
+ @m.xdut.xcore.xmt.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xm3.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xm4.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xm5.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xm6.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xm7.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xm8.msky130_fd_pr__nfet_01v8[vdsat]
destroy all

* 2.4 GHz
alterparam f_rf=2.4g
alterparam f_lo=2.3g
reset
tran 1p 60n 0 2p
wrdata cg_2g4.data v(rfp) v(rfn) v(ifp) v(ifn) v(xdut.qp) v(xdut.qn) v(xdut.lbp) v(xdut.lbn)
+ v(xdut.xcore.tail) v(xdut.xcore.sp) v(xdut.xcore.sn) v(xdut.isp) v(xdut.isn)
+ @m.xdut.xcore.xmt.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xm3.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xm4.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xm5.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xm6.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xm7.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xm8.msky130_fd_pr__nfet_01v8[vdsat]
destroy all

* 3.0 GHz
alterparam f_rf=3.0g
alterparam f_lo=2.9g
reset
tran 1p 60n 0 2p
wrdata cg_3g0.data v(rfp) v(rfn) v(ifp) v(ifn) v(xdut.qp) v(xdut.qn) v(xdut.lbp) v(xdut.lbn)
+ v(xdut.xcore.tail) v(xdut.xcore.sp) v(xdut.xcore.sn) v(xdut.isp) v(xdut.isn)
+ @m.xdut.xcore.xmt.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xm3.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xm4.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xm5.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xm6.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xm7.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xm8.msky130_fd_pr__nfet_01v8[vdsat]
destroy all

.endc

.end
