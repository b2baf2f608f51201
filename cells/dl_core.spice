* ----------------------------------------------------------------------------
* dl_core.spice  TCT sub-tail, RF pair, switching quad, IF pair
* ----------------------------------------------------------------------------

.subckt dl_core gp gn vtail lbp lbn qp qn igp ign ifp ifn isp isn vss

* TCT sub-tail
* 20 fingers of the 10/0.3 unit that dl_bias mirrors from iref, so I_T = 20 iref
XMT  tail vtail vss  vss sky130_fd_pr__nfet_01v8 w=200 l=0.3  nf=20 ad=29   as=31.9 pd=205.8 ps=226.38

* RF source-coupled pair
* 1 mA each at about 0.24 V effective overdrive sets IIP3, W*L = 4.5 um2 for offset
XM1  sp   gp    tail vss sky130_fd_pr__nfet_01v8 w=30  l=0.15 nf=10 ad=4.35 as=5.22 pd=32.9  ps=39.48
XM2  sn   gn    tail vss sky130_fd_pr__nfet_01v8 w=30  l=0.15 nf=10 ad=4.35 as=5.22 pd=32.9  ps=39.48

* Switching quad
* wide enough that 0.5 mA at the LO crossing needs under 0.95 V of Vgs at ss_cold
XM3  qp   lbp   sp   vss sky130_fd_pr__nfet_01v8 w=32  l=0.15 nf=8  ad=4.64 as=5.8  pd=34.32 ps=42.9
XM4  qn   lbn   sp   vss sky130_fd_pr__nfet_01v8 w=32  l=0.15 nf=8  ad=4.64 as=5.8  pd=34.32 ps=42.9
XM5  qp   lbn   sn   vss sky130_fd_pr__nfet_01v8 w=32  l=0.15 nf=8  ad=4.64 as=5.8  pd=34.32 ps=42.9
XM6  qn   lbp   sn   vss sky130_fd_pr__nfet_01v8 w=32  l=0.15 nf=8  ad=4.64 as=5.8  pd=34.32 ps=42.9

* IF common-source pair
* 28 fingers of 5/0.3, 10% narrower than the replica in dl_bias, 1.42 mA each at tt. The output intercept
* of a degenerated pair grows with its current, so it takes what the power budget leaves.
XM7  ifp  igp   isp  vss sky130_fd_pr__nfet_01v8 w=140 l=0.3  nf=28 ad=20.3 as=21.75 pd=148.12 ps=158.7
XM8  ifn  ign   isn  vss sky130_fd_pr__nfet_01v8 w=140 l=0.3  nf=28 ad=20.3 as=21.75 pd=148.12 ps=158.7

.ends dl_core
