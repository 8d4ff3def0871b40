# Drawing helpers shared by the cell scripts, all sizes in um

proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Wires end flush with their end points, or half the width beyond them when
# ends is "extended", as the narrow wires of the op-amps are drawn.
proc hline {layer x1 x2 y width {ends flush}} {
    set half [expr {$width / 2.0}]
    if {$ends eq "extended"} {
        lassign [list [expr {min($x1, $x2) - $half}] [expr {max($x1, $x2) + $half}]] x1 x2
    }
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vline {layer x y1 y2 width {ends flush}} {
    set half [expr {$width / 2.0}]
    if {$ends eq "extended"} {
        lassign [list [expr {min($y1, $y2) - $half}] [expr {max($y1, $y2) + $half}]] y1 y2
    }
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc square {layer x y side} {
    set half [expr {$side / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# One cut with the metal pads that Magic asks for around it. Square pads suit
# wide tracks. The narrow pads "x" and "y" sit on 0.3 um wires, and the metal1
# pad of via1 is long in that direction to lie along a gate row or a stripe.
proc via {type x y {pads square}} {
    if {$pads eq "y" && $type ne "via1"} {
        set pads x
    }
    set sizes [dict get {
        square,via1 {0.26 metal1 0.32 0.32 metal2 0.32 0.32}
        square,via2 {0.28 metal2 0.38 0.38 metal3 0.34 0.34}
        square,via3 {0.32 metal3 0.38 0.38 metal4 0.34 0.34}
        x,via1 {0.26 metal1 0.36 0.26 metal2 0.36 0.30}
        y,via1 {0.26 metal1 0.26 0.36 metal2 0.36 0.30}
        x,via2 {0.28 metal2 0.38 0.30 metal3 0.40 0.40}
        x,via3 {0.32 metal3 0.42 0.40 metal4 0.40 0.40}
    } $pads,$type]
    foreach {layer width height} [lrange $sizes 1 end] {
        rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
            [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
    }
    square $type $x $y [lindex $sizes 0]
}

# Stacked via2 and via3 leave a thin ring of metal3, so give it a larger pad.
proc stacked_via {x y} {
    square metal3 $x $y 0.56
    via via2 $x $y
    via via3 $x $y
}

# Generate a device once, away from the layout, and keep how far its origin
# sits from the corner that getcell places. The kit draws every device about
# its own origin, so the origin is the centre of the drawn bounding box.
proc device {name args} {
    global origin_offset
    box -400um -400um -400um -400um
    magic::gencell sky130::$name scratch_$name {*}$args
    set def [instance list celldef scratch_$name]
    select cell scratch_$name
    delete
    box 0um 0um 0um 0um
    getcell $def
    lassign [box values] x1 y1 x2 y2
    set scale [cif scale out]
    set origin_offset($def) [list [expr {($x1 + $x2) * $scale / 2}] [expr {($y1 + $y2) * $scale / 2}]]
    delete
    return $def
}

proc place {def x y} {
    global origin_offset
    lassign $origin_offset($def) dx dy
    box [um [expr {$x - $dx}]] [um [expr {$y - $dy}]] [um [expr {$x - $dx}]] [um [expr {$y - $dy}]]
    getcell $def
}

# Place a kit MOSFET with the centre line of its guard ring at lower left
# (x, y), or with its centre at (x, y) when it has no ring; -right puts the
# ring's lower right corner there instead. The geometry kept follows the kit
# generator, so that stripes and gate rows can be found.
proc mos {name type x y w l nf args} {
    global device_geometry
    set scale [expr {round(1.0 / [cif scale out])}]
    set right 0
    if {[lindex $args 0] eq "-right"} {
        set right 1
        set args [lrange $args 1 end]
    }
    set options [dict merge {topc 1 botc 1 guard 1} $args]
    if {[dict get $options guard]} {
        box ${x}um ${y}um ${x}um ${y}um
    } else {
        box 0um 0um 0um 0um
    }
    magic::gencell sky130::$type $name w $w l $l nf $nf {*}$options

    # The generator names its cells by a short hash of the parameters, and
    # reuses a cell of the same name, so check that this is the device asked for.
    set cell [instance list celldef $name]
    set parameters [cellname list property $cell parameters]
    foreach key {w l nf} {
        if {[dict get $parameters $key] != [set $key]} {
            error "$name: generator cell $cell has $key [dict get $parameters $key]"
        }
    }
    select cell $name
    set bounds [box values]
    if {[dict get $options guard]} {
        set fixed [cellname list property $cell FIXED_BBOX]
        set ox [expr {$x - [lindex $fixed 0] / double($scale)}]
        set oy [expr {$y - [lindex $fixed 1] / double($scale)}]
        set ring [list $x $y [expr {$ox + [lindex $fixed 2] / double($scale)}] [expr {$oy + [lindex $fixed 3] / double($scale)}]]
        if {$right} {
            set width [expr {[lindex $ring 2] - $x}]
            move w ${width}um
            set ox [expr {$ox - $width}]
            set ring [list [expr {$x - $width}] $y $x [lindex $ring 3]]
        }
    } else {
        set dx [expr {$x - ([lindex $bounds 0] + [lindex $bounds 2]) / (2.0 * $scale)}]
        set dy [expr {$y - ([lindex $bounds 1] + [lindex $bounds 3]) / (2.0 * $scale)}]
        if {$dx != 0} {move [expr {$dx > 0 ? "e" : "w"}] [expr {abs($dx)}]um}
        if {$dy != 0} {move [expr {$dy > 0 ? "n" : "s"}] [expr {abs($dy)}]um}
        set ox $x
        set oy $y
        set ring {}
    }
    if {[string match *pfet* $type]} {set g 0.32} else {set g 0.275}
    set top [expr {[dict get $options topc] ? $w/2.0 + $g + 0.165 : $w/2.0 + 0.13}]
    set bottom [expr {[dict get $options botc] ? -$w/2.0 - $g - 0.165 : -$w/2.0 - 0.13}]
    set leff [expr {$nf > 1 && $l < 0.185 ? 0.185 : $l}]
    set device_geometry($name) [dict create x $ox y [expr {$oy - ($top + $bottom) / 2.0}] \
        p [expr {$leff + 0.29}] nf $nf w $w l $l g $g ring $ring]
    return $ring
}

proc geometry {name key} {
    global device_geometry
    return [dict get $device_geometry($name) $key]
}

# x of source/drain stripe i, counted from the left
proc sx {name i} {
    set nf [geometry $name nf]
    return [expr {[geometry $name x] + ($i - $nf / 2.0) * [geometry $name p]}]
}

# x of the gate of finger j
proc gx {name j} {
    set nf [geometry $name nf]
    return [expr {[geometry $name x] + ($j + 0.5 - $nf / 2.0) * [geometry $name p]}]
}

# y of the top (1) or bottom (-1) gate contact row
proc gy {name side} {
    return [expr {[geometry $name y] + $side * ([geometry $name w] / 2.0 + [geometry $name g])}]
}

# join the gate contacts of fingers j1..j2 on one row with metal1
proc gbar {name side j1 j2} {
    set half [expr {max([geometry $name l] - 0.16, 0.28) / 2.0 + 0.06}]
    set y [gy $name $side]
    rect metal1 [expr {[gx $name $j1] - $half}] [expr {$y - 0.13}] [expr {[gx $name $j2] + $half}] [expr {$y + 0.13}]
}

# metal1 from a gate contact row to a metal2 track
proc gate_stub {name side y} {
    set x [gx $name 0]
    set yg [gy $name $side]
    rect metal1 [expr {$x - 0.145}] [expr {$yg - 0.115}] [expr {$x + 0.145}] [expr {$yg + 0.115}]
    vline metal1 $x $yg $y 0.26 extended
    via via1 $x $y x
}

# via1 on a list of stripes at height y, joined by a metal2 strap
proc strap {name stripes y} {
    set xs {}
    foreach i $stripes {
        set x [sx $name $i]
        via via1 $x $y y
        lappend xs $x
    }
    hline metal2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y 0.3 extended
}

# substrate tap ring on the centre line of a box, as the kit generator draws it
proc pring {x1 y1 x2 y2} {
    set h 0.085
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect psubdiff [expr {$a-$h}] [expr {$b-$h}] [expr {$c+$h}] [expr {$d+$h}]
        rect locali [expr {$a-$h}] [expr {$b-$h}] [expr {$c+$h}] [expr {$d+$h}]
    }
    rect psubdiffcont [expr {$x1+0.41}] [expr {$y1-$h}] [expr {$x2-0.41}] [expr {$y1+$h}]
    rect psubdiffcont [expr {$x1+0.41}] [expr {$y2-$h}] [expr {$x2-0.41}] [expr {$y2+$h}]
    rect psubdiffcont [expr {$x1-$h}] [expr {$y1+0.41}] [expr {$x1+$h}] [expr {$y2-0.41}]
    rect psubdiffcont [expr {$x2-$h}] [expr {$y1+0.41}] [expr {$x2+$h}] [expr {$y2-0.41}]
}

# A high-resistance poly resistor of segments in series, its FIXED_BBOX lower
# left at (x, y), joined in metal1 across alternate ends so that both ends of
# the chain are at the bottom or at the top.
proc resistor {name x y l segments ends} {
    global device_geometry
    set scale [expr {round(1.0 / [cif scale out])}]
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l $l nx $segments
    set fixed [cellname list property [instance list celldef $name] FIXED_BBOX]
    set device_geometry($name) [dict create l $l nf $segments \
        x [expr {$x + ([lindex $fixed 2] - [lindex $fixed 0]) / (2.0 * $scale)}] \
        y [expr {$y + ([lindex $fixed 3] - [lindex $fixed 1]) / (2.0 * $scale)}]]

    set side [expr {$ends eq "bottom" ? 1 : -1}]
    for {set k 0} {$k < $segments - 1} {incr k} {
        set yh [resistor_head $name $side]
        rect metal1 [expr {[resistor_x $name $k] - 0.125}] [expr {$yh - 0.5}] [expr {[resistor_x $name [expr {$k + 1}]] + 0.125}] [expr {$yh + 0.5}]
        set side [expr {-$side}]
    }
}

# x of segment k
proc resistor_x {name k} {
    return [expr {[geometry $name x] + ($k - ([geometry $name nf] - 1) / 2.0) * 0.83}]
}

# centre of the end contact of every segment, top (1) or bottom (-1)
proc resistor_head {name side} {
    return [expr {[geometry $name y] + $side * ([geometry $name l] / 2.0 + 0.97)}]
}

# Pins are painted and collected while drawing, and labelled in the
# schematic's port order at the end.
proc pin {name layer x1 y1 x2 y2} {
    global pin_boxes
    rect $layer $x1 $y1 $x2 $y2
    set pin_boxes($name) [list $layer $x1 $y1 $x2 $y2]
}

proc label_ports {port_order} {
    global pin_boxes
    set index 1
    foreach name $port_order {
        lassign $pin_boxes($name) layer x1 y1 x2 y2
        box [um $x1] [um $y1] [um $x2] [um $y2]
        label $name c $layer
        port $name make $index
        incr index
    }
    array unset pin_boxes
}
