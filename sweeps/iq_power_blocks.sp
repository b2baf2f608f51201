iq_power_blocks sweep
* ----------------------------------------------------------------------------
* iq_power_blocks.sp  supply power of each quadrature block
* ----------------------------------------------------------------------------
* LO at 0 dBm and 2.3 GHz, RF at -30 dBm and 2.4 GHz, as the power bench.
* This copy of the top cell gives each block its own supply. The loads of a
* path carry its IF pair and half the sub-tail current, so the currents are
* split by the returns: the sub-tail returns through dl_core_iq's vss and
* each IF pair through its degeneration in its own dl_loads_iq.
* The LO inverters and the phase gates share the rail vlo behind the header,
* so vdd_lo feeds both. Vph carries the phase gates' rail current alone.

.param a_rf=14.142m f_rf=2.4g a_lo=0.4472 f_lo=2.3g

* Mixer copy
* The wiring and wire loads follow the top cell.
Xbias  iref vtail vgrf vglo vgif vdd_bias enb vdd_bias 0              dl_bias
Xrf    rfp rfn gp gn vgrf 0                                           dl_rf_input
Xlo    loip loin loqp loqn xip xin xqp xqn xip xin xqp xqn enb vlo vdd_lo 0
+                                                                     dl_lo_iq
Xph    xip xin xqp xqn g0 g90 g180 g270 vglo vlo_ph 0                 dl_lo_phases
Xcore  gp gn vtail g0 g90 g180 g270 qip qin qqp qqn igip igin igqp igqn
+      ifip ifin ifqp ifqn isip isin isqp isqn ret_core               dl_core_iq
Xloadi qip qin igip igin vgif ifip ifin isip isin vdd_loadi ret_loadi dl_loads_iq
Xloadq qqp qqn igqp igqn vgif ifqp ifqn isqp isqn vdd_loadq ret_loadq dl_loads_iq

Cwire_gp    gp    0 10f
Cwire_gn    gn    0 10f
Cwire_xip   xip   0 5f
Cwire_xin   xin   0 5f
Cwire_xqp   xqp   0 5f
Cwire_xqn   xqn   0 5f
Cwire_g0    g0    0 20f
Cwire_g90   g90   0 20f
Cwire_g180  g180  0 20f
Cwire_g270  g270  0 20f
Cwire_qip   qip   0 20f
Cwire_qin   qin   0 20f
Cwire_qqp   qqp   0 20f
Cwire_qqn   qqn   0 20f
Cwire_igip  igip  0 5f
Cwire_igin  igin  0 5f
Cwire_igqp  igqp  0 5f
Cwire_igqn  igqn  0 5f
Cwire_ifip  ifip  0 10f
Cwire_ifin  ifin  0 10f
Cwire_ifqp  ifqp  0 10f
Cwire_ifqn  ifqn  0 10f
Cwire_isip  isip  0 5f
Cwire_isin  isin  0 5f
Cwire_isqp  isqp  0 5f
Cwire_isqn  isqn  0 5f
Cwire_bias  vtail 0 10f
Cwire_grf   vgrf  0 10f
Cwire_glo   vglo  0 15f
Cwire_gif   vgif  0 15f
Cwire_enb   enb   0 15f

* Supplies and returns
Vbias     vdd_bias  0 {vdd}
Vlo       vdd_lo    0 {vdd}
Vph       vlo_ph    vlo 0
Vloadi    vdd_loadi 0 {vdd}
Vloadq    vdd_loadq 0 {vdd}
Vref      vdd_ref   0 {vdd}
Vret_core ret_core  0 0
Vret_i    ret_loadi 0 0
Vret_q    ret_loadq 0 0
Iref      vdd_ref   iref 100u

* RF, LO I and Q, IF loads
Vrfp  rfsp  0 DC 0 SIN(0 {a_rf} {f_rf} 0 0 0)
Rrfp  rfsp  rfp  50
Vrfn  rfsn  0 DC 0 SIN(0 {a_rf} {f_rf} 0 0 180)
Rrfn  rfsn  rfn  50
Vloip loisp 0 DC 0 SIN(0 {a_lo} {f_lo} 0 0 0)
Rloip loisp loip 50
Vloin loisn 0 DC 0 SIN(0 {a_lo} {f_lo} 0 0 180)
Rloin loisn loin 50
Vloqp loqsp 0 DC 0 SIN(0 {a_lo} {f_lo} 0 0 -90)
Rloqp loqsp loqp 50
Vloqn loqsn 0 DC 0 SIN(0 {a_lo} {f_lo} 0 0 90)
Rloqn loqsn loqn 50
Rloadi ifip ifin 1k
Cloadi ifip ifin 0.5p
Rloadq ifqp ifqn 1k
Cloadq ifqp ifqn 0.5p

.save i(vbias) i(vlo) i(vph) i(vloadi) i(vloadq) i(vref) i(vret_core) i(vret_i) i(vret_q)

.control
set wr_singlescale
set wr_vecnames
tran 1p 60n 0 2p
wrdata iq_power_blocks.data i(vbias) i(vlo) i(vph) i(vloadi) i(vloadq) i(vref) i(vret_core) i(vret_i) i(vret_q)
.endc

.end
