# ----------------------------------------------------------------------------
# dl_bias.tcl  layout of the bias generator
# ----------------------------------------------------------------------------

# Device sizes
# w is the total over the fingers, as in cells/dl_bias.spice
set copy_size    {device pfet_01v8 w 80 l 1 nf 8}
set ref_size     {w 10  l 0.3  nf 1}
set grf_size     {w 3   l 0.15 nf 1}
set glo_size     {w 6.4 l 0.15 nf 1}
set clamp_size   {w 4   l 1    nf 1}
set half_size    {w 5   l 0.3  nf 1}
set replica_size {w 5.5 l 0.3  nf 1}
set mult_size    {w 2   l 0.3  nf 1}
set sink_size    {w 4   l 0.15 nf 1}
set pull_size    {w 1   l 0.15 nf 1}
set inv_n_size   {w 2   l 0.15 nf 1}
set inv_p_size   {device pfet_01v8 w 4 l 0.15 nf 1}
set lift_size    {device pfet_01v8 w 1 l 0.15 nf 1}

# PMOS copies as A B C D D C B A, each device in two units
# The diode sits in the middle, and every copy has its centroid on the axis.
set copies {xmp1 xmp2 xmp3 xmp0}

source layout/draw.tcl

# ----------------------------------------------------------------------------
# Local helpers
# ----------------------------------------------------------------------------

# Place a unit with its left edge at x
proc put {name size fingers x cy {mirror 0}} {
    set width [place $name $size $fingers $cy $mirror]
    shift $name [expr {$x + $width / 2.0}]
    expr {$x + $width}
}

# Left and right contact columns of a single-finger NMOS unit
proc column_x {name side} {
    global column_offset
    if {$side eq "left"} {
        expr {[left $name] + $column_offset}
    } else {
        expr {[right $name] - $column_offset}
    }
}

# m1 between the facing columns of two neighbouring units
proc bridge {left_name right_name y} {
    rect m1 [expr {[column_x $left_name right] - 0.115}] [expr {$y - 0.15}] \
            [expr {[column_x $right_name left] + 0.115}] [expr {$y + 0.15}]
}

# Top gate pad of a single-finger unit tied to one of its columns
proc gate_tie {name side} {
    set x [column_x $name $side]
    set cx [get $name cx]
    rect m1 $cx [expr {[top $name] - 0.2}] [expr {$x + ($side eq "left" ? -0.115 : 0.115)}] \
            [expr {[top $name] + 0.39}]
}

# Unit with its diffusion top at y
proc put_top {name size x y} {
    put $name $size 1 $x [expr {$y - [dict get $size w] / 2.0}]
}

# Drain column up to an m2 line across other tracks, by way of m3
proc jumper {x y0 y1} {
    via via1 $x $y0 v
    via via2 $x $y0
    vertical m3 $x $y0 $y1 0.3
    via via2 $x $y1
}

# The unused gate pad of a single-finger unit is too small alone (met1.6).
proc pad_patch {name side} {
    set cx [get $name cx]
    if {$side eq "top"} {
        rect m1 [expr {$cx - 0.145}] [expr {[top $name] + 0.16}] [expr {$cx + 0.145}] [expr {[top $name] + 0.6}]
    } else {
        rect m1 [expr {$cx - 0.145}] [expr {[bottom $name] - 0.6}] [expr {$cx + 0.145}] [expr {[bottom $name] - 0.16}]
    }
}

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------
# Resistor lines at the bottom, the NMOS units, PMOS row and IF-bias replica
# in one band above them, the capacitors on top. The ring's inner lower left
# corner is the origin.

load dl_bias -silent
units microns
box values 0 0 0 0

set line_gap   2.0
set line_y(1)  $margin
set line_y(2)  [expr {$margin + $line_gap}]
set line_y(3)  [expr {$margin + 2 * $line_gap}]

# Channel lines between the resistors and the devices
set chan_y(vss)  6.8
set chan_y(nqg)  7.4
set chan_y(ngg)  8.0
set chan_y(vglo) 8.6
set chan_y(vgrf) 9.2

set cy 15.5

# Tracks across the device band
set track_y(vdd)   [expr {$cy + 4.0}]
set track_y(pgate) [expr {$cy + 2.0}]
set track_y(nx)    [expr {$cy + 1.2}]
set track_y(vgrf)  [expr {$cy + 0.5}]
set track_y(vglo)  [expr {$cy - 0.5}]
set track_y(vgif)  [expr {$cy - 2.0}]
set track_y(nis)   [expr {$cy + 2.2}]
set iref_y         [expr {$cy + 6.0}]

