# ----------------------------------------------------------------------------
# dl_lo_buffer.tcl  layout of the LO inverter pair
# ----------------------------------------------------------------------------

# Device sizes
# w is the total over the fingers, as in cells/dl_lo_buffer.spice
set pmos_size    {device pfet_01v8 w 135 l 0.15 nf 25}
set nmos_size    {w 29.7 l 0.15 nf 6}
set header_size  {device pfet_01v8 w 260 l 0.15 nf 40}
set pulldown     {w 1 l 0.15 nf 1}
set input_cap    {w 24.34 l 24.34}
set decap        {w 22.2 l 22.2}
set output_cap   {w 5.35 l 5.35}
set shunt_cap    {w 4.03 l 4.03}
set feedback_res {l 12.59 guard 0}
set bias_res     {l 36.51 guard 0}

# The p half is drawn at x < 0 and the n half is its mirror image. Names
# list the p device first.
set sides {
    -1  xmpp  xmnp  dummy_p_left   dummy_n_left   xcip  xcop  xcsp  xrfp  xrgp1  xrgp2
     1  xmpn  xmnn  dummy_p_right  dummy_n_right  xcin  xcon  xcsn  xrfn  xrgn1  xrgn2
}

# Inverter column metal
# The generator runs m1 over the whole of every contact column, and the
# output and supply columns side by side gave most of the output wiring
# capacitance. Each column keeps m1 over 60% of its length from the end at
# its own m2 track, so facing columns overlap over a fifth. The bare li adds
# an estimated 17 ohm a finger on each side, which the extraction (capacitance
# only) does not see. The generator's drain columns are the even ones, which
# carry the supply here.
set column_metal 60
set pmos_metal   [list viadrn -$column_metal viasrc +$column_metal]
set nmos_metal   [list viadrn +$column_metal viasrc -$column_metal]

source layout/draw.tcl

# ----------------------------------------------------------------------------
# Local helpers
# ----------------------------------------------------------------------------

# A generated resistor has its m1 terminals 0.03 to 2.135 from either end,
# and a generated cap is 0.2 larger than its plate on every side. Resistor
# segments side by side take the generator's own pitch for nx = 2.
set terminal_mid  1.08
set cap_margin    0.2
set res_pitch     1.17

# Kit passive on one side of the axis, with its inner or outer edge at the
# given distance from the axis; flip mirrors it before placing.
proc side_passive {name device values sign which distance y flip} {
    set box [generate $name $device $values [expr {$flip ? "sideways" : ""}]]
    lassign $box x0 y0 x1 y1
    set width [expr {$x1 - $x0}]
    set inner [expr {$which eq "inner" ? $distance : $distance - $width}]
    put_cell $name $box [expr {$sign < 0 ? -($inner + $width) : $inner}] $y
}

# m1 over a whole dummy, shorting its gate, drain and source
proc dummy_block {name} {
    global pad_reach
    rect m1 [left $name] [expr {[bottom $name] - $pad_reach}] \
            [right $name] [expr {[top $name] + $pad_reach}]
}

# Row as placed by row in draw.tcl, each member with its generator values
proc unit_row {cy members} {
    global gap
    set x 0.0
    foreach member $members {
        lassign $member name size fingers mirror values
        set width [place $name $size $fingers $cy $mirror $values]
        shift $name [expr {$x + $width / 2.0}]
        set x [expr {$x + $width + $gap}]
    }
    set total [expr {$x - $gap}]
    foreach member $members {
        shift [lindex $member 0] [expr {-$total / 2.0}]
    }
}

# m3 riser 1 um wide joining two m2 lines, two via2 at each end
proc riser {x y0 y1} {
    vertical m3 $x [expr {$y0 - 0.3}] [expr {$y1 + 0.3}] 1.0
    foreach dx {-0.25 0.25} {
        via via2 [expr {$x + $dx}] $y0
        via via2 [expr {$x + $dx}] $y1
    }
}

# Distance of a box's far edge from the axis
proc span {box} {
    lassign $box x0 y0 x1 y1
    expr {max(abs($x0), abs($x1))}
}

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

load dl_lo_buffer -silent
units microns
box values 0 0 0 0

