* ----------------------------------------------------------------------------
* dl_rf_input.spice  RF termination, coupling and pair gate bias
* ----------------------------------------------------------------------------

.subckt dl_rf_input rfp rfn gp gn vgrf vss

* Termination, 50 ohm a side
* Four 200 ohm legs in parallel, because one 50 ohm leg would be mostly head resistance
XRtp1 rfp vss vss sky130_fd_pr__res_high_po w=5.73 l=2.25
XRtp2 rfp vss vss sky130_fd_pr__res_high_po w=5.73 l=2.25
XRtp3 rfp vss vss sky130_fd_pr__res_high_po w=5.73 l=2.25
XRtp4 rfp vss vss sky130_fd_pr__res_high_po w=5.73 l=2.25
XRtn1 rfn vss vss sky130_fd_pr__res_high_po w=5.73 l=2.25
XRtn2 rfn vss vss sky130_fd_pr__res_high_po w=5.73 l=2.25
XRtn3 rfn vss vss sky130_fd_pr__res_high_po w=5.73 l=2.25
XRtn4 rfn vss vss sky130_fd_pr__res_high_po w=5.73 l=2.25

* AC coupling
* 2 pF is 80 ohm at 1 GHz against the high-impedance pair gate, bottom plate on the pin side.
* Two units a side, because the kit's MIM generator stops at 30 um.
XCcp1 gp  rfp sky130_fd_pr__cap_mim_m3_1 w=22.27 l=22.27
XCcp2 gp  rfp sky130_fd_pr__cap_mim_m3_1 w=22.27 l=22.27
XCcn1 gn  rfn sky130_fd_pr__cap_mim_m3_1 w=22.27 l=22.27
XCcn2 gn  rfn sky130_fd_pr__cap_mim_m3_1 w=22.27 l=22.27

* Gate bias
* 5 kohm with the 2 pF coupling gives a 10 ns time constant
XRbp  gp  vgrf vss sky130_fd_pr__res_high_po w=0.69 l=9.5
XRbn  gn  vgrf vss sky130_fd_pr__res_high_po w=0.69 l=9.5

.ends dl_rf_input
