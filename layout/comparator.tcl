# comparator layout: StrongARM latch mirrored about x = 0, buffers and SR latch above it

set output_folder build/layout
file mkdir $output_folder
drc off

source layout/draw.tcl

load comparator

# Place one kit MOSFET (nf 1, guard ring) centred at (x, y) and keep where its
# diffusion, stripes and gate contact lie, y being the middle of the diffusion
# as for mos. The numbers follow the generator: with a gate contact on one
# side only, the ring is taller on that side.
proc centred_mos {name type w l x y contact args} {
    global device_geometry
    set topc [expr {$contact eq "top"}]
    set botc [expr {$contact eq "bottom"}]
    set def [device sky130_fd_pr__$type w $w l $l nf 1 topc $topc botc $botc {*}$args]
    place $def $x $y
    if {[string match pfet* $type]} {
        set gate_gap 0.32
        set contact_side 0.75
    } else {
        set gate_gap 0.275
        set contact_side 0.70
    }
    set span [expr {$w + 0.39 + $contact_side}]
    set ring_bottom [expr {$y - $span / 2.0}]
    set diff_bottom [expr {$ring_bottom + ($botc ? $contact_side : 0.39)}]
    set diff_top [expr {$diff_bottom + $w}]
    set gate_y [expr {$topc ? $diff_top + $gate_gap : $diff_bottom - $gate_gap}]
    set device_geometry($name) [dict create x $x y [expr {($diff_bottom + $diff_top) / 2.0}] w $w \
        stripe [expr {$l / 2.0 + 0.145}] \
        ring_bottom $ring_bottom ring_top [expr {$y + $span / 2.0}] \
        diff_bottom $diff_bottom diff_top $diff_top gate_y $gate_y]
}

# x of the left (-1) or right (1) source/drain stripe
proc stripe_x {name side} {
    return [expr {[geometry $name x] + $side * [geometry $name stripe]}]
}

# Tie one stripe to the guard ring in local interconnect, through the side
# that has no gate contact.
proc stripe_to_ring {name side direction} {
    set x [stripe_x $name $side]
    if {$direction eq "up"} {
        rect locali [expr {$x - 0.085}] [expr {[geometry $name diff_top] - 0.1}] \
            [expr {$x + 0.085}] [expr {[geometry $name ring_top] + 0.08}]
    } else {
        rect locali [expr {$x - 0.085}] [expr {[geometry $name ring_bottom] - 0.08}] \
            [expr {$x + 0.085}] [expr {[geometry $name diff_bottom] + 0.1}]
    }
}

proc via12 {x y} {
    via via1 $x $y
    via via2 $x $y
}

# floorplan
set rail_half 11.3
set vss_bottom_top 0.6
set tail_y 3.3
set input_y 7.6
set cross_y 11.4
set pmos_top 17.0
set tail_x 1.2
set pair_x 1.325
set clock_x 7.0
set clock_low_y 1.1
set pmos_pitch 2.51
set dummy_pitch 2.65
set upper_bottom 17.5
set upper_top 24.57
set upper_gap_y 21.06
set column_pitch 2.6
set first_column 1.545
set strap_low_y 13.2
set strap_high_y 14.0
set bridge_x 0.6
set buffer_tap_y 19.0
set nand_tap_y 22.5
set y_strap_y 25.8
set yb_strap_y 26.6
set cell_top 27.0

# Side -1 is the P side (INP, dp, outp, Y) on the left, side 1 the N side.
array set input_net {-1 INP 1 INN}

