# ----------------------------------------------------------------------------
# dl_lo_iq.tcl  layout of the quadrature LO inverters
# ----------------------------------------------------------------------------

# Device sizes
# w is the total over the fingers, as in cells/dl_lo_iq.spice
set pmos_size    {device pfet_01v8 w 92 l 0.15 nf 16}
set nmos_size    {w 20 l 0.15 nf 4}
set header_size  {device pfet_01v8 w 600 l 0.15 nf 120}
set pulldown     {w 2 l 0.15 nf 1}
set input_cap    {w 24.34 l 24.34}
set decap        {w 22.2 l 22.2}
set feedback_res {l 12.59 guard 0}

# Inverters from left to right, I and Q interleaved, the right two the
# mirror image of the left two: PMOS, NMOS, coupling, feedback resistor,
# input, output, LO port, feedback port
set inverters {
    xmpip  xmnip  xcip  xrfip  inip  xip  loip  fbip
    xmpqp  xmnqp  xcqp  xrfqp  inqp  xqp  loqp  fbqp
    xmpqn  xmnqn  xcqn  xrfqn  inqn  xqn  loqn  fbqn
    xmpin  xmnin  xcin  xrfin  inin  xin  loin  fbin
}

# The header is drawn as four equal units with well ties between them
set header_units 4

# Column metal
# The generator runs m1 over the whole of every contact column. Each column
# keeps m1 over 60% of its length from the end at its own m2 track, which
# cuts the output's side-wall capacitance. The generator's drain columns are
# the odd ones here.
set column_metal 60
set pmos_metal   [list viadrn -$column_metal viasrc +$column_metal]
set nmos_metal   [list viadrn +$column_metal viasrc -$column_metal]

source layout/draw.tcl

# ----------------------------------------------------------------------------
# Local helpers
# ----------------------------------------------------------------------------

# A generated resistor has its m1 terminals 0.03 to 2.135 from either end.
set terminal_mid 1.08

# Row as placed by row in draw.tcl, each member with its generator values,
# and a gap of centre_gap on the axis
proc unit_row {cy members centre_gap} {
    global gap
    set x 0.0
    set count [llength $members]
    set index 0
    foreach member $members {
        lassign $member name size fingers mirror values
        set width [place $name $size $fingers $cy $mirror $values]
        shift $name [expr {$x + $width / 2.0}]
        incr index
        set x [expr {$x + $width + ($index == $count / 2 ? $centre_gap : $gap)}]
    }
    set total [expr {$x - $gap}]
    foreach member $members {
        shift [lindex $member 0] [expr {-$total / 2.0}]
    }
}

# m1 over a whole dummy, shorting its gate, drain and source
proc dummy_block {name} {
    global pad_reach
    rect m1 [left $name] [expr {[bottom $name] - $pad_reach}] \
            [right $name] [expr {[top $name] + $pad_reach}]
}

# m3 riser 1 um wide joining two m2 lines, two via2 at each end
proc riser {x y0 y1} {
    vertical m3 $x [expr {$y0 - 0.3}] [expr {$y1 + 0.3}] 1.0
    foreach dx {-0.25 0.25} {
        via via2 [expr {$x + $dx}] $y0
        via via2 [expr {$x + $dx}] $y1
    }
}

# Via stack from m1 to m4 with an m3 pad large enough for its area rule
proc stack {x y} {
    foreach cut {via1 via2 via3} {
        via $cut $x $y v
    }
    centred m3 $x $y 0.6 0.6
}

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

load dl_lo_iq -silent
units microns
box values 0 0 0 0

set p_half [expr {[dict get $pmos_size w] / double([dict get $pmos_size nf]) / 2.0}]
set n_half [expr {[dict get $nmos_size w] / double([dict get $nmos_size nf]) / 2.0}]
set h_half [expr {[dict get $header_size w] / double([dict get $header_size nf]) / 2.0}]
set header_fingers [expr {[dict get $header_size nf] / $header_units}]

# Rows from the bottom: header, substrate tie, NMOS, PMOS, feedback
# resistors, then the couplings with the rail decoupling at their ends
set cy_h     [expr {$margin + 1.0 + $h_half}]
set tie_y0   [expr {$cy_h + $h_half + 0.5 + 1.0}]
set tie_y1   [expr {$tie_y0 + 0.6}]
set cy_n     [expr {$tie_y1 + 0.3 + $pad_reach + $n_half}]
set cy_p     [expr {$cy_n + $n_half + 3.0 + $p_half}]
set res_y0   [expr {$cy_p + $p_half + 0.5 + 1.0}]

