# integ1 layout: capacitor array, switches and ota1, written to build/layout

set output_folder build/layout
file mkdir $output_folder
drc off

source layout/draw.tcl

# ota1 comes from its own script; its pins are read back from its labels
source layout/ota1.tcl
ota1::draw
load ota1
set scale [cif scale out]
foreach name {VSS VDDA INP INN OUTP OUTN VCM IB EN ENB P1 P1B P2 P2B CMSENSE CMGATE} {
    box -1000um -1000um -1000um -1000um
    findlabel $name
    set ota_pin($name) [lmap value [box values] {expr {$value * $scale}}]
    if {[lindex $ota_pin($name) 0] < -999} {
        error "ota1 has no label $name"
    }
}

# The outline runs from the origin to the right edge of INN and the top of VDDA.
set ota_width [lindex $ota_pin(INN) 2]
set ota_height [lindex $ota_pin(VDDA) 3]
select top cell
set ota_box [lmap value [box values] {expr {$value * $scale}}]
lassign $ota_box x1 y1 x2 y2
if {$x1 < -0.001 || $y1 < -0.001 || $x2 > $ota_width + 0.001 || $y2 > $ota_height + 0.001} {
    puts "warning: ota1 reaches out of its outline, to $ota_box"
}

load integ1

# capacitor array map, top row first
#   P N  Ci1 unit, top plate on SUMP or SUMN, bottom plate on V1P or V1N
#   p n  Cs1 unit, top plate on TOPP or TOPN, bottom plate on BOTP or BOTN
#   d    dummy, both plates on VSS
set array_map {
    d d d d d d d d d d d d
    d P N P N p n P N P N d
    d N P N P n p N P N P d
    d P N P N p n P N P N d
    d N P N P n p N P N P d
    d d d d d d d d d d d d
}

array set unit_nets {
    P {SUMP V1P} N {SUMN V1N} p {TOPP BOTP} n {TOPN BOTN} d {VSS VSS}
}

set rows {}
foreach line [split [string trim $array_map] \n] {
    if {[llength $line] > 0} {
        lappend rows $line
    }
}
set row_count [llength $rows]
set column_count 0
foreach row $rows {
    set column_count [expr {max($column_count, [llength $row])}]
}

