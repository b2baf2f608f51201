# ----------------------------------------------------------------------------
# dl_loads.tcl  layout of the quad loads, IF coupling and IF loads
# ----------------------------------------------------------------------------

# Device sizes, as in cells/dl_loads.spice
set if_unit    {l 0.83 guard 0}
set quad_load  {l 3.48 guard 0}
set bias_res   {l 9.5  guard 0}
set couple_cap {w 22.27 l 22.27}
set filter_cap {w 14 l 14}

# IF array, left to right: name, top net, bottom net
# p and n alternate as p n n p, so both sides share the array's centroid, and
# the n side is the mirror image of the p side. Each degeneration pair sits
# near the centroid of its five load units.
set if_array {
    xrip1  vdd  lp1
    xrin5  ln4  ifn
    xrin4  ln4  ln3
    xrip2  lp2  lp1
    xrsp1  isp  vss
    xrsn1  isn  vss
    xrin3  ln2  ln3
    xrip3  lp2  lp3
    xrsp2  isp  vss
    xrsn2  isn  vss
    xrin2  ln2  ln1
    xrip4  lp4  lp3
    xrip5  lp4  ifp
    xrin1  vdd  ln1
}

# m2 tracks above and below the array, nearest first
# vgif runs on one more track above these.
set top_tracks    {isp isn lp2 ln2 {ln4 lp4} vdd}
set bottom_tracks {{lp1 ln1} {ln3 lp3} {ifn ifp}}

# Generated resistors: poly width, height with its two 2.08 heads, and the
# span of each m1 terminal from its end of the poly
set res_width(if)    5.73
set res_width(quad)  2.85
set res_width(bias)  0.69
foreach {kind size} [list if $if_unit quad $quad_load bias $bias_res] {
    set res_height($kind) [expr {[dict get $size l] + 2 * 2.08}]
}
set pad_span(if)     {0.06 2.105}
set pad_span(quad)   {0.06 2.105}
set pad_span(bias)   {0.03 2.135}

# Generated MIM: its m3 box is 1.86 wider and 0.4 taller than w and l, and
# the top plate's middle sits 0.73 from the box's middle, away from the strip.
set cap_extra  1.86
set cap_skew   0.73

set res_gap    1.4
set cap_gap    1.6
set stub_width 0.4

source layout/draw.tcl

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

load dl_loads -silent
units microns
box values 0 0 0 0

# IF loads and degeneration: one array of like units, dummies at both ends
set if_pitch [expr {$res_width(if) + $res_gap}]
set if_count [expr {[llength $if_array] / 3 + 2}]
set if_x0 [expr {-($if_count - 1) * $if_pitch / 2.0}]
set bottom_count [llength $bottom_tracks]
for {set k 1} {$k <= $bottom_count} {incr k} {
    set b_y($k) [expr {$margin + ($bottom_count - $k) * $line_pitch}]
}
set if_y [expr {$b_y(1) + 0.8}]
set names [concat dummy_if_left [lmap {name top bottom} $if_array {set name}] dummy_if_right]
foreach name $names {
    resistor $name res_high_po_5p73 $if_unit if $if_x0 $if_y
    set if_x0 [expr {$if_x0 + $if_pitch}]
}
set if_left [expr {[res_x dummy_if_left] - $res_width(if) / 2.0}]
set if_right [expr {-$if_left}]

set top_count [llength $top_tracks]
for {set k 1} {$k <= $top_count + 1} {incr k} {
    set t_y($k) [expr {$if_y + $res_height(if) + 0.75 + ($k - 1) * $line_pitch}]
}
set vdd_y $t_y($top_count)
set vgif_y $t_y([expr {$top_count + 1}])

# Quad loads side by side with a dummy at each end, qp left of the axis
# Each load stays one unit, because a split into series segments would add
# a contact head resistance per segment (about a fifth of the load) and
# change its temperature coefficient. The dummies give both the same
# neighbours.
set quad_pitch [expr {$res_width(quad) + $res_gap}]
set row_y [expr {$vgif_y + 0.75}]
foreach {name x} [list dummy_quad_left -1.5 xrlp -0.5 xrln 0.5 dummy_quad_right 1.5] {
    resistor $name res_high_po_2p85 $quad_load quad [expr {$x * $quad_pitch}] $row_y
}

# Cap row: Ccp1 Ccp2 Cq Ccn2 Ccn1
# Cq sits on the axis, and the coupling units of the n side are the mirror
# images of those of the p side, their bottom plate strips facing Cq.
set c2_y [expr {$row_y + $res_height(quad) + 0.75}]
set c1_y [expr {$c2_y + $line_pitch}]
set cap_y [expr {$c1_y + 2.5}]
set half [expr {([dict get $filter_cap w] + $cap_extra) / 2.0}]
capacitor xcq $filter_cap [expr {-$half}] $cap_y 0

set x $half
set width [expr {[dict get $couple_cap w] + $cap_extra}]
foreach {p n} {xccp2 xccn2 xccp1 xccn1} {
    set x0 [expr {$x + $cap_gap}]
    capacitor $p $couple_cap [expr {-$x0 - $width}] $cap_y 0
    capacitor $n $couple_cap $x0 $cap_y 1
    set x [expr {$x0 + $width}]
}
set cap_top [lindex $cap_box(xccp1) 3]

