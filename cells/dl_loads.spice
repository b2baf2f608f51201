* ----------------------------------------------------------------------------
* dl_loads.spice  quad loads, IF coupling and IF loads
* ----------------------------------------------------------------------------

.subckt dl_loads qp qn igp ign vgif ifp ifn isp isn vdd vss

* Quad loads
* 540 ohm drops 0.6 V at I_T/2 with high resistors at ss_cold
XRLp  vdd qp  vss sky130_fd_pr__res_high_po w=2.85 l=3.48
XRLn  vdd qn  vss sky130_fd_pr__res_high_po w=2.85 l=3.48

* Quad drain filter
* With the loads, a differential pole near 370 MHz that passes the IF and cuts f_LO leakage
XCq   qp  qn  sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* IF coupling
* 2 pF and 5 kohm, a 10 ns time constant, high-pass corner 16 MHz
* Each capacitor is two equal units, because the kit's generator stops at
* 30 um a side. Together they keep the area of one 31.5 um square.
XCcp1 igp qp  sky130_fd_pr__cap_mim_m3_1 w=22.27 l=22.27
XCcp2 igp qp  sky130_fd_pr__cap_mim_m3_1 w=22.27 l=22.27
XCcn1 ign qn  sky130_fd_pr__cap_mim_m3_1 w=22.27 l=22.27
XCcn2 ign qn  sky130_fd_pr__cap_mim_m3_1 w=22.27 l=22.27
XRbp  igp vgif vss sky130_fd_pr__res_high_po w=0.69 l=9.5
XRbn  ign vgif vss sky130_fd_pr__res_high_po w=0.69 l=9.5

* IF loads
* Five 120 ohm units in series, the unit of the degeneration, so the stage gain is a ratio
* of like resistors. 600 ohm at 1.5 mA leaves the IF pair 0.1 V over Vdsat at ss_hot with
* the swing of the two-tone test.
XRIp1 vdd  lp1 vss sky130_fd_pr__res_high_po w=5.73 l=0.83
XRIp2 lp1  lp2 vss sky130_fd_pr__res_high_po w=5.73 l=0.83
XRIp3 lp2  lp3 vss sky130_fd_pr__res_high_po w=5.73 l=0.83
XRIp4 lp3  lp4 vss sky130_fd_pr__res_high_po w=5.73 l=0.83
XRIp5 lp4  ifp vss sky130_fd_pr__res_high_po w=5.73 l=0.83
XRIn1 vdd  ln1 vss sky130_fd_pr__res_high_po w=5.73 l=0.83
XRIn2 ln1  ln2 vss sky130_fd_pr__res_high_po w=5.73 l=0.83
XRIn3 ln2  ln3 vss sky130_fd_pr__res_high_po w=5.73 l=0.83
XRIn4 ln3  ln4 vss sky130_fd_pr__res_high_po w=5.73 l=0.83
XRIn5 ln4  ifn vss sky130_fd_pr__res_high_po w=5.73 l=0.83

* IF degeneration
* Two units in parallel, 60 ohm, for (gm + gmb) Rs of about 1.3 at tt. More would cost
* gain at ss_hot_lowrc. dl_bias holds the replica, 14 units in series.
XRsp1 isp  vss vss sky130_fd_pr__res_high_po w=5.73 l=0.83
XRsp2 isp  vss vss sky130_fd_pr__res_high_po w=5.73 l=0.83
XRsn1 isn  vss vss sky130_fd_pr__res_high_po w=5.73 l=0.83
XRsn2 isn  vss vss sky130_fd_pr__res_high_po w=5.73 l=0.83

.ends dl_loads
