* ----------------------------------------------------------------------------
* dl_loads_iq.spice  one path's quad loads, IF coupling and IF loads
* ----------------------------------------------------------------------------

.subckt dl_loads_iq qp qn igp ign vgif ifp ifn isp isn vdd vss

* Quad loads
* One unit of the single mixer's 540 ohm load and two in parallel, 810 ohm. Each load
* carries I_T/4 on average at 25% duty. Two units in series left the conducting switch
* in triode at ss_hot.
XRLp1 vdd  lqp vss sky130_fd_pr__res_high_po w=2.85 l=3.48
XRLp2 lqp  qp  vss sky130_fd_pr__res_high_po w=2.85 l=3.48
XRLp3 lqp  qp  vss sky130_fd_pr__res_high_po w=2.85 l=3.48
XRLn1 vdd  lqn vss sky130_fd_pr__res_high_po w=2.85 l=3.48
XRLn2 lqn  qn  vss sky130_fd_pr__res_high_po w=2.85 l=3.48
XRLn3 lqn  qn  vss sky130_fd_pr__res_high_po w=2.85 l=3.48

* Quad drain filter
* 0.9 pF from each drain to vdd takes the 2 f_LO common-mode current of the 25% phases,
* which no differential capacitor would see. Against 0.6 pF it raises the IF pair's
* margin at ss_hot from 0.09 to 0.15 V, for 0.3 to 0.6 dB of gain at the 100 MHz IF.
XCqp  qp   vdd sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XCqn  qn   vdd sky130_fd_pr__cap_mim_m3_1 w=21 l=21

* IF coupling
* 3 pF, so the larger IF gate divides off less of the IF, and 5 kohm, a 15 ns time constant
* Each capacitor is two equal units, because the kit's generator stops at 30 um a side.
* Two 27.31 um squares hold the capacitance of one 38.7 um square at tt.
XCcp1 igp  qp  sky130_fd_pr__cap_mim_m3_1 w=27.31 l=27.31
XCcp2 igp  qp  sky130_fd_pr__cap_mim_m3_1 w=27.31 l=27.31
XCcn1 ign  qn  sky130_fd_pr__cap_mim_m3_1 w=27.31 l=27.31
XCcn2 ign  qn  sky130_fd_pr__cap_mim_m3_1 w=27.31 l=27.31
XRbp  igp  vgif vss sky130_fd_pr__res_high_po w=0.69 l=9.5
XRbn  ign  vgif vss sky130_fd_pr__res_high_po w=0.69 l=9.5

* IF loads
* Six 120 ohm units in series, the unit of the degeneration, so the stage gain is a ratio
* of like resistors. 720 ohm at 1.25 mA drops the same 0.9 V as dl_loads at 1.5 mA.
XRIp1 vdd  lp1 vss sky130_fd_pr__res_high_po w=5.73 l=0.83
XRIp2 lp1  lp2 vss sky130_fd_pr__res_high_po w=5.73 l=0.83
XRIp3 lp2  lp3 vss sky130_fd_pr__res_high_po w=5.73 l=0.83
XRIp4 lp3  lp4 vss sky130_fd_pr__res_high_po w=5.73 l=0.83
XRIp5 lp4  lp5 vss sky130_fd_pr__res_high_po w=5.73 l=0.83
XRIp6 lp5  ifp vss sky130_fd_pr__res_high_po w=5.73 l=0.83
XRIn1 vdd  ln1 vss sky130_fd_pr__res_high_po w=5.73 l=0.83
XRIn2 ln1  ln2 vss sky130_fd_pr__res_high_po w=5.73 l=0.83
XRIn3 ln2  ln3 vss sky130_fd_pr__res_high_po w=5.73 l=0.83
XRIn4 ln3  ln4 vss sky130_fd_pr__res_high_po w=5.73 l=0.83
XRIn5 ln4  ln5 vss sky130_fd_pr__res_high_po w=5.73 l=0.83
XRIn6 ln5  ifn vss sky130_fd_pr__res_high_po w=5.73 l=0.83

* IF degeneration
* Three units in parallel in series with four in parallel, 7/12 of a unit or 70 ohm,
* which is 1/24 of the 14 units under the single replica finger in dl_bias
XRsp1 isp  dp  vss sky130_fd_pr__res_high_po w=5.73 l=0.83
XRsp2 isp  dp  vss sky130_fd_pr__res_high_po w=5.73 l=0.83
XRsp3 isp  dp  vss sky130_fd_pr__res_high_po w=5.73 l=0.83
XRsp4 dp   vss vss sky130_fd_pr__res_high_po w=5.73 l=0.83
XRsp5 dp   vss vss sky130_fd_pr__res_high_po w=5.73 l=0.83
XRsp6 dp   vss vss sky130_fd_pr__res_high_po w=5.73 l=0.83
XRsp7 dp   vss vss sky130_fd_pr__res_high_po w=5.73 l=0.83
XRsn1 isn  dn  vss sky130_fd_pr__res_high_po w=5.73 l=0.83
XRsn2 isn  dn  vss sky130_fd_pr__res_high_po w=5.73 l=0.83
XRsn3 isn  dn  vss sky130_fd_pr__res_high_po w=5.73 l=0.83
XRsn4 dn   vss vss sky130_fd_pr__res_high_po w=5.73 l=0.83
XRsn5 dn   vss vss sky130_fd_pr__res_high_po w=5.73 l=0.83
XRsn6 dn   vss vss sky130_fd_pr__res_high_po w=5.73 l=0.83
XRsn7 dn   vss vss sky130_fd_pr__res_high_po w=5.73 l=0.83

.ends dl_loads_iq
