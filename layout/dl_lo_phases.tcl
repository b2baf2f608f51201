# ----------------------------------------------------------------------------
# dl_lo_phases.tcl  layout of the four LO phase gates
# ----------------------------------------------------------------------------

# Device sizes
# w is the total over the fingers, as in cells/dl_lo_phases.spice
set pmos_size    {device pfet_01v8 w 30 l 0.15 nf 4}
set nmos_size    {w 6 l 0.15 nf 2}
set coupling_cap {w 5.5 l 5.5}
set bias_res     {l 50.6 guard 0}

# Gates from left to right: name, outer PMOS input, inner PMOS input, output,
# coupling, bias resistor. The outer PMOS shares its input with the NMOS
# below it, and the inner PMOS with the other NMOS.
set gates {
    0  xqn  xip  o0    g0    xc0  xr0
    1  xip  xqp  o90   g90   xc1  xr1
    2  xqp  xin  o180  g180  xc2  xr2
    3  xin  xqn  o270  g270  xc3  xr3
}

# Input tracks over the PMOS row, top down. Each input feeds two gates, and
# xqn feeds the two end ones, so every track runs the whole row to keep the
# four input nets alike. Between the rows the tracks coupled each output to
# the input that ends its phase by a different amount, which skewed the
# falling edges by 0.4 ps at ss_cold, so no output metal runs near them now.
set input_order {xip xqp xin xqn}

# Column metal
# The generator runs m1 over the whole of every contact column. Each column
# keeps m1 over 60% of its length from the end at its own m2 track, which
# cuts the side-wall capacitance between the output columns and their
# neighbours. The generator's drain columns are the odd ones here.
set column_metal 60
set pmos_metal   [list viadrn -$column_metal viasrc +$column_metal]
set nmos_metal   [list viadrn +$column_metal viasrc -$column_metal]

# Gate pitch, equal to the coupling pitch so each output drops straight
# down to its own capacitor
set pitch 9.0

source layout/draw.tcl

# ----------------------------------------------------------------------------
# Local helpers
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

load dl_lo_phases -silent
units microns
box values 0 0 0 0

set p_half [expr {[dict get $pmos_size w] / double([dict get $pmos_size nf]) / 2.0}]
set n_half [expr {[dict get $nmos_size w] / double([dict get $nmos_size nf]) / 2.0}]

# A generated resistor has its m1 terminals 0.03 to 2.135 from either end,
# and a generated cap has its plate 0.2 inside its box, its plate's m4 0.395
# inside, and the m4 strip on the bottom plate on the right (unmirrored).
set terminal_mid 1.08
set channel      2.4
set input_pitch  1.8

# Rows from the bottom: bias resistors, couplings, NMOS, input channel, PMOS
set res_y0 [expr {$margin + 0.4}]
set vglo_y [expr {$res_y0 + $terminal_mid}]
foreach {k outer inner out g cap res} $gates {
    set gx($k) [expr {($k - 1.5) * $pitch}]
}

# Bias resistors, one under each coupling, left of the gate centre on the
# left side and right of it on the right
foreach {k outer inner out g cap res} $gates {
    set side [expr {$k < 2 ? 1 : -1}]
    set rx($k) [expr {$gx($k) - $side * 0.7}]
    set res_box($k) [passive $res res_high_po_0p69 $bias_res [expr {$rx($k) - 0.345}] $res_y0]
}
set res_top [lindex $res_box(0) 3]

# Couplings in one row with a dummy at each end, bottom-plate strips outward
set cap_y0 [expr {$res_top - $terminal_mid + 1.5}]
for {set j 0} {$j < 6} {incr j} {
    set cx [expr {($j - 2.5) * $pitch}]
    set flip [expr {$cx < 0}]
    if {$j == 0} {
        set name xcd_left
    } elseif {$j == 5} {
        set name xcd_right
    } else {
        set name [lindex $gates [expr {($j - 1) * 7 + 5}]]
    }
    set box [generate $name cap_mim_m3_1 $coupling_cap [expr {$flip ? "sideways" : ""}]]
    set cap_w [expr {[lindex $box 2] - [lindex $box 0]}]
    set cap_box($j) [put_cell $name $box [expr {$cx - $cap_w / 2.0}] $cap_y0]
}
set cap_y1 [lindex $cap_box(0) 3]

set cy_n [expr {$cap_y1 + 1.4 + $pad_reach + $n_half}]
set cy_p [expr {$cy_n + $n_half + $channel + $p_half}]

set n_vss_y [expr {$cy_n - 0.75}]
set n_o_y   [expr {$cy_n + 0.75}]
set p_o_y   [expr {$cy_p - 2.5}]
set p_mid_y [expr {$cy_p}]
set vlo_y   [expr {$cy_p + 2.5}]

