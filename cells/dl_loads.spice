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
XCcp  igp qp  sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCcn  ign qn  sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XRbp  igp vgif vss sky130_fd_pr__res_high_po w=0.69 l=9.5
XRbn  ign vgif vss sky130_fd_pr__res_high_po w=0.69 l=9.5

* IF loads
* 900 ohm keeps the IF drains above 0.75 V at 0.8 mA with high resistors
XRIp  vdd ifp vss sky130_fd_pr__res_high_po w=2.85 l=6.64
XRIn  vdd ifn vss sky130_fd_pr__res_high_po w=2.85 l=6.64

* IF degeneration
* Two 129 ohm legs a side
XRsp1 isp vss vss sky130_fd_pr__res_high_po w=5.73 l=1
XRsp2 isp vss vss sky130_fd_pr__res_high_po w=5.73 l=1
XRsn1 isn vss vss sky130_fd_pr__res_high_po w=5.73 l=1
XRsn2 isn vss vss sky130_fd_pr__res_high_po w=5.73 l=1

.ends dl_loads