# StrongARM devices
foreach side {-1 1} suffix {P N} ring_side {viagl viagr} {
    centred_mos XMT$suffix nfet_01v8 1 0.15 [expr {$side * $tail_x}] $tail_y bottom $ring_side 100
    set x [expr {$side * $pair_x}]
    centred_mos XMI$suffix nfet_01v8 2 0.3 $x $input_y bottom
    centred_mos DUMMY$suffix nfet_01v8 2 0.3 [expr {$side * ($pair_x + $dummy_pitch)}] $input_y bottom
    centred_mos XMN$suffix nfet_01v8 1 0.15 $x $cross_y top
    centred_mos XMP$suffix pfet_01v8 1 0.15 $x [expr {$pmos_top - 1.24}] bottom viagt 100
    centred_mos XMR$suffix pfet_01v8 0.42 0.15 [expr {$side * ($pair_x + $pmos_pitch)}] [expr {$pmos_top - 0.95}] top viagt 100
    centred_mos XMRD$suffix pfet_01v8 0.42 0.15 [expr {$side * ($pair_x + 2 * $pmos_pitch)}] [expr {$pmos_top - 0.95}] top viagt 100
}

# rails
foreach layer {metal1 metal2} {
    rect $layer -$rail_half 0 $rail_half $vss_bottom_top
}
rect via1 [expr {-$rail_half + 0.1}] 0.1 [expr {$rail_half - 0.1}] [expr {$vss_bottom_top - 0.1}]
pin VSS metal2 -$rail_half 0 $rail_half $vss_bottom_top
set vdda_x [expr {3 * $column_pitch + $first_column + 1.3}]
rect metal1 -$vdda_x [expr {$pmos_top - 0.2}] $vdda_x [expr {$upper_bottom + 0.1}]
rect metal2 -$vdda_x $pmos_top $vdda_x [expr {$upper_bottom + 0.1}]
rect via1 [expr {-$vdda_x + 0.1}] [expr {$pmos_top + 0.1}] [expr {$vdda_x - 0.1}] $upper_bottom
pin VDDA metal2 -$vdda_x $pmos_top $vdda_x [expr {$upper_bottom + 0.1}]
foreach layer {metal1 metal2} {
    rect $layer -$rail_half [expr {$upper_top - ($layer eq "metal1" ? 0.2 : 0)}] $rail_half [expr {$upper_top + 0.5}]
}
rect via1 [expr {-$rail_half + 0.1}] [expr {$upper_top + 0.1}] [expr {$rail_half - 0.1}] [expr {$upper_top + 0.4}]
set vss_top_y [expr {$upper_top + 0.25}]

# The two VSS rails are joined on metal3 at both edges.
foreach x [list [expr {-$rail_half + 0.3}] [expr {$rail_half - 0.3}]] {
    vline metal3 $x 0.1 [expr {$vss_top_y + 0.2}] 0.4
    via via2 $x 0.3
    via via2 $x $vss_top_y
}

# Tail: two fingers with their drains on the inner stripes, joined on the
# axis. The gates meet under them on metal1, where CLKC comes in from below.
set tail_bar_y [geometry XMIP y]
set tail_drain_y [geometry XMTP y]
foreach side {-1 1} suffix {P N} {
    set device XMT$suffix
    set x [geometry $device x]
    vline metal1 $x [expr {[geometry $device gate_y] + 0.1}] $clock_low_y 0.29
    stripe_to_ring $device $side up
    vline metal1 [expr {$x + $side * 0.79}] 0.3 $tail_y 0.23
    via via1 [stripe_x $device [expr {-$side}]] $tail_drain_y
}
hline metal1 [geometry XMTP x] [geometry XMTN x] $clock_low_y 0.29
via12 0 $clock_low_y
vline metal3 0 0 $clock_low_y 0.4
pin CLKC metal3 -0.2 0 0.2 0.6
hline metal2 [stripe_x XMTP 1] [stripe_x XMTN -1] $tail_drain_y 0.3
vline metal2 0 $tail_drain_y $tail_bar_y 0.3
hline metal2 [stripe_x XMIP -1] [stripe_x XMIN 1] $tail_bar_y 0.3

