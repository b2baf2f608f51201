* ----------------------------------------------------------------------------
* dl_lo_phases.spice  25% LO phases, AC-coupled to the switch gates
* ----------------------------------------------------------------------------

.subckt dl_lo_phases xip xin xqp xqn g0 g90 g180 g270 vglo vlo vss

* Phase gates
* xip is high while I is negative, xqp while Q is negative. Each NOR is high
* in one quarter: g0 (I+, Q-), g90 (I+, Q+), g180 (I-, Q+), g270 (I-, Q-).
* The input whose fall starts the phase drives the PMOS next to the output. The
* middle node has then been held at vlo by the outer PMOS for a quarter period,
* so every phase starts from the same state and the four stay equal.
* Each output drives about 40 fF through its coupling. Series PMOS 5 times the
* NMOS; the weak NMOS ends each phase late enough for adjacent phases to hand
* over near a quarter of their swing above vglo.
* At ff_cold the rising outer input kicks the output about 25 mV above vlo
* through the outer PMOS overlap, which a wider NMOS does not cure.
XP0a  p0   xqn  vlo  vlo sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
XP0b  o0   xip  p0   vlo sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
XN0a  o0   xip  vss  vss sky130_fd_pr__nfet_01v8 w=6  l=0.15 nf=2 ad=0.87 as=1.74  pd=6.58  ps=13.16
XN0b  o0   xqn  vss  vss sky130_fd_pr__nfet_01v8 w=6  l=0.15 nf=2 ad=0.87 as=1.74  pd=6.58  ps=13.16
XP1a  p90  xip  vlo  vlo sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
XP1b  o90  xqp  p90  vlo sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
XN1a  o90  xqp  vss  vss sky130_fd_pr__nfet_01v8 w=6  l=0.15 nf=2 ad=0.87 as=1.74  pd=6.58  ps=13.16
XN1b  o90  xip  vss  vss sky130_fd_pr__nfet_01v8 w=6  l=0.15 nf=2 ad=0.87 as=1.74  pd=6.58  ps=13.16
XP2a  p180 xqp  vlo  vlo sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
XP2b  o180 xin  p180 vlo sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
XN2a  o180 xin  vss  vss sky130_fd_pr__nfet_01v8 w=6  l=0.15 nf=2 ad=0.87 as=1.74  pd=6.58  ps=13.16
XN2b  o180 xqp  vss  vss sky130_fd_pr__nfet_01v8 w=6  l=0.15 nf=2 ad=0.87 as=1.74  pd=6.58  ps=13.16
XP3a  p270 xin  vlo  vlo sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
XP3b  o270 xqn  p270 vlo sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
XN3a  o270 xqn  vss  vss sky130_fd_pr__nfet_01v8 w=6  l=0.15 nf=2 ad=0.87 as=1.74  pd=6.58  ps=13.16
XN3b  o270 xin  vss  vss sky130_fd_pr__nfet_01v8 w=6  l=0.15 nf=2 ad=0.87 as=1.74  pd=6.58  ps=13.16

* Coupling to the switch gates
* 60 fF into two 64 um switch gates and wire passes about a third of the gate
* output swing. The phase top then stays near 0.41 V above vglo at LO 0.9 GHz,
* where the full swing leaves the conducting switch least Vds. Top plate on the
* gate side.
XC0   g0   o0   sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XC1   g90  o90  sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XC2   g180 o180 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XC3   g270 o270 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5

* Coupling row dummies
* One at each end of the drawn row, so each coupling has a neighbour on both
* sides. Both plates on vss.
XCdl  vss  vss  sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCdr  vss  vss  sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5

* Switch gate bias
* 24 kohm from vglo on about 0.2 pF, under 10 ns at the high corners; a stopped LO
* leaves every gate at vglo.
XR0   g0   vglo vss sky130_fd_pr__res_high_po w=0.69 l=50.6
XR1   g90  vglo vss sky130_fd_pr__res_high_po w=0.69 l=50.6
XR2   g180 vglo vss sky130_fd_pr__res_high_po w=0.69 l=50.6
XR3   g270 vglo vss sky130_fd_pr__res_high_po w=0.69 l=50.6

.ends dl_lo_phases
