# ota2 layout: folded-cascode op-amp of the second integrator

source [file join [file dirname [info script]] draw.tcl]

namespace eval ota2 {
    variable width 68.0
    variable height 59.0
}

proc ota2::draw {} {
    variable width
    if {[cellname list exists ota2] eq ""} {cellname create ota2}
    load ota2
    select top cell
    erase *

    set x0 [expr {$width / 2.0}]
    switch_band $x0
    columns $x0
    core_bias $x0 17.2
    core_replica $x0 23.4
    core_nmos $x0 30.1
    core_pmos $x0 39.2
    risers $x0
    edges $x0
    label_ports {VDDA VSS INP INN OUTP OUTN VCM IB P1 P1B P2 P2B CMSENSE CMGATE}
    return ota2
}

# Mirror an x measured from the left edge onto the side given (-1 left, 1 right).
proc ota2::side_x {side x} {
    variable width
    return [expr {$side < 0 ? $x : $width - $x}]
}

# Switch band: the CMFB transmission gates under each column. NMOS gates
# face down and PMOS gates face up, so the stripes of each gate pair meet in
# metal1 between the rows.
proc ota2::switch_band {x0} {
    variable width
    set yn 4.6
    set yp 8.46

    # gate tracks
    foreach y {2.6 3.2 12.4 13.0 13.6 14.2 14.8} {
        hline metal2 6.0 [expr {$width - 6.0}] $y 0.3 extended
    }
    hline metal2 0.5 [expr {$width - 0.5}] 15.5 0.6 extended

    # transmission gates, left group then its mirror image
    set gates {XS3 P1 XS7 P2 XS8 P2 XS4 P1 XS1 P1 XS5 P2 XS6 P2 XS2 P1}
    set ntrack {P1 2.6 P2 3.2}
    set ptrack {P1 12.4 P2 13.0}
    foreach side {-1 1} {
        set names [expr {$side < 0 ? {XS3 XS7 XS8 XS4} : {XS1 XS5 XS6 XS2}}]
        foreach k {0 1 2 3} name $names {
            set x [side_x $side [expr {6.655 + 2.18 * $k}]]
            set mirror [expr {$side < 0 ? {} : {-right}}]
            set tie [expr {$k == 0 ? ($side < 0 ? {viagl 100} : {viagr 100}) : {}}]
            set clock [dict get $gates $name]
            transmission_gate $name $x $yn $yp [dict get $ntrack $clock] [dict get $ptrack $clock] $mirror $tie
        }

        # stripes to risers: metal2 stubs between the rows, metal3 up
        set i0 [expr {$side < 0 ? 0 : 1}]
        set i1 [expr {1 - $i0}]
        lassign [lmap name $names {string cat $name N}] d0 d1 d2 d3
        foreach {dev i xr y} [list $d0 $i0 6.8 6.8  $d1 $i1 16.1 8.0  $d2 $i0 12.9 6.8  $d3 $i1 14.6 6.8] {
            set xs [sx $dev $i]
            set xr [side_x $side $xr]
            via via1 $xs $y y
            hline metal2 $xs $xr $y 0.3 extended
            via via2 $xr $y x
        }
        foreach {da ia db ib xr} [list $d0 $i1 $d1 $i0 8.5  $d2 $i1 $d3 $i0 11.3] {
            set xa [sx $da $ia]
            set xb [sx $db $ib]
            set xr [side_x $side $xr]
            via via1 $xa 7.4 y
            via via1 $xb 7.4 y
            hline metal2 [expr {min($xa,$xb,$xr)}] [expr {max($xa,$xb,$xr)}] 7.4 0.3 extended
            via via2 $xr 7.4 x
        }

        # VCM and vref end on their tracks, CMSENSE goes on up to the sense cap
        foreach {xr y} {6.8 13.6 14.6 14.2 12.9 14.8} {
            set xr [side_x $side $xr]
            vline metal3 $xr 6.8 $y 0.3 extended
            via via2 $xr $y x
        }

        # well and substrate ties of the group
        set ring [geometry $d0 ring]
        set xt [lindex $ring [expr {$side < 0 ? 0 : 2}]]
        vline metal1 $xt [lindex [geometry [lindex $names 0]P ring] 3] 15.5 0.26 extended
        via via1 $xt 15.5 x
        vline metal1 $xt 1.0 [lindex $ring 1] 0.26 extended
        rect nwell [side_x $side 6.0] [expr {$yp - 0.265}] [side_x $side 15.45] [expr {$yp + 3.6}]
    }

    # pins on the bottom edge
    foreach {name x y} [list P1 -7.5 2.6  P2 -6.5 3.2  P1B -5.5 12.4  P2B -4.5 13.0  VCM -3.5 13.6  CMSENSE -2.5 14.8] {
        set x [expr {$x0 + $x}]
        vline metal3 $x 0.2 $y 0.4 extended
        via via2 $x $y x
        pin $name metal3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 1.0
    }
}