set vdd_y   [expr {$cy_h - 1.5}]
set hlo_y   [expr {$cy_h + 1.5}]
set vss_y   [expr {$cy_n - 1.25}]
set n_xo_y  [expr {$cy_n + 1.25}]
set p_xo_y  [expr {$cy_p - 1.5}]
set vlo_y   [expr {$cy_p + 1.5}]

# Inverter rows. The PMOS row has dummies at its ends and a well tie on
# the axis, and each NMOS stands under its PMOS, with dummies one pitch
# beyond the ends.
set p_members [list [list dummy_p_left $pmos_size 1 0 {}]]
set index 0
foreach {mp mn cap res in out lo fb} $inverters {
    set mirror [expr {$index >= 2}]
    lappend p_members [list $mp $pmos_size [dict get $pmos_size nf] $mirror $pmos_metal]
    incr index
}
lappend p_members [list dummy_p_right $pmos_size 1 1 {}]
unit_row $cy_p $p_members 2.2

set pitch [expr {[get xmpqp cx] - [get xmpip cx]}]
foreach {mp mn cap res in out lo fb} $inverters {
    place $mn $nmos_size [dict get $nmos_size nf] $cy_n [get $mp mirror] $nmos_metal
    shift $mn [get $mp cx]
}
place dummy_n_left $nmos_size 1 $cy_n 0 {}
shift dummy_n_left [expr {[get xmnip cx] - $pitch}]
place dummy_n_right $nmos_size 1 $cy_n 1 {}
shift dummy_n_right [expr {[get xmnin cx] + $pitch}]

# Header units, all in one well at vdd, ties between them
set header_gap 2.2
set x 0.0
set header_names {}
for {set k 0} {$k < $header_units} {incr k} {
    set name header_$k
    set width [place $name $header_size $header_fingers $cy_h [expr {$k >= $header_units / 2}] {}]
    shift $name [expr {$x + $width / 2.0}]
    set x [expr {$x + $width + $header_gap}]
    lappend header_names $name
}
set header_total [expr {$x - $header_gap}]
foreach name $header_names {
    shift $name [expr {-$header_total / 2.0}]
}
set header_edge [expr {$header_total / 2.0}]

# Feedback resistors over their PMOS, dummies one pitch beyond the ends
foreach {mp mn cap res in out lo fb} $inverters {
    set res_box($res) [passive $res res_high_po_0p69 $feedback_res [expr {[get $mp cx] - 0.345}] $res_y0]
}
set dummy_res_x(-1) [expr {[get xmpip cx] - $pitch}]
set dummy_res_x(1)  [expr {[get xmpin cx] + $pitch}]
foreach sign {-1 1} name {xrfd_left xrfd_right} {
    set res_box($name) [passive $name res_high_po_0p69 $feedback_res [expr {$dummy_res_x($sign) - 0.345}] $res_y0]
}
set res_top [lindex $res_box(xrfip) 3]

# Couplings in one row, the rail decoupling at its ends and under those
set jog_y0 [expr {$res_top + 1.0}]
set cap_y0 [expr {$jog_y0 + 3.0}]
set cap_gap 1.5
set box [generate probe_cap cap_mim_m3_1 $input_cap]
set cap_w [expr {[lindex $box 2] - [lindex $box 0]}]
select cell probe_cap
delete
set index 0
foreach {mp mn cap res in out lo fb} $inverters {
    set cx [expr {($index - 1.5) * ($cap_w + $cap_gap)}]
    set flip [expr {$cx > 0}]
    set box [generate $cap cap_mim_m3_1 $input_cap [expr {$flip ? "sideways" : ""}]]
    set cap_box($cap) [put_cell $cap $box [expr {$cx - $cap_w / 2.0}] $cap_y0]
    incr index
}
set row_edge [expr {2 * ($cap_w + $cap_gap) - $cap_gap / 2.0}]
foreach {sign upper lower} {-1 xcd1 xcd3 1 xcd2 xcd4} {
    set box [generate $upper cap_mim_m3_1 $decap [expr {$sign < 0 ? "sideways" : ""}]]
    set decap_w [expr {[lindex $box 2] - [lindex $box 0]}]
    set decap_h [expr {[lindex $box 3] - [lindex $box 1]}]
    set inner [expr {$row_edge + $cap_gap}]
    set x [expr {$sign < 0 ? -$inner - $decap_w : $inner}]
    set cap_box($upper) [put_cell $upper $box $x $cap_y0]
    set box [generate $lower cap_mim_m3_1 $decap [expr {$sign < 0 ? "sideways" : ""}]]
    set cap_box($lower) [put_cell $lower $box $x [expr {$cap_y0 - $cap_gap - $decap_h}]]
}