set p_half [expr {[dict get $pmos_size w] / double([dict get $pmos_size nf]) / 2.0}]
set n_half [expr {[dict get $nmos_size w] / double([dict get $nmos_size nf]) / 2.0}]
set row_gap 1.5
set res_y0  $margin
set vglo_y  [expr {$res_y0 + 0.4}]

# LO rail header, in two halves beside the NMOS row
# Its diffusion starts high enough to leave the pull-down and the enb line
# room above the vglo line. The inverters' well is at vlo, so the header's
# well keeps the spacing of wells on different nets (nwell.2a). A generated
# pfet carries 0.5 of well above and below its diffusion.
set header_half    [expr {[dict get $header_size w] / double([dict get $header_size nf]) / 2.0}]
set header_fingers [expr {[dict get $header_size nf] / 2}]
set header_y0   [expr {$vglo_y + 1.675}]
set well_space  1.27
set well_height 0.5
set well_floor  [expr {$header_y0 + 2 * $header_half + $well_height + $well_space + 0.05}]

# Feedback resistors, inp end at the top
# They are slid out beside the well once the rows stand. Their top terminal
# sets the height of the inp line, and the rows hang below it, lifted with
# the resistors where the header needs it.
foreach {sign rf} {-1 xrfp 1 xrfn} {
    set rf_box($sign) [side_passive $rf res_high_po_0p69 $feedback_res $sign inner 0 $res_y0 0]
}
set inp_y [expr {[lindex $rf_box(-1) 3] - $terminal_mid}]
set cy_p [expr {$inp_y - $line_pitch - $pad_offset - $p_half}]
set lift [expr {max(0.0, ceil(($well_floor - ($cy_p - $p_half - 0.5)) / 0.005) * 0.005)}]
foreach sign {-1 1} rf {xrfp xrfn} {
    select cell $rf
    move n [on_grid $lift]um
    select clear
    lassign $rf_box($sign) x0 y0 x1 y1
    set rf_box($sign) [list $x0 [expr {$y0 + $lift}] $x1 [expr {$y1 + $lift}]]
}
set inp_y [expr {$inp_y + $lift}]
set cy_p  [expr {$cy_p + $lift}]
set cy_n  [expr {$cy_p - $p_half - $row_gap - $n_half}]

# Inverter rows, p and n units mirrored about the axis, dummies at the ends
unit_row $cy_p [list \
    [list dummy_p_left $pmos_size 1 0 {}] \
    [list xmpp $pmos_size [dict get $pmos_size nf] 0 $pmos_metal] \
    [list xmpn $pmos_size [dict get $pmos_size nf] 1 $pmos_metal] \
    [list dummy_p_right $pmos_size 1 1 {}]]
unit_row $cy_n [list \
    [list dummy_n_left $nmos_size 1 0 {}] \
    [list xmnp $nmos_size [dict get $nmos_size nf] 0 $nmos_metal] \
    [list xmnn $nmos_size [dict get $nmos_size nf] 1 $nmos_metal] \
    [list dummy_n_right $nmos_size 1 1 {}]]

# n-well ties at the PMOS row ends, one well over the row
set tap_x0 [expr {[right dummy_p_right] + 0.5}]
set tap_x1 [expr {$tap_x0 + 0.6}]
set well_x [expr {$tap_x1 + 0.3}]

# Columns outward of the well: feedback resistor, xop drop, output and
# shunt caps, bias resistor pair
set rf_inner [expr {$well_x + 1.3}]
set xo_x     [expr {$rf_inner + 0.69 + 0.6}]
set cop_inner [expr {$xo_x + 1.7}]

set p_xo_y [expr {$cy_p - 1.5}]
set vlo_y  [expr {$cy_p + 1.5}]
set n_xo_y [expr {$cy_n + 1.25}]
set vss_y  [expr {$cy_n - 1.25}]