# Columns: the CMFB refresh and sense caps over each switch group, with
# their plates reached on metal4 and the supply risers at the edge
proc ota2::columns {x0} {
    variable width
    foreach side {-1 1} {
        set names [expr {$side < 0 ? {XCRN XCCN} : {XCRP XCCP}}]
        set xc [side_x $side 7.17]
        foreach name $names y {18.0 26.52} {
            box [um [expr {$xc - 4.39}]] [um $y] [um [expr {$xc - 4.39}]] [um $y]
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 6.92 l 6.92
            if {$side > 0} {
                select cell $name
                sideways
            }
        }

        # Every plate is reached on metal4 (top plates on tabs, bottom plates
        # on the strip the generator draws), because unrelated metal3 must
        # keep 1.34 um from the MIM layer.
        # refresh cap from its switches, sense cap from CMSENSE and the output
        set xt [side_x $side 8.5]
        vline metal3 $xt 7.4 16.6 0.3 extended
        via via3 $xt 16.6 x
        vline metal4 $xt 16.6 19.0 0.4 extended
        set xb [side_x $side 11.3]
        vline metal3 $xb 7.4 16.0 0.3 extended
        via via3 $xb 16.0 x
        vline metal4 $xb 16.0 19.0 0.4 extended
        set xs [side_x $side 12.9]
        vline metal3 $xs 14.8 30.18 0.3 extended
        via via3 $xs 30.18 x
        hline metal4 $xs [side_x $side 11.3] 30.18 0.4 extended
        set xo [side_x $side 16.1]
        set xv [side_x $side 6.0]
        vline metal3 $xo 8.0 37.9 0.3 extended
        via via2 $xo 37.9 x
        via via3 $xo 34.9 x
        hline metal4 $xo $xv 34.9 0.4 extended
        vline metal4 $xv 33.0 34.9 0.4 extended

        # supply risers at the edge
        set xvss [side_x $side 0.3]
        set xvdd [side_x $side 1.0]
        vline metal3 $xvss 1.0 [expr {$side < 0 ? 31.6 : 36.175}] 0.4 extended
        via via2 $xvss 1.0 x
        vline metal3 $xvdd 15.5 58.0 0.4 extended
        via via2 $xvdd 15.5 x
        via via2 $xvdd 58.0 x
    }

    # pcas_source resistor on the left, sixteen segments with both ends at
    # the top, and the ncas_source resistor on the right with both ends at the bottom
    # Magic draws the 11.875 um segments of XRPC 11.88 um long, so it is 190.08 um
    # in all, 0.04% above the schematic. No split of 190 um into equal segments on
    # the 0.01 um grid fits the column.
    resistor XRPC 1.6 36.0 11.875 16 top
    set yh [resistor_head XRPC 1]
    vline metal1 [resistor_x XRPC 0] $yh 58.5 0.25 extended
    via via1 [resistor_x XRPC 15] $yh y
    hline metal2 [resistor_x XRPC 15] [expr {$x0 + 0.645}] $yh 0.3 extended

    resistor XRNC [expr {$width - 15.53}] 34.5 16.75 16 bottom
    set yh [resistor_head XRNC -1]
    via via1 [resistor_x XRNC 0] $yh y
    hline metal2 [expr {$width - 17.0}] [resistor_x XRNC 0] $yh 0.3 extended
    via via2 [expr {$width - 17.0}] $yh x
    via via1 [resistor_x XRNC 15] $yh y
    hline metal2 [resistor_x XRNC 15] [expr {$width - 0.3}] $yh 0.3 extended
    via via2 [expr {$width - 0.3}] $yh x
}

