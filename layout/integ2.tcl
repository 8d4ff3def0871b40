# integ2 layout: capacitor array, switches and ota2, written to build/layout

set output_folder build/layout
file mkdir $output_folder
drc off

source layout/draw.tcl

# ota2 comes from its own script
source layout/ota2.tcl
ota2::draw
read_ota ota2 {VSS VDDA INP INN OUTP OUTN VCM IB P1 P1B P2 P2B CMSENSE CMGATE}

load integ2

# capacitor array map, top row first
#   P N  Ci2 unit, top plate on SUMP or SUMN, bottom plate on V2P or V2N
#   p n  Cs2 unit, top plate on TOP2P or TOP2N, bottom plate on BOT2P or BOT2N
#   x y  Cs3 unit, top plate on TOP3P or TOP3N, bottom plate on BOT3P or BOT3N
#   d    dummy, both plates on VSS
# Cs3 has one unit a side, so the pair shares the centre column and each
# unit sits half a row from the centre.
set array_map {
    d d d d d d d d d
    d P N p x n P N d
    d N P n y p N P d
    d d d d d d d d d
}

array set unit_nets {
    P {SUMP V2P} N {SUMN V2N} p {TOP2P BOT2P} n {TOP2N BOT2N}
    x {TOP3P BOT3P} y {TOP3N BOT3N} d {VSS VSS}
}

set rows [map_rows $array_map]
set row_count [llength $rows]
set column_count [tcl::mathfunc::max {*}[lmap row $rows {llength $row}]]
if {$row_count != 4} {
    error "array map: the channel plan needs two rows of units inside the dummy ring"
}

print_centroids $rows [array names unit_nets]

# array geometry
# The unit is 12.89 x 11.43 um with its origin at the centre. Its top plate
# is metal4 from -6.05 to 4.59 in x, and its bottom plate reaches metal4
# through a via3 strip on the right-hand side.
set unit_width 12.89
set unit_height 11.43
set column_pitch 14.10
set plate_clearance 1.20
set track_width 0.40
set track_pitch 0.75

# Channel k lies above row k. Every top plate runs into the centre channel
# and every bottom plate into the outer channel of its row, so top-plate
# tracks never run beside bottom-plate tracks. The dummies of each half go
# to the VSS track of its outer channel.
# Slots are listed top first. The centre channel reads the same upside down
# with P and N exchanged, so SUMP and SUMN have the same neighbours and the
# same stub lengths.
array set track_slots {
    1 {VSS V2P BOT2P BOT3P BOT2N V2N}
    2 {VSS SUMP TOP2P TOP3P TOP3N TOP2N SUMN VSS}
    3 {V2P BOT2P BOT3N BOT2N V2N VSS}
}
set centre_channel [expr {$row_count / 2}]

proc channel_height {channel} {
    global track_slots plate_clearance track_pitch track_width
    return [expr {2 * $plate_clearance + ([llength $track_slots($channel)] - 1) * $track_pitch + $track_width}]
}

set array_bottom 1.0
set y [expr {$array_bottom + $unit_height / 2.0}]
for {set row [expr {$row_count - 1}]} {$row >= 0} {incr row -1} {
    set row_y($row) $y
    if {$row > 0} {
        set y [expr {$y + $unit_height + [channel_height $row]}]
    }
}
set array_top [expr {$row_y(0) + $unit_height / 2.0}]
set array_width [expr {($column_count - 1) * $column_pitch + $unit_width}]
set axis [expr {$array_width / 2.0}]

proc unit_y {row} {
    global row_y
    return $row_y($row)
}

proc track_y {channel slot} {
    global plate_clearance track_pitch track_width unit_height
    set top [expr {[unit_y [expr {$channel - 1}]] - $unit_height / 2.0}]
    return [expr {$top - $plate_clearance - $slot * $track_pitch - $track_width / 2.0}]
}

# trunk columns beside the array, innermost first
set left_trunks {SUMP TOP2P TOP3P VSS BOT3P BOT2P V2P}
set right_trunks {SUMN TOP2N TOP3N VSS BOT3N BOT2N V2N}
set trunk_width 0.80
set trunk_pitch 1.40
trunk_columns

# capacitor units
set unit_def [device sky130_fd_pr__cap_mim_m3_1 w 11.03 l 11.03]
place_units $unit_def $rows [array names unit_nets]