set cap_y    23.5
# Top-plate feeds stay 1.34 from the capacitor (capm.11).
set feed_y   [expr {$cap_y - 1.6}]
set cap_w    22.2
set cap_gap  1.2

# ----------------------------------------------------------------------------
# Resistor lines
# ----------------------------------------------------------------------------
# Each multiplier's pair lies on neighbouring lines. nqg joins the left ends
# of lines 1 and 3, ngg the right ends of lines 2 and 3.

set res(xrqb) [passive xrqb res_high_po_0p69 {l 127.38 guard 0} $margin $line_y(1) clockwise]
set res(xrqa) [passive xrqa res_high_po_0p69 {l 83.65 guard 0} $margin $line_y(3) clockwise]
set res(xrga) [passive xrga res_high_po_0p69 {l 45.58 guard 0} \
                   [expr {[lindex $res(xrqa) 2] + 1.0}] $line_y(3) clockwise]
set inner_w [expr {[lindex $res(xrga) 2] + $margin}]
# A 0p69 resistor's heads add 4.16 to its length.
set xrgb_length [expr {106.15 + 4.16}]
set res(xrgb) [passive xrgb res_high_po_0p69 {l 106.15 guard 0} \
                   [expr {[lindex $res(xrga) 2] - $xrgb_length}] $line_y(2) clockwise]
if {abs([lindex $res(xrgb) 2] - [lindex $res(xrga) 2]) > 0.01} {
    error "xrgb does not end under xrga"
}

# Terminal centres, 1.08 in from each end of a line
proc end_x {name side} {
    global res
    if {$side eq "left"} {
        expr {[lindex $res($name) 0] + 1.08}
    } else {
        expr {[lindex $res($name) 2] - 1.08}
    }
}
proc end_y {name} {
    global res
    expr {([lindex $res($name) 1] + [lindex $res($name) 3]) / 2.0}
}

# ----------------------------------------------------------------------------
# Reference, clamp and multiplier devices
# ----------------------------------------------------------------------------
# Columns from left to right: XMS nx|iref, XMW iref|nc, XMC1 nc|nx,
# XMR nx|vss, XMN1 vss|pgate, XMG vgrf|vss, XMQ vss|vglo. Neighbours that
# share a net are joined by m1 across the gap.

# Start-up clamp beside the cascode
set x [put xms $clamp_size 1 $margin $cy]
# Cascodes beside the reference unit
set x [put xmw $glo_size 1 [expr {$x + 1.0}] $cy]
set x [put xmc1 $grf_size 1 [expr {$x + 1.0}] $cy]
# Reference unit
set x [put xmr $ref_size 1 [expr {$x + 1.0}] $cy]
# PMOS mirror input
set x [put xmn1 $half_size 1 [expr {$x + 1.0}] $cy]
# Vgs multipliers, sharing their source column
set x [put xmg $mult_size 1 [expr {$x + 1.0}] $cy]
set x [put xmq $mult_size 1 [expr {$x + 1.0}] $cy]

# ----------------------------------------------------------------------------
# Power-down switches and enable inverter
# ----------------------------------------------------------------------------
# The pull-downs sit under the tracks of their own lines, low enough for the
# ring to tap them (LU.2). Their tops are level, so one bar carries enb. The
# inverter straddles the well edge and the pgate pull-up sits beside it.

set switch_top [expr {$cy - 2.9}]
set switch_y   [expr {$switch_top - 0.5}]
set inverter_y [expr {$cy + 3.0}]
set x [put_top xmdi $sink_size [expr {$x + 1.0}] $switch_top]
set x [put_top xmdt $pull_size [expr {$x + 1.0}] $switch_top]
set x [put_top xmdr $pull_size [expr {$x + 1.0}] $switch_top]
set x [put_top xmdl $pull_size [expr {$x + 1.0}] $switch_top]
set x [put_top xmdf $pull_size [expr {$x + 1.0}] $switch_top]
set x [put_top xmen $inv_n_size [expr {$x + 1.0}] $switch_top]

set well_x0 [expr {$x + 1.0}]
set x [put xmep $inv_p_size 1 $well_x0 $inverter_y]
set x [put xmdp $lift_size 1 [expr {$x + 1.0}] $track_y(pgate)]