# Ring edges
set edge [expr {[lindex $cap_box(xcd2) 2] + $margin}]
set ring_top [expr {[lindex $cap_box(xcip) 3] + $margin}]

# ----------------------------------------------------------------------------
# Inverter rows
# ----------------------------------------------------------------------------

set p_tie_x0 [expr {[right dummy_p_right] + 0.5}]
set p_tie_x1 [expr {$p_tie_x0 + 0.6}]
set well_x   [expr {$p_tie_x1 + 0.3}]
rect nwell [expr {-$well_x}] [expr {$cy_p - $p_half - 0.5}] $well_x [expr {$cy_p + $p_half + 0.5}]
foreach sign {-1 1} {
    tap_strip nsd [expr {$sign * $p_tie_x0}] [expr {$cy_p - $p_half}] \
                  [expr {$sign * $p_tie_x1}] [expr {$cy_p + $p_half}]
}
tap_strip nsd -0.3 [expr {$cy_p - $p_half}] 0.3 [expr {$cy_p + $p_half}]

# Substrate tie between the header and the NMOS row, joined to the ring
tap_strip psd [expr {-$edge}] $tie_y0 $edge $tie_y1

foreach name {dummy_p_left dummy_p_right dummy_n_left dummy_n_right} {
    dummy_block $name
}

# Supply tracks, 1 um wide for the crowbar current
set supply_width 1.0
set drain_width  0.6
set riser_x [expr {$well_x + 1.5}]
set xs [list [expr {-($p_tie_x0 + $p_tie_x1) / 2.0}] [expr {($p_tie_x0 + $p_tie_x1) / 2.0}] 0.0 \
             [get dummy_p_left cx] [get dummy_p_right cx]]
foreach {mp mn cap res in out lo fb} $inverters {
    set xs [concat $xs [columns $mp 0]]
}
track $vlo_y [expr {-$riser_x - 0.5}] [expr {$riser_x + 0.5}] $xs
horizontal m2 $vlo_y [expr {-$riser_x - 0.5}] [expr {$riser_x + 0.5}] $supply_width

set xs [list [expr {-$edge - $ring_width / 2.0}] [expr {$edge + $ring_width / 2.0}] \
             [get dummy_n_left cx] [get dummy_n_right cx]]
foreach {mp mn cap res in out lo fb} $inverters {
    set xs [concat $xs [columns $mn 0]]
}
track $vss_y [lindex $xs 0] [lindex $xs 1] $xs
horizontal m2 $vss_y [expr {-$edge}] $edge $supply_width

# Drains, joined on m2 beside the gate link, and gate links between rows
foreach {mp mn cap res in out lo fb} $inverters {
    gate_bars $mp
    gate_bars $mn
    set xs [columns $mp 1]
    track $p_xo_y [expr {[lindex $xs 0] - 0.15}] [expr {[lindex $xs end] + 0.15}] $xs
    horizontal m2 $p_xo_y [expr {[lindex $xs 0] - 0.15}] [expr {[lindex $xs end] + 0.15}] $drain_width
    set p_track($out) [list [expr {[lindex $xs 0] - 0.15}] [expr {[lindex $xs end] + 0.15}]]
    set xs [columns $mn 1]
    track $n_xo_y [expr {[lindex $xs 0] - 0.15}] [expr {[lindex $xs end] + 0.15}] $xs
    horizontal m2 $n_xo_y [expr {[lindex $xs 0] - 0.15}] [expr {[lindex $xs end] + 0.15}] $drain_width

    set x [get $mn cx]
    vertical m1 $x [bar_y $mn top] [bar_y $mp bottom] 0.3
    set xs [columns $mn 1]
    set riser($out) [expr {[get $mn mirror] ? [lindex $xs 0] : [lindex $xs end]}]
    vertical m2 $riser($out) $n_xo_y $p_xo_y 0.3
}

