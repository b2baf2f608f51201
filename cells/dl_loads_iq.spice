* ----------------------------------------------------------------------------
* dl_loads_iq.spice  one path's quad loads, IF coupling and IF loads
* ----------------------------------------------------------------------------

.subckt dl_loads_iq qp qn igp ign vgif ifp ifn isp isn vdd vss

* Quad loads
* Two units of the single mixer's 540 ohm load in series, because each load
* carries I_T/4 on average at 25% duty
XRLp1 vdd  lqp vss sky130_fd_pr__res_high_po w=2.85 l=3.48
XRLp2 lqp  qp  vss sky130_fd_pr__res_high_po w=2.85 l=3.48
XRLn1 vdd  lqn vss sky130_fd_pr__res_high_po w=2.85 l=3.48
XRLn2 lqn  qn  vss sky130_fd_pr__res_high_po w=2.85 l=3.48

* Quad drain filter
* Each drain has its own capacitance to vdd for the 2 f_LO common-mode current
XCqp  qp   vdd sky130_fd_pr__cap_mim_m3_1 w=17 l=17
XCqn  qn   vdd sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* IF coupling
* 2 pF and 5 kohm, a 10 ns time constant, high-pass corner 16 MHz
XCcp  igp  qp  sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCcn  ign  qn  sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XRbp  igp  vgif vss sky130_fd_pr__res_high_po w=0.69 l=9.5
XRbn  ign  vgif vss sky130_fd_pr__res_high_po w=0.69 l=9.5

* IF loads
* Five 120 ohm units in series, the unit of the degeneration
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
* Two units in parallel, 60 ohm, against the 14 in series of the dl_bias replica
XRsp1 isp  vss vss sky130_fd_pr__res_high_po w=5.73 l=0.83
XRsp2 isp  vss vss sky130_fd_pr__res_high_po w=5.73 l=0.83
XRsn1 isn  vss vss sky130_fd_pr__res_high_po w=5.73 l=0.83
XRsn2 isn  vss vss sky130_fd_pr__res_high_po w=5.73 l=0.83

.ends dl_loads_iq