# ----------------------------------------------------------------------------
# PMOS copies of iref
# ----------------------------------------------------------------------------

set x [put dummy_copy_left $copy_size 1 [expr {$x + 1.0}] $cy]
set order [concat $copies [lreverse $copies]]
set copy_units {}
foreach device $order {
    set suffix [expr {[lsearch $copy_units ${device}_a] < 0 ? "a" : "b"}]
    set name ${device}_$suffix
    set x [put $name $copy_size [expr {[dict get $copy_size nf] / 2}] [expr {$x + 1.0}] $cy \
               [expr {$suffix eq "b"}]]
    lappend copy_units $name
}
set well_x1 [put dummy_copy_right $copy_size 1 [expr {$x + 1.0}] $cy 1]

# IF-bias replica, gate on its drain
set x [put xmi $replica_size 1 [expr {$well_x1 + 1.5}] $cy]

# Substrate tap beside the replica, which is too far from the ring (LU.2)
set tap_x0 [expr {$x + 0.5}]
set tap_x1 [expr {$tap_x0 + 0.6}]

# IF-bias degeneration, 14 like units in two rows
set array_x [expr {$tap_x1 + 1.0}]
set array_pitch 6.21
set array_y [expr {$cy - 5.25}]
passive xris res_high_po_5p73 {l 0.83 guard 0 nx 7 m 2} $array_x $array_y

# ----------------------------------------------------------------------------
# Capacitors and sub-tail filter resistor
# ----------------------------------------------------------------------------

set filter_x [expr {[get xms cx] - 0.345}]
set res(xrt) [passive xrt res_high_po_0p69 {l 11.1 guard 0} $filter_x $cap_y]
set cap_x 3.6
foreach name {xct xcgrf xcglo xcgif} {
    set cap($name) [passive $name cap_mim_m3_1 [list w $cap_w l $cap_w] $cap_x $cap_y]
    set cap_x [expr {[lindex $cap($name) 2] + $cap_gap}]
}
set ring_top [expr {[lindex $cap(xcgif) 3] + 1.0}]

# ----------------------------------------------------------------------------
# n-well and its tap
# ----------------------------------------------------------------------------

set rail_y0 [expr {$cy + 5.9}]
set rail_y1 [expr {$cy + 6.5}]
rect nwell $well_x0 [expr {$cy - 5.5}] $well_x1 [expr {$rail_y1 + 0.25}]
tap_strip nsd [expr {$well_x0 + 0.25}] $rail_y0 [expr {$well_x1 - 0.25}] $rail_y1

# Dummies tied to vdd on m1 up to the tap
foreach name {dummy_copy_left dummy_copy_right} {
    rect m1 [expr {[left $name] + $well_margin}] [expr {[bottom $name] - $pad_reach}] \
            [expr {[right $name] - $well_margin}] $rail_y0
}

# ----------------------------------------------------------------------------
# PMOS wiring
# ----------------------------------------------------------------------------
# Sources on the even columns, drains on the odd ones. The gates are joined
# by a bar at each end of the fingers, and the diode's drains reach both bars.

set first [lindex $copy_units 0]
set last [lindex $copy_units end]
bar $first top [left $first] [right $last]
bar $first bottom [left $first] [right $last]
foreach name {xmp0_a xmp0_b} {
    foreach x [columns $name 1] {
        rect m1 [expr {$x - 0.115}] [expr {[top $name] - 0.1}] [expr {$x + 0.115}] [bar_y $name top]
        rect m1 [expr {$x - 0.115}] [bar_y $name bottom] [expr {$x + 0.115}] [expr {[bottom $name] + 0.1}]
    }
}

set sources {}
foreach name $copy_units {
    lappend sources {*}[columns $name 0]
    lappend drains([string range $name 0 end-2]) {*}[columns $name 1]
}
foreach name {dummy_copy_left dummy_copy_right} {
    lappend sources [get $name cx]
}
set sources [lsort -real $sources]
track $track_y(vdd) [lindex $sources 0] [lindex $sources end] $sources

# Drain tracks run out of the row to the NMOS units on either side.
set span(pgate) [list [column_x xmn1 right] [lindex [lsort -real $drains(xmp0)] end]]
set span(vgrf)  [list [column_x xmg left] [lindex [lsort -real $drains(xmp1)] end]]
set span(vglo)  [list [column_x xmq right] [lindex [lsort -real $drains(xmp2)] end]]
set span(vgif)  [list [column_x xmdf left] [column_x xmi left]]
foreach {device net nmos side} {xmp0 pgate xmn1 right xmp1 vgrf xmg left xmp2 vglo xmq right xmp3 vgif xmi left} {
    lassign $span($net) x0 x1
    track $track_y($net) [expr {$x0 - 0.16}] [expr {$x1 + 0.16}] \
        [concat $drains($device) [column_x $nmos $side]]
}