# Substrate rings of the NMOS core are joined in local interconnect,
# the tail's to the rail through its ring sides.
foreach side {-1 1} suffix {P N} {
    set x [expr {$side * ($tail_x + 0.79)}]
    rect locali [expr {$x - 0.085}] [expr {[geometry XMT$suffix ring_top] + 0.01}] [expr {$x + 0.085}] [expr {[geometry XMI$suffix ring_bottom] - 0.01}]
    set x [expr {$side * ($pair_x + 0.8)}]
    rect locali [expr {$x - 0.085}] [expr {[geometry XMI$suffix ring_top] + 0.01}] [expr {$x + 0.085}] [expr {[geometry XMN$suffix ring_bottom] - 0.01}]
    set x1 [expr {[geometry DUMMY$suffix x] - $side * 0.77}]
    set x2 [expr {[geometry XMI$suffix x] + $side * 0.77}]
    rect locali $x1 [expr {$input_y - 0.085}] $x2 [expr {$input_y + 0.085}]
}

# Input pair: tail on the outer stripes, dp and dn on the inner ones. The
# dummies have gate, source and drain on their rings.
foreach side {-1 1} suffix {P N} {
    set device XMI$suffix
    set x [geometry $device x]
    set gate_y [geometry $device gate_y]
    via via1 [stripe_x $device $side] $tail_bar_y
    vline metal1 $x [expr {$gate_y + 0.1}] [expr {$gate_y - 0.25}] 0.29
    via12 $x [expr {$gate_y - 0.25}]
    vline metal3 $x 0 [expr {$gate_y - 0.25}] 0.4
    pin $input_net($side) metal3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.6

    set dummy DUMMY$suffix
    stripe_to_ring $dummy -1 up
    stripe_to_ring $dummy 1 up
    set x [geometry $dummy x]
    rect locali [expr {$x - 0.085}] [expr {[geometry $dummy ring_bottom] - 0.08}] [expr {$x + 0.085}] [expr {[geometry $dummy gate_y] + 0.05}]
    rect metal1 [expr {$x - 0.145}] [expr {[geometry $dummy gate_y] - 0.2}] [expr {$x + 0.145}] [expr {[geometry $dummy gate_y] + 0.115}]
}

# dp and dn: straight up in metal1 from the input pair to the cross-coupled
# NMOS, then out on metal2 and up on metal3 to their reset devices
set d_link_y [expr {([geometry XMIP ring_top] + [geometry XMNP ring_bottom]) / 2.0}]
foreach side {-1 1} suffix {P N} {
    set inner [expr {-$side}]
    set x1 [stripe_x XMI$suffix $inner]
    set x2 [stripe_x XMN$suffix $inner]
    rect metal1 [expr {min($x1, $x2) - 0.115}] [expr {[geometry XMI$suffix diff_top] - 0.2}] \
        [expr {max($x1, $x2) + 0.115}] [expr {[geometry XMN$suffix diff_bottom] + 0.2}]
    set x [expr {($x1 + $x2) / 2.0}]
    via via1 $x $d_link_y
    set riser_x [stripe_x XMRD$suffix $inner]
    hline metal2 $x $riser_x $d_link_y 0.3
    via via2 $riser_x $d_link_y
    set reset_y [geometry XMRD$suffix y]
    vline metal3 $riser_x $d_link_y $reset_y 0.3
    via12 $riser_x $reset_y
    stripe_to_ring XMRD$suffix $side down
}

# Cross-coupled pairs. Each column has its drains on the outer stripes,
# joined on a metal3 line that runs on up to the buffer, and its gates on a
# metal1 line between the rows.
foreach side {-1 1} suffix {P N} {
    set outer_x [stripe_x XMN$suffix $side]
    set nmos_y [geometry XMN$suffix y]
    set pmos_y [expr {[geometry XMP$suffix diff_bottom] + 0.26}]
    via12 $outer_x $nmos_y
    via12 $outer_x $pmos_y
    set gate_x [geometry XMN$suffix x]
    vline metal1 $gate_x [expr {[geometry XMN$suffix gate_y] - 0.1}] [expr {[geometry XMP$suffix gate_y] + 0.1}] 0.23
    stripe_to_ring XMP$suffix [expr {-$side}] up
    via via2 $outer_x $strap_low_y
    via via1 $gate_x $strap_high_y

    # reset of the output
    set reset_x [stripe_x XMR$suffix [expr {-$side}]]
    set bar_y [geometry XMR$suffix y]
    hline metal1 $reset_x $outer_x $bar_y 0.23
    stripe_to_ring XMR$suffix $side down
}

