* ----------------------------------------------------------------------------
* dome_ladder.spice  top cell of the TCT ladder mixer
* ----------------------------------------------------------------------------

.subckt dome_ladder vdd vss rfp rfn lop lon ifp ifn iref en

* Blocks
* The LO inverter loops close here, xop to fbp and xon to fbn.
Xbias  iref vtail vgrf vglo vgif en enb vdd vss             dl_bias
Xrf    rfp rfn gp gn vgrf vss                               dl_rf_input
Xlo    lop lon xop xon xop xon lbp lbn vglo enb vdd vss     dl_lo_buffer
Xcore  gp gn vtail lbp lbn qp qn igp ign ifp ifn isp isn vss  dl_core
Xloads qp qn igp ign vgif ifp ifn isp isn vdd vss             dl_loads

* Wire loads, estimated
Cwire_gp   gp   vss 10f
Cwire_gn   gn   vss 10f
Cwire_lbp  lbp  vss 10f
Cwire_lbn  lbn  vss 10f
Cwire_xop  xop  vss 5f
Cwire_xon  xon  vss 5f
Cwire_qp   qp   vss 15f
Cwire_qn   qn   vss 15f
Cwire_igp  igp  vss 5f
Cwire_ign  ign  vss 5f
Cwire_ifp  ifp  vss 10f
Cwire_ifn  ifn  vss 10f
Cwire_isp  isp  vss 5f
Cwire_isn  isn  vss 5f
Cwire_bias vtail vss 10f
Cwire_grf  vgrf vss 10f
Cwire_glo  vglo vss 10f
Cwire_gif  vgif vss 10f
Cwire_enb  enb  vss 10f

.ends dome_ladder