# ----------------------------------------------------------------------------
# NMOS wiring
# ----------------------------------------------------------------------------

bridge xms xmw $cy
bridge xmw xmc1 $cy
bridge xmc1 xmr $cy
bridge xmr xmn1 $cy
bridge xmg xmq $cy

# nx from the clamp to the cascode
track $track_y(nx) [expr {[column_x xms left] - 0.16}] [expr {[column_x xmc1 right] + 0.16}] \
    [list [column_x xms left] [column_x xmc1 right]]

# iref on the gates of the clamp, the reference and the mirror input
gate_tie xms right
foreach name {xms xmr xmn1} {
    stub $name top $iref_y
}
horizontal m2 $iref_y [expr {[get xms cx] - 0.16}] [expr {[column_x xmdi left] + 0.16}]

# Cascode and multiplier gates down to the channel
stub xmc1 bottom $chan_y(vgrf)
stub xmw bottom $chan_y(vglo)
stub xmg bottom $chan_y(ngg)
stub xmq bottom $chan_y(nqg)

foreach {name side} {xmw top xmc1 top xmg top xmq top xms bottom xmr bottom xmn1 bottom xmi bottom
                     xmdi bottom xmdt bottom xmdr bottom xmdl bottom xmdf bottom xmen bottom
                     xmep top xmdp top} {
    pad_patch $name $side
}

# Shared sources down to the vss line
foreach pair {{xmr xmn1} {xmg xmq}} {
    lassign $pair left_name right_name
    set x [expr {([right $left_name] + [left $right_name]) / 2.0}]
    vertical m1 $x $chan_y(vss) $cy 0.3
    via via1 $x $chan_y(vss) v
}

# Replica's substrate tap down to the vss line
tap_strip psd $tap_x0 [expr {$cy - 5.0}] $tap_x1 [expr {$cy + 5.0}]
set x [expr {($tap_x0 + $tap_x1) / 2.0}]
vertical m1 $x $chan_y(vss) [expr {$cy - 4.8}] 0.3
via via1 $x $chan_y(vss) v

# IF-bias replica: gate on its drain, source to the first unit
gate_tie xmi left
set x [column_x xmi right]
set nis_x [expr {$array_x + 1.2}]
set nis_y [expr {$array_y + 5.51 + 3.9}]
via via1 $x $track_y(nis) v
horizontal m2 $track_y(nis) [expr {$x - 0.16}] [expr {$nis_x + 0.15}]
vertical m2 $nis_x $track_y(nis) $nis_y 0.3
via via1 $nis_x $nis_y v

# ----------------------------------------------------------------------------
# Power-down wiring
# ----------------------------------------------------------------------------

# Switch sources down to the vss line
foreach pair {{xmdi xmdt} {xmdr xmdl} {xmdf xmen}} {
    lassign $pair left_name right_name
    bridge $left_name $right_name $switch_y
    set x [expr {([right $left_name] + [left $right_name]) / 2.0}]
    vertical m1 $x $chan_y(vss) $switch_y 0.3
    via via1 $x $chan_y(vss) v
}

# Drains to their lines
jumper [column_x xmdi left] $switch_y $iref_y
jumper [column_x xmdr left] $switch_y $track_y(vgrf)
jumper [column_x xmdl right] $switch_y $track_y(vglo)
set x [column_x xmdf left]
via via1 $x $switch_y v
vertical m2 $x $switch_y $track_y(vgif) 0.3

# vtail from the top plate of XCt
set x [column_x xmdt right]
via via1 $x $switch_y v
via via2 $x $switch_y
vertical m3 $x $switch_y $feed_y 0.3
via via3 $x $feed_y
vertical m4 $x $feed_y [expr {$cap_y + 1.0}] 0.4

# enb bar on the switch gates
set gate_y [bar_y xmdi top]
set enb_gap_x [expr {([right xmdf] + [left xmen]) / 2.0}]
horizontal m1 $gate_y [left xmdi] [expr {$enb_gap_x + 0.16}] 0.23
via via1 $enb_gap_x $gate_y
via via2 $enb_gap_x $gate_y

