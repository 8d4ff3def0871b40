# Drawing helpers shared by the cell scripts, all sizes in um

proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hline {layer x1 x2 y width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vline {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc square {layer x y side} {
    set half [expr {$side / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# one cut with the metal pads that Magic asks for around it
proc via {type x y} {
    switch $type {
        via1 {set cut 0.26; set pads {metal1 0.32 metal2 0.32}}
        via2 {set cut 0.28; set pads {metal2 0.38 metal3 0.34}}
        via3 {set cut 0.32; set pads {metal3 0.38 metal4 0.34}}
    }
    foreach {layer side} $pads {
        square $layer $x $y $side
    }
    square $type $x $y $cut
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

# Pins are collected while drawing and labelled in the schematic's port order at the end.
proc pin {name layer x1 y1 x2 y2} {
    global pin_boxes
    set pin_boxes($name) [list $layer $x1 $y1 $x2 $y2]
}

# label the collected pins as ports, numbered in the schematic's order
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
}