# Plate stubs on metal4, from each unit to its channel. Units above and below
# the centre channel face each other across it, so the top-plate stubs of the
# P nets leave 2 um left of the unit centre and those of the N nets 2 um right.
set stub_width 0.50
set strip_offset 6.185
set top_stub_offset 2.0
for {set channel 1} {$channel < $row_count} {incr channel} {
    for {set slot 0} {$slot < [llength $track_slots($channel)]} {incr slot} {
        set stubs($channel,$slot) {}
    }
}
for {set row 0} {$row < $row_count} {incr row} {
    set outer_channel [expr {$row < $centre_channel ? 1 : $row_count - 1}]
    set column 0
    foreach letter [lindex $rows $row] {
        lassign $unit_nets($letter) top_net bottom_net
        set x [unit_x $column]
        set y [unit_y $row]
        set top_x $x
        if {[string index $top_net end] eq "P"} {
            set top_x [expr {$x - $top_stub_offset}]
        } elseif {[string index $top_net end] eq "N"} {
            set top_x [expr {$x + $top_stub_offset}]
        }
        set top_channel [expr {$letter eq "d" ? $outer_channel : $centre_channel}]
        foreach net [list $top_net $bottom_net] stub_x [list $top_x [expr {$x + $strip_offset}]] \
                channel [list $top_channel $outer_channel] reach {5.3 5.6} width [list $stub_width 0.48] {
            set slots $track_slots($channel)
            if {$channel == $row} {
                set slot [lindex [lsort -integer -decreasing [lsearch -all $slots $net]] 0]
                set track [track_y $channel $slot]
                vline metal4 $stub_x [expr {$y + $reach}] [expr {$track + $track_width / 2.0}] $width
            } else {
                set slot [lindex [lsort -integer -increasing [lsearch -all $slots $net]] 0]
                set track [track_y $channel $slot]
                vline metal4 $stub_x [expr {$track - $track_width / 2.0}] [expr {$y - $reach}] $width
            }
            via via3 $stub_x $track
            lappend stubs($channel,$slot) $stub_x
        }
        incr column
    }
}

# channel tracks
for {set channel 1} {$channel < $row_count} {incr channel} {
    channel_tracks $channel $track_slots($channel)
}

# Switch columns of the P side, from the left edge towards the axis. Each
# column is one LVT transmission gate, NMOS w=5 l=0.15 under PMOS w=10
# l=0.35; the wide gates to the summing node are two columns in parallel.
#   left net, right net, NMOS gate, PMOS gate
set switch_columns {
    {SUMP TOP3P P2E P2EB}
    {SUMP TOP3P P2E P2EB}
    {VCM  TOP3P P1E P1EB}
    {SUMP TOP2P P1E P1EB}
    {SUMP TOP2P P1E P1EB}
    {VCM  TOP2P P2E P2EB}
    {REFN BOT3P DN  DNB}
    {REFP BOT3P DP  DPB}
    {VCM  BOT3P P1  P1B}
    {VCM  BOT2P P1  P1B}
    {V1P  BOT2P P2  P2B}
}

# The N side is the mirror image, with its own nets and the references swapped.
array set n_side_net {
    SUMP SUMN TOP2P TOP2N TOP3P TOP3N BOT2P BOT2N BOT3P BOT3N
    V1P V1N REFP REFN REFN REFP VCM VCM
}

# node lines on metal3 across the switch rows, height above the NMOS centre
array set node_height {
    SUMP 12.60 SUMN 12.60 TOP3P 11.60 TOP3N 11.60 TOP2P 10.60 TOP2N 10.60
    VCM 9.60 BOT3P 8.60 BOT3N 8.60 REFP 7.60 REFN 6.60 VDDA 4.545 VSS 3.13
    BOT2P 1.50 BOT2N 1.50 V1P 0.50 V1N 0.50
}
set n_gate_buses {P1 P2 DP DN P1E P2E}
set p_gate_buses {P1B P2B DPB DNB P1EB P2EB}

set switch_pitch 4.20
set drain_offset 1.50
set drain_width 0.38
set bus_width 0.40
set bus_pitch 0.80
set pmos_above 10.20
set pmos_y [expr {-1.5 - 6.8 - [llength $p_gate_buses] * $bus_pitch}]
set nmos_y [expr {$pmos_y - $pmos_above}]
set first_switch_x 2.00

# switches
set switches [mirror_switches $switch_columns]
switch_bank $switches
set join_count 5
set edge_left [expr {$trunk_x(left,V2P) - 1.2 - $join_count * 0.8}]
set edge_right [expr {2 * $axis - $edge_left}]

