# ----------------------------------------------------------------------------
# dl_core.tcl  layout of the mixer core
# ----------------------------------------------------------------------------

# Device sizes
# w is the total over the fingers, as in cells/dl_core.spice
set tail_size {w 200 l 0.3  nf 20}
set rf_size   {w 30  l 0.15 nf 10}
set quad_size {w 32  l 0.15 nf 8}
set if_size   {w 140 l 0.3  nf 28}

# Quad devices: row, side, drain, gate, source
# The gates cross on the diagonals, so each LO phase has its centroid at the
# middle of the quad. sp feeds the left column and sn the right, so the axis
# maps one onto the other.
set quad {
    xm3  top     left   qp  lbp  sp
    xm5  top     right  qp  lbn  sn
    xm4  bottom  left   qn  lbn  sp
    xm6  bottom  right  qn  lbp  sn
}

source layout/draw.tcl

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

load dl_core -silent
units microns
box values 0 0 0 0

foreach group {tail rf quad if} {
    set size [set ${group}_size]
    set ${group}_half [expr {[dict get $size w] / double([dict get $size nf]) / 2.0}]
}
foreach {group units} {rf 2 if 4 tail 2} {
    if {[dict get [set ${group}_size] nf] % $units} {
        error "$group nf must split into $units equal units"
    }
}
set rf_fingers   [expr {[dict get $rf_size nf] / 2}]
set if_fingers   [expr {[dict get $if_size nf] / 4}]
set tail_fingers [expr {[dict get $tail_size nf] / 2}]
if {2 * $if_half < 4 * $track_pitch || 2 * $rf_half < 3 * $track_pitch} {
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

# Quad as a two-by-two common centroid, dummies at the row ends
set lo_gap 3.0
set q1_cy [expr {[top xm1_a] + 1.4 + $quad_half}]
set q2_cy [expr {$q1_cy + 2 * $quad_half + $lo_gap}]
foreach {row_name cy} [list bottom $q1_cy top $q2_cy] {
    set members [list [list dummy_quad_${row_name}_left $quad_size 1 0]]
    foreach side {left right} {
        foreach {name row side_of drain gate source} $quad {
            if {$row eq $row_name && $side_of eq $side} {
                lappend members [list $name $quad_size [dict get $quad_size nf] \
                                     [expr {$side eq "right"}]]
            }
        }
    }
    lappend members [list dummy_quad_${row_name}_right $quad_size 1 1]
    row $cy $members
}

# IF pair interdigitated in two rows, A B A B over B A B A, with dummies
# Its gate lines run between the rows.
set if1_cy [expr {[top xm3] + 2.0 + $pad_reach + $if_half}]
row $if1_cy [list \
    [list dummy_if1_left $if_size 1 0] \
    [list xm7_a $if_size $if_fingers 0] \
    [list xm8_a $if_size $if_fingers 0] \
    [list xm7_b $if_size $if_fingers 1] \
    [list xm8_b $if_size $if_fingers 1] \
    [list dummy_if1_right $if_size 1 1]]
set igp_y [expr {[bar_y xm7_a top] + $line_pitch}]
set ign_y [expr {$igp_y + $line_pitch}]
set if2_cy [expr {$ign_y + $line_pitch + $pad_offset + $if_half}]
row $if2_cy [list \
    [list dummy_if2_left $if_size 1 0] \
    [list xm8_c $if_size $if_fingers 0] \
    [list xm7_c $if_size $if_fingers 0] \
    [list xm8_d $if_size $if_fingers 1] \
    [list xm7_d $if_size $if_fingers 1] \
    [list dummy_if2_right $if_size 1 1]]

# Ring edges
set edge 0.0
foreach name [array names unit] {
    set edge [expr {max($edge, [right $name] + $margin)}]
}
set ring_top [expr {[bar_y xm7_c top] + $pad_reach - $pad_offset + $margin}]

# ----------------------------------------------------------------------------
# Dummies
# ----------------------------------------------------------------------------

foreach name {dummy_tail_left dummy_rf_left dummy_quad_bottom_left dummy_quad_top_left dummy_if1_left dummy_if2_left} {
    dummy $name [expr {-$edge}]
}
foreach name {dummy_tail_right dummy_rf_right dummy_quad_bottom_right dummy_quad_top_right dummy_if1_right dummy_if2_right} {
    dummy $name $edge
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

# The sp and sn risers run over the quad dummies.
set riser_x [expr {-[get dummy_quad_bottom_left cx]}]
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
# Quad wiring
# ----------------------------------------------------------------------------
# Sources sit on the even columns. With an even finger count they take both
# ends, so the drains carry only inner diffusions.

set lo_mid [expr {$q1_cy + $quad_half + $lo_gap / 2.0}]
set lo_y(lbp) [expr {$lo_mid + 0.4}]
set lo_y(lbn) [expr {$lo_mid - 0.4}]
set quad_step [expr {$quad_half / 2.0}]

foreach {name row side drain gate source} $quad {
    gate_bars $name
    if {$row eq "bottom"} {
        set drain_y($row) [expr {$q1_cy + $quad_step}]
        set source_y($row) [expr {$q1_cy - $quad_step}]
        set bar_side top
        set offset -0.6
    } else {
        set drain_y($row) [expr {$q2_cy - $quad_step}]
        set source_y($row) [expr {$q2_cy + $quad_step}]
        set bar_side bottom
        set offset 0.6
    }
    lappend drains($row) {*}[columns $name 1]
    set xs [columns $name 0]
    if {$side eq "left"} {
        track $source_y($row) [expr {-$riser_x}] [expr {[lindex $xs end] + 0.15}] $xs
    } else {
        track $source_y($row) [expr {[lindex $xs 0] - 0.15}] $riser_x $xs
    }

    # LO gate via stack and m3 drop to its m4 line
    # Bottom-row drops sit inward of the unit centre and top-row ones outward,
    # so the two drops of a column pass each other. The stack moves 0.02 off
    # the diffusion to keep its m1 pad clear of the contact columns.
    set x [expr {[get $name cx] + ($side eq "left" ? -$offset : $offset)}]
    set y [bar_y $name $bar_side]
    set y [expr {$y + ($bar_side eq "top" ? 0.02 : -0.02)}]
    via via1 $x $y h
    via via2 $x $y
    vertical m3 $x $y $lo_y($gate)
    via via3 $x $lo_y($gate)
}

foreach row {bottom top} {
    set xs [lsort -real $drains($row)]
    set drain_x0($row) [expr {[lindex $xs 0] - 0.15}]
    set drain_x1($row) [expr {[lindex $xs end] + 0.15}]
    track $drain_y($row) $drain_x0($row) $drain_x1($row) $xs
}

# sp and sn risers, mirror images of each other
# Both start at the lower RF track, so they have equal length and each
# crosses the other's track once.
foreach {x rf_y} [list [expr {-$riser_x}] $sp_rf $riser_x $sn_rf] {
    vertical m3 $x $sp_rf $source_y(top)
    foreach y [list $rf_y $source_y(bottom) $source_y(top)] {
        via via2 $x $y
    }
}

# LO lines on m4, above the m2 of the IF pair and two rows away from it
foreach net {lbp lbn} {
    horizontal m4 $lo_y($net) [expr {-$edge}] $edge 0.4
}

# ----------------------------------------------------------------------------
# IF pair wiring
# ----------------------------------------------------------------------------
# Sources take the even columns of each unit. The rows are joined by m1 in the
# gaps between units, p nets on the left and n nets on the right.

set if_step [expr {2 * $if_half / 4.0}]
foreach {row cy} [list 1 $if1_cy 2 $if2_cy] {
    set if_y(isp,$row) [expr {$cy - 1.5 * $if_step}]
    set if_y(ifp,$row) [expr {$cy - 0.5 * $if_step}]
    set if_y(ifn,$row) [expr {$cy + 0.5 * $if_step}]
    set if_y(isn,$row) [expr {$cy + 1.5 * $if_step}]
}
set if_x(isp) [expr {([right dummy_if1_left] + [left xm7_a]) / 2.0}]
set if_x(ifp) [expr {([right xm7_a] + [left xm8_a]) / 2.0}]
set if_x(ifn) [expr {-$if_x(ifp)}]
set if_x(isn) [expr {-$if_x(isp)}]
set if_x0 $if_x(isp)
set if_x1 $if_x(isn)

foreach {row a0 b0 a1 b1} {1 xm7_a xm8_a xm7_b xm8_b 2 xm7_c xm8_c xm7_d xm8_d} {
    track $if_y(isp,$row) $if_x0 $if_x1 [concat [columns $a0 0] [columns $a1 0]]
    track $if_y(ifp,$row) $if_x0 $if_x1 [concat [columns $a0 1] [columns $a1 1]]
    track $if_y(ifn,$row) $if_x0 $if_x1 [concat [columns $b0 1] [columns $b1 1]]
    track $if_y(isn,$row) $if_x0 $if_x1 [concat [columns $b0 0] [columns $b1 0]]
}
foreach net {isp ifp ifn isn} {
    vertical m1 $if_x($net) $if_y($net,1) $if_y($net,2) 0.26
    via via1 $if_x($net) $if_y($net,1) v
    via via1 $if_x($net) $if_y($net,2) v
}

# Stubs of the two rows are offset, so that they pass each other.
foreach name {xm7_a xm8_a xm7_b xm8_b xm7_c xm8_c xm7_d xm8_d} {
    bar $name top
    bar $name bottom
}
foreach name {xm7_a xm7_b} {
    stub $name top $igp_y -0.5
}
foreach name {xm8_a xm8_b} {
    stub $name top $ign_y -0.5
}
foreach name {xm7_c xm7_d} {
    stub $name bottom $igp_y 0.5
}
foreach name {xm8_c xm8_d} {
    stub $name bottom $ign_y 0.5
}
horizontal m2 $igp_y $if_x0 $if_x1
horizontal m2 $ign_y $if_x0 $if_x1

# ----------------------------------------------------------------------------
# Substrate ring
# ----------------------------------------------------------------------------

lassign [close_cell $edge $ring_top] x0 y0 x1 y1

# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------
# Ports carry the schematic's order.

line_pin gp    m2 $gp_y [left xm1_a] [expr {[get xm1_b cx] + 0.15}] 0.3 1
line_pin gn    m2 $gn_y [expr {[get xm2_a cx] - 0.15}] [right xm2_b] 0.3 2
line_pin vtail m1 $vtail_y [left xmt_l] [right xmt_r] 0.23 3
line_pin lbp   m4 $lo_y(lbp) [expr {-$edge}] $edge 0.4 4
line_pin lbn   m4 $lo_y(lbn) [expr {-$edge}] $edge 0.4 5
line_pin qp    m2 $drain_y(top) $drain_x0(top) $drain_x1(top) 0.3 6
line_pin qn    m2 $drain_y(bottom) $drain_x0(bottom) $drain_x1(bottom) 0.3 7
line_pin igp   m2 $igp_y $if_x0 $if_x1 0.3 8
line_pin ign   m2 $ign_y $if_x0 $if_x1 0.3 9
line_pin ifp   m2 $if_y(ifp,1) $if_x0 $if_x1 0.3 10
line_pin ifn   m2 $if_y(ifn,1) $if_x0 $if_x1 0.3 11
line_pin isp   m2 $if_y(isp,1) $if_x0 $if_x1 0.3 12
line_pin isn   m2 $if_y(isn,1) $if_x0 $if_x1 0.3 13
line_pin vss   m1 [expr {$y0 + $ring_width / 2.0}] $x0 $x1 $ring_width 14
pin tail m3 -0.2 $tail_low 0.2 $tail_high
pin sp   m3 [expr {-$riser_x - 0.2}] $sp_rf [expr {-$riser_x + 0.2}] $source_y(top)
pin sn   m3 [expr {$riser_x - 0.2}] $sp_rf [expr {$riser_x + 0.2}] $source_y(top)

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

write_cell dl_core