foreach {sign mp mn dp dn ci co cs rf rl rv} $sides {
    # Output coupling, centred on the drain line, bottom-plate strip outward
    set y [expr {$p_xo_y - [dict get $output_cap l] / 2.0 - $cap_margin}]
    set cop_box($sign) [side_passive $co cap_mim_m3_1 $output_cap $sign inner $cop_inner \
                            $y [expr {$sign < 0}]]
    set cop_outer [span $cop_box($sign)]

    # Quad gate shunt under it, top plate under the coupling cap's strip
    set csp_box($sign) [side_passive $cs cap_mim_m3_1 $shunt_cap $sign outer \
                            [expr {$cop_outer + 0.4}] $res_y0 [expr {$sign > 0}]]

    # Quad gate bias pair along the outer edge, beside the input cap
    # The lbp segment is inner and the vglo segment outer, both ends at the
    # bottom, joined at the top. The 1.1 gap keeps the lbp m3 on the inner
    # segment 1.34 from the shunt's capm (capm.11).
    set inner [expr {[span $csp_box($sign)] + 1.1}]
    set rl_box($sign) [side_passive $rl res_high_po_0p69 $bias_res $sign inner \
                           $inner $res_y0 0]
    set rv_box($sign) [side_passive $rv res_high_po_0p69 $bias_res $sign inner \
                           [expr {$inner + $res_pitch}] $res_y0 0]

    # Input coupling over the PMOS row, bottom-plate strips by the axis
    set cip_box($sign) [side_passive $ci cap_mim_m3_1 $input_cap $sign inner 0.5 \
                            [expr {$inp_y + 1.9}] [expr {$sign > 0}]]
}
foreach {sign rf} {-1 xrfp 1 xrfn} {
    select cell $rf
    move [expr {$sign < 0 ? "w" : "e"}] [on_grid $rf_inner]um
    select clear
    lassign $rf_box($sign) x0 y0 x1 y1
    set rf_box($sign) [list [expr {$x0 + $sign * $rf_inner}] $y0 [expr {$x1 + $sign * $rf_inner}] $y1]
}

# Rail decoupling above the input caps, bottom-plate strips outward
# The bottom plates keep 1.2 from the lop and lon tabs (capm.2b), and the
# gap between the pair keeps the via stack to the top plates 1.2 from the
# bottom plates (capm.2b_a) and 1.34 from the top plates (capm.11).
set decap_y [expr {[lindex $cip_box(1) 3] + 1.7}]
set decap_gap 1.5
foreach {sign cd} {-1 xcdp 1 xcdn} {
    set cd_box($sign) [side_passive $cd cap_mim_m3_1 $decap $sign inner $decap_gap $decap_y \
                           [expr {$sign < 0}]]
}

# Ring edges
set edge [expr {[span $rv_box(1)] + $margin}]
set ring_top [expr {max([lindex $rv_box(1) 3], [lindex $cd_box(1) 3]) + $margin}]

# ----------------------------------------------------------------------------
# n-well and dummies
# ----------------------------------------------------------------------------

set well_y0 [expr {[bottom xmpp] - 0.5}]
set well_y1 [expr {[top xmpp] + 0.5}]
rect nwell [expr {-$well_x}] $well_y0 $well_x $well_y1

foreach {sign mp mn dp dn ci co cs rf rl rv} $sides {
    tap_strip nsd [expr {$sign * $tap_x0}] [bottom $dp] [expr {$sign * $tap_x1}] [top $dp]

    # PMOS dummies on vlo through the tap, NMOS dummies on the ring
    dummy_block $dp
    set outer [expr {$sign < 0 ? [left $dp] : [right $dp]}]
    rect m1 $outer [expr {$cy_p - 0.3}] [expr {$sign * $tap_x0}] [expr {$cy_p + 0.3}]
    dummy_block $dn
    rect m1 [left $dn] -0.3 [right $dn] [expr {[bottom $dn] - $pad_reach}]
}

# ----------------------------------------------------------------------------
# Inverter wiring
# ----------------------------------------------------------------------------
# Sources take the even columns. The PMOS rows put vlo above their drains
# and the NMOS rows put vss below theirs, so the drain lines meet between
# the rows without crossing a supply.

# Supply lines are 1 um wide and drain lines 0.6 um, for the inverters'
# crowbar current.
set supply_width 1.0
set drain_width  0.6

set p_x0 [expr {[left dummy_p_left] + 0.15}]
set p_x1 [expr {[right dummy_p_right] - 0.15}]
set n_x0 [expr {[left dummy_n_left] + 0.15}]
set n_x1 [expr {[right dummy_n_right] - 0.15}]

