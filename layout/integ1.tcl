# integ1 layout: capacitor array, switches and ota1, written to build/layout

set output_folder build/layout
file mkdir $output_folder
drc off

source layout/draw.tcl

# ota1 comes from its own script
source layout/ota1.tcl
ota1::draw
read_ota ota1 {VSS VDDA INP INN OUTP OUTN SENSEP SENSEN VCM IB EN ENB P1 P1B P2 P2B CMSENSE CMGATE}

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

set rows [map_rows $array_map]
set row_count [llength $rows]
set column_count [tcl::mathfunc::max {*}[lmap row $rows {llength $row}]]
print_centroids $rows [array names unit_nets]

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
trunk_columns

# capacitor units
set unit_def [device sky130_fd_pr__cap_mim_m3_1 w 11.03 l 11.03]
place_units $unit_def $rows [array names unit_nets]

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

# channel tracks
for {set channel 0} {$channel <= $row_count} {incr channel} {
    channel_tracks $channel $track_slots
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
set n_gate_buses {CALB CAL P1 DP DN P1E P2E CHIB CHI CHOB CHO}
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

# switches
set switches [mirror_switches $switch_columns]
switch_bank $switches
set edge_left -12.60
set edge_right [expr {2 * $axis - $edge_left}]

# op-amp
place_ota ota1

# Choppers beside the op-amp, a half on each side, the N half the mirror
# image of the P half. Each half holds the two gates on its own summing node
# and the two on its own output, so the op-amp nets of the far side cross
# over the op-amp on metal4. The output gates are two columns in parallel.
#   outer net, inner net, NMOS gate, PMOS gate, outer column first
set chopper_columns {
    {v1  out_near CHOB CHO}
    {v1  out_near CHOB CHO}
    {v1  out_far  CHO  CHOB}
    {v1  out_far  CHO  CHOB}
    {sum in_far   CHI  CHIB}
    {sum in_near  CHIB CHI}
}
set chopper_nets(1) {sum SUMP v1 V1P in_near OTAINN in_far OTAINP out_near OTAOUTP out_far OTAOUTN}
set chopper_nets(-1) {sum SUMN v1 V1N in_near OTAINP in_far OTAINN out_near OTAOUTN out_far OTAOUTP}

# Line heights above the chopper's NMOS centre. The near lines and v1 are
# level with the op-amp's pins (INN, OUTP and SENSEP on the P side).
array set chopper_height {sum 1.0 in_far 1.8 in_near 3.4 out_near 5.4 out_far 7.0 v1 7.8}
set chopper_nmos_y [expr {[ota_pin_y INN] - $chopper_height(in_near)}]
set chopper_x 7.0
set chopper_local_buses {CHIB CHI CHOB CHO}

proc mirror_x {side x} {
    global axis
    return [expr {$side > 0 ? $x : 2 * $axis - $x}]
}

proc chopper_half {side} {
    global chopper_columns chopper_nets chopper_height chopper_nmos_y chopper_x chopper_local_buses
    global switch_pitch drain_offset drain_width bus_pitch bus_width axis ota_x ota_width
    global trunk_x trunk_tracks node_taps bus_taps
    set nets $chopper_nets($side)
    set trunk_side [expr {$side > 0 ? "left" : "right"}]
    set nmos_y $chopper_nmos_y
    set pmos_y [expr {$nmos_y + 10.2}]
    set nmos_def [device sky130_fd_pr__nfet_01v8_lvt w 5 l 0.15 nf 1 topc 0 viagt 100]
    set pmos_def [device sky130_fd_pr__pfet_01v8_lvt w 10 l 0.35 nf 1 botc 0 viagb 100]
    foreach role [dict keys $nets] {
        set taps($role) {}
    }

    # columns, drains out to metal2 verticals and onto the role lines
    set index 0
    foreach column $chopper_columns {
        lassign $column outer inner n_gate p_gate
        set x [mirror_x $side [expr {$chopper_x + $index * $switch_pitch}]]
        lappend xs $x
        place $nmos_def $x $nmos_y
        place $pmos_def $x $pmos_y
        foreach role [list $outer $inner] direction {-1 1} {
            set step [expr {$side * $direction}]
            set drain_x [expr {$x + $step * $drain_offset}]
            set node_y [expr {$nmos_y + $chopper_height($role)}]
            hline metal1 $drain_x [expr {$x + $step * 0.105}] [expr {$nmos_y + 0.15}] 0.32
            hline metal1 $drain_x [expr {$x + $step * 0.205}] [expr {$pmos_y - 0.18}] 0.32
            via via1 $drain_x [expr {$nmos_y + 0.15}]
            via via1 $drain_x [expr {$pmos_y - 0.18}]
            vline metal2 $drain_x [expr {$nmos_y - 0.07}] [expr {$pmos_y + 0.04}] $drain_width
            via via2 $drain_x $node_y
            lappend taps($role) $drain_x
        }

        # NMOS gates down to the local buses, PMOS gates up to the global ones
        set local_y [expr {$nmos_y - 4.0 - [lsearch $chopper_local_buses $n_gate] * $bus_pitch}]
        vline metal1 $x [expr {$local_y - 0.16}] [expr {$nmos_y - 2.6}] 0.32
        via via1 $x $local_y
        lappend local_taps($n_gate) $x
        set bus [n_bus_y $p_gate]
        vline metal1 $x [expr {$pmos_y + 5.1}] [expr {$bus + 0.16}] 0.32
        via via1 $x $bus
        lappend bus_taps(n,$p_gate) $x
        incr index
    }

    # well and rails
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    rect nwell [expr {$x1 - 1.155}] [expr {$pmos_y - 5.92}] [expr {$x2 + 1.155}] [expr {$pmos_y + 5.92}]
    set outer_x [mirror_x $side $chopper_x]
    set vss_x [expr {$outer_x - $side * 2.4}]
    set vdda_x [expr {$outer_x - $side * 3.2}]
    hline metal1 $vss_x [expr {$outer_x + $side * ($x2 - $x1 + 0.765)}] [expr {$nmos_y + 3.13}] 0.23
    hline metal1 $vdda_x [expr {$outer_x + $side * ($x2 - $x1 + 0.865)}] [expr {$pmos_y - 5.655}] 0.23

    # supplies on metal4, up to the switch rows' lines
    foreach net {VSS VDDA} x [list $vss_x $vdda_x] y [list [expr {$nmos_y + 3.13}] [expr {$pmos_y - 5.655}]] {
        via via1 $x $y
        stacked_via $x $y
        vline metal4 $x [expr {$y - 0.2}] [expr {[node_line_y $net] + 0.2}] 0.4
        via via3 $x [node_line_y $net]
        lappend node_taps($net) $x
    }

    # local gate buses, fed from the global ones on metal1 beyond the supplies
    set index 0
    foreach net $chopper_local_buses {
        set local_y [expr {$nmos_y - 4.0 - $index * $bus_pitch}]
        set drop_x [expr {$outer_x - $side * (4.0 + $index * 0.8)}]
        set bus [n_bus_y $net]
        set ends [list {*}$local_taps($net) $drop_x]
        hline metal2 [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends] $local_y $bus_width extended
        vline metal1 $drop_x [expr {$local_y - 0.16}] [expr {$bus + 0.16}] 0.32
        via via1 $drop_x $local_y
        via via1 $drop_x $bus
        lappend bus_taps(n,$net) $drop_x
        incr index
    }

    # summing node and output in from their trunks
    foreach role {sum v1} {
        set net [dict get $nets $role]
        set y [expr {$nmos_y + $chopper_height($role)}]
        via via3 $trunk_x($trunk_side,$net) $y
        lappend trunk_tracks($trunk_side,$net) $y
        lappend taps($role) $trunk_x($trunk_side,$net)
    }

    # near lines into the op-amp pins, through via2 off its edge
    set edge_x [expr {$side > 0 ? $ota_x : $ota_x + $ota_width}]
    set stack_x [expr {$edge_x - $side * 1.6}]
    foreach role {in_near out_near v1} pin [expr {$side > 0 ? {INN OUTP SENSEP} : {INP OUTN SENSEN}}] {
        set y [expr {$nmos_y + $chopper_height($role)}]
        if {abs([ota_pin_y $pin] - $y) > 0.001} {
            error "ota1 pin $pin is not level with the chopper's $role line"
        }
        lappend taps($role) $stack_x
        via via2 $stack_x $y
        hline metal2 $stack_x [ota_pin_x $pin] $y 0.4
    }

    # Far lines go up to metal4 and over the op-amp to the near line of the
    # same net on the other side. The lines from the left cross further from
    # the near lines than those from the right, so that both have the same
    # length and neither crosses the other.
    set jog_x [expr {[lindex $xs end] + $side * ($drain_offset + 1.5)}]
    set drop_x [expr {$jog_x + $side * 2.4}]
    set far_x [expr {2 * $axis - $drop_x}]
    set offset [expr {$side > 0 ? 1.2 : 0.4}]
    foreach far {in_far out_far} near {in_near out_near} {
        set far_y [expr {$nmos_y + $chopper_height($far)}]
        set near_y [expr {$nmos_y + $chopper_height($near)}]
        set cross_y [expr {$near_y + ($far_y > $near_y ? $offset : -$offset)}]
        lappend taps($far) $jog_x
        via via3 $jog_x $far_y
        vline metal4 $jog_x $far_y $cross_y 0.4 extended
        hline metal4 $jog_x $far_x $cross_y 0.4 extended
        via via3 $far_x $cross_y
        vline metal3 $far_x $cross_y $near_y 0.4 extended
    }

    # role lines
    foreach role [dict keys $nets] {
        set y [expr {$nmos_y + $chopper_height($role)}]
        hline metal3 [expr {[tcl::mathfunc::min {*}$taps($role)] - 0.2}] \
            [expr {[tcl::mathfunc::max {*}$taps($role)] + 0.2}] $y 0.4
    }
}

chopper_half 1
chopper_half -1

# node lines and gate buses
node_lines {VINP VCM REFP REFN VDDA VSS} VINN
gate_buses

# VDDA strap on the top rail, fed from the VDDA node line on metal4
set strap_y [expr {$ota_y + $ota_height}]
rect metal2 $ota_x [expr {$strap_y - 0.5}] [expr {$ota_x + $ota_width}] [expr {$strap_y + 1.0}]
foreach x [list [expr {$axis - 24}] [expr {$axis + 24}]] {
    set top [node_line_y VDDA]
    vline metal4 $x [expr {$strap_y + 0.25}] [expr {$top + 0.2}] 0.4
    via via3 $x $top
    stacked_via $x [expr {$strap_y + 0.25}]
}

vss_strap

# CMSENSE and CMGATE joined under the op-amp (net CMFB)
set cmfb_y [expr {$ota_y - 0.6}]
hline metal3 [ota_pin_x CMGATE] [ota_pin_x CMSENSE] $cmfb_y 0.4
foreach name {CMSENSE CMGATE} {
    vline metal3 [ota_pin_x $name] [expr {$cmfb_y - 0.2}] [expr {[ota_pin_y $name] + 0.2}] 0.4
}

# op-amp control buses
ota_buses {P1 P1 P2 P2 EN1 EN EN1B ENB P1B P1B P2B P2B VCM VCM IB IB} 0 {P2 P2B EN1 EN1B IB}

# Nets that appear in two groups are joined on metal1 beyond the trunks.
set joins [list \
    CAL  [n_bus_y CAL]  [p_bus_y CAL] \
    CALB [n_bus_y CALB] [p_bus_y CALB] \
    P1   $ota_bus_y(P1)  [n_bus_y P1] \
    P1B  $ota_bus_y(P1B) [p_bus_y P1B] \
    VCM  $ota_bus_y(VCM) [node_line_y VCM]]
join_buses [expr {$trunk_x(left,V1P) - 1.2}] $joins

# trunks
trunks {V1P V1N}

# ports in the order of the schematic
set port_order {VDDA VSS VINP VINN VCM REFP REFN V1P V1N IB CAL CALB DP DPB DN DNB
    P1 P1B P1E P1EB P2 P2B P2E P2EB EN1 EN1B CHI CHIB CHO CHOB}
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