# enb from the inverter drains on m3
set enb_x [lindex [columns xmep 0] 0]
foreach {x y} [list [column_x xmen right] $switch_y $enb_x $inverter_y] {
    via via1 $x $y v
    via via2 $x $y
}
horizontal m3 $switch_y [expr {$enb_gap_x - 0.15}] [expr {$enb_x + 0.15}]
vertical m3 $enb_gap_x $switch_y $gate_y 0.3
vertical m3 $enb_x $switch_y $inverter_y 0.3

# en comb on the inverter and pull-up gates
set en_x0 [expr {[get xmen cx] - 0.145}]
set en_x1 [expr {[get xmdp cx] + 0.15}]
horizontal m1 $gate_y $en_x0 $en_x1 0.23
foreach name {xmep xmdp} {
    vertical m1 [get $name cx] $gate_y [expr {[bottom $name] - 0.25}] 0.3
}

# Shared vdd column of the PMOS pair up to the tap, pull-up drain on pgate
set lift_x [lindex [columns xmdp 1] 0]
rect m1 [expr {[lindex [columns xmep 1] 0] - 0.115}] [expr {$track_y(pgate) - 0.15}] \
        [expr {[lindex [columns xmdp 0] 0] + 0.115}] [expr {$track_y(pgate) + 0.15}]
vertical m1 [expr {([right xmep] + [left xmdp]) / 2.0}] $track_y(pgate) [expr {$rail_y0 + 0.3}] 0.3
via via1 $lift_x $track_y(pgate) v

# ----------------------------------------------------------------------------
# IF-bias degeneration chain
# ----------------------------------------------------------------------------
# Each column's two units are joined across the gap between the rows. The
# columns are then joined alternately along the bottom and the top, so the
# chain ends at the lower right unit.

for {set k 0} {$k < 7} {incr k} {
    set x0 [expr {$array_x + $k * $array_pitch + 0.02}]
    set x1 [expr {$x0 + 5.69}]
    rect m1 $x0 [expr {$array_y + 4.8}] $x1 [expr {$array_y + 5.7}]
    if {$k < 6} {
        if {$k % 2 == 0} {
            set y0 [expr {$array_y + 0.06}]
        } else {
            set y0 [expr {$array_y + 5.51 + 2.885}]
        }
        rect m1 [expr {$x1 - 0.5}] $y0 [expr {$x1 + 1.0}] [expr {$y0 + 2.045}]
    }
}
set chain_end_x [expr {$array_x + 6 * $array_pitch + 2.865}]
vertical m1 $chain_end_x $chan_y(vss) [expr {$array_y + 1.0}] 0.4
via via1 $chain_end_x $chan_y(vss) v

# ----------------------------------------------------------------------------
# Channel between the resistors and the devices
# ----------------------------------------------------------------------------

set vss_x0 [expr {-$ring_width / 2.0}]
set vss_x1 [expr {$inner_w + $ring_width / 2.0}]
horizontal m2 $chan_y(vss) $vss_x0 $vss_x1
via via1 $vss_x0 $chan_y(vss) v
via via1 $vss_x1 $chan_y(vss) v

# nqg joins the left ends of lines 1 and 3
set x [end_x xrqb left]
vertical m1 $x [expr {[end_y xrqb] - 0.3}] $chan_y(nqg) 0.6
via via1 $x $chan_y(nqg) v
horizontal m2 $chan_y(nqg) [expr {$x - 0.16}] [expr {[get xmq cx] + 0.16}]

# ngg joins the right ends of lines 2 and 3
set x [end_x xrga right]
vertical m1 $x [expr {[end_y xrgb] - 0.3}] $chan_y(ngg) 0.6
via via1 $x $chan_y(ngg) v
horizontal m2 $chan_y(ngg) [expr {[get xmg cx] - 0.16}] [expr {$x + 0.16}]

# vglo and vgrf risers from line 3
foreach {name side net} {xrqa right vglo xrga left vgrf} {
    set x [end_x $name $side]
    vertical m1 $x [expr {[end_y $name] - 0.3}] $chan_y($net) 0.4
    via via1 $x $chan_y($net) v
    set riser($net) $x
}
horizontal m2 $chan_y(vglo) [expr {[get xmw cx] - 0.16}] [expr {$riser(vglo) + 0.16}]
horizontal m2 $chan_y(vgrf) [expr {[get xmc1 cx] - 0.16}] [expr {$riser(vgrf) + 0.16}]

