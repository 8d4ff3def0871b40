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

# Op-amps

# Input pair A B B A (nf 8) with a dummy at each end, in a substrate ring of
# its own whose lower edge is at y. Returns the height of the pair's centre.
proc input_pair {x0 y w l dummy_x ring_x ring_height} {
    set lvt sky130_fd_pr__nfet_01v8_lvt
    set half [expr {$ring_height / 2.0}]
    set yc [expr {$y + $half}]
    mos pair $lvt $x0 $yc $w $l 8 guard 0
    mos dummyl $lvt [expr {$x0 - $dummy_x}] $yc $w $l 1 guard 0
    mos dummyr $lvt [expr {$x0 + $dummy_x}] $yc $w $l 1 guard 0
    pring [expr {$x0 - $ring_x}] $y [expr {$x0 + $ring_x}] [expr {$y + $ring_height}]
    rect pwell [expr {$x0 - $ring_x - 0.265}] [expr {$y - 0.265}] [expr {$x0 + $ring_x + 0.265}] [expr {$y + $ring_height + 0.265}]

    # dummies tied to the ring in local interconnect
    foreach dummy {dummyl dummyr} side {-1 1} {
        set outer [sx $dummy [expr {$side > 0 ? 1 : 0}]]
        set inner [sx $dummy [expr {$side > 0 ? 0 : 1}]]
        set edge [expr {$x0 + $side * $ring_x}]
        rect locali $outer [expr {$yc - 0.3}] $edge [expr {$yc + 0.3}]
        rect metal1 [expr {min($inner,$outer) - 0.115}] [expr {$yc - 0.15}] [expr {max($inner,$outer) + 0.115}] [expr {$yc + 0.15}]
        foreach row {-1 1} {
            set row_y [gy $dummy $row]
            rect locali [expr {[gx $dummy 0] - 0.2}] $row_y [expr {[gx $dummy 0] + 0.2}] [expr {$yc + $row * $half}]
        }
    }
    return $yc
}

# CMFB transmission gate, NMOS w=0.5 under PMOS w=1, with the stripes of the
# two joined in metal1 between the rows and the gates taken to metal2 tracks
proc transmission_gate {name x yn yp n_track p_track mirror tie} {
    mos ${name}N sky130_fd_pr__nfet_01v8 $x $yn 0.5 0.15 1 {*}$mirror topc 0 {*}$tie
    mos ${name}P sky130_fd_pr__pfet_01v8 $x $yp 1 0.15 1 {*}$mirror botc 0 {*}$tie
    foreach i {0 1} {
        set xs [sx ${name}N $i]
        rect metal1 [expr {$xs - 0.115}] [expr {[geometry ${name}N y] + 0.1}] [expr {$xs + 0.115}] [expr {[geometry ${name}P y] - 0.1}]
    }
    gate_stub ${name}N -1 $n_track
    gate_stub ${name}P 1 $p_track
}

# VSS and VDDA rails, 2 um high along the bottom and top edges
proc supply_rails {width height} {
    set top [expr {$height - 2.0}]
    foreach layer {metal1 metal2} {
        rect $layer 0 0 $width 2.0
        rect $layer 0 $top $width $height
    }
    rect via1 0.3 [expr {$top + 0.3}] [expr {$width - 0.3}] [expr {$height - 0.3}]
    rect via1 0.3 0.3 [expr {$width - 0.3}] 1.7
    pin VDDA metal2 0 $top $width $height
    pin VSS metal2 0 0 $width 2.0
}

# Integrators
# The procedures below serve integ1 and integ2. They read the geometry that
# each script sets as globals, and call its own unit_y and track_y.

# op-amp pins, read back from its labels, and its outline
proc read_ota {cell pins} {
    global ota_pin ota_width ota_height ota_box
    load $cell
    set scale [cif scale out]
    foreach name $pins {
        box -1000um -1000um -1000um -1000um
        findlabel $name
        set ota_pin($name) [lmap value [box values] {expr {$value * $scale}}]
        if {[lindex $ota_pin($name) 0] < -999} {
            error "$cell has no label $name"
        }
    }

    # The outline runs from the origin to the right edge of INN and the top of VDDA.
    set ota_width [lindex $ota_pin(INN) 2]
    set ota_height [lindex $ota_pin(VDDA) 3]
    select top cell
    set ota_box [lmap value [box values] {expr {$value * $scale}}]
    lassign $ota_box x1 y1 x2 y2
    if {$x1 < -0.001 || $y1 < -0.001 || $x2 > $ota_width + 0.001 || $y2 > $ota_height + 0.001} {
        puts "warning: $cell reaches out of its outline, to $ota_box"
    }
}

