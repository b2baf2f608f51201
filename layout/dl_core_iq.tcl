# ----------------------------------------------------------------------------
# dl_core_iq.tcl  layout of the quadrature mixer core
# ----------------------------------------------------------------------------

# Device sizes
# w is the total over the fingers, as in cells/dl_core_iq.spice
set tail_size   {w 200 l 0.3  nf 20}
set rf_size     {w 30  l 0.15 nf 10}
set switch_size {w 64  l 0.15 nf 16}
set if_size     {w 120 l 0.3  nf 24}

# Switches: row, drain, gate, source, left to right in each row
# Each I switch sits beside its Q twin, and the sn half is the mirror image of
# the sp half with the same drain net. Each phase then takes one switch in
# each row on opposite sides, so every phase, and the I and Q groups, have
# their centroid at the middle of the array. A dummy between the halves and
# the twins drawn as mirror images give I and Q switches the same neighbours,
# a dummy beside the gate strip and the twin beside the other end.
set switches {
    xsp2  bottom  qin  g180  sp
    xsp3  bottom  qqn  g270  sp
    xsn1  bottom  qqn  g90   sn
    xsn0  bottom  qin  g0    sn
    xsp0  top     qip  g0    sp
    xsp1  top     qqp  g90   sp
    xsn3  top     qqp  g270  sn
    xsn2  top     qip  g180  sn
}

# Phase lines on m4 from bottom to top, with a vss shield on either side of
# each. Every phase has one switch in each row, so its two drops add up to
# the same length and cross the same number of lines.
set phases {g0 g90 g180 g270}

# IF units from left to right, I and Q interleaved about the row's centre
# Each unit is half of its device.
set if_units {
    xmip_a  ifip  igip  isip
    xmqp_a  ifqp  igqp  isqp
    xmin_a  ifin  igin  isin
    xmqn_a  ifqn  igqn  isqn
    xmqn_b  ifqn  igqn  isqn
    xmin_b  ifin  igin  isin
    xmqp_b  ifqp  igqp  isqp
    xmip_b  ifip  igip  isip
}

# IF tracks from bottom to top, and the gate lines above the row
# The I and Q nets keep to their own side of a vss shield. Side by side, I+
# beside Q+ put a 90 degree image of each path into the other, 0.04 dB and
# 0.45 deg of I/Q error on the extracted core.
set if_tracks {isip ifip ifin isin vss isqn ifqn ifqp isqp}
set if_gates  {igip igin vss igqp igqn}

set lo_pitch 0.9
set lo_width 0.3

source layout/draw.tcl

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

load dl_core_iq -silent
units microns
box values 0 0 0 0

foreach group {tail rf switch if} {
    set size [set ${group}_size]
    set ${group}_half [expr {[dict get $size w] / double([dict get $size nf]) / 2.0}]
}
foreach {group units} {rf 2 if 2 tail 2} {
    if {[dict get [set ${group}_size] nf] % $units} {
        error "$group nf must split into $units equal units"
    }
}
set rf_fingers     [expr {[dict get $rf_size nf] / 2}]
set if_fingers     [expr {[dict get $if_size nf] / 2}]
set tail_fingers   [expr {[dict get $tail_size nf] / 2}]
set switch_fingers [dict get $switch_size nf]
if {2 * $if_half < [llength $if_tracks] * $track_pitch || 2 * $switch_half < 4 * $track_pitch || 2 * $rf_half < 3 * $track_pitch} {
    error "fingers too narrow for the m2 tracks"
}

# Sub-tail halves, mirrored about the RF pair axis, with dummies
set tail_cy [expr {$margin + $pad_reach + 0.05 + $tail_half}]
row $tail_cy [list \
    [list dummy_tail_left $tail_size 1 0] \
    [list xmt_l $tail_size $tail_fingers 0] \
    [list xmt_r $tail_size $tail_fingers 1] \
    [list dummy_tail_right $tail_size 1 1]]

# RF pair as A B A B, mirrored about the axis, so sp and sn see equal wiring
set gn_y [expr {[top xmt_l] + $pad_reach + 0.45}]
set gp_y [expr {$gn_y + $line_pitch}]
set rf_cy [expr {$gp_y + $line_pitch + $pad_offset + $rf_half}]
row $rf_cy [list \
    [list dummy_rf_left $rf_size 1 0] \
    [list xm1_a $rf_size $rf_fingers 0] \
    [list xm2_a $rf_size $rf_fingers 0] \
    [list xm1_b $rf_size $rf_fingers 1] \
    [list xm2_b $rf_size $rf_fingers 1] \
    [list dummy_rf_right $rf_size 1 1]]

