* ----------------------------------------------------------------------------
* dome_ladder_iq.spice  top cell of the quadrature mixer
* ----------------------------------------------------------------------------

.subckt dome_ladder_iq vdd vss rfp rfn loip loin loqp loqn ifip ifin ifqp ifqn iref en

* Blocks
* The four LO inverter loops close here, each output to its feedback end.
Xbias  iref vtail vgrf vglo vgif en enb vdd vss                     dl_bias
Xrf    rfp rfn gp gn vgrf vss                                       dl_rf_input
Xlo    loip loin loqp loqn xip xin xqp xqn xip xin xqp xqn enb vlo vdd vss
+                                                                   dl_lo_iq
Xph    xip xin xqp xqn g0 g90 g180 g270 vglo vlo vss                dl_lo_phases
Xcore  gp gn vtail g0 g90 g180 g270 qip qin qqp qqn igip igin igqp igqn
+      ifip ifin ifqp ifqn isip isin isqp isqn vss                  dl_core_iq
Xloadi qip qin igip igin vgif ifip ifin isip isin vdd vss           dl_loads_iq
Xloadq qqp qqn igqp igqn vgif ifqp ifqn isqp isqn vdd vss           dl_loads_iq

* Wire loads, estimated
* Each phase line and quad drain line reaches two 16-finger switches on
* opposite sides of the interleaved quads. These are the estimates of the
* quadrature cells as schematics, as CI simulates them. With the drawn cells
* extracted (make iq-extracted) dl_core_iq holds 22.4 to 22.6 fF of each phase
* line and 30.8 to 31.0 fF of each quad drain line itself, part of which these
* estimates then count a second time, so the extracted figures err low on gain.
Cwire_gp    gp    vss 10f
Cwire_gn    gn    vss 10f
* These four are the wire between dl_lo_iq and dl_lo_phases alone. Drawn, the
* two cells hold about 30 fF more of each output (make iq-extracted).
Cwire_xip   xip   vss 5f
Cwire_xin   xin   vss 5f
Cwire_xqp   xqp   vss 5f
Cwire_xqn   xqn   vss 5f
Cwire_g0    g0    vss 20f
Cwire_g90   g90   vss 20f
Cwire_g180  g180  vss 20f
Cwire_g270  g270  vss 20f
Cwire_qip   qip   vss 20f
Cwire_qin   qin   vss 20f
Cwire_qqp   qqp   vss 20f
Cwire_qqn   qqn   vss 20f
Cwire_igip  igip  vss 5f
Cwire_igin  igin  vss 5f
Cwire_igqp  igqp  vss 5f
Cwire_igqn  igqn  vss 5f
Cwire_ifip  ifip  vss 10f
Cwire_ifin  ifin  vss 10f
Cwire_ifqp  ifqp  vss 10f
Cwire_ifqn  ifqn  vss 10f
Cwire_isip  isip  vss 5f
Cwire_isin  isin  vss 5f
Cwire_isqp  isqp  vss 5f
Cwire_isqn  isqn  vss 5f
Cwire_bias  vtail vss 10f
Cwire_grf   vgrf  vss 10f
Cwire_glo   vglo  vss 15f
Cwire_gif   vgif  vss 15f
Cwire_enb   enb   vss 15f

.ends dome_ladder_iq