# ----------------------------------------------------------------------------
# Inputs and feedback
# ----------------------------------------------------------------------------
# Each PMOS gate rises on m1 to its resistor's lower terminal, which climbs
# on m4 to its coupling's top plate. The outer two jog below the inner two,
# so no two inputs cross.

foreach {mp mn cap res in out lo fb} $inverters {
    set x [get $mp cx]
    set y [expr {$res_y0 + $terminal_mid}]
    vertical m1 $x [bar_y $mp top] $y 0.3
    set in_tab($in) [list [expr {$x - 0.15}] [expr {[bar_y $mp top] + 0.2}] [expr {$x + 0.15}] [expr {$res_y0 - 0.1}]]
    stack $x $y
    lassign $res_box($res) x0 y0 x1 y1
    set fb_tab($fb) [list [expr {$x0 + 0.05}] [expr {$y1 - 2.135}] [expr {$x1 - 0.05}] [expr {$y1 - 0.03}]]

    lassign $cap_box($cap) cx0 cy0 cx1 cy1
    set plate_x [expr {($cx0 + $cx1) / 2.0}]
    set jog [expr {[lsearch {xcip xcin} $cap] >= 0 ? $jog_y0 : $jog_y0 + 1.2}]
    vertical m4 $x $y [expr {$jog + 0.2}] 0.4
    horizontal m4 $jog $x $plate_x 0.4
    vertical m4 $plate_x [expr {$jog - 0.2}] [expr {$cy0 + 2.0}] 0.4

    # Label tab on the bottom plate
    set lo_tab($lo) [list [expr {$plate_x - 0.5}] [expr {$cy1 - 0.5}] [expr {$plate_x + 0.5}] [expr {$cy1 + 0.5}]]
    rect m3 {*}$lo_tab($lo)
}

# Dummy resistors shorted on m2 and tied to the ring
foreach sign {-1 1} name {xrfd_left xrfd_right} {
    lassign $res_box($name) x0 y0 x1 y1
    set x $dummy_res_x($sign)
    set yb [expr {$y0 + $terminal_mid}]
    set yt [expr {$y1 - $terminal_mid}]
    via via1 $x $yb v
    via via1 $x $yt v
    vertical m2 $x $yb $yt 0.3
    set ring_x [expr {$sign * ($edge + $ring_width / 2.0)}]
    horizontal m2 $yb $x $ring_x 0.3
    via via1 $ring_x $yb v
}

# ----------------------------------------------------------------------------
# LO rail header
# ----------------------------------------------------------------------------
# Sources take the even columns on the vdd track, drains the odd ones on the
# rail track, which rises on m3 at both ends to the inverters' vlo track.

set h_well_x [expr {$header_edge + 1.6}]
rect nwell [expr {-$h_well_x}] [expr {$cy_h - $h_half - 0.5}] $h_well_x [expr {$cy_h + $h_half + 0.5}]
set vdd_xs {}
set hlo_xs {}
set tie_xs {}
set previous {}
foreach name $header_names {
    gate_bars $name
    set vdd_xs [concat $vdd_xs [columns $name 0]]
    set hlo_xs [concat $hlo_xs [columns $name 1]]
    via via1 [get $name cx] [bar_y $name bottom]
}
set tie_xs [list [expr {-$header_edge - 0.9}] [expr {$header_edge + 0.9}]]
for {set k 1} {$k < $header_units} {incr k} {
    lappend tie_xs [expr {([right header_[expr {$k - 1}]] + [left header_$k]) / 2.0}]
}
foreach x $tie_xs {
    tap_strip nsd [expr {$x - 0.3}] [expr {$cy_h - $h_half}] [expr {$x + 0.3}] [expr {$cy_h + $h_half}]
}
set tie_xs [lsort -real $tie_xs]
track $vdd_y [lindex $tie_xs 0] [lindex $tie_xs end] [concat $vdd_xs $tie_xs]
horizontal m2 $vdd_y [lindex $tie_xs 0] [lindex $tie_xs end] $supply_width

set enb_y [bar_y header_0 bottom]

