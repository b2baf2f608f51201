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
* First cut at the single quad's switch size
XSP0  qip  g0   sp   vss sky130_fd_pr__nfet_01v8 w=32  l=0.15 nf=8  ad=4.64 as=5.8   pd=34.32  ps=42.9
XSP1  qqp  g90  sp   vss sky130_fd_pr__nfet_01v8 w=32  l=0.15 nf=8  ad=4.64 as=5.8   pd=34.32  ps=42.9
XSP2  qin  g180 sp   vss sky130_fd_pr__nfet_01v8 w=32  l=0.15 nf=8  ad=4.64 as=5.8   pd=34.32  ps=42.9
XSP3  qqn  g270 sp   vss sky130_fd_pr__nfet_01v8 w=32  l=0.15 nf=8  ad=4.64 as=5.8   pd=34.32  ps=42.9

* Switches on sn, in phase order I-, Q-, I+, Q+
XSN0  qin  g0   sn   vss sky130_fd_pr__nfet_01v8 w=32  l=0.15 nf=8  ad=4.64 as=5.8   pd=34.32  ps=42.9
XSN1  qqn  g90  sn   vss sky130_fd_pr__nfet_01v8 w=32  l=0.15 nf=8  ad=4.64 as=5.8   pd=34.32  ps=42.9
XSN2  qip  g180 sn   vss sky130_fd_pr__nfet_01v8 w=32  l=0.15 nf=8  ad=4.64 as=5.8   pd=34.32  ps=42.9
XSN3  qqp  g270 sn   vss sky130_fd_pr__nfet_01v8 w=32  l=0.15 nf=8  ad=4.64 as=5.8   pd=34.32  ps=42.9

* IF common-source pairs, I and Q
* First cut at the single mixer's 28 fingers of the 5/0.3 replica finger
XMIP  ifip igip isip vss sky130_fd_pr__nfet_01v8 w=140 l=0.3  nf=28 ad=20.3 as=21.75 pd=148.12 ps=158.7
XMIN  ifin igin isin vss sky130_fd_pr__nfet_01v8 w=140 l=0.3  nf=28 ad=20.3 as=21.75 pd=148.12 ps=158.7
XMQP  ifqp igqp isqp vss sky130_fd_pr__nfet_01v8 w=140 l=0.3  nf=28 ad=20.3 as=21.75 pd=148.12 ps=158.7
XMQN  ifqn igqn isqn vss sky130_fd_pr__nfet_01v8 w=140 l=0.3  nf=28 ad=20.3 as=21.75 pd=148.12 ps=158.7

.ends dl_core_iq