# Units: the two PMOS of a gate side by side, each NMOS under the PMOS that
# shares its input. The right two gates are the mirror image of the left two.
foreach {k outer inner out g cap res} $gates {
    set side [expr {$k < 2 ? 1 : -1}]
    set mirror [expr {$side < 0}]
    foreach {name size cy sign values} [list \
            xp${k}a $pmos_size $cy_p -1 $pmos_metal xp${k}b $pmos_size $cy_p 1 $pmos_metal \
            xn${k}b $nmos_size $cy_n -1 $nmos_metal xn${k}a $nmos_size $cy_n 1 $nmos_metal] {
        set width [place $name $size [dict get $size nf] $cy $mirror $values]
        if {$name eq "xp${k}a"} {
            set offset [expr {0.3 + $width / 2.0}]
        }
        shift $name [expr {$gx($k) + $sign * $side * $offset}]
    }
}

# Ring edges
set tap_x0 [expr {[right xp3a] + 0.7}]
set tap_x1 [expr {$tap_x0 + 0.6}]
set well_x [expr {$tap_x1 + 0.3}]
set edge   [expr {max($well_x, [lindex $cap_box(5) 2]) + $margin}]
set ring_top [expr {$cy_p + $p_half + $pad_reach + 0.9 + [llength $input_order] * $input_pitch + 0.15 + $margin}]

# ----------------------------------------------------------------------------
# PMOS row
# ----------------------------------------------------------------------------
# One well at vlo over the row, tied at both ends. The outer PMOS take vlo
# on their even columns and the middle node on their odd ones, the inner
# PMOS the middle node on their even columns and the output on their odd.

rect nwell [expr {-$well_x}] [expr {$cy_p - $p_half - 0.5}] $well_x [expr {$cy_p + $p_half + 0.5}]
foreach sign {-1 1} {
    tap_strip nsd [expr {$sign * $tap_x0}] [expr {$cy_p - $p_half}] \
                  [expr {$sign * $tap_x1}] [expr {$cy_p + $p_half}]
}

# A third tie on the axis keeps every PMOS within 15 um of one (LU.3)
tap_strip nsd -0.3 [expr {$cy_p - $p_half}] 0.3 [expr {$cy_p + $p_half}]

set vlo_xs [list [expr {-($tap_x0 + $tap_x1) / 2.0}] [expr {($tap_x0 + $tap_x1) / 2.0}] 0.0]
foreach {k outer inner out g cap res} $gates {
    set vlo_xs [concat $vlo_xs [columns xp${k}a 0]]
}
track $vlo_y [lindex $vlo_xs 0] [lindex $vlo_xs 1] $vlo_xs

foreach {k outer inner out g cap res} $gates {
    set pa xp${k}a
    set pb xp${k}b
    gate_bars $pa
    gate_bars $pb

    # Middle node
    set xs [lsort -real [concat [columns $pa 1] [columns $pb 0]]]
    track $p_mid_y [lindex $xs 0] [lindex $xs end] $xs
    set middle_span($k) [list [lindex $xs 0] [lindex $xs end]]

    # Output, carried to the gate centre
    set xs [columns $pb 1]
    set x0 [expr {min($gx($k), [lindex $xs 0])}]
    set x1 [expr {max($gx($k), [lindex $xs end])}]
    track $p_o_y $x0 $x1 $xs
}

# ----------------------------------------------------------------------------
# NMOS row
# ----------------------------------------------------------------------------

# Substrate tie under the row, joined to the ring's sides, keeps every NMOS
# within 15 um of one (LU.2)
tap_strip psd [expr {-$edge}] [expr {$cap_y1 + 0.5}] $edge [expr {$cap_y1 + 1.1}]

set vss_xs [list [expr {-$edge - $ring_width / 2.0}] [expr {$edge + $ring_width / 2.0}]]
foreach {k outer inner out g cap res} $gates {
    set vss_xs [concat $vss_xs [columns xn${k}a 0] [columns xn${k}b 0]]
}
track $n_vss_y [lindex $vss_xs 0] [lindex $vss_xs 1] $vss_xs

foreach {k outer inner out g cap res} $gates {
    gate_bars xn${k}a
    gate_bars xn${k}b
    set xs [lsort -real [concat [columns xn${k}a 1] [columns xn${k}b 1]]]
    track $n_o_y [lindex $xs 0] [lindex $xs end] $xs
}

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
# Gate links on m1 from each PMOS bottom bar to the NMOS top bar below it,
# and stubs from the PMOS top bar to the input track.