# IB mirrors, the tail and the replica tail
proc ota2::core_bias {x0 y} {
    set n sky130_fd_pr__nfet_01v8
    mos XMBP $n [expr {$x0 - 14.355}] $y 2 2 1
    mos XMB $n [expr {$x0 - 10.325}] $y 4 2 1
    mos XMT $n [expr {$x0 - 6.295}] $y 4 2 2
    mos XMRT $n [expr {$x0 + 0.025}] $y 4 2 4
    mos XMBC $n [expr {$x0 + 10.925}] $y 1 2 1

    # IB on the bottom gate rows
    set yib [gy XMT -1]
    foreach {dev j} {XMBP 0 XMB 0 XMT 1 XMRT 3 XMBC 0} {
        gbar $dev -1 0 $j
        via via1 [gx $dev 0] $yib x
    }
    hline metal2 [gx XMBP 0] [gx XMBC 0] $yib 0.3 extended
    via via1 [sx XMB 1] [expr {$y + 0.97}] y
    rect metal2 [expr {[sx XMB 1] - 0.18}] $yib [expr {[sx XMB 1] + 0.18}] [expr {$y + 0.97}]

    # ground strap, out to the left VSS riser
    set yg [expr {$y + 1.45}]
    foreach {dev i} {XMBP 1 XMB 0 XMT 0 XMT 2 XMRT 4 XMBC 0} {
        via via1 [sx $dev $i] $yg y
    }
    hline metal2 0.3 [sx XMBC 0] $yg 0.3 extended
    via via2 0.3 $yg x

    # drains: pbias and the replica fold to their risers, the tail up to the pair
    set yd [expr {$y + 2.1}]
    via via1 [sx XMBP 0] $yd y
    hline metal2 19.0 [sx XMBP 0] $yd 0.3 extended
    via via1 [sx XMRT 0] $yd y
    hline metal2 [expr {$x0 - 2.385}] [sx XMRT 0] $yd 0.3 extended
    via via1 [sx XMT 1] [expr {$y + 2.7}] y
    via via2 [sx XMT 1] [expr {$y + 2.7}] x

    # pcas from the right of XMBC
    via via1 [sx XMBC 1] $yg y
    hline metal2 [sx XMBC 1] [expr {$x0 + 14.9}] $yg 0.3 extended
}

# replica sink stack with its cascode, and the NMOS cascode bias diode
proc ota2::core_replica {x0 y} {
    set n sky130_fd_pr__nfet_01v8
    mos XMR9 $n [expr {$x0 - 11.68}] $y 4.5 4 4
    mos XMR7 $n [expr {$x0 + 7.22}] $y 1 0.5 1
    mos XMNC $n [expr {$x0 + 9.75}] $y 1 0.5 1

    # bottom of the stack to the left VSS riser, replica_sink, ncas_source
    set ys [expr {$y + 1.0}]
    via via1 [sx XMR9 0] $ys y
    hline metal2 0.3 [sx XMR9 0] $ys 0.3 extended
    via via2 0.3 $ys x
    via via1 [sx XMR9 4] $ys y
    via via1 [sx XMR7 0] $ys y
    hline metal2 [sx XMR9 4] [sx XMR7 0] $ys 0.3 extended
    via via1 [sx XMNC 1] $ys y
    hline metal2 [sx XMNC 1] [expr {$x0 + 17.0}] $ys 0.3 extended

    # vref on the stack gates and the replica cascode drain
    gbar XMR9 -1 0 3
    gbar XMR9 1 0 3
    set yv [expr {$y + 1.5}]
    via via1 [sx XMR7 1] $yv y
    hline metal2 [gx XMR9 2] [sx XMR7 1] $yv 0.3 extended

    # ncas on the diode and the cascode gate
    gbar XMR7 1 0 0
    gbar XMNC 1 0 0
    set yg [gy XMNC 1]
    rect metal1 [gx XMR7 0] [expr {$yg - 0.13}] [gx XMNC 0] [expr {$yg + 0.13}]
    rect metal1 [expr {[sx XMNC 0] - 0.115}] [expr {[geometry XMNC y] + 0.3}] [expr {[sx XMNC 0] + 0.115}] $yg
    via via1 [gx XMNC 0] $yg x
    hline metal2 [gx XMNC 0] [expr {$x0 + 12.5}] $yg 0.3 extended
}

