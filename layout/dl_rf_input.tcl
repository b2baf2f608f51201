# ----------------------------------------------------------------------------
# dl_rf_input.tcl  layout of the RF termination and coupling
# ----------------------------------------------------------------------------

# Device sizes, as in cells/dl_rf_input.spice
set leg_device  res_high_po_5p73
set leg_size    {l 2.25 guard 0}
set bias_device res_high_po_0p69
set bias_size   {l 9.5 guard 0}
set cap_size    {w 22.27 l 22.27}

# Termination legs from left to right
# Both sides have their centroid on the axis and the row is its own mirror
# image, so rfp and rfn see the same resistor gradient and wiring.
set legs {dummy rtp1 rtn1 rtn2 rtp2 rtp3 rtn3 rtn4 rtp4 dummy}

source layout/draw.tcl

load dl_rf_input -silent
units microns
box values 0 0 0 0

set leg_gap    1.0
set cap_gap    2.0
set row_gap    1.5
set channel    3.1

# ----------------------------------------------------------------------------
# Termination row
# ----------------------------------------------------------------------------

set leg_y0 [expr {$margin}]
set x 0.0
set index 0
foreach leg $legs {
    set name [expr {$leg eq "dummy" ? "dummy_leg_$index" : $leg}]
    set box($name) [passive $name $leg_device $leg_size $x $leg_y0]
    set x [expr {[lindex $box($name) 2] + $leg_gap}]
    lappend leg_names $name
    incr index
}
set row_width [expr {$x - $leg_gap}]
foreach name $leg_names {
    select cell $name
    move w [on_grid [expr {$row_width / 2.0}]]um
    select clear
    lassign $box($name) x0 y0 x1 y1
    set box($name) [list [expr {$x0 - $row_width / 2.0}] $y0 [expr {$x1 - $row_width / 2.0}] $y1]
}
set leg_top [lindex $box([lindex $leg_names 0]) 3]
set edge [expr {$row_width / 2.0 + $margin}]

# A leg's terminals are m1 pads 2.05 tall at both ends.
set head 2.05
set track_y(rfp) [expr {$leg_top - 1.5}]
set track_y(rfn) [expr {$leg_top - 0.55}]

# ----------------------------------------------------------------------------
# Coupling capacitors and bias resistors
# ----------------------------------------------------------------------------

# Two units a side in one column each. The n column is the mirror image of
# the p column, so both pin-side strips face the axis and their risers.
set cap_y0 [expr {$leg_top + $channel}]
set cap_x [expr {$cap_gap / 2.0}]
foreach side {p n} {
    foreach unit {1 2} {
        set name cc${side}$unit
        set y [expr {$cap_y0 + ($unit - 1) * (22.67 + $row_gap)}]
        lassign [passive $name cap_mim_m3_1 $cap_size 0 $y] x0 y0 x1 y1
        set width [expr {$x1 - $x0}]
        select cell $name
        if {$side eq "p"} {
            move w [on_grid [expr {$cap_x + $width}]]um
            set box($name) [list [expr {-$cap_x - $width}] $y0 [expr {-$cap_x}] $y1]
        } else {
            sideways
            move e [on_grid $cap_x]um
            set box($name) [list $cap_x $y0 [expr {$cap_x + $width}] $y1]
        }
        select clear
    }
}
set cap_width [expr {[lindex $box(ccn1) 2] - [lindex $box(ccn1) 0]}]
set cap_top [lindex $box(ccp2) 3]

# Bias resistors outside the columns, mirror images
set bias_y0 [expr {$leg_top + 0.9}]
set bias_x [expr {$cap_x + $cap_width + 2.5}]
set box(rbp) [passive rbp $bias_device $bias_size [expr {-$bias_x - 0.69}] $bias_y0]
set box(rbn) [passive rbn $bias_device $bias_size $bias_x $bias_y0]

set ring_top [expr {$cap_top + $margin}]

