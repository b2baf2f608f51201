bias bench
* ----------------------------------------------------------------------------
* bias.sp  operating point with the LO stopped
* ----------------------------------------------------------------------------

.param a_rf=0 f_rf=2.4g a_rf2=0 f_rf2=2.42g a_lo=0 f_lo=2.3g ramp=0 t_ramp=100n
.include fixture.spice

.control
op

* Device readings
let id_tail  = @m.xdut.xcore.xmt.msky130_fd_pr__nfet_01v8[id]
let id_if_p  = @m.xdut.xcore.xm7.msky130_fd_pr__nfet_01v8[id]
let id_if_n  = @m.xdut.xcore.xm8.msky130_fd_pr__nfet_01v8[id]
let id_pair  = @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[id]
let gm_pair  = @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[gm]
let m_tail   = @m.xdut.xcore.xmt.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let m_pair_p = @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let m_pair_n = @m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let m_sw_3   = @m.xdut.xcore.xm3.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let m_sw_4   = @m.xdut.xcore.xm4.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xm4.msky130_fd_pr__nfet_01v8[vdsat]
let m_sw_5   = @m.xdut.xcore.xm5.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xm5.msky130_fd_pr__nfet_01v8[vdsat]
let m_sw_6   = @m.xdut.xcore.xm6.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xm6.msky130_fd_pr__nfet_01v8[vdsat]
let m_if_p   = @m.xdut.xcore.xm7.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xm7.msky130_fd_pr__nfet_01v8[vdsat]
let m_if_n   = @m.xdut.xcore.xm8.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xm8.msky130_fd_pr__nfet_01v8[vdsat]

* Smaller of two, as (a + b - |a - b|) / 2
let m_sw_p   = (m_sw_3 + m_sw_4 - abs(m_sw_3 - m_sw_4)) / 2
let m_sw_n   = (m_sw_5 + m_sw_6 - abs(m_sw_5 - m_sw_6)) / 2

* Figures
let tail_ratio       = id_tail / @iref[current]
let iref_pin_v       = v(iref)
let iref_headroom_v  = v(vdd) - v(iref)
let subtail_margin_v = m_tail
let pair_margin_v    = (m_pair_p + m_pair_n - abs(m_pair_p - m_pair_n)) / 2
let switch_margin_v  = (m_sw_p + m_sw_n - abs(m_sw_p - m_sw_n)) / 2
let if_margin_v      = (m_if_p + m_if_n - abs(m_if_p - m_if_n)) / 2
let quad_source_v    = (v(xdut.xcore.sp) + v(xdut.xcore.sn) - abs(v(xdut.xcore.sp) - v(xdut.xcore.sn))) / 2
let quad_drain_v     = (v(xdut.qp) + v(xdut.qn) - abs(v(xdut.qp) - v(xdut.qn))) / 2
let if_drain_v       = (v(ifp) + v(ifn) - abs(v(ifp) - v(ifn))) / 2
let if_current_ma    = 1e3 * (id_if_p + id_if_n) / 2
let vtail_v          = v(xdut.vtail)
let vgrf_v           = v(xdut.vgrf)
let vglo_v           = v(xdut.vglo)
let vgif_v           = v(xdut.vgif)
let pair_gm_ms       = 1e3 * gm_pair
let pair_vov_v       = 2 * id_pair / gm_pair

echo "tail_ratio       = $&tail_ratio"
echo "iref_pin_v       = $&iref_pin_v"
echo "iref_headroom_v  = $&iref_headroom_v"
echo "subtail_margin_v = $&subtail_margin_v"
echo "pair_margin_v    = $&pair_margin_v"
echo "switch_margin_v  = $&switch_margin_v"
echo "if_margin_v      = $&if_margin_v"
echo "quad_source_v    = $&quad_source_v"
echo "quad_drain_v     = $&quad_drain_v"
echo "if_drain_v       = $&if_drain_v"
echo "if_current_ma    = $&if_current_ma"
echo "vtail_v          = $&vtail_v"
echo "vgrf_v           = $&vgrf_v"
echo "vglo_v           = $&vglo_v"
echo "vgif_v           = $&vgif_v"
echo "pair_gm_ms       = $&pair_gm_ms"
echo "pair_vov_v       = $&pair_vov_v"
.endc

.end