# input pair, cascodes and sinks
proc ota2::core_nmos {x0 yN} {
    variable width
    set yc [input_pair $x0 $yN 4 1 6.445 7.66 5.57]

    # common source from the tail, and the two fold nodes out to their risers
    strap pair {0 2 4 6 8} [expr {$yc - 1.0}]
    strap pair {1 7} [expr {$yc + 1.3}]
    hline metal2 [expr {$x0 - 4.5}] [sx pair 1] [expr {$yc + 1.3}] 0.3 extended
    strap pair {3 5} [expr {$yc + 0.5}]
    hline metal2 [sx pair 5] [expr {$x0 + 4.5}] [expr {$yc + 0.5}] 0.3 extended

    # INN on the top gate row of the middle fingers, INP on the bottom rows of the outer ones
    gbar pair 1 2 5
    via via1 [expr {$x0 + 1.6}] [gy pair 1] x
    via via2 [expr {$x0 + 1.6}] [gy pair 1] x
    gbar pair -1 0 1
    gbar pair -1 6 7
    set yinp [gy pair -1]
    via via1 [gx pair 0] $yinp x
    via via1 [gx pair 7] $yinp x
    hline metal2 17.2 [gx pair 7] $yinp 0.3 extended
    via via2 17.2 $yinp x

    # cascodes and sinks, mirrored about the pair
    set n sky130_fd_pr__nfet_01v8
    mos XM7 $n [expr {$x0 - 8.26}] $yN 4 0.5 1 -right
    mos XM9 $n [expr {$x0 - 10.79}] $yN 4.5 4 1 -right
    mos XM8 $n [expr {$x0 + 8.26}] $yN 4 0.5 1
    mos XM10 $n [expr {$x0 + 10.79}] $yN 4.5 4 1

    set ys [expr {$yN + 1.5}]
    strap XM9 1 $ys
    strap XM7 0 $ys
    hline metal2 [sx XM9 1] [sx XM7 0] $ys 0.3 extended
    strap XM10 0 $ys
    strap XM8 1 $ys
    hline metal2 [sx XM10 0] [sx XM8 1] $ys 0.3 extended
    via via1 [sx XM9 0] $ys y
    hline metal2 0.3 [sx XM9 0] $ys 0.3 extended
    via via2 0.3 $ys x
    via via1 [sx XM10 1] $ys y
    hline metal2 [sx XM10 1] [expr {$width - 0.3}] $ys 0.3 extended
    via via2 [expr {$width - 0.3}] $ys x

    # cascode gates on one channel track, sink gates on the one above
    set yncas [expr {$yN + 6.6}]
    set ycm [expr {$yN + 7.2}]
    foreach dev {XM7 XM8 XM9 XM10} y [list $yncas $yncas $ycm $ycm] {
        gbar $dev 1 0 0
        via via1 [gx $dev 0] [gy $dev 1] x
        vline metal2 [gx $dev 0] [gy $dev 1] $y 0.3 extended
    }
    hline metal2 [gx XM7 0] [expr {$x0 + 12.5}] $yncas 0.3 extended
    hline metal2 [gx XM9 0] [gx XM10 0] $ycm 0.3 extended

    # outputs
    set yo [expr {$yN + 3.5}]
    foreach {dev i} {XM7 1 XM8 0} {
        via via1 [sx $dev $i] $yo y
        via via2 [sx $dev $i] $yo x
    }
}