# Straps from each drain line to the other side's gate line. Both leave at
# the lower level and arrive at the upper one, so that each sees the same
# neighbours on its way. They cross on the axis, where outp bridges on metal3
# and outn turns on metal2: the only place where the two are not mirror images.
set drain_x [stripe_x XMNN 1]
set gate_x [geometry XMNN x]
hline metal2 -$drain_x -$bridge_x $strap_low_y 0.3
via via2 -$bridge_x $strap_low_y
vline metal3 -$bridge_x $strap_low_y [expr {$strap_high_y + 0.15}] 0.3
hline metal3 [expr {-$bridge_x - 0.15}] $bridge_x $strap_high_y 0.3
via via2 $bridge_x $strap_high_y
hline metal2 $bridge_x $gate_x $strap_high_y 0.3
hline metal2 $drain_x -0.15 $strap_low_y 0.3
vline metal2 0 [expr {$strap_low_y - 0.15}] [expr {$strap_high_y + 0.15}] 0.3
hline metal2 0.15 -$gate_x $strap_high_y 0.3

# CLKC reaches the reset gates up both outer edges of the core, so that it
# crosses neither the outp and outn straps nor the tail.
set clock_bus_y [geometry XMRP gate_y]
hline metal2 -$clock_x $clock_x $clock_low_y 0.3
hline metal2 -$clock_x $clock_x $clock_bus_y 0.3
foreach x [list -$clock_x $clock_x] {
    via via2 $x $clock_low_y
    via via2 $x $clock_bus_y
    vline metal3 $x $clock_low_y $clock_bus_y 0.3
}
foreach device {XMRDP XMRP XMRN XMRDN} {
    via via1 [geometry $device x] $clock_bus_y
}

# Buffers and SR latch: one column for each PMOS and NMOS pair, PMOS gate
# contacts down and NMOS gate contacts up, so that the drains meet in metal1
# between the rows and the gates are joined by a metal2 line over the column.
#   column name, PMOS, PMOS width, NMOS, NMOS width
set columns {
    {S  XMSP  0.84 XMSN  0.42}
    {SB XMSBP 1.28 XMSBN 0.64}
    {Y1 XMY1  1.0  XMY3  1.28}
    {Y2 XMY2  1.0  XMY4  1.28}
}
# the N side's devices, in the same order
array set mirror_device {
    XMSP XMRP2 XMSN XMRN2 XMSBP XMRBP XMSBN XMRBN
    XMY1 XMB1 XMY3 XMB3 XMY2 XMB2 XMY4 XMB4
}
foreach side {-1 1} {
    set index 0
    foreach column $columns {
        lassign $column name pmos pmos_w nmos nmos_w
        if {$side > 0} {
            set pmos $mirror_device($pmos)
            set nmos $mirror_device($nmos)
        }
        set x [expr {$side * ($first_column + $index * $column_pitch)}]
        set column_x($side,$name) $x
        centred_mos $pmos pfet_01v8 $pmos_w 0.15 $x [expr {$upper_bottom + 0.17 + ($pmos_w + 1.14) / 2.0}] bottom viagb 100
        centred_mos $nmos nfet_01v8 $nmos_w 0.15 $x [expr {$upper_top - 0.17 - ($nmos_w + 1.09) / 2.0}] top viagt 100
        set column_devices($side,$name) [list $pmos $nmos]

        # gates joined over the column
        via via1 $x [geometry $pmos gate_y]
        via via1 $x [expr {[geometry $nmos gate_y] + 0.06}]
        vline metal2 $x [geometry $pmos gate_y] [expr {[geometry $nmos gate_y] + 0.06}] 0.3
        incr index
    }
}