# rows of an array map, top row first
proc map_rows {map} {
    set rows {}
    foreach line [split [string trim $map] \n] {
        if {[llength $line] > 0} {
            lappend rows $line
        }
    }
    return $rows
}

# group sizes and centroids, printed for review
proc print_centroids {rows letters} {
    foreach letter [lsort $letters] {
        set count 0
        set column_sum 0
        set row_sum 0
        for {set row 0} {$row < [llength $rows]} {incr row} {
            foreach column [lsearch -all -exact [lindex $rows $row] $letter] {
                incr count
                incr column_sum $column
                incr row_sum $row
            }
        }
        if {$count > 0} {
            puts [format "array map: %s %2d units, centroid at column %.2f row %.2f" \
                $letter $count [expr {1.0 * $column_sum / $count}] [expr {1.0 * $row_sum / $count}]]
        }
    }
}

proc unit_x {column} {
    global column_pitch unit_width
    return [expr {$column * $column_pitch + $unit_width / 2.0}]
}

# capacitor units
proc place_units {def rows letters} {
    for {set row 0} {$row < [llength $rows]} {incr row} {
        set column 0
        foreach letter [lindex $rows $row] {
            if {$letter ni $letters} {
                error "array map: unknown unit '$letter' in row $row"
            }
            place $def [unit_x $column] [unit_y $row]
            incr column
        }
    }
}

# trunk columns beside the array, innermost first
proc trunk_columns {} {
    global left_trunks right_trunks trunk_pitch axis trunk_x
    set index 0
    foreach left $left_trunks right $right_trunks {
        set trunk_x(left,$left) [expr {-1.6 - $index * $trunk_pitch}]
        set trunk_x(right,$right) [expr {2 * $axis + 1.6 + $index * $trunk_pitch}]
        incr index
    }
}

