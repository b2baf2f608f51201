lo_iq_loop bench
* ----------------------------------------------------------------------------
* lo_iq_loop.sp  quadrature LO inverter loop gains on the drawn inverters
* ----------------------------------------------------------------------------

* Only dl_lo_iq comes from its layout, so the other leaf cells are included
* here. The loops are broken in a mixer copy of their own, so the fixture is
* left out and the supply is fed here.

.include ../cells/dl_bias.spice
.include ../cells/dl_rf_input.spice
.include ../cells/dl_lo_phases.spice
.include ../cells/dl_core_iq.spice
.include ../cells/dl_loads_iq.spice

Vdd vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Mixer copy with the loops broken
* ----------------------------------------------------------------------------
* The probes stand in nets that leave the cells. The wiring and wire loads
* follow the top cell.
* The inverter outputs are named xo* here, as in lo_loop.sp, whose post
* script reads the records.

Xbias  iref_loop vtail vgrf vglo vgif vdd enb vdd 0                           dl_bias
Xrf    rfp_loop rfn_loop gp gn vgrf 0                                        dl_rf_input
Xlo    loip_loop loin_loop loqp_loop loqn_loop xoip xoin xoqp xoqn
+      fbip fbin fbqp fbqn enb vlo vdd 0                                     dl_lo_iq
Xph    xoip xoin xoqp xoqn g0 g90 g180 g270 vglo vlo 0                       dl_lo_phases
Xcore  gp gn vtail g0 g90 g180 g270 qip qin qqp qqn igip igin igqp igqn
+      ifip_loop ifin_loop ifqp_loop ifqn_loop isip isin isqp isqn 0          dl_core_iq
Xloadi qip qin igip igin vgif ifip_loop ifin_loop isip isin vdd 0            dl_loads_iq
Xloadq qqp qqn igqp igqn vgif ifqp_loop ifqn_loop isqp isqn vdd 0            dl_loads_iq

Cwire_gp    gp         0 10f
Cwire_gn    gn         0 10f
Cwire_xip   xoip       0 5f
Cwire_xin   xoin       0 5f
Cwire_xqp   xoqp       0 5f
Cwire_xqn   xoqn       0 5f
Cwire_g0    g0         0 20f
Cwire_g90   g90        0 20f
Cwire_g180  g180       0 20f
Cwire_g270  g270       0 20f
Cwire_qip   qip        0 20f
Cwire_qin   qin        0 20f
Cwire_qqp   qqp        0 20f
Cwire_qqn   qqn        0 20f
Cwire_igip  igip       0 5f
Cwire_igin  igin       0 5f
Cwire_igqp  igqp       0 5f
Cwire_igqn  igqn       0 5f
Cwire_ifip  ifip_loop  0 10f
Cwire_ifin  ifin_loop  0 10f
Cwire_ifqp  ifqp_loop  0 10f
Cwire_ifqn  ifqn_loop  0 10f
Cwire_isip  isip       0 5f
Cwire_isin  isin       0 5f
Cwire_isqp  isqp       0 5f
Cwire_isqn  isqn       0 5f
Cwire_bias  vtail      0 10f
Cwire_grf   vgrf       0 10f
Cwire_glo   vglo       0 15f
Cwire_gif   vgif       0 15f
Cwire_enb   enb        0 15f

* Reference, idle sources and IF loads
Iref_loop   vdd       iref_loop 100u
Rloip_loop  loip_loop 0         50
Rloin_loop  loin_loop 0         50
Rloqp_loop  loqp_loop 0         50
Rloqn_loop  loqn_loop 0         50
Rrfp_loop   rfp_loop  0         50
Rrfn_loop   rfn_loop  0         50
Rloadi_loop ifip_loop ifin_loop 1k
Cloadi_loop ifip_loop ifin_loop 0.5p
Rloadq_loop ifqp_loop ifqn_loop 1k
Cloadq_loop ifqp_loop ifqn_loop 0.5p

* Loop breaks
* A series voltage probe from each output to its feedback end and a current
* probe into the output. All are zero at DC, so the loops close for the
* operating point and each break is open to one injection at a time.
Vprobe_ip fbip xoip DC 0 AC 0
Iprobe_ip 0    xoip DC 0 AC 0
Vprobe_in fbin xoin DC 0 AC 0
Iprobe_in 0    xoin DC 0 AC 0
Vprobe_qp fbqp xoqp DC 0 AC 0
Iprobe_qp 0    xoqp DC 0 AC 0
Vprobe_qn fbqn xoqn DC 0 AC 0
Iprobe_qn 0    xoqn DC 0 AC 0

.control
set wr_singlescale
set wr_vecnames

* I loops
alter @vprobe_ip[acmag] = 1
ac dec 40 100k 100g
wrdata lo_loop_ip_voltage.data v(xoip)
alter @vprobe_ip[acmag] = 0
alter @iprobe_ip[acmag] = 1
ac dec 40 100k 100g
wrdata lo_loop_ip_current.data i(vprobe_ip)
alter @iprobe_ip[acmag] = 0

alter @vprobe_in[acmag] = 1
ac dec 40 100k 100g
wrdata lo_loop_in_voltage.data v(xoin)
alter @vprobe_in[acmag] = 0
alter @iprobe_in[acmag] = 1
ac dec 40 100k 100g
wrdata lo_loop_in_current.data i(vprobe_in)
alter @iprobe_in[acmag] = 0

* Q loops
alter @vprobe_qp[acmag] = 1
ac dec 40 100k 100g
wrdata lo_loop_qp_voltage.data v(xoqp)
alter @vprobe_qp[acmag] = 0
alter @iprobe_qp[acmag] = 1
ac dec 40 100k 100g
wrdata lo_loop_qp_current.data i(vprobe_qp)
alter @iprobe_qp[acmag] = 0

alter @vprobe_qn[acmag] = 1
ac dec 40 100k 100g
wrdata lo_loop_qn_voltage.data v(xoqn)
alter @vprobe_qn[acmag] = 0
alter @iprobe_qn[acmag] = 1
ac dec 40 100k 100g
wrdata lo_loop_qn_current.data i(vprobe_qn)
.endc

.end