# current sources and cascodes, with the bias and replica devices between the halves
proc ota2::core_pmos {x0 yP} {
    set p sky130_fd_pr__pfet_01v8
    set plvt sky130_fd_pr__pfet_01v8_lvt
    mos XM5 $plvt [expr {$x0 - 4.845}] $yP 6 1 2 -right
    mos XM3 $p [expr {$x0 - 9.165}] $yP 5 1 4 -right topc 0 viagt 100
    mos XM6 $plvt [expr {$x0 + 4.845}] $yP 6 1 2
    mos XM4 $p [expr {$x0 + 9.165}] $yP 5 1 4 topc 0 viagt 100
    set yu [expr {$yP + 6.905}]
    mos XMR3 $p [expr {$x0 - 4.245}] $yP 5 1 1 topc 0
    mos XMPB $p [expr {$x0 - 1.215}] $yP 5 1 1 topc 0
    mos XMPN $p [expr {$x0 + 1.815}] $yP 2.5 1 1 topc 0
    mos XMR5 $plvt [expr {$x0 - 4.245}] $yu 3 1 1 topc 0
    mos XMPC $plvt [expr {$x0 - 1.215}] $yu 3 1 1 topc 0
    rect nwell [expr {$x0 - 15.73}] [expr {$yP - 0.265}] [expr {$x0 + 15.73}] [expr {[lindex [geometry XMPC ring] 3] + 0.265}]

    # fold nodes
    set yf [expr {$yP + 2.0}]
    strap XM3 {1 3} $yf
    strap XM5 {0 2} $yf
    hline metal2 [sx XM3 1] [expr {$x0 - 4.5}] $yf 0.3 extended
    strap XM4 {1 3} $yf
    strap XM6 {0 2} $yf
    hline metal2 [expr {$x0 + 4.5}] [sx XM4 3] $yf 0.3 extended

    # outputs across to their risers
    set yo [expr {$yP + 4.4}]
    via via1 [sx XM5 1] $yo y
    hline metal2 [expr {$x0 - 8.83}] [sx XM5 1] $yo 0.3 extended
    via via1 [sx XM6 1] $yo y
    hline metal2 [sx XM6 1] [expr {$x0 + 8.83}] $yo 0.3 extended

    # pbias on the bottom gate rows
    set yb [gy XM3 -1]
    foreach {dev j} {XM3 3 XM4 3 XMR3 0 XMPB 0 XMPN 0} {
        gbar $dev -1 0 $j
        via via1 [gx $dev 0] $yb x
    }
    hline metal2 19.0 [gx XM4 3] $yb 0.3 extended
    via via1 [sx XMPB 1] [expr {$yP + 1.4}] y
    rect metal2 [expr {[sx XMPB 1] - 0.15}] $yb [expr {[sx XMPB 1] + 0.15}] [expr {$yP + 1.55}]

    # supply: the source stripes run up to the rail in metal1, the middle block joins them on metal2
    foreach {dev i} {XM3 0 XM3 2 XM3 4 XM4 0 XM4 2 XM4 4 XMPN 0} {
        vline metal1 [sx $dev $i] [expr {[geometry $dev y] + 1.0}] 58.5 0.23 extended
    }
    set yv [expr {$yP + 3.0}]
    foreach {dev i} {XM3 4 XMR3 0 XMPB 0 XMPN 0 XM4 0} {
        via via1 [sx $dev $i] $yv y
    }
    hline metal2 [sx XM3 4] [sx XM4 0] $yv 0.3 extended

    # ncas from XMPN across to its riser
    set yn [expr {$yP + 1.4}]
    via via1 [sx XMPN 1] $yn y
    hline metal2 [sx XMPN 1] [expr {$x0 + 12.5}] $yn 0.3 extended

    # pcas on the cascode gates, the XMPC diode and the XMR5 gate
    gbar XM5 1 0 1
    gbar XM6 1 0 1
    set yt [gy XM5 1]
    via via1 [gx XM5 0] $yt x
    via via1 [gx XM6 1] $yt x
    hline metal2 [gx XM5 0] [expr {$x0 + 14.9}] $yt 0.3 extended
    gbar XMR5 -1 0 0
    gbar XMPC -1 0 0
    set yg [gy XMPC -1]
    rect metal1 [gx XMR5 0] [expr {$yg - 0.13}] [gx XMPC 0] [expr {$yg + 0.13}]
    rect metal1 [expr {[sx XMPC 0] - 0.115}] $yg [expr {[sx XMPC 0] + 0.115}] [expr {[geometry XMPC y] - 0.5}]
    via via1 [sx XMPC 0] [expr {$yu + 1.4}] y
    rect metal2 [expr {[sx XMPC 0] - 0.15}] $yt [expr {[sx XMPC 0] + 0.15}] [expr {$yu + 1.55}]

    # replica fold, vref and pcas_source in the upper block
    foreach {dev y} [list XMR3 [expr {$yP + 4.0}] XMR5 [expr {$yu + 1.9}]] {
        via via1 [sx $dev 1] $y y
        via via2 [sx $dev 1] $y x
    }
    set yr [expr {$yu + 3.3}]
    via via1 [sx XMR5 0] $yr y
    hline metal2 [sx XMR5 0] [gx XMR9 2] $yr 0.3 extended
    via via1 [sx XMPC 1] [expr {$yu + 2.6}] y
    vline metal2 [sx XMPC 1] [expr {$yu + 2.6}] [resistor_head XRPC 1] 0.3 extended
}