# The inverters drain on the stripe towards the next column, and their
# outputs reach its gate line on metal2 at the height of the gap.
foreach side {-1 1} suffix {P N} {
    foreach name {S SB} next {SB Y1} {
        lassign $column_devices($side,$name) pmos nmos
        set drain_x [stripe_x $pmos $side]
        vline metal1 $drain_x [expr {[geometry $pmos diff_top] - 0.2}] [expr {[geometry $nmos diff_bottom] + 0.2}] 0.23
        stripe_to_ring $pmos [expr {-$side}] up
        stripe_to_ring $nmos [expr {-$side}] down
        set via_x [expr {$column_x($side,$name) + $side * 0.8}]
        hline metal1 $drain_x $via_x $upper_gap_y 0.23
        via via1 $via_x $upper_gap_y
        hline metal2 $via_x $column_x($side,$next) $upper_gap_y 0.3
    }

    # outp and outn into the first inverter
    via via2 $column_x($side,S) $buffer_tap_y
    vline metal3 [stripe_x XMN$suffix $side] [geometry XMN$suffix y] $buffer_tap_y 0.3

    # NAND: the Y1 column takes sb (rb) and has the output on its inner
    # stripe, the Y2 column takes the other output; the series node is joined
    # on metal1 across the NMOS row.
    lassign $column_devices($side,Y1) pmos1 nmos1
    lassign $column_devices($side,Y2) pmos2 nmos2
    set output_x [stripe_x $pmos1 [expr {-$side}]]
    vline metal1 $output_x [expr {[geometry $pmos1 diff_top] - 0.2}] [expr {[geometry $nmos1 diff_bottom] + 0.2}] 0.23
    stripe_to_ring $pmos1 $side up
    set second_x [stripe_x $pmos2 [expr {-$side}]]
    vline metal1 $second_x [expr {[geometry $pmos2 diff_top] - 0.2}] [expr {$upper_gap_y + 0.115}] 0.23
    hline metal1 $second_x $output_x $upper_gap_y 0.23
    stripe_to_ring $pmos2 $side up
    stripe_to_ring $nmos2 $side down
    hline metal1 [stripe_x $nmos1 $side] [stripe_x $nmos2 [expr {-$side}]] [geometry $nmos1 y] 0.23
    set y_riser_x($side) [expr {($column_x($side,Y1) + $column_x($side,Y2)) / 2.0}]
    via12 $y_riser_x($side) $upper_gap_y
}

# Y and YB cross over the top on metal4 to the other NAND's second gate.
foreach side {-1 1} strap_y [list $y_strap_y $yb_strap_y] net {Y YB} {
    set from_x $y_riser_x($side)
    set to_x $column_x([expr {-$side}],Y2)
    vline metal3 $from_x $upper_gap_y $strap_y 0.3
    via via3 $from_x $strap_y
    hline metal4 $from_x $to_x $strap_y 0.4
    via via3 $to_x $strap_y
    vline metal3 $to_x $nand_tap_y $strap_y 0.3
    via via2 $to_x $nand_tap_y

    set pin_x [expr {$side * 3.0}]
    via via3 $pin_x $strap_y
    vline metal3 $pin_x [expr {min($strap_y, $cell_top - 0.6)}] $cell_top 0.4
    pin $net metal3 [expr {$pin_x - 0.2}] [expr {$cell_top - 0.6}] [expr {$pin_x + 0.2}] $cell_top
}

# wells: one nwell over both PMOS rows and the VDDA rail
set core_x [expr {[geometry XMRDN x] + 1.055}]
rect nwell -$core_x [expr {[geometry XMPP ring_bottom] - 0.35}] $core_x [expr {$upper_bottom + 0.2}]
set upper_x [expr {$column_x(1,Y2) + 1.055}]
set upper_nwell_top [expr {$upper_bottom + 1.28 + 1.14 + 0.34 + 0.18}]
rect nwell -$upper_x [expr {$pmos_top + 0.2}] $upper_x $upper_nwell_top

# ports in the order of the schematic
label_ports {VDDA VSS INP INN CLKC Y YB}

gds write $output_folder/comparator.gds
quit -noprompt
