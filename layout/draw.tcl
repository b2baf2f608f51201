# ----------------------------------------------------------------------------
# draw.tcl  drawing helpers shared by the layout scripts
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Wires, vias and labels
# ----------------------------------------------------------------------------
# Lengths are in um. A generated device has its diffusion edge 0.145 from the
# first contact column, and its gate pads 0.16 to 0.39 beyond the diffusion.
# A generated pfet carries 0.18 more of n-well on each side.

set column_offset 0.145
set well_margin   0.18
set pad_offset    0.275
set pad_reach     0.39
set track_width   0.3
set strip_width   0.2
set track_pitch   0.44
set line_pitch    0.6
set gap           0.6
set margin        1.0
set ring_width    0.6
set vias          {}

proc on_grid {value} {
    format %.3f [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [on_grid [expr {min($x0, $x1)}]] [on_grid [expr {min($y0, $y1)}]] \
               [on_grid [expr {max($x0, $x1)}]] [on_grid [expr {max($y0, $y1)}]]
    paint $layer
}

proc centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
                [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Vias are painted last, so that no later wire paints over a cut.
proc via {cut x y {along h}} {
    global vias
    lappend vias [list $cut $x $y $along]
}

proc paint_vias {} {
    global vias
    foreach entry $vias {
        lassign $entry cut x y along
        switch $cut {
            via1 {
                if {$along eq "h"} {
                    centred m1 $x $y 0.32 0.26
                    centred m2 $x $y 0.26 0.32
                } else {
                    centred m1 $x $y 0.26 0.32
                    centred m2 $x $y 0.32 0.26
                }
                centred via1 $x $y 0.26 0.26
            }
            via2 {
                centred m2 $x $y 0.38 0.38
                centred m3 $x $y 0.40 0.40
                centred via2 $x $y 0.28 0.28
            }
            via3 {
                centred m3 $x $y 0.40 0.40
                centred m4 $x $y 0.40 0.40
                centred via3 $x $y 0.32 0.32
            }
        }
    }
}

proc horizontal {layer y x0 x1 {width 0.3}} {
    rect $layer $x0 [expr {$y - $width / 2.0}] $x1 [expr {$y + $width / 2.0}]
}

proc vertical {layer x y0 y1 {width 0.4}} {
    rect $layer [expr {$x - $width / 2.0}] $y0 [expr {$x + $width / 2.0}] $y1
}

proc pin {name layer x0 y0 x1 y1 {index {}}} {
    box values [on_grid [expr {min($x0, $x1)}]] [on_grid [expr {min($y0, $y1)}]] \
               [on_grid [expr {max($x0, $x1)}]] [on_grid [expr {max($y0, $y1)}]]
    label $name c $layer
    if {$index ne ""} {
        port make $index
    }
}

# ----------------------------------------------------------------------------
# Device units
# ----------------------------------------------------------------------------

# Place a unit centred at (0, cy) and return its diffusion width. The size
# may name the device (nfet_01v8 unless given).
proc place {name size fingers cy {mirror 0} {values {}}} {
    global unit well_margin
    set finger_width [on_grid [expr {[dict get $size w] / double([dict get $size nf])}]]
    set device [expr {[dict exists $size device] ? [dict get $size device] : "nfet_01v8"}]
    set values [concat [list w $finger_width l [dict get $size l] nf $fingers guard 0] $values]
    lassign [generate $name $device $values] x0 y0 x1 y1
    select cell $name
    set width [expr {$x1 - $x0}]
    move w [on_grid [expr {$width / 2.0}]]um
    move n [on_grid [expr {$cy - ($y1 - $y0) / 2.0}]]um
    if {$mirror} {
        sideways
    }
    select clear
    set margin [expr {$device eq "pfet_01v8" ? $well_margin : 0.0}]
    set unit($name) [dict create cx 0.0 cy $cy width $width half [expr {$finger_width / 2.0}] \
                         nf $fingers mirror $mirror margin $margin]
    return $width
}

proc shift {name dx} {
    global unit
    select cell $name
    move e [on_grid $dx]um
    select clear
    dict set unit($name) cx [expr {[dict get $unit($name) cx] + $dx}]
}

proc get {name key} {
    global unit
    dict get $unit($name) $key
}

proc left {name} {expr {[get $name cx] - [get $name width] / 2.0}}
proc right {name} {expr {[get $name cx] + [get $name width] / 2.0}}
proc top {name} {expr {[get $name cy] + [get $name half]}}
proc bottom {name} {expr {[get $name cy] - [get $name half]}}

# Place a row of units centred on x = 0, from left to right.
proc row {cy members} {
    global gap
    set x 0.0
    foreach member $members {
        lassign $member name size fingers mirror
        set width [place $name $size $fingers $cy $mirror]
        shift $name [expr {$x + $width / 2.0}]
        set x [expr {$x + $width + $gap}]
    }
    set total [expr {$x - $gap}]
    foreach member $members {
        shift [lindex $member 0] [expr {-$total / 2.0}]
    }
}

# x of the diffusion columns whose index in the unit has this parity
proc columns {name parity} {
    global column_offset
    set nf [get $name nf]
    set offset [expr {$column_offset + [get $name margin]}]
    set pitch [expr {([get $name width] - 2 * $offset) / $nf}]
    set result {}
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set place [expr {[get $name mirror] ? $nf - $k : $k}]
        lappend result [expr {[left $name] + $offset + $place * $pitch}]
    }
    lsort -real $result
}

# m2 track across a row, with a via on each column of its net
proc track {y x0 x1 xs} {
    global track_width
    horizontal m2 $y $x0 $x1 $track_width
    foreach x $xs {
        via via1 $x $y v
    }
}

proc bar_y {name side} {
    global pad_offset
    if {$side eq "top"} {
        expr {[top $name] + $pad_offset}
    } else {
        expr {[bottom $name] - $pad_offset}
    }
}

proc bar {name side {x0 {}} {x1 {}}} {
    if {$x0 eq ""} {set x0 [left $name]}
    if {$x1 eq ""} {set x1 [right $name]}
    horizontal m1 [bar_y $name $side] $x0 $x1 0.23
}

# Short gates have their contacts alternately at the top and the bottom, so
# both bars are drawn and joined by a strip on the outer side of the unit.
proc gate_bars {name} {
    global strip_width
    if {[get $name mirror]} {
        set x0 [expr {[right $name] + $strip_width}]
        set x1 [expr {$x0 + $strip_width}]
        bar $name top [left $name] $x1
        bar $name bottom [left $name] $x1
    } else {
        set x1 [expr {[left $name] - $strip_width}]
        set x0 [expr {$x1 - $strip_width}]
        bar $name top $x0 [right $name]
        bar $name bottom $x0 [right $name]
    }
    rect m1 $x0 [expr {[bar_y $name bottom] - 0.115}] $x1 [expr {[bar_y $name top] + 0.115}]
}

# Dummy: gate, drain and source on vss, joined to the ring on its side.
proc dummy {name edge} {
    global pad_reach
    set y0 [expr {[bottom $name] - $pad_reach}]
    set y1 [expr {[top $name] + $pad_reach}]
    rect m1 [left $name] $y0 [right $name] $y1
    set cy [get $name cy]
    set x [expr {[get $name cx] < 0 ? [left $name] : [right $name]}]
    rect m1 $x [expr {$cy - 0.3}] $edge [expr {$cy + 0.3}]
}

# Gate stub on m1 from a bar to an m2 line, off the unit centre by offset
proc stub {name side y {offset 0.0}} {
    set x [expr {[get $name cx] + ([get $name mirror] ? -$offset : $offset)}]
    vertical m1 $x [bar_y $name $side] $y 0.3
    via via1 $x $y v
}


proc line_pin {name layer y x0 x1 width index} {
    pin $name $layer $x0 [expr {$y - $width / 2.0}] $x1 [expr {$y + $width / 2.0}] $index
}

# ----------------------------------------------------------------------------
# Passive devices
# ----------------------------------------------------------------------------

# Generate a kit device at the origin, turned (clockwise 90) or mirrored
# (sideways) if asked, and return its bounding box.
proc generate {name device values {turn {}}} {
    set params [sky130::sky130_fd_pr__${device}_defaults]
    foreach {key value} $values {
        dict set params $key $value
    }
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$params
    select cell $name
    switch $turn {
        clockwise {clockwise 90}
        sideways  {sideways}
    }
    set result [select bbox]
    select clear
    return $result
}

# Move a generated device from its box to a lower left corner at (x, y) and
# return its new box.
proc put_cell {name box x y} {
    lassign $box x0 y0 x1 y1
    select cell $name
    move e [on_grid [expr {$x - $x0}]]um
    move n [on_grid [expr {$y - $y0}]]um
    select clear
    list [on_grid $x] [on_grid $y] [on_grid [expr {$x + $x1 - $x0}]] [on_grid [expr {$y + $y1 - $y0}]]
}

# Kit resistor or MIM capacitor with its lower left corner at (x, y).
# Resistors take one of the fixed widths (0p69, 2p85, 5p73).
proc passive {name device values x y {turn {}}} {
    put_cell $name [generate $name $device $values $turn] $x $y
}

# n+ or p+ tap strip on m1 filling the box
proc tap_strip {type xa y0 xb y1} {
    set x0 [expr {min($xa, $xb)}]
    set x1 [expr {max($xa, $xb)}]
    set contact [expr {$type eq "nsd" ? "nsc" : "psc"}]
    foreach {layer inset} [list $type 0 li 0 m1 0 $contact 0.215 mcon 0.215] {
        rect $layer [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    }
}

# ----------------------------------------------------------------------------
# Substrate ring and output
# ----------------------------------------------------------------------------

# p+ tap ring on m1 whose outer edge is the box x0 y0 x1 y1
proc ring {x0 y0 x1 y1} {
    global ring_width
    foreach {layer inset} {psd 0 li 0 m1 0 psc 0.215 mcon 0.215} {
        rect $layer [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y0 + $ring_width - $inset}]
        rect $layer [expr {$x0 + $inset}] [expr {$y1 - $ring_width + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
        rect $layer [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x0 + $ring_width - $inset}] [expr {$y1 - $inset}]
        rect $layer [expr {$x1 - $ring_width + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    }
}

# Ring around the drawing from -edge to edge and from 0 to top, then the
# vias. Returns the ring's outer box.
proc close_cell {edge top} {
    global ring_width
    set box [list [expr {-$edge - $ring_width}] [expr {-$ring_width}] \
                  [expr {$edge + $ring_width}] [expr {$top + $ring_width}]]
    ring {*}$box
    paint_vias
    return $box
}

proc write_cell {cell} {
    set out build/layout
    file mkdir $out
    gds write $out/$cell.gds
    quit -noprompt
}

# ----------------------------------------------------------------------------
# Resistor and capacitor units of the loads
# ----------------------------------------------------------------------------

# Resistor with its poly centred on x and its lower end at y
proc resistor {name device values kind cx y} {
    global res_width resistor_at
    passive $name $device $values [expr {$cx - $res_width($kind) / 2.0}] $y
    set resistor_at($name) [list $cx $y $kind]
}

# y of the middle of a terminal pad
proc terminal {name side} {
    global res_height pad_span resistor_at
    lassign $resistor_at($name) cx y kind
    lassign $pad_span($kind) inset reach
    set middle [expr {($inset + $reach) / 2.0}]
    if {$side eq "top"} {
        expr {$y + $res_height($kind) - $middle}
    } else {
        expr {$y + $middle}
    }
}

proc res_x {name} {
    global resistor_at
    lindex $resistor_at($name) 0
}

# m1 stub from a terminal to an m2 track
proc tap {name side y} {
    global stub_width
    set x [res_x $name]
    vertical m1 $x [terminal $name $side] $y $stub_width
    via via1 $x $y v
}

# Resistor turned to lie along x, its poly centred on (cx, cy)
proc lying_resistor {name device values kind cx cy} {
    global lying_at
    set box [generate $name $device $values clockwise]
    lassign $box x0 y0 x1 y1
    put_cell $name $box [expr {$cx - ($x1 - $x0) / 2.0}] [expr {$cy - ($y1 - $y0) / 2.0}]
    set lying_at($name) [list $cx $cy $kind]
}

# x of the middle of the terminal pad at one end (-1 left, 1 right)
proc lying_pad {name end} {
    global res_height pad_span lying_at
    lassign $lying_at($name) cx cy kind
    lassign $pad_span($kind) inset reach
    expr {$cx + $end * ($res_height($kind) / 2.0 - ($inset + $reach) / 2.0)}
}

proc lying_tap {name end y} {
    global stub_width lying_at
    set x [lying_pad $name $end]
    vertical m1 $x [lindex $lying_at($name) 1] $y $stub_width
    via via1 $x $y v
}

# Both terminals of a dummy joined on m1
proc short_out {name} {
    global res_width res_height pad_span resistor_at
    lassign $resistor_at($name) cx y kind
    set half [expr {$res_width($kind) / 2.0 - 0.02}]
    set inset [lindex $pad_span($kind) 0]
    rect m1 [expr {$cx - $half}] [expr {$y + $inset}] [expr {$cx + $half}] \
        [expr {$y + $res_height($kind) - $inset}]
}

# MIM unit with its m3 box from x0 to x0 + width, flipped on the n side
proc capacitor {name values x0 y flip} {
    global cap_box cap_flip
    set box [passive $name cap_mim_m3_1 $values $x0 $y]
    if {$flip} {
        select cell $name
        sideways
        select clear
    }
    set cap_box($name) $box
    set cap_flip($name) $flip
    return $box
}

# x of the top plate's middle
proc top_plate_x {name} {
    global cap_box cap_flip cap_skew
    lassign $cap_box($name) x0 y0 x1 y1
    set offset [expr {($x1 - $x0) / 2.0 - $cap_skew}]
    expr {$cap_flip($name) ? $x1 - $offset : $x0 + $offset}
}

# Top plate down to an m2 track: m4 out of the cap, via3 below its m3, m3 on
# The via3 lands 1.4 below the bottom plate, because other m3 must keep
# 1.34 from the MIM and 1.2 from the bottom plate.
proc top_plate_tap {name x y} {
    global cap_box
    set cap_y [lindex $cap_box($name) 1]
    set drop [expr {$cap_y - 1.6}]
    vertical m4 $x [expr {$cap_y + 0.8}] $drop
    via via3 $x $drop
    vertical m3 $x $drop $y
    via via2 $x $y
}

# Bottom plate down to an m2 track on m3
proc bottom_plate_tap {name x y} {
    global cap_box
    vertical m3 $x [expr {[lindex $cap_box($name) 1] + 0.5}] $y
    via via2 $x $y
}