# group sizes and centroids, printed for review
foreach letter [array names unit_nets] {
    set count 0
    set column_sum 0
    set row_sum 0
    for {set row 0} {$row < $row_count} {incr row} {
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

# array geometry
# The unit is 12.89 x 11.43 um with its origin at the centre. Its bottom
# plate reaches metal4 through a via3 strip on the right-hand side.
set unit_width 12.89
set unit_height 11.43
set column_pitch 14.10
set plate_clearance 1.20
set track_width 0.40
set track_pitch 0.75
# Slots of a channel, top first. The N nets of the row above come down into
# the upper half and the P nets of the row below come up into the lower half.
# VSS keeps each top plate track away from the bottom plate tracks, because
# that coupling would add to the sampling capacitor.
set track_slots {SUMN TOPN VSS BOTN V1N V1P BOTP VSS TOPP SUMP}
set channel_height [expr {2 * $plate_clearance + ([llength $track_slots] - 1) * $track_pitch + $track_width}]
set row_pitch [expr {$unit_height + $channel_height}]
set array_width [expr {($column_count - 1) * $column_pitch + $unit_width}]
set axis [expr {$array_width / 2.0}]
set array_bottom [expr {$channel_height}]

proc unit_x {column} {
    global column_pitch unit_width
    return [expr {$column * $column_pitch + $unit_width / 2.0}]
}

proc unit_y {row} {
    global row_count row_pitch array_bottom unit_height
    return [expr {$array_bottom + ($row_count - 1 - $row) * $row_pitch + $unit_height / 2.0}]
}

# Channel k lies above row k, so channel row_count is the one under the array.
proc track_y {channel slot} {
    global track_slots plate_clearance track_pitch track_width unit_height row_count
    if {$channel < $row_count} {
        set top [expr {[unit_y $channel] + $unit_height / 2.0 + 2 * $plate_clearance \
            + ([llength $track_slots] - 1) * $track_pitch + $track_width}]
    } else {
        set top [expr {[unit_y [expr {$row_count - 1}]] - $unit_height / 2.0}]
    }
    return [expr {$top - $plate_clearance - $slot * $track_pitch - $track_width / 2.0}]
}

# trunk columns beside the array, innermost first
set left_trunks {SUMP TOPP VSS BOTP V1P}
set right_trunks {SUMN TOPN VSS BOTN V1N}
set trunk_width 0.80
set trunk_pitch 1.40
foreach net $left_trunks index {0 1 2 3 4} {
    set trunk_x(left,$net) [expr {-1.6 - $index * $trunk_pitch}]
}
foreach net $right_trunks index {0 1 2 3 4} {
    set trunk_x(right,$net) [expr {2 * $axis + 1.6 + $index * $trunk_pitch}]
}

# capacitor units
set unit_def [device sky130_fd_pr__cap_mim_m3_1 w 11.03 l 11.03]
for {set row 0} {$row < $row_count} {incr row} {
    set column 0
    foreach letter [lindex $rows $row] {
        if {![info exists unit_nets($letter)]} {
            error "array map: unknown unit '$letter' in row $row"
        }
        place $unit_def [unit_x $column] [unit_y $row]
        incr column
    }
}

# Plate stubs on metal4, from each unit to its channel.
# P-side nets leave upwards and N-side nets downwards, so each channel holds
# the N nets of the row above and the P nets of the row below, and SUMP and
# SUMN each sit next to their own row. Dummies go to the nearer array edge.
set stub_width 0.50
set strip_offset 6.185
for {set channel 0} {$channel <= $row_count} {incr channel} {
    for {set slot 0} {$slot < [llength $track_slots]} {incr slot} {
        set stubs($channel,$slot) {}
    }
}
for {set row 0} {$row < $row_count} {incr row} {
    set column 0
    foreach letter [lindex $rows $row] {
        lassign $unit_nets($letter) top_net bottom_net
        set x [unit_x $column]
        set y [unit_y $row]
        if {$letter in {P p} || ($letter eq "d" && 2 * $row < $row_count)} {
            set channel $row
            set top_from [expr {$y + 5.3}]
            set strip_from [expr {$y + 5.6}]
            set search -decreasing
        } else {
            set channel [expr {$row + 1}]
            set top_from [expr {$y - 5.3}]
            set strip_from [expr {$y - 5.6}]
            set search -increasing
        }
        foreach net [list $top_net $bottom_net] stub_x [list $x [expr {$x + $strip_offset}]] \
                from [list $top_from $strip_from] width [list $stub_width 0.48] {
            set slot [lindex [lsort -integer $search [lsearch -all $track_slots $net]] 0]
            set track [track_y $channel $slot]
            if {$channel == $row} {
                vline metal4 $stub_x $from [expr {$track + $track_width / 2.0}] $width
            } else {
                vline metal4 $stub_x [expr {$track - $track_width / 2.0}] $from $width
            }
            via via3 $stub_x $track
            lappend stubs($channel,$slot) $stub_x
        }
        incr column
    }
}

# Channel tracks on metal3. P nets run in from the left trunks, N nets from
# the right ones, and VSS crosses every channel.
for {set channel 0} {$channel <= $row_count} {incr channel} {
    set slot 0
    foreach net $track_slots {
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


# Switch columns of the P side, from the left edge towards the axis. Each
# column is one LVT transmission gate, NMOS w=5 l=0.15 under PMOS w=10
# l=0.35; the wide gates of the schematic are two columns in parallel.
#   left net, right net, NMOS gate, PMOS gate
set switch_columns {
    {SUMP TOPP P2E  P2EB}
    {SUMP TOPP P2E  P2EB}
    {VCM  TOPP P1E  P1EB}
    {REFN BOTP DN   DNB}
    {REFN BOTP DN   DNB}
    {REFP BOTP DP   DPB}
    {REFP BOTP DP   DPB}
    {XINP BOTP P1   P1B}
    {VCM  XINP CAL  CALB}
    {VINP XINP CALB CAL}
}

# The N side is the mirror image, with its own nets and the references swapped.
array set n_side_net {
    SUMP SUMN TOPP TOPN BOTP BOTN XINP XINN VINP VINN REFP REFN REFN REFP VCM VCM
}

# node lines on metal3 across the switch rows, height above the NMOS centre
array set node_height {
    SUMP 11.60 SUMN 11.60 TOPP 10.60 TOPN 10.60 VCM 9.60 BOTP 8.60 BOTN 8.60
    REFP 7.60 REFN 6.60 VDDA 4.545 VSS 3.13
    XINP 1.50 XINN 1.50 VINP 0.50 VINN 0.50
}
set n_gate_buses {CALB CAL P1 DP DN P1E P2E}
set p_gate_buses {CAL CALB P1B DPB DNB P1EB P2EB}

set switch_pitch 4.20
set drain_offset 1.50
set drain_width 0.38
set bus_width 0.40
set bus_pitch 0.80
set pmos_above 10.20
set pmos_y [expr {-1.5 - 6.8 - [llength $p_gate_buses] * $bus_pitch}]
set nmos_y [expr {$pmos_y - $pmos_above}]
set first_switch_x 2.00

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

set nmos_def [device sky130_fd_pr__nfet_01v8_lvt w 5 l 0.15 nf 1 topc 0 viagt 100]
set pmos_def [device sky130_fd_pr__pfet_01v8_lvt w 10 l 0.35 nf 1 botc 0 viagb 100]

set switches {}
set index 0
foreach column $switch_columns {
    lassign $column left right n_gate p_gate
    set x [expr {$first_switch_x + $index * $switch_pitch}]
    lappend switches [list $x $left $right $n_gate $p_gate]
    set mirrored_x [expr {2 * $axis - $x}]
    lappend switches [list $mirrored_x $n_side_net($right) $n_side_net($left) $n_gate $p_gate]
    incr index
}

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
set edge_left -12.60
set edge_right [expr {2 * $axis - $edge_left}]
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

# node lines, reaching the trunks or the edge where their pin is
foreach net {SUMP TOPP BOTP VSS} {
    lappend node_taps($net) $trunk_x(left,$net)
}
foreach net {SUMN TOPN BOTN VSS} {
    lappend node_taps($net) $trunk_x(right,$net)
}
foreach net {VINP VCM REFP REFN VDDA VSS} {
    lappend node_taps($net) [expr {$edge_left + 0.2}]
    pin $net metal3 $edge_left [expr {[node_line_y $net] - 0.2}] [expr {$edge_left + 0.4}] [expr {[node_line_y $net] + 0.2}]
}
lappend node_taps(VINN) [expr {$edge_right - 0.2}]
pin VINN metal3 [expr {$edge_right - 0.4}] [expr {[node_line_y VINN] - 0.2}] $edge_right [expr {[node_line_y VINN] + 0.2}]
foreach net [array names node_taps] {
    set y [node_line_y $net]
    hline metal3 [expr {[tcl::mathfunc::min {*}$node_taps($net)] - 0.2}] \
        [expr {[tcl::mathfunc::max {*}$node_taps($net)] + 0.2}] $y $track_width
}
foreach side {left right} nets [list $left_trunks $right_trunks] {
    foreach net $nets {
        if {[info exists node_height($net)]} {
            via via3 $trunk_x($side,$net) [node_line_y $net]
            lappend trunk_tracks($side,$net) [node_line_y $net]
        }
    }
}

# gate buses on metal2 from the left edge
foreach group {n p} buses [list $n_gate_buses $p_gate_buses] {
    foreach net $buses {
        set y [${group}_bus_y $net]
        hline metal2 $edge_left [expr {[tcl::mathfunc::max {*}$bus_taps($group,$net)] + 0.2}] $y $bus_width
        if {$group eq "n" || $net ni $n_gate_buses} {
            pin $net metal2 $edge_left [expr {$y - 0.2}] [expr {$edge_left + 0.4}] [expr {$y + 0.2}]
        }
    }
}

# op-amp under the gate buses
# It is placed mirrored, so that INN and OUTP face the P side on the left.
set n_bus_bottom [expr {[n_bus_y [lindex $n_gate_buses end]] - $bus_width / 2.0}]
set ota_x [expr {$axis - $ota_width / 2.0}]
set ota_y [expr {$n_bus_bottom - 2.5 - $ota_height}]
lassign $ota_box x1 y1 x2 y2
set corner_x [expr {$ota_x + $ota_width - $x2}]
set corner_y [expr {$ota_y + $y1}]
box [um $corner_x] [um $corner_y] [um $corner_x] [um $corner_y]
getcell ota1 h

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

# summing nodes on metal4 and outputs on metal3, in from the trunks
foreach side {left right} sum {SUMP SUMN} input {INN INP} output {V1P V1N} pin_output {OUTP OUTN} {
    set edge_x [expr {$side eq "left" ? $ota_x : $ota_x + $ota_width}]
    set step [expr {$side eq "left" ? -1 : 1}]
    set stack_x [expr {$edge_x + $step * 1.6}]
    set y [ota_pin_y $input]
    hline metal4 $trunk_x($side,$sum) $stack_x $y 0.4
    stacked_via $stack_x $y
    hline metal2 $stack_x [ota_pin_x $input] $y 0.4
    lappend trunk_tracks($side,$sum) $y
    set y [ota_pin_y $pin_output]
    via via3 $trunk_x($side,$output) $y
    hline metal3 $trunk_x($side,$output) $stack_x $y 0.4
    via via2 $stack_x $y
    hline metal2 $stack_x [ota_pin_x $pin_output] $y 0.4
}

# VDDA strap on the top rail, fed from the VDDA node line on metal4
set strap_y [expr {$ota_y + $ota_height}]
rect metal2 $ota_x [expr {$strap_y - 0.5}] [expr {$ota_x + $ota_width}] [expr {$strap_y + 1.0}]
foreach x [list [expr {$axis - 24}] [expr {$axis + 24}]] {
    set top [node_line_y VDDA]
    vline metal4 $x [expr {$strap_y + 0.25}] [expr {$top + 0.2}] 0.4
    via via3 $x $top
    stacked_via $x [expr {$strap_y + 0.25}]
}

# VSS strap under the bottom rail, between the two VSS trunks
set strap_y [expr {$ota_y - 0.25}]
rect metal2 [expr {$trunk_x(left,VSS) - 0.4}] [expr {$ota_y - 1.0}] [expr {$trunk_x(right,VSS) + 0.4}] [expr {$ota_y + 0.5}]
foreach side {left right} {
    stacked_via $trunk_x($side,VSS) $strap_y
    lappend trunk_tracks($side,VSS) $strap_y
}

# CMSENSE and CMGATE joined under the op-amp (net CMFB)
set cmfb_y [expr {$ota_y - 0.6}]
hline metal3 [ota_pin_x CMGATE] [ota_pin_x CMSENSE] $cmfb_y 0.4
foreach name {CMSENSE CMGATE} {
    vline metal3 [ota_pin_x $name] [expr {$cmfb_y - 0.2}] [expr {[ota_pin_y $name] + 0.2}] 0.4
}

# op-amp control buses on metal2 under the op-amp, up to its pins on metal3
set ota_buses {P1 P1 P2 P2 EN1 EN EN1B ENB P1B P1B P2B P2B VCM VCM IB IB}
set index 0
foreach {net name} $ota_buses {
    set y [expr {$ota_y - 2.0 - $index * $bus_pitch}]
    set ota_bus_y($net) $y
    set x [ota_pin_x $name]
    hline metal2 $edge_left [expr {$x + 0.2}] $y $bus_width
    vline metal3 $x [expr {$y - 0.2}] [expr {[ota_pin_y $name] + 0.2}] 0.4
    via via2 $x $y
    if {$net in {P2 P2B EN1 EN1B IB}} {
        pin $net metal2 $edge_left [expr {$y - 0.2}] [expr {$edge_left + 0.4}] [expr {$y + 0.2}]
    }
    incr index
}
set cell_bottom [expr {$ota_y - 2.0 - $index * $bus_pitch - 1.0}]

# Nets that appear in two groups are joined on metal1 beyond the trunks.
set joins [list \
    CAL  [n_bus_y CAL]  [p_bus_y CAL] \
    CALB [n_bus_y CALB] [p_bus_y CALB] \
    P1   $ota_bus_y(P1)  [n_bus_y P1] \
    P1B  $ota_bus_y(P1B) [p_bus_y P1B] \
    VCM  $ota_bus_y(VCM) [node_line_y VCM]]
set x [expr {$trunk_x(left,V1P) - 1.2}]
foreach {net bottom top} $joins {
    vline metal1 $x [expr {$bottom - 0.16}] [expr {$top + 0.16}] 0.32
    via via1 $x $bottom
    if {$net eq "VCM"} {
        via via2 $x $top
    }
    via via1 $x $top
    set x [expr {$x - 0.8}]
}

# trunks, the outputs running on to their pins at the bottom edge
foreach side {left right} nets [list $left_trunks $right_trunks] {
    foreach net $nets {
        set ys $trunk_tracks($side,$net)
        set bottom [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
        if {$net in {V1P V1N}} {
            set bottom $cell_bottom
            pin $net metal4 [expr {$trunk_x($side,$net) - 0.4}] $bottom \
                [expr {$trunk_x($side,$net) + 0.4}] [expr {$bottom + 0.8}]
        }
        vline metal4 $trunk_x($side,$net) $bottom [expr {[tcl::mathfunc::max {*}$ys] + 0.2}] $trunk_width
    }
}

# ports in the order of the schematic
set port_order {VDDA VSS VINP VINN VCM REFP REFN V1P V1N IB CAL CALB DP DPB DN DNB
    P1 P1B P1E P1EB P2 P2B P2E P2EB EN1 EN1B}
label_ports $port_order

# output
# Magic leaves the RPM layer of high-resistance poly out of every GDS file
# after the first one that it writes in a session, which turns the resistors
# of ota1 into generic poly. ota1.gds is therefore written by a Magic of its own.
load integ1
gds write $output_folder/integ1.gds
file delete $output_folder/ota1.gds
set rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
exec -ignorestderr magic -dnull -noconsole -rcfile $rcfile << \
    "source layout/ota1.tcl\nota1::draw\nload ota1\ngds write $output_folder/ota1.gds\nquit -noprompt\n"
if {![file exists $output_folder/ota1.gds]} {
    error "ota1.gds was not written"
}
quit -noprompt
