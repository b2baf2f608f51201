* ----------------------------------------------------------------------------
* dl_bias.spice  wide-swing TCT mirror and gate bias replicas
* ----------------------------------------------------------------------------

.subckt dl_bias iref vtail vgrf vglo vgif vdd vss

* Wide-swing reference
* Unit of the sub-tail under a 3 um finger of the RF pair, so its Vds equals the sub-tail's
XMR   nx    iref  vss  vss sky130_fd_pr__nfet_01v8 w=10 l=0.3  nf=1 ad=2.9  as=2.9  pd=20.58 ps=20.58
XMC1  iref  vgrf  nx   vss sky130_fd_pr__nfet_01v8 w=3  l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58  ps=6.58

* Sub-tail gate filter
XRt   iref  vtail vss sky130_fd_pr__res_high_po w=0.69 l=41.35
XCt   vtail vss   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* PMOS copies of iref
* The copy has no cascode, so the loop has no zero-current state.
XMN1  pgate iref  vss  vss sky130_fd_pr__nfet_01v8 w=10 l=0.3  nf=1 ad=2.9  as=2.9  pd=20.58 ps=20.58
XMP0  pgate pgate vdd  vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=8 ad=5.8  as=7.25 pd=42.32 ps=52.9
XMP1  vgrf  pgate vdd  vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=8 ad=5.8  as=7.25 pd=42.32 ps=52.9
XMP2  vglo  pgate vdd  vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 nf=4 ad=2.9  as=4.35 pd=21.16 ps=31.74
XMP3  vgif  pgate vdd  vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=8 ad=5.8  as=7.25 pd=42.32 ps=52.9

* RF pair gate bias
* Pair finger on 2.8 kohm, so the sub-tail Vds is 100 uA times Rg at every corner
XMC2  vgrf  vgrf  ng   vss sky130_fd_pr__nfet_01v8 w=3  l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58  ps=6.58
XRg   ng    vss   vss sky130_fd_pr__res_high_po w=1.41 l=10.95
XCgrf vgrf  vss   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* Quad gate bias
* Switch finger at the crossing density on 11 kohm, so the quad sources sit near 0.55 V
XMQ   vglo  vglo  nq   vss sky130_fd_pr__nfet_01v8 w=4  l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XRq   nq    vss   vss sky130_fd_pr__res_high_po w=0.69 l=22.24
XCglo vglo  vss   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* IF pair gate bias
* One 5/0.3 finger at 100 uA against the 8-finger IF devices
XMI   vgif  vgif  vss  vss sky130_fd_pr__nfet_01v8 w=5  l=0.3  nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCgif vgif  vss   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.ends dl_bias