# vss ends of lines 1 and 2 down to the ring
foreach {name side} {xrqb right xrgb left} {
    set x [end_x $name $side]
    vertical m1 $x -0.3 [expr {[end_y $name] + 0.3}] 0.4
}

# ----------------------------------------------------------------------------
# Risers to the capacitors
# ----------------------------------------------------------------------------
# vgrf and vglo leave their tracks between two drain columns and also reach
# the channel. vgif leaves its track beside the replica.

set drop(vgrf) [expr {[lindex [columns xmp3_a 1] 0] + 0.645}]
set drop(vglo) [expr {[lindex [columns xmp3_b 1] 0] + 0.645}]
set drop(vgif) [expr {($well_x1 + [left xmi]) / 2.0}]
foreach {net low cap_name} [list vgrf $chan_y(vgrf) xcgrf vglo $chan_y(vglo) xcglo \
                               vgif $track_y(vgif) xcgif] {
    set x $drop($net)
    vertical m3 $x $low $feed_y 0.3
    via via2 $x $low
    if {$low != $track_y($net)} {
        via via2 $x $track_y($net)
    }
    via via3 $x $feed_y
    set plate_x [expr {max($x, [lindex $cap($cap_name) 0] + 1.5)}]
    horizontal m4 $feed_y [expr {$x - 0.2}] [expr {$plate_x + 0.2}] 0.4
    vertical m4 $plate_x $feed_y [expr {$cap_y + 1.0}] 0.4
}

# Sub-tail filter: iref at the foot, vtail over to the plate of XCt
vertical m1 [get xms cx] $iref_y [expr {$cap_y + 0.5}] 0.3
set x [get xms cx]
set tail_y [expr {[lindex $res(xrt) 3] - 1.0}]
via via1 $x $tail_y v
via via2 $x $tail_y
via via3 $x $tail_y
centred m3 $x $tail_y 0.4 0.7
horizontal m4 $tail_y [expr {$x - 0.2}] [expr {[lindex $cap(xct) 0] + 2.0}] 0.4

# Bottom plates up to the ring
foreach name {xct xcgrf xcglo xcgif} {
    set x [expr {[lindex $cap($name) 0] + 12.0}]
    set y [expr {$ring_top + $ring_width / 2.0}]
    vertical m3 $x [expr {[lindex $cap($name) 3] - 0.5}] $y 0.6
    via via2 $x $y
    via via1 $x $y v
}

# ----------------------------------------------------------------------------
# Substrate ring
# ----------------------------------------------------------------------------

set x0 [expr {-$ring_width}]
set y0 [expr {-$ring_width}]
set x1 [expr {$inner_w + $ring_width}]
set y1 [expr {$ring_top + $ring_width}]
ring $x0 $y0 $x1 $y1

paint_vias

# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------
# Ports carry the schematic's order.

line_pin iref  m2 $iref_y [expr {[get xms cx] - 0.16}] [expr {[column_x xmdi left] + 0.16}] 0.3 1
line_pin vtail m4 $tail_y [expr {[get xms cx] - 0.2}] [expr {[lindex $cap(xct) 0] + 2.0}] 0.4 2
foreach {net index} {vgrf 3 vglo 4 vgif 5} {
    lassign $span($net) x0_net x1_net
    line_pin $net m2 $track_y($net) [expr {$x0_net - 0.16}] [expr {$x1_net + 0.16}] 0.3 $index
}
line_pin en    m1 $gate_y $en_x0 $en_x1 0.23 6
line_pin enb   m3 $switch_y [expr {$enb_gap_x - 0.15}] [expr {$enb_x + 0.15}] 0.3 7
line_pin vdd   m1 [expr {($rail_y0 + $rail_y1) / 2.0}] [expr {$well_x0 + 0.25}] [expr {$well_x1 - 0.25}] 0.6 8
line_pin vss   m1 [expr {$y0 + $ring_width / 2.0}] $x0 $x1 $ring_width 9
lassign $span(pgate) x0_net x1_net
line_pin pgate m2 $track_y(pgate) [expr {$x0_net - 0.16}] [expr {$x1_net + 0.16}] 0.3 {}
line_pin nx    m2 $track_y(nx) [expr {[column_x xms left] - 0.16}] [expr {[column_x xmc1 right] + 0.16}] 0.3 {}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

write_cell dl_bias