# Bias resistors under the middle of each side's coupling pair
# They lie along x, so that the row keeps the height of the quad loads.
set bias_x [expr {(-[top_plate_x xccp1] - [top_plate_x xccp2]) / 2.0}]
set bias_y [expr {$row_y + $res_height(quad) / 2.0}]
lying_resistor xrbp res_high_po_0p69 $bias_res bias [expr {-$bias_x}] $bias_y
lying_resistor xrbn res_high_po_0p69 $bias_res bias $bias_x $bias_y

# Ring edges
set edge [expr {max($x, $if_right) + $margin}]
set ring_top [expr {$cap_top + $margin}]

# ----------------------------------------------------------------------------
# IF array wiring
# ----------------------------------------------------------------------------

foreach {name top bottom} $if_array {
    lappend units_of($top,top) $name
    lappend units_of($bottom,bottom) $name
}

foreach {side tracks} [list top $top_tracks bottom $bottom_tracks] {
    set k 0
    foreach group $tracks {
        incr k
        set y [expr {$side eq "top" ? $t_y($k) : $b_y($k)}]
        foreach net $group {
            set xs {}
            foreach name $units_of($net,$side) {
                tap $name $side $y
                lappend xs [res_x $name]
            }
            set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
            set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]

            # IF outputs run out to the array ends
            if {$net eq "ifn"} {set x0 $if_left}
            if {$net eq "ifp"} {set x1 $if_right}
            horizontal m2 $y $x0 $x1
            set span($net) [list $y $x0 $x1]
        }
    }
}

# Degeneration units to the ring below, on wide m1
foreach name $units_of(vss,bottom) {
    vertical m1 [res_x $name] 0.0 [terminal $name bottom] 1.0
}

# End dummies to the side ring
foreach {name x} [list dummy_if_left [expr {-$edge}] dummy_if_right $edge] {
    short_out $name
    set y [expr {$if_y + $res_height(if) / 2.0}]
    horizontal m1 $y [res_x $name] $x 0.6
}

# ----------------------------------------------------------------------------
# Quad load and bias wiring
# ----------------------------------------------------------------------------

# Loads and their dummies from vdd
foreach name {dummy_quad_left xrlp xrln dummy_quad_right} {
    tap $name bottom $vdd_y
}
foreach name {dummy_quad_left dummy_quad_right} {
    short_out $name
}

# Bias resistors: vgif at the inner ends, the IF gates at the outer ones
lying_tap xrbp 1 $vgif_y
lying_tap xrbn -1 $vgif_y
set vgif_x [expr {[lying_pad xrbn -1] + 0.3}]
horizontal m2 $vgif_y [expr {-$vgif_x}] $vgif_x

# ----------------------------------------------------------------------------
# Capacitor wiring
# ----------------------------------------------------------------------------
# The top plates (igp, ign) take the upper track and the bottom plates (qp,
# qn) the lower one. Cq's top plate is qp and its bottom plate qn.

set bottom_offset 6.0
foreach {name sign} {xccp1 -1 xccp2 -1 xccn1 1 xccn2 1} {
    set x [top_plate_x $name]
    top_plate_tap $name $x $c1_y
    bottom_plate_tap $name [expr {$x - $sign * $bottom_offset}] $c2_y
    lappend top_xs($sign) $x
    lappend bottom_xs($sign) [expr {$x - $sign * $bottom_offset}]
}
top_plate_tap xcq -4.0 $c2_y
bottom_plate_tap xcq 4.0 $c2_y

tap xrlp top $c2_y
tap xrln top $c2_y
lying_tap xrbp -1 $c1_y
lying_tap xrbn 1 $c1_y

set q_x0 [expr {[tcl::mathfunc::min {*}$bottom_xs(-1)] - 0.3}]
set q_x1 [expr {[res_x xrlp] + 0.3}]
set g_x0 [expr {min([tcl::mathfunc::min {*}$top_xs(-1)], [lying_pad xrbp -1]) - 0.3}]
set g_x1 [expr {[tcl::mathfunc::max {*}$top_xs(-1)] + 0.3}]
horizontal m2 $c2_y $q_x0 $q_x1
horizontal m2 $c2_y [expr {-$q_x1}] [expr {-$q_x0}]
horizontal m2 $c1_y $g_x0 $g_x1
horizontal m2 $c1_y [expr {-$g_x1}] [expr {-$g_x0}]

# ----------------------------------------------------------------------------
# Substrate ring
# ----------------------------------------------------------------------------

lassign [close_cell $edge $ring_top] x0 y0 x1 y1

# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------
# Ports carry the schematic's order.

line_pin qp   m2 $c2_y $q_x0 $q_x1 0.3 1
line_pin qn   m2 $c2_y [expr {-$q_x1}] [expr {-$q_x0}] 0.3 2
line_pin igp  m2 $c1_y $g_x0 $g_x1 0.3 3
line_pin ign  m2 $c1_y [expr {-$g_x1}] [expr {-$g_x0}] 0.3 4
line_pin vgif m2 $vgif_y [expr {-$vgif_x}] $vgif_x 0.3 5
set index 5
foreach net {ifp ifn isp isn vdd} {
    lassign $span($net) y xa xb
    line_pin $net m2 $y $xa $xb 0.3 [incr index]
}
line_pin vss  m1 [expr {$y0 + $ring_width / 2.0}] $x0 $x1 $ring_width 11
foreach net {lp1 lp2 lp3 lp4 ln1 ln2 ln3 ln4} {
    lassign $span($net) y xa xb
    pin $net m2 $xa [expr {$y - 0.15}] $xb [expr {$y + 0.15}]
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

write_cell dl_loads