set track_x0 [expr {[left xp0a] - 0.5}]
set track_x1 [expr {[right xp3a] + 0.5}]
set track_bottom [expr {$cy_p + $p_half + $pad_reach + 0.9 + $input_pitch / 2.0}]
set index [llength $input_order]
foreach net $input_order {
    incr index -1
    set input_y($net) [expr {$track_bottom + $index * $input_pitch}]
    horizontal m2 $input_y($net) $track_x0 $track_x1 $track_width
}

# Shields on vss between the tracks and beyond the outer ones, tied to the
# ring's sides. Side by side, the four inputs coupled as a chain whose ends
# (xip and xqn) barely coupled, and that alone skewed the phases by 0.6 ps
# at ss_cold.
for {set j 0} {$j <= [llength $input_order]} {incr j} {
    set y [expr {$track_bottom + ($j - 0.5) * $input_pitch}]
    horizontal m2 $y [expr {-$edge - $ring_width / 2.0}] [expr {$edge + $ring_width / 2.0}] $track_width
    foreach sign {-1 1} {
        via via1 [expr {$sign * ($edge + $ring_width / 2.0)}] $y v
    }
}

foreach {k outer inner out g cap res} $gates {
    foreach {pmos nmos net} [list xp${k}a xn${k}b $outer xp${k}b xn${k}a $inner] {
        set x [get $pmos cx]
        vertical m1 $x [bar_y $nmos top] [bar_y $pmos bottom] 0.3
        vertical m1 $x [bar_y $pmos top] $input_y($net) 0.3
        via via1 $x $input_y($net) v
    }
}

# ----------------------------------------------------------------------------
# Outputs and couplings
# ----------------------------------------------------------------------------
# Each output drops on m3 at its gate centre, through the NMOS output track,
# onto its coupling's bottom plate, so the four are alike.

foreach {k outer inner out g cap res} $gates {
    set x $gx($k)
    vertical m3 $x [expr {$cap_y1 - 0.5}] [expr {$p_o_y + 0.2}] 0.4
    via via2 $x $p_o_y
    via via2 $x $n_o_y
}

# Top plates down on m4 to a via stack on each resistor's top terminal
foreach {k outer inner out g cap res} $gates {
    set x $rx($k)
    set y [expr {$res_top - $terminal_mid}]
    vertical m4 $x $y [expr {$cap_y0 + 2.0}] 0.4
    foreach cut {via1 via2 via3} {
        via $cut $x $y v
    }
    centred m3 $x $y 0.6 0.6
    set g_tab($g) [list [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$cap_y0 - 0.3}]]
}

# Dummies: top plate joined to the bottom-plate strip, bottom plate on m3
# down to the ring
foreach j {0 5} {
    lassign $cap_box($j) x0 y0 x1 y1
    horizontal m4 [expr {($y0 + $y1) / 2.0}] [expr {$x0 + 0.3}] [expr {$x1 - 0.3}] 1.0
    set x [expr {($x0 + $x1) / 2.0}]
    vertical m3 $x [expr {-$ring_width / 2.0 - 0.2}] [expr {$y0 + 0.5}] 0.6
    via via2 $x [expr {-$ring_width / 2.0}]
    via via1 $x [expr {-$ring_width / 2.0}]
}

# vglo along the bottom terminals
horizontal m2 $vglo_y [expr {$rx(0) - 0.3}] [expr {$rx(3) + 0.3}] 0.3
foreach k {0 1 2 3} {
    via via1 $rx($k) $vglo_y v
}

lassign [close_cell $edge $ring_top] x0 y0 x1 y1

# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------
# Ports carry the schematic's order.

set index 1
foreach net {xip xin xqp xqn} {
    line_pin $net m2 $input_y($net) $track_x0 $track_x1 $track_width $index
    incr index
}
foreach net {g0 g90 g180 g270} {
    pin $net m4 {*}$g_tab($net) $index
    incr index
}
line_pin vglo m2 $vglo_y [expr {$rx(0) - 0.3}] [expr {$rx(3) + 0.3}] 0.3 $index
incr index
line_pin vlo m2 $vlo_y [lindex $vlo_xs 0] [lindex $vlo_xs 1] $track_width $index
incr index
line_pin vss m1 [expr {$y0 + $ring_width / 2.0}] $x0 $x1 $ring_width $index

# Outputs and middle nodes, which the phase benches read
foreach {k outer inner out g cap res} $gates {
    set x $gx($k)
    pin $out m3 [expr {$x - 0.2}] [expr {$n_o_y - 1.0}] [expr {$x + 0.2}] [expr {$n_o_y - 0.3}]
    line_pin [string replace $out 0 0 p] m2 $p_mid_y {*}$middle_span($k) $track_width {}
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

write_cell dl_lo_phases
