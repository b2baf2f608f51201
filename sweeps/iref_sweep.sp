iref sweep
* ----------------------------------------------------------------------------
* iref_sweep.sp  LO-stopped operating point for iref of 50 to 150 uA
* ----------------------------------------------------------------------------

.param a_rf=0 f_rf=2.4g a_rf2=0 f_rf2=2.42g a_lo=0 f_lo=2.3g ramp=0 t_ramp=100n
.include ../benches/fixture.spice

* Reference step
* Adds to the fixture's 100 uA, whose source cannot be altered as a PWL.
Iextra vdd iref dc 0

.control
foreach value 50 75 100 125 150
  let extra = ($value - 100) * 1e-6
  alter iextra dc = $&extra
  op

  * Device readings
  let id_tail  = @m.xdut.xcore.xmt.msky130_fd_pr__nfet_01v8[id]
  let id_if_p  = @m.xdut.xcore.xm7.msky130_fd_pr__nfet_01v8[id]
  let id_if_n  = @m.xdut.xcore.xm8.msky130_fd_pr__nfet_01v8[id]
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

  * Figures of this point
  let tail_ratio       = id_tail / (@iref[current] + @iextra[dc])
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

  echo "tail_ratio_$value = $&tail_ratio"
  echo "iref_pin_v_$value = $&iref_pin_v"
  echo "iref_headroom_v_$value = $&iref_headroom_v"
  echo "subtail_margin_v_$value = $&subtail_margin_v"
  echo "pair_margin_v_$value = $&pair_margin_v"
  echo "switch_margin_v_$value = $&switch_margin_v"
  echo "if_margin_v_$value = $&if_margin_v"
  echo "quad_source_v_$value = $&quad_source_v"
  echo "quad_drain_v_$value = $&quad_drain_v"
  echo "if_drain_v_$value = $&if_drain_v"
  echo "if_current_ma_$value = $&if_current_ma"
  echo "vtail_v_$value = $&vtail_v"
  echo "vgrf_v_$value = $&vgrf_v"
  echo "vglo_v_$value = $&vglo_v"
  echo "vgif_v_$value = $&vgif_v"
end
.endc

.end