# Switch array in two rows, phase lines between them
set lo_count [expr {2 * [llength $phases] + 1}]
set lo_span [expr {($lo_count - 1) * $lo_pitch + $lo_width}]
set lo_gap [expr {$lo_span + 2 * ($pad_offset + 0.45)}]
set s1_cy [expr {[top xm1_a] + 1.4 + $switch_half}]
set s2_cy [expr {$s1_cy + 2 * $switch_half + $lo_gap}]
foreach {row_name cy} [list bottom $s1_cy top $s2_cy] {
    set members [list [list dummy_switch_${row_name}_left $switch_size 1 0]]
    foreach {name row drain gate source} $switches {
        if {$row eq $row_name} {
            if {$source eq "sn" && [llength $members] == 3} {
                lappend members [list dummy_switch_${row_name}_centre $switch_size 1 0]
            }
            set mirror [expr {($source eq "sn") != [string match qq* $drain]}]
            lappend members [list $name $switch_size $switch_fingers $mirror]
        }
    }
    lappend members [list dummy_switch_${row_name}_right $switch_size 1 1]
    row $cy $members
}

# IF devices in one row with dummies
set if_cy [expr {[top xsp0] + 2.0 + $pad_reach + $if_half}]
set members [list [list dummy_if_left $if_size 1 0]]
foreach {name drain gate source} $if_units {
    lappend members [list $name $if_size $if_fingers [string match *_b $name]]
}
lappend members [list dummy_if_right $if_size 1 1]
row $if_cy $members

set if_x0 [left xmip_a]
set if_x1 [right xmip_b]
set index 0
foreach net $if_gates {
    incr index
    set if_gate_y($net) [expr {[bar_y xmip_a top] + $index * $line_pitch}]
}

# Ring edges
set edge 0.0
foreach name [array names unit] {
    set edge [expr {max($edge, [right $name] + $margin)}]
}
set ring_top [expr {$if_gate_y([lindex $if_gates end]) + 0.15 + $margin}]

# ----------------------------------------------------------------------------
# Dummies
# ----------------------------------------------------------------------------

foreach side {left right} {
    set x [expr {$side eq "left" ? -$edge : $edge}]
    foreach name {tail rf switch_bottom switch_top if} {
        dummy dummy_${name}_$side $x
    }
}

# The middle dummies reach vss through the tap strip between the rows.
foreach name {dummy_switch_bottom_centre dummy_switch_top_centre} {
    rect m1 [left $name] [expr {[bottom $name] - $pad_reach}] [right $name] [expr {[top $name] + $pad_reach}]
}

# ----------------------------------------------------------------------------
# Sub-tail wiring
# ----------------------------------------------------------------------------

bar xmt_l bottom [left xmt_l] [right xmt_r]
bar xmt_l top [left xmt_l] [right xmt_r]
set vtail_y [bar_y xmt_l bottom]

set tail_low [expr {$tail_cy + $tail_half / 2.0}]
set vss_y [expr {$tail_cy - $tail_half / 2.0}]
track $tail_low [left xmt_l] [right xmt_r] [concat [columns xmt_l 1] [columns xmt_r 1]]
track $vss_y [expr {-$edge - $ring_width / 2.0}] [expr {$edge + $ring_width / 2.0}] \
    [concat [columns xmt_l 0] [columns xmt_r 0]]
via via1 [expr {-$edge - $ring_width / 2.0}] $vss_y
via via1 [expr {$edge + $ring_width / 2.0}] $vss_y

# ----------------------------------------------------------------------------
# RF pair wiring
# ----------------------------------------------------------------------------
# Even columns of each unit carry the shared source (tail). Its track runs
# between those of sp and sn, so that both couple to it alike.

set rf_step [expr {2 * $rf_half / 3.0}]
set sp_rf [expr {$rf_cy - $rf_step}]
set tail_high $rf_cy
set sn_rf [expr {$rf_cy + $rf_step}]

# The sp and sn risers run over the switch dummies.
set riser_x [expr {-[get dummy_switch_bottom_left cx]}]
set rf_x0 [expr {min([left xm1_a], -$riser_x)}]
set rf_x1 [expr {max([right xm2_b], $riser_x)}]
track $tail_high [left xm1_a] [right xm2_b] \
    [concat [columns xm1_a 0] [columns xm2_a 0] [columns xm1_b 0] [columns xm2_b 0]]