# node lines and gate buses
node_lines {V1P VCM REFP REFN VDDA VSS} V1N
gate_buses

# op-amp
place_ota ota2

# Summing nodes on metal4 and outputs on metal3, in from the trunks.
# The op-amp's input and output pins lie only 0.6 um apart, so each route
# runs 1.5 um away from its pin and drops to it on metal2 by the edge.
foreach side {left right} sum {SUMP SUMN} input {INN INP} output {V2P V2N} pin_output {OUTP OUTN} {
    set edge_x [expr {$side eq "left" ? $ota_x : $ota_x + $ota_width}]
    set step [expr {$side eq "left" ? -1 : 1}]
    set stack_x [expr {$edge_x + $step * 1.6}]
    set pin_y [ota_pin_y $input]
    set y [expr {$pin_y + 1.5}]
    hline metal4 $trunk_x($side,$sum) $stack_x $y 0.4
    stacked_via $stack_x $y
    vline metal2 $stack_x [expr {$pin_y - 0.2}] $y 0.4
    hline metal2 $stack_x [ota_pin_x $input] $pin_y 0.4
    lappend trunk_tracks($side,$sum) $y
    set pin_y [ota_pin_y $pin_output]
    set y [expr {$pin_y - 1.5}]
    via via3 $trunk_x($side,$output) $y
    lappend trunk_tracks($side,$output) $y
    hline metal3 $trunk_x($side,$output) $stack_x $y 0.4
    via via2 $stack_x $y
    vline metal2 $stack_x $y [expr {$pin_y + 0.2}] 0.4
    hline metal2 $stack_x [ota_pin_x $pin_output] $pin_y 0.4
}

# VDDA strap on the top rail, fed from the VDDA node line on metal4 just
# beyond the op-amp's sides
set strap_y [expr {$ota_y + $ota_height}]
rect metal2 [expr {$ota_x - 3.5}] [expr {$strap_y - 0.5}] [expr {$ota_x + $ota_width + 3.5}] [expr {$strap_y + 1.0}]
foreach x [list [expr {$ota_x - 2.8}] [expr {$ota_x + $ota_width + 2.8}]] {
    set top [node_line_y VDDA]
    vline metal4 $x [expr {$strap_y + 0.25}] [expr {$top + 0.2}] 0.4
    via via3 $x $top
    stacked_via $x [expr {$strap_y + 0.25}]
}

vss_strap

# CMSENSE and CMGATE joined on a short metal2 bar under the op-amp (net CMFB)
set cmfb_y [expr {$ota_y - 2.0}]
hline metal2 [expr {min([ota_pin_x CMGATE], [ota_pin_x CMSENSE]) - 0.2}] \
    [expr {max([ota_pin_x CMGATE], [ota_pin_x CMSENSE]) + 0.2}] $cmfb_y $bus_width
foreach name {CMSENSE CMGATE} {
    vline metal3 [ota_pin_x $name] [expr {$cmfb_y - 0.2}] [expr {[ota_pin_y $name] + 0.2}] 0.4
    via via2 [ota_pin_x $name] $cmfb_y
}

# op-amp control buses, under the CMFB bar
ota_buses {P1 P1 P2 P2 P1B P1B P2B P2B VCM VCM IB IB} 1 IB

# Nets that appear in two groups are joined on metal1 beyond the trunks.
set joins [list \
    P1   $ota_bus_y(P1)  [n_bus_y P1] \
    P2   $ota_bus_y(P2)  [n_bus_y P2] \
    P1B  $ota_bus_y(P1B) [p_bus_y P1B] \
    P2B  $ota_bus_y(P2B) [p_bus_y P2B] \
    VCM  $ota_bus_y(VCM) [node_line_y VCM]]
join_buses [expr {$trunk_x(left,V2P) - 1.2}] $joins

# trunks
trunks {V2P V2N}

# ports in the order of the schematic
set port_order {VDDA VSS V1P V1N VCM REFP REFN V2P V2N IB DP DPB DN DNB
    P1 P1B P1E P1EB P2 P2B P2E P2EB}
label_ports $port_order

# output
# ota2.gds is written by layout/ota2_gds.tcl in a Magic of its own, because
# Magic drops the RPM layer of ota2's resistors from every GDS file after the
# first one in a session.
load integ2
gds write $output_folder/integ2.gds
quit -noprompt
