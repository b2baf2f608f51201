power by block sweep
* ----------------------------------------------------------------------------
* power_blocks.sp  supply power of each block
* ----------------------------------------------------------------------------
* LO at 0 dBm and 2.3 GHz, RF at -30 dBm and 2.4 GHz, as the power bench.
* The top cell ties every block to one supply, so this copy of it gives each
* block its own. dl_loads carries the whole core current, which is split by
* the returns: the sub-tail returns through dl_core's vss and the IF pair
* through its degeneration in dl_loads.

.param a_rf=14.142m f_rf=2.4g a_lo=0.4472 f_lo=2.3g

* Mixer copy
* The wiring and wire loads follow the top cell.
Xbias  iref vtail vgrf vglo vgif vdd_bias enb vdd_bias 0           dl_bias
Xrf    rfp rfn gp gn vgrf 0                                        dl_rf_input
Xlo    lop lon xop xon xop xon lbp lbn vglo enb vdd_lo 0           dl_lo_buffer
Xcore  gp gn vtail lbp lbn qp qn igp ign ifp ifn isp isn ret_core  dl_core
Xloads qp qn igp ign vgif ifp ifn isp isn vdd_loads ret_loads      dl_loads

Cwire_gp   gp    0 10f
Cwire_gn   gn    0 10f
Cwire_lbp  lbp   0 10f
Cwire_lbn  lbn   0 10f
Cwire_xop  xop   0 5f
Cwire_xon  xon   0 5f
Cwire_qp   qp    0 15f
Cwire_qn   qn    0 15f
Cwire_igp  igp   0 5f
Cwire_ign  ign   0 5f
Cwire_ifp  ifp   0 10f
Cwire_ifn  ifn   0 10f
Cwire_isp  isp   0 5f
Cwire_isn  isn   0 5f
Cwire_bias vtail 0 10f
Cwire_grf  vgrf  0 10f
Cwire_glo  vglo  0 10f
Cwire_gif  vgif  0 10f
Cwire_enb  enb   0 10f

* Supplies and returns
Vbias     vdd_bias  0 {vdd}
Vlo       vdd_lo    0 {vdd}
Vloads    vdd_loads 0 {vdd}
Vref      vdd_ref   0 {vdd}
Vret_core ret_core  0 0
Vret_load ret_loads 0 0
Iref      vdd_ref   iref 100u

* RF, LO and IF load
Vrfp  rfsp 0 DC 0 SIN(0 {a_rf} {f_rf} 0 0 0)
Rrfp  rfsp rfp 50
Vrfn  rfsn 0 DC 0 SIN(0 {a_rf} {f_rf} 0 0 180)
Rrfn  rfsn rfn 50
Vlop  losp 0 DC 0 SIN(0 {a_lo} {f_lo} 0 0 0)
Rlop  losp lop 50
Vlon  losn 0 DC 0 SIN(0 {a_lo} {f_lo} 0 0 180)
Rlon  losn lon 50
Rload ifp  ifn 1k
Cload ifp  ifn 0.5p

.save i(vbias) i(vlo) i(vloads) i(vref) i(vret_core) i(vret_load)

.control
set wr_singlescale
set wr_vecnames
tran 1p 60n 0 2p
wrdata power_blocks.data i(vbias) i(vlo) i(vloads) i(vref) i(vret_core) i(vret_load)
.endc

.end
