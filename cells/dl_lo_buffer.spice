* ----------------------------------------------------------------------------
* dl_lo_buffer.spice  self-biased LO inverters, AC-coupled to the quad
* ----------------------------------------------------------------------------

.subckt dl_lo_buffer lop lon xop xon fbp fbn lbp lbn vglo enb vdd vss

* Input coupling
* 1.2 pF against about 0.3 pF of inverter gate keeps 0.34 V peak or more of the LO
XCip  inp  lop  sky130_fd_pr__cap_mim_m3_1 w=24.34 l=24.34
XCin  inn  lon  sky130_fd_pr__cap_mim_m3_1 w=24.34 l=24.34

* LO rail header
* The one switch in a supply path, 1.8 mA mean at 25 mV or less of drop at tt.
* With enb high XMHD holds the rail at vss, where each input follows its output.
* Left floating, the rail sat near 0.5 V and the inverters still passed the LO.
* 200 um gave 27.3 mV of drop at tt once the buffer was drawn, so XMH is 260 um.
XMH   vlo  enb  vdd  vdd sky130_fd_pr__pfet_01v8 w=260 l=0.15 nf=40 ad=37.7   as=39.585 pd=271.6  ps=285.18
XMHD  vlo  enb  vss  vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
XCdp  vlo  vss  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCdn  vlo  vss  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* Inverters
* Edges sharp at 2.9 GHz at the slow corners, 1.8 mA mean at tt with the drawn wiring, PMOS 4.5 times NMOS
XMPp  xop  inp  vlo  vlo sky130_fd_pr__pfet_01v8 w=135 l=0.15 nf=25 ad=20.358 as=20.358 pd=147.94 ps=147.94
XMNp  xop  inp  vss  vss sky130_fd_pr__nfet_01v8 w=29.7 l=0.15 nf=6 ad=4.3065 as=5.742 pd=31.44 ps=41.92
XMPn  xon  inn  vlo  vlo sky130_fd_pr__pfet_01v8 w=135 l=0.15 nf=25 ad=20.358 as=20.358 pd=147.94 ps=147.94
XMNn  xon  inn  vss  vss sky130_fd_pr__nfet_01v8 w=29.7 l=0.15 nf=6 ad=4.3065 as=5.742 pd=31.44 ps=41.92

* Feedback resistors
* The far ends leave as fbp and fbn, and the top cell ties them to xop and xon.
* 6 kohm on the 1.5 pF input node, under 5 ns of bias settling inside the loop
XRfp  fbp  inp  vss sky130_fd_pr__res_high_po w=0.69 l=12.59
XRfn  fbn  inn  vss sky130_fd_pr__res_high_po w=0.69 l=12.59

* Output coupling to the quad gates
* 60 fF into the 35 fF shunt and about 77 fF of quad gate and wire gives 0.3 to 0.4 V peak
XCop  xop  lbp  sky130_fd_pr__cap_mim_m3_1 w=5.35 l=5.35
XCon  xon  lbn  sky130_fd_pr__cap_mim_m3_1 w=5.35 l=5.35

* Quad gate shunt
* The shunt is MIM so that the divider follows the coupling capacitor's corner, which
* narrows the swing spread between the low and high capacitor corners.
XCsp  lbp  vss  sky130_fd_pr__cap_mim_m3_1 w=4.03 l=4.03
XCsn  lbn  vss  sky130_fd_pr__cap_mim_m3_1 w=4.03 l=4.03

* Quad gate bias
* 35 kohm on about 0.17 pF, a bias time constant of 8 ns or less. Each is
* folded into two equal segments in series to keep the cell short.
XRgp1 lbp      lbp_fold vss sky130_fd_pr__res_high_po w=0.69 l=36.51
XRgp2 lbp_fold vglo     vss sky130_fd_pr__res_high_po w=0.69 l=36.51
XRgn1 lbn      lbn_fold vss sky130_fd_pr__res_high_po w=0.69 l=36.51
XRgn2 lbn_fold vglo     vss sky130_fd_pr__res_high_po w=0.69 l=36.51

.ends dl_lo_buffer