track $vlo_y $p_x0 $p_x1 [concat [get dummy_p_left cx] [get dummy_p_right cx] \
                              [columns xmpp 0] [columns xmpn 0]]
horizontal m2 $vlo_y $p_x0 $p_x1 $supply_width
track $vss_y $n_x0 $n_x1 [concat [get dummy_n_left cx] [get dummy_n_right cx] \
                              [columns xmnp 0] [columns xmnn 0]]
horizontal m2 $vss_y $n_x0 $n_x1 $supply_width

foreach {sign mp mn dp dn ci co cs rf rl rv} $sides {
    gate_bars $mp
    gate_bars $mn

    # Drain lines, the PMOS one carried out to the output cap's drop
    set xs [columns $mp 1]
    set inner [expr {$sign < 0 ? [lindex $xs end] : [lindex $xs 0]}]
    track $p_xo_y [expr {$sign * $xo_x}] [expr {$inner + $sign * 0.15}] $xs
    horizontal m2 $p_xo_y [expr {$sign * $xo_x}] [expr {$inner + $sign * 0.15}] $drain_width
    set xs [columns $mn 1]
    track $n_xo_y [expr {[lindex $xs 0] - 0.15}] [expr {[lindex $xs end] + 0.15}] $xs
    horizontal m2 $n_xo_y [expr {[lindex $xs 0] - 0.15}] [expr {[lindex $xs end] + 0.15}] $drain_width

    # Drain riser and gate link between the rows, on the NMOS unit centre
    set x [get $mn cx]
    vertical m2 $x $n_xo_y $p_xo_y 0.3
    vertical m1 $x [bar_y $mn top] [bar_y $mp bottom] 0.3

    # Gate stub to the inp line, with the drop to the input cap's top plate
    stub $mp top $inp_y
    set x [get $mp cx]
    via via2 $x $inp_y
    via via3 $x $inp_y
    centred m3 $x $inp_y 0.6 0.6
    vertical m4 $x $inp_y [expr {[lindex $cip_box($sign) 1] + 1.5}] 0.4
}

# ----------------------------------------------------------------------------
# LO rail header
# ----------------------------------------------------------------------------
# Each half stands in a well of its own at vdd. Drains take the odd columns,
# on an m2 track at the top, and rise on m3 to the vlo track. The halves
# share vdd on m3 and enb on m2 below the NMOS row.

set cy_h  [expr {$header_y0 + $header_half}]
set vdd_y [expr {$cy_h - 1.5}]
set hlo_y [expr {$cy_h + 1.5}]

foreach {sign name dn} {-1 header_left dummy_n_left 1 header_right dummy_n_right} {
    set width [place $name $header_size $header_fingers $cy_h [expr {$sign > 0}] {}]
    set near [expr {$sign < 0 ? -[left $dn] : [right $dn]}]
    shift $name [expr {$sign * ($near + 0.4 + $width / 2.0)}]
    gate_bars $name

    # Well tap outside the gate strip
    set outer [expr {$sign < 0 ? [left $name] : [right $name]}]
    set inner [expr {$sign < 0 ? [right $name] : [left $name]}]
    set tap_in  [expr {$outer + $sign * 0.6}]
    set tap_out [expr {$outer + $sign * 1.2}]
    set tap_x   [expr {($tap_in + $tap_out) / 2.0}]
    tap_strip nsd $tap_in [bottom $name] $tap_out [top $name]
    rect nwell [expr {$tap_out + $sign * 0.18}] [expr {[bottom $name] - $well_height}] \
               $inner [expr {[top $name] + $well_height}]

    # Source and drain tracks
    track $vdd_y $tap_x $inner [concat $tap_x [columns $name 0]]
    horizontal m2 $vdd_y $tap_x $inner $supply_width
    set header_vdd($sign) [list $tap_x $inner]
    track $hlo_y [left $name] [right $name] [columns $name 1]
    horizontal m2 $hlo_y [left $name] [right $name] $supply_width

    # Risers to the vlo track
    set cx [get $name cx]
    foreach dx {-0.25 0.25} {
        riser [expr {$cx + $dx * $width}] $hlo_y $vlo_y
    }

    # Gate tap for the enb line, and the vdd link
    via via1 $cx [bar_y $name bottom]
    set link_x($sign) [expr {$inner + $sign * 0.6}]
    foreach dx {-0.25 0.25} {
        via via2 [expr {$link_x($sign) + $dx}] $vdd_y
    }
}
set enb_y [bar_y header_left bottom]
horizontal m2 $enb_y [get header_left cx] [get header_right cx] 0.3
horizontal m3 $vdd_y [expr {$link_x(-1) - 0.5}] [expr {$link_x(1) + 0.5}] 1.0

