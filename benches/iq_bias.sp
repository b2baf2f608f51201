iq_bias bench
* ----------------------------------------------------------------------------
* iq_bias.sp  quadrature mixer operating point, LO stopped
* ----------------------------------------------------------------------------

.param a_rf=0 f_rf=2.4g a_rf2=0 f_rf2=2.42g a_lo=0 f_lo=2.3g ramp=0 t_ramp=100n
.include fixture_iq.spice

.control
op

* Vds less Vdsat of each core device
let m_tail = @m.xdut.xcore.xmt.msky130_fd_pr__nfet_01v8[vds]  - @m.xdut.xcore.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let m_m1   = @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[vds]  - @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let m_m2   = @m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8[vds]  - @m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let m_sp0  = @m.xdut.xcore.xsp0.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xsp0.msky130_fd_pr__nfet_01v8[vdsat]
let m_sp1  = @m.xdut.xcore.xsp1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xsp1.msky130_fd_pr__nfet_01v8[vdsat]
let m_sp2  = @m.xdut.xcore.xsp2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xsp2.msky130_fd_pr__nfet_01v8[vdsat]
let m_sp3  = @m.xdut.xcore.xsp3.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xsp3.msky130_fd_pr__nfet_01v8[vdsat]
let m_sn0  = @m.xdut.xcore.xsn0.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xsn0.msky130_fd_pr__nfet_01v8[vdsat]
let m_sn1  = @m.xdut.xcore.xsn1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xsn1.msky130_fd_pr__nfet_01v8[vdsat]
let m_sn2  = @m.xdut.xcore.xsn2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xsn2.msky130_fd_pr__nfet_01v8[vdsat]
let m_sn3  = @m.xdut.xcore.xsn3.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xsn3.msky130_fd_pr__nfet_01v8[vdsat]
let m_mip  = @m.xdut.xcore.xmip.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xmip.msky130_fd_pr__nfet_01v8[vdsat]
let m_min  = @m.xdut.xcore.xmin.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xmin.msky130_fd_pr__nfet_01v8[vdsat]
let m_mqp  = @m.xdut.xcore.xmqp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xmqp.msky130_fd_pr__nfet_01v8[vdsat]
let m_mqn  = @m.xdut.xcore.xmqn.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xmqn.msky130_fd_pr__nfet_01v8[vdsat]

* Worst of each group
compose pair_group   values $&m_m1  $&m_m2
compose switch_group values $&m_sp0 $&m_sp1 $&m_sp2 $&m_sp3 $&m_sn0 $&m_sn1 $&m_sn2 $&m_sn3
compose if_group     values $&m_mip $&m_min $&m_mqp $&m_mqn

* Figures
let tail_ratio       = @m.xdut.xcore.xmt.msky130_fd_pr__nfet_01v8[id] / @iref[current]
let iref_pin_v       = v(iref)
let subtail_margin_v = m_tail
let pair_margin_v    = vecmin(pair_group)
let switch_margin_v  = vecmin(switch_group)
let if_margin_v      = vecmin(if_group)
let sp_v             = v(xdut.xcore.sp)
let sn_v             = v(xdut.xcore.sn)
let vglo_v           = v(xdut.vglo)
let gate_g0_rest_v   = v(xdut.g0)   - v(xdut.vglo)
let gate_g90_rest_v  = v(xdut.g90)  - v(xdut.vglo)
let gate_g180_rest_v = v(xdut.g180) - v(xdut.vglo)
let gate_g270_rest_v = v(xdut.g270) - v(xdut.vglo)

echo "tail_ratio       = $&tail_ratio"
echo "iref_pin_v       = $&iref_pin_v"
echo "subtail_margin_v = $&subtail_margin_v"
echo "pair_margin_v    = $&pair_margin_v"
echo "switch_margin_v  = $&switch_margin_v"
echo "if_margin_v      = $&if_margin_v"
echo "sp_v             = $&sp_v"
echo "sn_v             = $&sn_v"
echo "vglo_v           = $&vglo_v"
echo "gate_g0_rest_v   = $&gate_g0_rest_v"
echo "gate_g90_rest_v  = $&gate_g90_rest_v"
echo "gate_g180_rest_v = $&gate_g180_rest_v"
echo "gate_g270_rest_v = $&gate_g270_rest_v"
.endc

.end