# Channel tracks on metal3. P nets run in from the left trunks, N nets from
# the right ones, and VSS crosses every channel.
proc channel_tracks {channel slots} {
    global stubs trunk_x trunk_tracks track_width
    set slot 0
    foreach net $slots {
        set y [track_y $channel $slot]
        set xs $stubs($channel,$slot)
        incr slot
        if {$net eq "VSS"} {
            set x1 [expr {$trunk_x(left,VSS) - 0.2}]
            set x2 [expr {$trunk_x(right,VSS) + 0.2}]
        } elseif {[llength $xs] == 0} {
            continue
        } elseif {[string index $net end] eq "P"} {
            set x1 [expr {$trunk_x(left,$net) - 0.2}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
        } else {
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
            set x2 [expr {$trunk_x(right,$net) + 0.2}]
        }
        hline metal3 $x1 $x2 $y $track_width
        foreach side {left right} {
            if {[info exists trunk_x($side,$net)] && $trunk_x($side,$net) >= $x1 && $trunk_x($side,$net) <= $x2} {
                via via3 $trunk_x($side,$net) $y
                lappend trunk_tracks($side,$net) $y
            }
        }
    }
}

proc node_line_y {net} {
    global node_height nmos_y
    return [expr {$nmos_y + $node_height($net)}]
}

proc n_bus_y {net} {
    global n_gate_buses nmos_y bus_pitch
    return [expr {$nmos_y - 4.0 - [lsearch $n_gate_buses $net] * $bus_pitch}]
}

proc p_bus_y {net} {
    global p_gate_buses pmos_y bus_pitch
    return [expr {$pmos_y + 6.6 + [lsearch $p_gate_buses $net] * $bus_pitch}]
}

# switch columns of the P side and their mirror images on the N side
proc mirror_switches {columns} {
    global first_switch_x switch_pitch axis n_side_net
    set switches {}
    set index 0
    foreach column $columns {
        lassign $column left right n_gate p_gate
        set x [expr {$first_switch_x + $index * $switch_pitch}]
        lappend switches [list $x $left $right $n_gate $p_gate]
        set mirrored_x [expr {2 * $axis - $x}]
        lappend switches [list $mirrored_x $n_side_net($right) $n_side_net($left) $n_gate $p_gate]
        incr index
    }
    return $switches
}

# Transmission gates, NMOS w=5 l=0.15 under PMOS w=10 l=0.35, each given as
# x, left net, right net, NMOS gate and PMOS gate
proc switch_bank {switches} {
    global nmos_y pmos_y drain_offset drain_width switch_pitch axis node_taps bus_taps
    set nmos_def [device sky130_fd_pr__nfet_01v8_lvt w 5 l 0.15 nf 1 topc 0 viagt 100]
    set pmos_def [device sky130_fd_pr__pfet_01v8_lvt w 10 l 0.35 nf 1 botc 0 viagb 100]

    foreach switch $switches {
        lassign $switch x left right n_gate p_gate
        place $nmos_def $x $nmos_y
        place $pmos_def $x $pmos_y

        # drain and source out to metal2 verticals beside the ring
        foreach net [list $left $right] side {-1 1} {
            set drain_x [expr {$x + $side * $drain_offset}]
            set node_y [node_line_y $net]
            hline metal1 $drain_x [expr {$x + $side * 0.105}] [expr {$nmos_y + 0.15}] 0.32
            hline metal1 $drain_x [expr {$x + $side * 0.205}] [expr {$pmos_y - 0.18}] 0.32
            via via1 $drain_x [expr {$nmos_y + 0.15}]
            via via1 $drain_x [expr {$pmos_y - 0.18}]
            vline metal2 $drain_x [expr {min($nmos_y + 0.15, $node_y) - 0.22}] \
                [expr {max($pmos_y - 0.18, $node_y) + 0.22}] $drain_width
            via via2 $drain_x $node_y
            lappend node_taps($net) $drain_x
        }

        # gates down and up on metal1 to their buses
        set bus [n_bus_y $n_gate]
        vline metal1 $x [expr {$bus - 0.16}] [expr {$nmos_y - 2.6}] 0.32
        via via1 $x $bus
        lappend bus_taps(n,$n_gate) $x
        set bus [p_bus_y $p_gate]
        vline metal1 $x [expr {$pmos_y + 5.1}] [expr {$bus + 0.16}] 0.32
        via via1 $x $bus
        lappend bus_taps(p,$p_gate) $x
    }

    # well and substrate rails of each side, tied to node lines between columns
    foreach side {1 -1} {
        set xs {}
        foreach column [lsort -index 0 -real $switches] {
            set x [lindex $column 0]
            if {($x - $axis) * $side < 0} {
                lappend xs $x
            }
        }
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        rect nwell [expr {$x1 - 1.155}] [expr {$pmos_y - 5.92}] [expr {$x2 + 1.155}] [expr {$pmos_y + 5.92}]
        hline metal1 [expr {$x1 - 0.765}] [expr {$x2 + 0.765}] [expr {$nmos_y + 3.13}] 0.23
        hline metal1 [expr {$x1 - 0.865}] [expr {$x2 + 0.865}] [expr {$pmos_y - 5.655}] 0.23
        foreach x [lrange $xs 0 end-1] {
            set gap_x [expr {$x + $switch_pitch / 2.0}]
            foreach net {VSS VDDA} {
                via via1 $gap_x [node_line_y $net]
                via via2 $gap_x [node_line_y $net]
                lappend node_taps($net) $gap_x
            }
        }
    }
}

# Node lines on metal3 across the switch rows, reaching the trunks of their
# nets and the pins at the left and right edges
proc node_lines {left_pins right_pins} {
    global node_taps node_height trunk_x trunk_tracks left_trunks right_trunks edge_left edge_right track_width
    foreach side {left right} nets [list $left_trunks $right_trunks] {
        foreach net $nets {
            if {[info exists node_height($net)]} {
                via via3 $trunk_x($side,$net) [node_line_y $net]
                lappend trunk_tracks($side,$net) [node_line_y $net]
                lappend node_taps($net) $trunk_x($side,$net)
            }
        }
    }
    foreach net $left_pins {
        lappend node_taps($net) [expr {$edge_left + 0.2}]
        pin $net metal3 $edge_left [expr {[node_line_y $net] - 0.2}] [expr {$edge_left + 0.4}] [expr {[node_line_y $net] + 0.2}]
    }
    foreach net $right_pins {
        lappend node_taps($net) [expr {$edge_right - 0.2}]
        pin $net metal3 [expr {$edge_right - 0.4}] [expr {[node_line_y $net] - 0.2}] $edge_right [expr {[node_line_y $net] + 0.2}]
    }
    foreach net [array names node_taps] {
        set y [node_line_y $net]
        hline metal3 [expr {[tcl::mathfunc::min {*}$node_taps($net)] - 0.2}] \
            [expr {[tcl::mathfunc::max {*}$node_taps($net)] + 0.2}] $y $track_width
    }
}

# Gate buses on metal2 from the left edge. A net with both an NMOS and a
# PMOS bus gets its pin on the NMOS one.
proc gate_buses {} {
    global n_gate_buses p_gate_buses bus_taps bus_width edge_left
    foreach group {n p} buses [list $n_gate_buses $p_gate_buses] {
        foreach net $buses {
            set y [${group}_bus_y $net]
            hline metal2 $edge_left [expr {[tcl::mathfunc::max {*}$bus_taps($group,$net)] + 0.2}] $y $bus_width
            if {$group eq "n" || $net ni $n_gate_buses} {
                pin $net metal2 $edge_left [expr {$y - 0.2}] [expr {$edge_left + 0.4}] [expr {$y + 0.2}]
            }
        }
    }
}

# Op-amp under the gate buses. It is placed mirrored, so that INN and OUTP
# face the P side on the left.
proc place_ota {cell} {
    global n_gate_buses bus_width axis ota_width ota_height ota_box ota_x ota_y
    set n_bus_bottom [expr {[n_bus_y [lindex $n_gate_buses end]] - $bus_width / 2.0}]
    set ota_x [expr {$axis - $ota_width / 2.0}]
    set ota_y [expr {$n_bus_bottom - 2.5 - $ota_height}]
    lassign $ota_box x1 y1 x2 y2
    set corner_x [expr {$ota_x + $ota_width - $x2}]
    set corner_y [expr {$ota_y + $y1}]
    box [um $corner_x] [um $corner_y] [um $corner_x] [um $corner_y]
    getcell $cell h
}

proc ota_pin_x {name} {
    global ota_pin ota_x ota_width
    lassign $ota_pin($name) x1 y1 x2 y2
    return [expr {$ota_x + $ota_width - ($x1 + $x2) / 2.0}]
}

proc ota_pin_y {name} {
    global ota_pin ota_y
    lassign $ota_pin($name) x1 y1 x2 y2
    return [expr {$ota_y + ($y1 + $y2) / 2.0}]
}

# VSS strap under the op-amp's bottom rail, between the two VSS trunks
proc vss_strap {} {
    global ota_y trunk_x trunk_tracks
    set strap_y [expr {$ota_y - 0.25}]
    rect metal2 [expr {$trunk_x(left,VSS) - 0.4}] [expr {$ota_y - 1.0}] [expr {$trunk_x(right,VSS) + 0.4}] [expr {$ota_y + 0.5}]
    foreach side {left right} {
        stacked_via $trunk_x($side,VSS) $strap_y
        lappend trunk_tracks($side,VSS) $strap_y
    }
}

# Op-amp control buses on metal2 under the op-amp, up to its pins on metal3,
# given as pairs of net and pin from slot first down. The cell ends 1 um
# under the last bus.
proc ota_buses {buses first pinned} {
    global ota_y bus_pitch bus_width edge_left ota_bus_y cell_bottom
    set index $first
    foreach {net name} $buses {
        set y [expr {$ota_y - 2.0 - $index * $bus_pitch}]
        set ota_bus_y($net) $y
        set x [ota_pin_x $name]
        hline metal2 $edge_left [expr {$x + 0.2}] $y $bus_width
        vline metal3 $x [expr {$y - 0.2}] [expr {[ota_pin_y $name] + 0.2}] 0.4
        via via2 $x $y
        if {$net in $pinned} {
            pin $net metal2 $edge_left [expr {$y - 0.2}] [expr {$edge_left + 0.4}] [expr {$y + 0.2}]
        }
        incr index
    }
    set cell_bottom [expr {$ota_y - 2.0 - $index * $bus_pitch - 1.0}]
}

# Nets that appear in two groups are joined on metal1 beyond the trunks,
# each given as net, lower and upper height. VCM reaches its node line on metal3.
proc join_buses {x joins} {
    foreach {net bottom top} $joins {
        vline metal1 $x [expr {$bottom - 0.16}] [expr {$top + 0.16}] 0.32
        via via1 $x $bottom
        if {$net eq "VCM"} {
            via via2 $x $top
        }
        via via1 $x $top
        set x [expr {$x - 0.8}]
    }
}

# trunks, the outputs running on to their pins at the bottom edge
proc trunks {outputs} {
    global left_trunks right_trunks trunk_tracks trunk_x trunk_width cell_bottom
    foreach side {left right} nets [list $left_trunks $right_trunks] {
        foreach net $nets {
            set ys $trunk_tracks($side,$net)
            set bottom [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
            if {$net in $outputs} {
                set bottom $cell_bottom
                pin $net metal4 [expr {$trunk_x($side,$net) - 0.4}] $bottom \
                    [expr {$trunk_x($side,$net) + 0.4}] [expr {$bottom + 0.8}]
            }
            vline metal4 $trunk_x($side,$net) $bottom [expr {[tcl::mathfunc::max {*}$ys] + 0.2}] $trunk_width
        }
    }
}