# Rail pull-down under the left half, gate contact at the top only
# The gate rises on m1 to the header's bottom bar, the source drops to the
# ring and the drain rises on m3 to the header's drain track. With one gate
# contact the generated box is uneven, and the pad sits 0.62 above the
# unit's centre. The drain's via stack stands clear of the vglo line.
place xmhd $pulldown 1 [expr {$margin + [dict get $pulldown w] / 2.0}] 0 {botc 0}
shift xmhd [get header_left cx]
set cx [get xmhd cx]
set cy [get xmhd cy]
vertical m1 $cx [expr {$cy + 0.55}] $enb_y 0.29
set x [lindex [columns xmhd 0] 0]
rect m1 [expr {$x - 0.115}] -0.3 [expr {$x + 0.115}] $cy
set x [lindex [columns xmhd 1] 0]
set pulldown_y [expr {$vglo_y + 0.5}]
set pulldown_x [expr {$cx + 0.75}]
rect m1 [expr {$x - 0.115}] [expr {$pulldown_y - 0.45}] [expr {$pulldown_x + 0.2}] [expr {$pulldown_y - 0.05}]
via via1 $pulldown_x $pulldown_y
via via2 $pulldown_x $pulldown_y
vertical m3 $pulldown_x $pulldown_y $hlo_y 0.4
via via2 $pulldown_x $hlo_y

# ----------------------------------------------------------------------------
# Couplings and bias
# ----------------------------------------------------------------------------

foreach {sign mp mn dp dn ci co cs rf rl rv} $sides {
    # inp line from the gate stub to the feedback resistor
    lassign $rf_box($sign) x0 y0 x1 y1
    set rf_x [expr {($x0 + $x1) / 2.0}]
    horizontal m2 $inp_y $rf_x [get $mp cx] 0.3
    via via1 $rf_x $inp_y v
    set fb_terminal($sign) [list [expr {$x0 + 0.05}] [expr {$y0 + 0.03}] \
                                [expr {$x1 - 0.05}] [expr {$y0 + 2.135}]]
    rect m1 {*}$fb_terminal($sign)

    # xop drop to the output cap's top plate
    set x [expr {$sign * $xo_x}]
    via via2 $x $p_xo_y
    via via3 $x $p_xo_y
    centred m3 $x $p_xo_y 0.6 0.6
    lassign $cop_box($sign) x0 y0 x1 y1
    set plate [expr {$sign < 0 ? $x1 - 1.0 : $x0 + 1.0}]
    horizontal m4 $p_xo_y $x $plate 0.4

    # lbp from the output cap's bottom-plate strip down to the shunt's top plate
    set strip_x [expr {$sign < 0 ? $x0 + 0.26 : $x1 - 0.26}]
    set lb_strip($sign) [list [expr {$strip_x - 0.24}] [expr {[lindex $csp_box($sign) 3] - 1.0}] \
                             [expr {$strip_x + 0.24}] [expr {$y0 + 1.0}]]
    rect m4 {*}$lb_strip($sign)

    # lbp on m3 from the output cap's bottom plate to the bias pair
    lassign $rl_box($sign) rx0 ry0 rx1 ry1
    set rl_x [expr {($rx0 + $rx1) / 2.0}]
    set tab_y [expr {$y0 + 1.0}]
    set edge_x [expr {$sign < 0 ? $x0 + 0.5 : $x1 - 0.5}]
    horizontal m3 $tab_y [expr {$rl_x - $sign * 0.2}] $edge_x 0.4
    set y [expr {$ry0 + $terminal_mid}]
    vertical m3 $rl_x $y [expr {$tab_y + 0.2}] 0.4
    via via2 $rl_x $y
    via via1 $rl_x $y v

    # Fold at the top of the pair
    lassign $rv_box($sign) vx0 vy0 vx1 vy1
    set rv_x [expr {($vx0 + $vx1) / 2.0}]
    horizontal m1 [expr {$ry1 - $terminal_mid}] $rl_x $rv_x 0.5
    set vglo_x($sign) $rv_x

    # Shunt bottom plate down to the ring
    lassign $csp_box($sign) x0 y0 x1 y1
    set x [expr {($x0 + $x1) / 2.0}]
    vertical m3 $x [expr {-$ring_width / 2.0 - 0.2}] [expr {$y0 + 0.5}] 0.6
    via via2 $x [expr {-$ring_width / 2.0}]
    via via1 $x [expr {-$ring_width / 2.0}]

    # Label tab on the input cap's bottom plate
    lassign $cip_box($sign) x0 y0 x1 y1
    set x [expr {($x0 + $x1) / 2.0}]
    set lo_tab($sign) [list [expr {$x - 0.5}] [expr {$y1 - 0.5}] [expr {$x + 0.5}] [expr {$y1 + 0.5}]]
    rect m3 {*}$lo_tab($sign)
}

