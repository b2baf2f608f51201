* ----------------------------------------------------------------------------
* dl_lo_iq.spice  self-biased LO inverters, I and Q
* ----------------------------------------------------------------------------

.subckt dl_lo_iq loip loin loqp loqn xip xin xqp xqn fbip fbin fbqp fbqn enb vlo vdd vss

* Input coupling
* 1.2 pF against about 0.2 pF of inverter gate keeps most of the LO at the gate
XCip  inip loip sky130_fd_pr__cap_mim_m3_1 w=24.34 l=24.34
XCin  inin loin sky130_fd_pr__cap_mim_m3_1 w=24.34 l=24.34
XCqp  inqp loqp sky130_fd_pr__cap_mim_m3_1 w=24.34 l=24.34
XCqn  inqn loqn sky130_fd_pr__cap_mim_m3_1 w=24.34 l=24.34

* LO rail header
* The one switch in a supply path. The four inverters and the phase gates draw
* 4.2 mA mean from vlo at 25 mV or less of drop at tt. With enb high XMHD holds
* the rail at vss, where each input follows its output.
* 450 um gave 30.0 mV of drop at tt, so XMH is 600 um.
XMH   vlo  enb  vdd  vdd sky130_fd_pr__pfet_01v8 w=600 l=0.15 nf=120 ad=87.0  as=88.45 pd=634.8 ps=645.38
XMHD  vlo  enb  vss  vss sky130_fd_pr__nfet_01v8 w=2   l=0.15 nf=1   ad=0.58  as=0.58  pd=4.58  ps=4.58
XCd1  vlo  vss  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCd2  vlo  vss  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCd3  vlo  vss  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCd4  vlo  vss  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* Inverters
* Each drives four phase-gate inputs, about 72 um of gate, and is kept small for
* power. At this size sp and sn stay above 0.6 V at LO 2.9 GHz and ss_cold.
* PMOS 4.6 times NMOS.
XMPip xip  inip vlo  vlo sky130_fd_pr__pfet_01v8 w=92 l=0.15 nf=16 ad=13.34 as=15.01 pd=96.64 ps=108.7
XMNip xip  inip vss  vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4  ad=2.9   as=4.35  pd=21.16 ps=31.74
XMPin xin  inin vlo  vlo sky130_fd_pr__pfet_01v8 w=92 l=0.15 nf=16 ad=13.34 as=15.01 pd=96.64 ps=108.7
XMNin xin  inin vss  vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4  ad=2.9   as=4.35  pd=21.16 ps=31.74
XMPqp xqp  inqp vlo  vlo sky130_fd_pr__pfet_01v8 w=92 l=0.15 nf=16 ad=13.34 as=15.01 pd=96.64 ps=108.7
XMNqp xqp  inqp vss  vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4  ad=2.9   as=4.35  pd=21.16 ps=31.74
XMPqn xqn  inqn vlo  vlo sky130_fd_pr__pfet_01v8 w=92 l=0.15 nf=16 ad=13.34 as=15.01 pd=96.64 ps=108.7
XMNqn xqn  inqn vss  vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4  ad=2.9   as=4.35  pd=21.16 ps=31.74

* Feedback resistors
* The far ends leave as ports, and the top cell ties each to its inverter output.
* 6 kohm on the 1.4 pF input node, about 1 ns of bias settling inside the loop
XRfip fbip inip vss sky130_fd_pr__res_high_po w=0.69 l=12.59
XRfin fbin inin vss sky130_fd_pr__res_high_po w=0.69 l=12.59
XRfqp fbqp inqp vss sky130_fd_pr__res_high_po w=0.69 l=12.59
XRfqn fbqn inqn vss sky130_fd_pr__res_high_po w=0.69 l=12.59

.ends dl_lo_iq