track $sp_rf $rf_x0 $rf_x1 [concat [columns xm1_a 1] [columns xm1_b 1]]
track $sn_rf $rf_x0 $rf_x1 [concat [columns xm2_a 1] [columns xm2_b 1]]

foreach name {xm1_a xm2_a xm1_b xm2_b} {
    gate_bars $name
}
foreach name {xm1_a xm1_b} {
    stub $name bottom $gp_y
}
foreach name {xm2_a xm2_b} {
    stub $name bottom $gn_y
}
horizontal m2 $gp_y [left xm1_a] [expr {[get xm1_b cx] + 0.15}]
horizontal m2 $gn_y [expr {[get xm2_a cx] - 0.15}] [right xm2_b]

# Tail riser on the axis
vertical m3 0.0 $tail_low $tail_high
via via2 0.0 $tail_low
via via2 0.0 $tail_high

# ----------------------------------------------------------------------------
# Switch wiring
# ----------------------------------------------------------------------------
# Sources sit on the even columns and take both ends. In each row a source
# track runs between the two drain tracks, so that qip does not couple to
# qqp, nor qin to qqn. The drain between the source tracks is I in the
# bottom row and Q in the top row, so the two paths see the same
# surroundings.

set lo_mid [expr {($s1_cy + $s2_cy) / 2.0}]
set index 0
foreach net $phases {
    set lo_y($net) [expr {$lo_mid + (2 * $index + 1 - [llength $phases]) * $lo_pitch}]
    incr index
}
set switch_step [expr {2 * $switch_half / 4.0}]

foreach {name row drain gate source} $switches {
    gate_bars $name
    if {$row eq "bottom"} {
        set toward 1
        set bar_side top
        set offset -0.6
    } else {
        set toward -1
        set bar_side bottom
        set offset 0.6
    }
    set cy [get $name cy]
    set rank [expr {[string match qi* $drain] == ($row eq "bottom") ? -0.5 : 1.5}]
    set drain_y($drain) [expr {$cy + $toward * $rank * $switch_step}]
    set source_y($row) [list [expr {$cy - $toward * 1.5 * $switch_step}] [expr {$cy + $toward * 0.5 * $switch_step}]]
    lappend drain_xs($drain) {*}[columns $name 1]

    # Source tracks reach the middle dummy, so that they pass over the gate
    # strips of I and Q switches alike.
    set centre dummy_switch_${row}_centre
    set xs [columns $name 0]
    foreach y $source_y($row) {
        if {$source eq "sp"} {
            track $y [expr {-$riser_x}] [left $centre] $xs
        } else {
            track $y [right $centre] $riser_x $xs
        }
    }

    # Phase via stack and m3 drop to its m4 line
    # Bottom-row drops sit inward of the switch centre and top-row ones
    # outward, so the two drops of a column pass each other. The stack moves
    # 0.02 off the diffusion to keep its m1 pad clear of the contact columns.
    set x [expr {[get $name cx] + ($source eq "sp" ? -$offset : $offset)}]
    set y [bar_y $name $bar_side]
    set y [expr {$y + ($bar_side eq "top" ? 0.02 : -0.02)}]
    via via1 $x $y h
    via via2 $x $y
    vertical m3 $x $y $lo_y($gate)
    via via3 $x $lo_y($gate)
}

# Drain tracks span the whole row, so the I and Q drains have equal length.
set drain_x0 [expr {min([lindex [lsort -real $drain_xs(qip)] 0], [lindex [lsort -real $drain_xs(qqp)] 0]) - 0.15}]
set drain_x1 [expr {-$drain_x0}]
foreach net {qip qin qqp qqn} {
    track $drain_y($net) $drain_x0 $drain_x1 $drain_xs($net)
}

# sp and sn risers, mirror images of each other
# Both start at the lower RF track, so they have equal length and each
# crosses the other's track once.
set riser_top [tcl::mathfunc::max {*}$source_y(top)]
foreach {x rf_y} [list [expr {-$riser_x}] $sp_rf $riser_x $sn_rf] {
    vertical m3 $x $sp_rf $riser_top
    foreach y [concat $rf_y $source_y(bottom) $source_y(top)] {
        via via2 $x $y
    }
}

