pd test deck
* two inverters and a switch, nested once
.subckt stage a y en vdd vss
XMP  y a  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMN  y a  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMS  y en vss vss sky130_fd_pr__nfet_01v8
+    w=1 l=0.15
.ends stage

.subckt top in out en vdd vss
X1   in  mid en vdd vss stage
X2   mid out en vdd vss stage
XC   out vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends top

Vdd  vdd 0 1.8
Xdut in out en vdd 0 top
.end
