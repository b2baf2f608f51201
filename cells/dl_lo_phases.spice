* ----------------------------------------------------------------------------
* dl_lo_phases.spice  25% LO phases, AC-coupled to the switch gates
* ----------------------------------------------------------------------------

.subckt dl_lo_phases xip xin xqp xqn g0 g90 g180 g270 vglo vdd vss

* Phase gates
* xip is high while I is negative, xqp while Q is negative. Each NOR is high
* in one quarter: g0 (I+, Q-), g90 (I+, Q+), g180 (I-, Q+), g270 (I-, Q-).
* First cut: series PMOS 4 times the parallel NMOS
XP0a  p0   xqn  vdd  vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=6.96 pd=42.9 ps=51.48
XP0b  o0   xip  p0   vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=6.96 pd=42.9 ps=51.48
XN0a  o0   xip  vss  vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XN0b  o0   xqn  vss  vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XP1a  p1   xip  vdd  vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=6.96 pd=42.9 ps=51.48
XP1b  o90  xqp  p1   vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=6.96 pd=42.9 ps=51.48
XN1a  o90  xip  vss  vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XN1b  o90  xqp  vss  vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XP2a  p2   xqp  vdd  vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=6.96 pd=42.9 ps=51.48
XP2b  o180 xin  p2   vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=6.96 pd=42.9 ps=51.48
XN2a  o180 xin  vss  vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XN2b  o180 xqp  vss  vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XP3a  p3   xin  vdd  vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=6.96 pd=42.9 ps=51.48
XP3b  o270 xqn  p3   vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=6.96 pd=42.9 ps=51.48
XN3a  o270 xin  vss  vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XN3b  o270 xqn  vss  vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* Coupling to the switch gates
* About 60 fF into two switch gates gives a third of the rail at the gates,
* top plate on the gate side
XC0   g0 o0   sky130_fd_pr__cap_mim_m3_1 w=5.35 l=5.35
XC1   g90 o90  sky130_fd_pr__cap_mim_m3_1 w=5.35 l=5.35
XC2   g180 o180 sky130_fd_pr__cap_mim_m3_1 w=5.35 l=5.35
XC3   g270 o270 sky130_fd_pr__cap_mim_m3_1 w=5.35 l=5.35

* Switch gate bias
* 35 kohm from vglo, as in dl_lo_buffer, so that a stopped LO leaves every gate at vglo
XR0   g0   vglo vss sky130_fd_pr__res_high_po w=0.69 l=74.16
XR1   g90  vglo vss sky130_fd_pr__res_high_po w=0.69 l=74.16
XR2   g180 vglo vss sky130_fd_pr__res_high_po w=0.69 l=74.16
XR3   g270 vglo vss sky130_fd_pr__res_high_po w=0.69 l=74.16

.ends dl_lo_phases