# Rail pull-down beyond the right end of the header. Its left column is the
# drain, which rises on m2 to the rail track, and its source leaves to the
# right and rises to the substrate tie.
place xmhd $pulldown 1 $cy_h 0 {}
shift xmhd [expr {$header_edge + 5.0}]
gate_bars xmhd
set x [get xmhd cx]
vertical m1 $x [bar_y xmhd bottom] $enb_y 0.3
horizontal m2 $enb_y [get header_0 cx] $x 0.3
via via1 $x $enb_y v
set drain_x  [lindex [columns xmhd 0] 0]
set source_x [lindex [columns xmhd 1] 0]
via via1 $drain_x [expr {$cy_h + 0.5}] v
vertical m2 $drain_x [expr {$cy_h + 0.5}] $hlo_y 0.3
via via1 $source_x [expr {$cy_h - 0.5}] v
set tie_x [expr {$source_x + 1.0}]
horizontal m2 [expr {$cy_h - 0.5}] $source_x $tie_x 0.3
vertical m2 $tie_x [expr {$cy_h - 0.5}] [expr {($tie_y0 + $tie_y1) / 2.0}] 0.3
via via1 $tie_x [expr {($tie_y0 + $tie_y1) / 2.0}] v

set hlo_x0 [expr {-$header_edge}]
track $hlo_y $hlo_x0 $drain_x $hlo_xs
horizontal m2 $hlo_y $hlo_x0 $drain_x $supply_width
foreach sign {-1 1} {
    riser [expr {$sign * $riser_x}] $hlo_y $vlo_y
}

# ----------------------------------------------------------------------------
# Rail decoupling
# ----------------------------------------------------------------------------
# Top plates to the vlo risers on m4, bottom plates to the ring on m3

foreach {sign upper lower} {-1 xcd1 xcd3 1 xcd2 xcd4} {
    lassign $cap_box($lower) lx0 ly0 lx1 ly1
    lassign $cap_box($upper) ux0 uy0 ux1 uy1
    set x [expr {($lx0 + $lx1) / 2.0}]
    vertical m4 $x [expr {$ly1 - 2.0}] [expr {$uy0 + 2.0}] 1.0
    set y [expr {$vlo_y}]
    set link_y [expr {$ly0 + 2.0}]
    horizontal m4 $link_y [expr {$sign * ($riser_x - 0.5)}] $x 1.0
    vertical m3 [expr {$sign * $riser_x}] $vlo_y [expr {$link_y + 0.5}] 1.0
    foreach dy {-0.25 0.25} {
        via via3 [expr {$sign * $riser_x}] [expr {$link_y + $dy}]
    }

    set outer [expr {$sign < 0 ? $lx0 : $lx1}]
    set ring_x [expr {$sign * ($edge + $ring_width / 2.0)}]
    foreach {y0 y1} [list $ly0 $ly1 $uy0 $uy1] {
        set y [expr {($y0 + $y1) / 2.0}]
        horizontal m3 $y $outer [expr {$ring_x + $sign * 0.3}] 1.0
        rect m2 [expr {$ring_x - 0.3}] [expr {$y - 0.5}] [expr {$ring_x + 0.3}] [expr {$y + 0.5}]
        foreach dy {-0.3 0.3} {
            via via2 $ring_x [expr {$y + $dy}]
            via via1 $ring_x [expr {$y + $dy}]
        }
    }
}

lassign [close_cell $edge $ring_top] x0 y0 x1 y1

# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------
# Ports carry the schematic's order.

set index 1
foreach net {loip loin loqp loqn} {
    pin $net m3 {*}$lo_tab($net) $index
    incr index
}
foreach net {xip xin xqp xqn} {
    line_pin $net m2 $p_xo_y {*}$p_track($net) $drain_width $index
    incr index
}
foreach net {fbip fbin fbqp fbqn} {
    pin $net m1 {*}$fb_tab($net) $index
    incr index
}
line_pin enb  m2 $enb_y [get header_0 cx] [get xmhd cx] 0.3 $index
incr index
line_pin vlo  m2 $vlo_y [expr {-$riser_x - 0.5}] [expr {$riser_x + 0.5}] $supply_width $index
incr index
line_pin vdd  m2 $vdd_y [lindex $tie_xs 0] [lindex $tie_xs end] $supply_width $index
incr index
line_pin vss  m1 [expr {$y0 + $ring_width / 2.0}] $x0 $x1 $ring_width $index

# Inputs, which the benches read
foreach net {inip inin inqp inqn} {
    pin $net m1 {*}$in_tab($net)
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

write_cell dl_lo_iq
