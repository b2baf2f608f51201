* ----------------------------------------------------------------------------
* dl_lo_buffer.spice  self-biased LO inverters, AC-coupled to the quad
* ----------------------------------------------------------------------------

.subckt dl_lo_buffer lop lon xop xon fbp fbn lbp lbn vglo vdd vss

* Input coupling
* 0.5 pF with the 20 kohm feedback resistor gives a 10 ns bias time constant
XCip  inp  lop  sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCin  inn  lon  sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* Inverters
* PMOS 4.5 times the NMOS puts the trip point near vdd/2 on this kit
XMPp  xop  inp  vdd  vdd sky130_fd_pr__pfet_01v8 w=27 l=0.15 nf=6 ad=3.915 as=5.22 pd=28.74 ps=38.32
XMNp  xop  inp  vss  vss sky130_fd_pr__nfet_01v8 w=6  l=0.15 nf=2 ad=0.87  as=1.74 pd=6.58  ps=13.16
XMPn  xon  inn  vdd  vdd sky130_fd_pr__pfet_01v8 w=27 l=0.15 nf=6 ad=3.915 as=5.22 pd=28.74 ps=38.32
XMNn  xon  inn  vss  vss sky130_fd_pr__nfet_01v8 w=6  l=0.15 nf=2 ad=0.87  as=1.74 pd=6.58  ps=13.16

* Feedback resistors
* The far ends leave as fbp and fbn, and the top cell ties them to xop and xon.
XRfp  fbp  inp  vss sky130_fd_pr__res_high_po w=0.69 l=41.35
XRfn  fbn  inn  vss sky130_fd_pr__res_high_po w=0.69 l=41.35

* Output coupling to the quad gates
* 41 fF against about 65 fF of quad gate leaves 0.35 V peak of a rail-to-rail edge
XCop  xop  lbp  sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XCon  xon  lbn  sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XRgp  lbp  vglo vss sky130_fd_pr__res_high_po w=0.69 l=83.8
XRgn  lbn  vglo vss sky130_fd_pr__res_high_po w=0.69 l=83.8

.ends dl_lo_buffer
