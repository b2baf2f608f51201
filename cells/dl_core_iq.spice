* ----------------------------------------------------------------------------
* dl_core_iq.spice  shared RF stage, eight switches, IF pairs I and Q
* ----------------------------------------------------------------------------

.subckt dl_core_iq gp gn vtail g0 g90 g180 g270 qip qin qqp qqn igip igin igqp igqn
+ ifip ifin ifqp ifqn isip isin isqp isqn vss

* TCT sub-tail
* 20 fingers of the 10/0.3 unit that dl_bias mirrors from iref, so I_T = 20 iref
XMT   tail vtail vss  vss sky130_fd_pr__nfet_01v8 w=200 l=0.3  nf=20 ad=29   as=31.9  pd=205.8  ps=226.38

* RF source-coupled pair
* As in dl_core: 1 mA each at about 0.24 V effective overdrive, W*L = 4.5 um2 for offset
XM1   sp   gp   tail vss sky130_fd_pr__nfet_01v8 w=30  l=0.15 nf=10 ad=4.35 as=5.22  pd=32.9   ps=39.48
XM2   sn   gn   tail vss sky130_fd_pr__nfet_01v8 w=30  l=0.15 nf=10 ad=4.35 as=5.22  pd=32.9   ps=39.48

* Switches on sp, in phase order I+, Q+, I-, Q-
* Twice the single quad's width. Each switch carries the whole 1 mA of its side at the
* top of its phase, where the gate sits 3/4 of the phase swing above vglo. The heavier
* gate divides the AC-coupled phase down, so the conducting switch stays out of triode
* at ss_hot, and the pole of sp and sn, with four sources on each, stays near 6 GHz there.
XSP0  qip  g0   sp   vss sky130_fd_pr__nfet_01v8 w=64  l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64  ps=77.22
XSP1  qqp  g90  sp   vss sky130_fd_pr__nfet_01v8 w=64  l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64  ps=77.22
XSP2  qin  g180 sp   vss sky130_fd_pr__nfet_01v8 w=64  l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64  ps=77.22
XSP3  qqn  g270 sp   vss sky130_fd_pr__nfet_01v8 w=64  l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64  ps=77.22

* Switches on sn, in phase order I-, Q-, I+, Q+
XSN0  qin  g0   sn   vss sky130_fd_pr__nfet_01v8 w=64  l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64  ps=77.22
XSN1  qqn  g90  sn   vss sky130_fd_pr__nfet_01v8 w=64  l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64  ps=77.22
XSN2  qip  g180 sn   vss sky130_fd_pr__nfet_01v8 w=64  l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64  ps=77.22
XSN3  qqp  g270 sn   vss sky130_fd_pr__nfet_01v8 w=64  l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64  ps=77.22

* IF common-source pairs, I and Q
* 24 fingers of 5/0.3 over 1680/24 ohm of degeneration in dl_loads_iq. The replica
* in dl_bias is 10% wider than a finger, so each carries a little under 24 times its 50 uA
XMIP  ifip igip isip vss sky130_fd_pr__nfet_01v8 w=120 l=0.3  nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
XMIN  ifin igin isin vss sky130_fd_pr__nfet_01v8 w=120 l=0.3  nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
XMQP  ifqp igqp isqp vss sky130_fd_pr__nfet_01v8 w=120 l=0.3  nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
XMQN  ifqn igqn isqn vss sky130_fd_pr__nfet_01v8 w=120 l=0.3  nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54

.ends dl_core_iq
