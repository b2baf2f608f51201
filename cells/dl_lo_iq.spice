* ----------------------------------------------------------------------------
* dl_lo_iq.spice  self-biased LO inverters, I and Q
* ----------------------------------------------------------------------------

.subckt dl_lo_iq loip loin loqp loqn xip xin xqp xqn fbip fbin fbqp fbqn vdd vss

* Input coupling
* 1.2 pF against the inverter gate, as in dl_lo_buffer
XCip  inip loip sky130_fd_pr__cap_mim_m3_1 w=24.34 l=24.34
XCin  inin loin sky130_fd_pr__cap_mim_m3_1 w=24.34 l=24.34
XCqp  inqp loqp sky130_fd_pr__cap_mim_m3_1 w=24.34 l=24.34
XCqn  inqn loqn sky130_fd_pr__cap_mim_m3_1 w=24.34 l=24.34

* Inverters
* First cut at the single buffer's sizes, PMOS 4.5 times NMOS
XMPip xip  inip vdd  vdd sky130_fd_pr__pfet_01v8 w=150 l=0.15 nf=25 ad=22.62 as=22.62 pd=163.54 ps=163.54
XMNip xip  inip vss  vss sky130_fd_pr__nfet_01v8 w=33  l=0.15 nf=6  ad=4.785 as=6.38  pd=34.74  ps=46.32
XMPin xin  inin vdd  vdd sky130_fd_pr__pfet_01v8 w=150 l=0.15 nf=25 ad=22.62 as=22.62 pd=163.54 ps=163.54
XMNin xin  inin vss  vss sky130_fd_pr__nfet_01v8 w=33  l=0.15 nf=6  ad=4.785 as=6.38  pd=34.74  ps=46.32
XMPqp xqp  inqp vdd  vdd sky130_fd_pr__pfet_01v8 w=150 l=0.15 nf=25 ad=22.62 as=22.62 pd=163.54 ps=163.54
XMNqp xqp  inqp vss  vss sky130_fd_pr__nfet_01v8 w=33  l=0.15 nf=6  ad=4.785 as=6.38  pd=34.74  ps=46.32
XMPqn xqn  inqn vdd  vdd sky130_fd_pr__pfet_01v8 w=150 l=0.15 nf=25 ad=22.62 as=22.62 pd=163.54 ps=163.54
XMNqn xqn  inqn vss  vss sky130_fd_pr__nfet_01v8 w=33  l=0.15 nf=6  ad=4.785 as=6.38  pd=34.74  ps=46.32

* Feedback resistors
* The far ends leave as ports, and the top cell ties each to its inverter output.
XRfip fbip inip vss sky130_fd_pr__res_high_po w=0.69 l=12.59
XRfin fbin inin vss sky130_fd_pr__res_high_po w=0.69 l=12.59
XRfqp fbqp inqp vss sky130_fd_pr__res_high_po w=0.69 l=12.59
XRfqn fbqn inqn vss sky130_fd_pr__res_high_po w=0.69 l=12.59

.ends dl_lo_iq
