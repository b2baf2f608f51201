* ----------------------------------------------------------------------------
* dl_bias.spice  wide-swing TCT mirror and gate bias generators
* ----------------------------------------------------------------------------

.subckt dl_bias iref vtail vgrf vglo vgif en enb vdd vss

* Wide-swing reference
* Sub-tail unit under a pair finger and a switch finger at their core densities, so XMR sits at the sub-tail's Vds
XMR   nx    iref  vss  vss sky130_fd_pr__nfet_01v8 w=10   l=0.3  nf=1 ad=2.9    as=2.9    pd=20.58  ps=20.58
XMC1  nc    vgrf  nx   vss sky130_fd_pr__nfet_01v8 w=3    l=0.15 nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58
XMW   iref  vglo  nc   vss sky130_fd_pr__nfet_01v8 w=6.4  l=0.15 nf=1 ad=1.856  as=1.856  pd=13.38  ps=13.38

* Start-up clamp
* It carries iref while vgrf is still low, so the pin stays near 1 V instead of being driven above vdd.
* Its leakage at the operating point still flows in XMR and leaves the ratio alone.
XMS   iref  iref  nx   vss sky130_fd_pr__nfet_01v8 w=4    l=1    nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58

* Sub-tail gate filter
* 5.3 kohm on about 1.5 pF, an 8 ns time constant like the other bias networks
XRt   iref  vtail vss sky130_fd_pr__res_high_po w=0.69 l=11.1
XCt   vtail vss   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* PMOS copies of iref
* Half a unit, 50 uA into every copy, uncascoded so the mirror has no zero-current state
XMN1  pgate iref  vss  vss sky130_fd_pr__nfet_01v8 w=5    l=0.3  nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58
* L = 1 holds a copy within 8% of the diode down to the 0.15 V of Vsd that XMP2 has at ss_cold
XMP0  pgate pgate vdd  vdd sky130_fd_pr__pfet_01v8 w=80   l=1    nf=8 ad=11.6   as=14.5   pd=82.32  ps=102.9
XMP1  vgrf  pgate vdd  vdd sky130_fd_pr__pfet_01v8 w=80   l=1    nf=8 ad=11.6   as=14.5   pd=82.32  ps=102.9
XMP2  vglo  pgate vdd  vdd sky130_fd_pr__pfet_01v8 w=80   l=1    nf=8 ad=11.6   as=14.5   pd=82.32  ps=102.9
XMP3  vgif  pgate vdd  vdd sky130_fd_pr__pfet_01v8 w=80   l=1    nf=8 ad=11.6   as=14.5   pd=82.32  ps=102.9

* RF pair gate bias
* Vgs multiplier, vgrf = 1.43 Vgs, instead of a pair replica on a resistor. With a fixed current,
* res_high_po would move the sub-tail Vds by a third over the corners, and this holds it at 0.24 to 0.28 V.
* 2/0.3 at about 18 uA/um, where Vgs follows the pair's Vgs over the corners
XMG   vgrf  ngg   vss  vss sky130_fd_pr__nfet_01v8 w=2    l=0.3  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
XRga  vgrf  ngg   vss sky130_fd_pr__res_high_po w=0.69 l=45.58
XRgb  ngg   vss   vss sky130_fd_pr__res_high_po w=0.69 l=106.15
XCgrf vgrf  vss   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* Quad gate bias
* Vgs multiplier, vglo = 1.66 Vgs. It holds the quad sources at 0.51 to 0.59 V and keeps vglo
* at 1.47 V or less, which leaves XMP2 its 0.15 V at ss_cold.
* Same finger and density as XMG
XMQ   vglo  nqg   vss  vss sky130_fd_pr__nfet_01v8 w=2    l=0.3  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58
XRqa  vglo  nqg   vss sky130_fd_pr__res_high_po w=0.69 l=83.65
XRqb  nqg   vss   vss sky130_fd_pr__res_high_po w=0.69 l=127.38
XCglo vglo  vss   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* IF pair gate bias
* A finger of the IF pair at 50 uA over 28 times the degeneration (14 units in series), so the
* IF current tracks the resistor corner. The replica is 10% wider than a finger, which takes
* the IF pair 0.23 mW lower at tt for 0.1 dB of gain.
XMI    vgif  vgif  nis   vss sky130_fd_pr__nfet_01v8 w=5.5  l=0.3  nf=1 ad=1.595  as=1.595  pd=11.58  ps=11.58
XRis1  nis   nis1  vss sky130_fd_pr__res_high_po w=5.73 l=0.83
XRis2  nis1  nis2  vss sky130_fd_pr__res_high_po w=5.73 l=0.83
XRis3  nis2  nis3  vss sky130_fd_pr__res_high_po w=5.73 l=0.83
XRis4  nis3  nis4  vss sky130_fd_pr__res_high_po w=5.73 l=0.83
XRis5  nis4  nis5  vss sky130_fd_pr__res_high_po w=5.73 l=0.83
XRis6  nis5  nis6  vss sky130_fd_pr__res_high_po w=5.73 l=0.83
XRis7  nis6  nis7  vss sky130_fd_pr__res_high_po w=5.73 l=0.83
XRis8  nis7  nis8  vss sky130_fd_pr__res_high_po w=5.73 l=0.83
XRis9  nis8  nis9  vss sky130_fd_pr__res_high_po w=5.73 l=0.83
XRis10 nis9  nis10 vss sky130_fd_pr__res_high_po w=5.73 l=0.83
XRis11 nis10 nis11 vss sky130_fd_pr__res_high_po w=5.73 l=0.83
XRis12 nis11 nis12 vss sky130_fd_pr__res_high_po w=5.73 l=0.83
XRis13 nis12 nis13 vss sky130_fd_pr__res_high_po w=5.73 l=0.83
XRis14 nis13 vss   vss sky130_fd_pr__res_high_po w=5.73 l=0.83
XCgif  vgif  vss   sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* Enable inverter
* enb drives the LO header gates (up to 600 um) and the five pull-downs below
XMEP  enb   en    vdd  vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
XMEN  enb   en    vss  vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58

* Power-down switches
* With en low the PMOS copies lose their gate drive and every bias line is held at vss.
* XMDI sinks the reference current, 100 uA at 0.1 V or less at ss_cold.
XMDP  pgate en    vdd  vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
XMDI  iref  enb   vss  vss sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58
XMDT  vtail enb   vss  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
XMDR  vgrf  enb   vss  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
XMDL  vglo  enb   vss  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58
XMDF  vgif  enb   vss  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58

.ends dl_bias
