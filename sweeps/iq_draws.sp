iq_draws sweep
* ----------------------------------------------------------------------------
* iq_draws.sp  mismatch draws of the quadrature cells' transistors
* ----------------------------------------------------------------------------
* The threshold offset that each sample gives the switches, pairs and LO
* inverters of the quadrature cells, which stay schematics in every run, so
* that one seed can be compared with the shared cells drawn and not drawn.

.param a_rf=0 f_rf=2.4g a_rf2=0 f_rf2=2.42g a_lo=0 f_lo=2.3g ramp=0 t_ramp=100n
.include ../benches/fixture_iq.spice

.control
op

* Threshold offsets in mV
let sp0_mv = 1000 * @m.xdut.xcore.xsp0.msky130_fd_pr__nfet_01v8[delvto]
let sp1_mv = 1000 * @m.xdut.xcore.xsp1.msky130_fd_pr__nfet_01v8[delvto]
let sp2_mv = 1000 * @m.xdut.xcore.xsp2.msky130_fd_pr__nfet_01v8[delvto]
let sp3_mv = 1000 * @m.xdut.xcore.xsp3.msky130_fd_pr__nfet_01v8[delvto]
let sn0_mv = 1000 * @m.xdut.xcore.xsn0.msky130_fd_pr__nfet_01v8[delvto]
let sn1_mv = 1000 * @m.xdut.xcore.xsn1.msky130_fd_pr__nfet_01v8[delvto]
let sn2_mv = 1000 * @m.xdut.xcore.xsn2.msky130_fd_pr__nfet_01v8[delvto]
let sn3_mv = 1000 * @m.xdut.xcore.xsn3.msky130_fd_pr__nfet_01v8[delvto]
let m1_mv = 1000 * @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[delvto]
let m2_mv = 1000 * @m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8[delvto]
let mip_mv = 1000 * @m.xdut.xcore.xmip.msky130_fd_pr__nfet_01v8[delvto]
let min_mv = 1000 * @m.xdut.xcore.xmin.msky130_fd_pr__nfet_01v8[delvto]
let mqp_mv = 1000 * @m.xdut.xcore.xmqp.msky130_fd_pr__nfet_01v8[delvto]
let mqn_mv = 1000 * @m.xdut.xcore.xmqn.msky130_fd_pr__nfet_01v8[delvto]
let lo_nip_mv = 1000 * @m.xdut.xlo.xmnip.msky130_fd_pr__nfet_01v8[delvto]
let lo_nqp_mv = 1000 * @m.xdut.xlo.xmnqp.msky130_fd_pr__nfet_01v8[delvto]
let ph_n0a_mv = 1000 * @m.xdut.xph.xn0a.msky130_fd_pr__nfet_01v8[delvto]
let ph_n2a_mv = 1000 * @m.xdut.xph.xn2a.msky130_fd_pr__nfet_01v8[delvto]

print sp0_mv sp1_mv sp2_mv sp3_mv sn0_mv sn1_mv sn2_mv sn3_mv m1_mv
print m2_mv mip_mv min_mv mqp_mv mqn_mv lo_nip_mv lo_nqp_mv ph_n0a_mv ph_n2a_mv
.endc

.end