# Decap top plates to vlo by an m2 spine on the axis, between the input caps
set stack_y [expr {$decap_y + 2.0}]
vertical m2 0 $vlo_y $stack_y 0.8
via via2 0 $stack_y
via via3 0 $stack_y
centred m3 0 $stack_y 0.6 0.6
horizontal m4 $stack_y [expr {-$decap_gap - 1.0}] [expr {$decap_gap + 1.0}] 1.0

# vglo along the bottom on m2, joining the bias pairs' outer segments
# It runs low in the terminals, clear of the lbp vias above it.
horizontal m2 $vglo_y $vglo_x(-1) $vglo_x(1) 0.3
foreach sign {-1 1} {
    via via1 $vglo_x($sign) $vglo_y v
}

# ----------------------------------------------------------------------------
# Substrate ring
# ----------------------------------------------------------------------------

# Decap bottom plates up to the ring from their outer strips
foreach sign {-1 1} {
    lassign $cd_box($sign) bx0 by0 bx1 by1
    set x [expr {$sign < 0 ? $bx0 + 0.5 : $bx1 - 0.5}]
    set ring_y [expr {$ring_top + $ring_width / 2.0}]
    vertical m3 $x [expr {$by1 - 1.0}] [expr {$ring_y + 0.3}] 0.6
    via via2 $x $ring_y
    via via1 $x $ring_y
}

lassign [close_cell $edge $ring_top] x0 y0 x1 y1

# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------
# Ports carry the schematic's order.

pin lop   m3 {*}$lo_tab(-1) 1
pin lon   m3 {*}$lo_tab(1) 2
line_pin xop m2 $p_xo_y [expr {-$xo_x}] [left xmpp] $drain_width 3
line_pin xon m2 $p_xo_y [right xmpn] $xo_x $drain_width 4
pin fbp   m1 {*}$fb_terminal(-1) 5
pin fbn   m1 {*}$fb_terminal(1) 6
pin lbp   m4 {*}$lb_strip(-1) 7
pin lbn   m4 {*}$lb_strip(1) 8
line_pin vglo m2 $vglo_y $vglo_x(-1) $vglo_x(1) 0.3 9
line_pin enb  m2 $enb_y [get header_left cx] [get header_right cx] 0.3 10
line_pin vdd  m2 $vdd_y {*}$header_vdd(-1) $supply_width 11
line_pin vss  m1 [expr {$y0 + $ring_width / 2.0}] $x0 $x1 $ring_width 12
pin vlo m2 $p_x0 [expr {$vlo_y - $supply_width / 2.0}] $p_x1 [expr {$vlo_y + $supply_width / 2.0}]
pin inp m2 [expr {-$rf_inner - 0.345}] [expr {$inp_y - 0.15}] [get xmpp cx] [expr {$inp_y + 0.15}]
pin inn m2 [get xmpn cx] [expr {$inp_y - 0.15}] [expr {$rf_inner + 0.345}] [expr {$inp_y + 0.15}]

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

write_cell dl_lo_buffer