# Phase lines and their vss shields on m4, above the IF wiring and two rows
# away from it. The shields reach the ring through a via stack at each end.
set lo_reach [expr {$riser_x + 1.0}]
foreach net $phases {
    horizontal m4 $lo_y($net) [expr {-$lo_reach}] $lo_reach $lo_width
}
set ring_x [expr {$edge + $ring_width / 2.0}]
for {set index 0} {$index <= [llength $phases]} {incr index} {
    set y [expr {$lo_mid + (2 * $index - [llength $phases]) * $lo_pitch}]
    horizontal m4 $y [expr {-$ring_x}] $ring_x 0.3
    foreach x [list [expr {-$ring_x}] $ring_x] {
        via via1 $x $y
        via via2 $x $y
        via via3 $x $y
        centred m3 $x $y 0.4 0.7
    }
}

# Substrate tap across the cell under the middle shield
# The middle of the array is over 15 um from the ring (LU.2). Every phase has
# exactly one drop over the strip.
tap_strip psd [expr {-$edge}] [expr {$lo_mid - 0.3}] $edge [expr {$lo_mid + 0.3}]
rect m1 [left dummy_switch_bottom_centre] [top dummy_switch_bottom_centre] \
        [right dummy_switch_top_centre] [bottom dummy_switch_top_centre]

# ----------------------------------------------------------------------------
# IF wiring
# ----------------------------------------------------------------------------
# Every unit has a track of each of the eight drain and source nets across
# it, with vias on its own two nets only. Sources take the even columns. The shields
# reach the ring at both ends.

set if_step [expr {2 * $if_half / double([llength $if_tracks])}]
set index 0
foreach net $if_tracks {
    set if_y($net) [expr {$if_cy + ($index + 0.5 - [llength $if_tracks] / 2.0) * $if_step}]
    incr index
}
foreach {name drain gate source} $if_units {
    lappend if_xs($drain) {*}[columns $name 1]
    lappend if_xs($source) {*}[columns $name 0]
    bar $name top
    bar $name bottom
    stub $name top $if_gate_y($gate)
}
foreach net $if_tracks {
    if {$net ne "vss"} {
        track $if_y($net) $if_x0 $if_x1 $if_xs($net)
    }
}
foreach net $if_gates {
    if {$net ne "vss"} {
        horizontal m2 $if_gate_y($net) $if_x0 $if_x1
    }
}
foreach y [list $if_y(vss) $if_gate_y(vss)] {
    horizontal m2 $y [expr {-$ring_x}] $ring_x
    via via1 [expr {-$ring_x}] $y
    via via1 $ring_x $y
}

# ----------------------------------------------------------------------------
# Substrate ring
# ----------------------------------------------------------------------------

lassign [close_cell $edge $ring_top] x0 y0 x1 y1

# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------
# Ports carry the schematic's order.

set index 0
line_pin gp    m2 $gp_y [left xm1_a] [expr {[get xm1_b cx] + 0.15}] 0.3 [incr index]
line_pin gn    m2 $gn_y [expr {[get xm2_a cx] - 0.15}] [right xm2_b] 0.3 [incr index]
line_pin vtail m1 $vtail_y [left xmt_l] [right xmt_r] 0.23 [incr index]
foreach net $phases {
    line_pin $net m4 $lo_y($net) [expr {-$lo_reach}] $lo_reach $lo_width [incr index]
}
foreach net {qip qin qqp qqn} {
    line_pin $net m2 $drain_y($net) $drain_x0 $drain_x1 0.3 [incr index]
}
foreach net {igip igin igqp igqn} {
    line_pin $net m2 $if_gate_y($net) $if_x0 $if_x1 0.3 [incr index]
}
foreach net {ifip ifin ifqp ifqn isip isin isqp isqn} {
    line_pin $net m2 $if_y($net) $if_x0 $if_x1 0.3 [incr index]
}
line_pin vss   m1 [expr {$y0 + $ring_width / 2.0}] $x0 $x1 $ring_width [incr index]
pin tail m3 -0.2 $tail_low 0.2 $tail_high
pin sp   m3 [expr {-$riser_x - 0.2}] $sp_rf [expr {-$riser_x + 0.2}] $riser_top
pin sn   m3 [expr {$riser_x - 0.2}] $sp_rf [expr {$riser_x + 0.2}] $riser_top

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

write_cell dl_core_iq