# ----------------------------------------------------------------------------
# Termination wiring
# ----------------------------------------------------------------------------
# Cold ends go straight down to the ring. Hot ends reach their side's m2
# track through one via each.

foreach name $leg_names {
    lassign $box($name) x0 y0 x1 y1
    rect m1 [expr {$x0 + 0.3}] 0.0 [expr {$x1 - 0.3}] [expr {$y0 + 0.5}]
    set cx [expr {($x0 + $x1) / 2.0}]
    if {[string match dummy* $name]} {
        set ring_x [expr {$cx < 0 ? -$edge : $edge}]
        rect m1 $ring_x [expr {$y1 - $head + 0.2}] $cx [expr {$y1 - 0.2}]
    } else {
        via via1 $cx $track_y(rf[string index $name 2]) v
    }
}
foreach net {rfp rfn} {
    horizontal m2 $track_y($net) [expr {-$row_width / 2.0}] [expr {$row_width / 2.0}]
}

# ----------------------------------------------------------------------------
# Capacitor wiring
# ----------------------------------------------------------------------------
# Bottom plates rise on m3 from the tracks at the inner strips. Top plates of
# a column are bridged on m4 and run out to their bias resistor.

foreach {side net sign} {p rfp -1 n rfn 1} {
    set riser_x [expr {$sign * ($cap_x + 0.8)}]
    vertical m3 $riser_x $track_y($net) [expr {$cap_y0 + 0.5}] 0.6
    via via2 $riser_x $track_y($net)

    set strip_x [expr {$sign * ($cap_x + 0.26)}]
    vertical m4 $strip_x [expr {[lindex $box(cc${side}1) 3] - 0.3}] \
        [expr {[lindex $box(cc${side}2) 1] + 0.3}] 0.48

    set plate_x [expr {$sign * ($cap_x + $cap_width / 2.0)}]
    vertical m4 $plate_x [expr {[lindex $box(cc${side}1) 3] - 1.0}] \
        [expr {[lindex $box(cc${side}2) 1] + 1.0}] 2.0

    set bias_cx [expr {$sign * ($bias_x + 0.345)}]
    set tap_y [expr {$bias_y0 + 13.66 - 1.0}]
    set plate_edge [expr {$sign * ($cap_x + $cap_width - 2.0)}]
    horizontal m4 $tap_y $bias_cx $plate_edge 1.0
    centred m3 $bias_cx $tap_y 0.6 0.6
    foreach cut {via1 via2 via3} {
        via $cut $bias_cx $tap_y v
    }
    set plate_y($net) $tap_y

    set vgrf_y [expr {$bias_y0 + 1.0}]
    via via1 $bias_cx $vgrf_y v
}
horizontal m2 $vgrf_y [expr {-$bias_x - 0.345}] [expr {$bias_x + 0.345}]

# ----------------------------------------------------------------------------
# Substrate ring
# ----------------------------------------------------------------------------

lassign [close_cell $edge $ring_top] x0 y0 x1 y1

# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------
# Ports carry the schematic's order.

set half [expr {$row_width / 2.0}]
line_pin rfp  m2 $track_y(rfp) [expr {-$half}] $half 0.3 1
line_pin rfn  m2 $track_y(rfn) [expr {-$half}] $half 0.3 2
line_pin gp   m4 $plate_y(rfp) [expr {-$bias_x - 0.345}] [expr {-$cap_x - $cap_width + 2.0}] 1.0 3
line_pin gn   m4 $plate_y(rfn) [expr {$cap_x + $cap_width - 2.0}] [expr {$bias_x + 0.345}] 1.0 4
line_pin vgrf m2 $vgrf_y [expr {-$bias_x - 0.345}] [expr {$bias_x + 0.345}] 0.3 5
line_pin vss  m1 [expr {$y0 + $ring_width / 2.0}] $x0 $x1 $ring_width 6

write_cell dl_rf_input
