lo_loop bench
* ----------------------------------------------------------------------------
* lo_loop.sp  LO inverter loop gains by Tian's two injections
* ----------------------------------------------------------------------------

.param a_rf=14.142m f_rf=2.4g a_rf2=0 f_rf2=2.42g a_lo=0.4472 f_lo=2.3g ramp=0 t_ramp=100n
.include fixture.spice

* ----------------------------------------------------------------------------
* Mixer copy with the loops broken
* ----------------------------------------------------------------------------
* signoff replaces any copy of a listed cell, so the probe can only stand in
* a net that leaves the cells. The wiring and wire loads follow the top cell.

Xbias  iref_loop vtail vgrf vglo vgif vdd enb vdd 0                   dl_bias
Xrf    rfp_loop rfn_loop gp gn vgrf 0                                 dl_rf_input
Xlo    lop_loop lon_loop xop xon fbp fbn lbp lbn vglo enb vdd 0       dl_lo_buffer
Xcore  gp gn vtail lbp lbn qp qn igp ign ifp_loop ifn_loop isp isn 0  dl_core
Xloads qp qn igp ign vgif ifp_loop ifn_loop isp isn vdd 0             dl_loads

Cwire_gp   gp       0 10f
Cwire_gn   gn       0 10f
Cwire_lbp  lbp      0 10f
Cwire_lbn  lbn      0 10f
Cwire_xop  xop      0 5f
Cwire_xon  xon      0 5f
Cwire_qp   qp       0 15f
Cwire_qn   qn       0 15f
Cwire_igp  igp      0 5f
Cwire_ign  ign      0 5f
Cwire_ifp  ifp_loop 0 10f
Cwire_ifn  ifn_loop 0 10f
Cwire_isp  isp      0 5f
Cwire_isn  isn      0 5f
Cwire_bias vtail    0 10f
Cwire_grf  vgrf     0 10f
Cwire_glo  vglo     0 10f
Cwire_gif  vgif     0 10f
Cwire_enb  enb      0 10f

* Reference, idle sources and IF load
Iref_loop vdd      iref_loop 100u
Rlop_loop lop_loop 0         50
Rlon_loop lon_loop 0         50
Rrfp_loop rfp_loop 0         50
Rrfn_loop rfn_loop 0         50
Rload_loop ifp_loop ifn_loop 1k
Cload_loop ifp_loop ifn_loop 0.5p

* Loop breaks
* A series voltage probe from xop to fbp (xon to fbn) and a current probe
* into xop (xon). Both are zero at DC, so the loops close for the operating
* point and each break is open to one injection at a time.
Vprobe_p fbp xop DC 0 AC 0
Iprobe_p 0   xop DC 0 AC 0
Vprobe_n fbn xon DC 0 AC 0
Iprobe_n 0   xon DC 0 AC 0

.control
set wr_singlescale
set wr_vecnames

alter @vprobe_p[acmag] = 1
ac dec 40 100k 100g
wrdata lo_loop_p_voltage.data v(xop)
alter @vprobe_p[acmag] = 0
alter @iprobe_p[acmag] = 1
ac dec 40 100k 100g
wrdata lo_loop_p_current.data i(vprobe_p)
alter @iprobe_p[acmag] = 0

alter @vprobe_n[acmag] = 1
ac dec 40 100k 100g
wrdata lo_loop_n_voltage.data v(xon)
alter @vprobe_n[acmag] = 0
alter @iprobe_n[acmag] = 1
ac dec 40 100k 100g
wrdata lo_loop_n_current.data i(vprobe_n)
.endc

.end