# long metal3 risers between the rows
proc ota2::risers {x0} {
    # from the bias row: pbias, replica fold, tail, pcas
    foreach {x y1 y2} [list \
            19.0 19.3 [gy XM3 -1] \
            [expr {$x0 - 2.385}] 19.3 [expr {39.2 + 6.905 + 1.9}] \
            [sx XMT 1] 19.9 [expr {[geometry pair y] - 1.0}] \
            [expr {$x0 + 14.9}] 18.65 [gy XM5 1]] {
        vline metal3 $x $y1 $y2 0.3 extended
        via via2 $x $y1 x
        via via2 $x $y2 x
    }

    # vref from its track through the replica row to XMR5
    set x [gx XMR9 2]
    set yv [expr {39.2 + 6.905 + 3.3}]
    vline metal3 $x 14.2 $yv 0.3 extended
    via via2 $x 14.2 x
    via via1 $x [gy XMR9 -1] y
    via via2 $x [gy XMR9 -1] x
    via via2 $x [expr {23.4 + 1.5}] x
    via via2 $x $yv x

    # ncas: replica diode, cascode gate track, XMPN
    set x [expr {$x0 + 12.5}]
    vline metal3 $x [gy XMNC 1] [expr {39.2 + 1.4}] 0.3 extended
    foreach y [list [gy XMNC 1] [expr {30.1 + 6.6}] [expr {39.2 + 1.4}]] {
        via via2 $x $y x
    }

    # ncas_source up to its resistor
    set x [expr {$x0 + 17.0}]
    vline metal3 $x 24.4 [resistor_head XRNC -1] 0.3 extended
    via via2 $x 24.4 x

    # fold nodes and outputs from the NMOS row to the PMOS row
    foreach {x y1 y2} [list \
            [expr {$x0 - 4.5}] [expr {30.1 + 2.785 + 1.3}] [expr {39.2 + 2.0}] \
            [expr {$x0 + 4.5}] [expr {30.1 + 2.785 + 0.5}] [expr {39.2 + 2.0}] \
            [expr {$x0 - 8.83}] [expr {30.1 + 3.5}] [expr {39.2 + 4.4}] \
            [expr {$x0 + 8.83}] [expr {30.1 + 3.5}] [expr {39.2 + 4.4}]] {
        vline metal3 $x $y1 $y2 0.3 extended
        via via2 $x $y1 x
        via via2 $x $y2 x
    }

    # pins into the core: IB to the bias row, CMGATE to the sink gate track
    set x [expr {$x0 + 3.5}]
    vline metal3 $x 0.2 [gy XMT -1] 0.4 extended
    via via2 $x [gy XMT -1] x
    pin IB metal3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 1.0
    set x [expr {$x0 + 2.5}]
    vline metal3 $x 0.2 [expr {30.1 + 7.2}] 0.4 extended
    via via2 $x [expr {30.1 + 7.2}] x
    pin CMGATE metal3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 1.0
}

# rails, edge pins and the routes that reach them
proc ota2::edges {x0} {
    variable width
    variable height
    set w $width
    supply_rails $w $height

    # INP and OUTN on the left, INN and OUTP on the right
    vline metal3 17.2 [gy pair -1] 38.5 0.3 extended
    via via2 17.2 38.5 x
    hline metal2 0.2 17.2 38.5 0.3 extended
    pin INP metal2 0 38.3 1.0 38.7
    set x [expr {$x0 + 1.6}]
    vline metal3 $x [gy pair 1] 38.5 0.3 extended
    via via2 $x 38.5 x
    hline metal2 $x [expr {$w - 0.2}] 38.5 0.3 extended
    pin INN metal2 [expr {$w - 1.0}] 38.3 $w 38.7
    hline metal2 0.2 [expr {$x0 - 8.83}] 37.9 0.3 extended
    via via2 [expr {$x0 - 8.83}] 37.9 x
    pin OUTN metal2 0 37.7 1.0 38.1
    hline metal2 [expr {$x0 + 8.83}] [expr {$w - 0.2}] 37.9 0.3 extended
    via via2 [expr {$x0 + 8.83}] 37.9 x
    pin OUTP metal2 [expr {$w - 1.0}] 37.7 $w 38.1
}
