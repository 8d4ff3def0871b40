# ota1 layout: switched folded-cascode op-amp of the first integrator

source [file join [file dirname [info script]] draw.tcl]

namespace eval ota1 {}

proc ota1::draw {} {
    if {[cellname list exists ota1] eq ""} {cellname create ota1}
    load ota1
    select top cell
    erase *

    set x0 45.0
    switch_band $x0
    core_tail $x0 19.0
    core_replica $x0 26.0
    core_nmos $x0 41.5
    core_pmos $x0 58.5
    risers
    columns $x0
    edges $x0
    label_ports {VDDA VSS INP INN OUTP OUTN SENSEP SENSEN VCM IB EN ENB P1 P1B P2 P2B CMSENSE CMGATE}
    return ota1
}

# tail, its switch and the mirrors of IB
proc ota1::core_tail {x0 y} {
    set n sky130_fd_pr__nfet_01v8
    mos XMBC $n 27.265 $y 2 2 1
    mos XMBP $n 31.295 $y 2 2 1
    mos XMB $n 35.325 $y 4 2 1
    mos XMT $n 39.355 $y 4 2 6
    mos XMTS $n 54.835 $y 4 0.15 1
    mos XMRT $n 57.015 $y 4 2 2

    # IB on the bottom gate rows
    set yib [gy XMT -1]
    foreach {dev j} {XMBC 0 XMBP 0 XMB 0 XMT 5 XMRT 1} {
        gbar $dev -1 0 $j
        via via1 [gx $dev 0] $yib x
    }
    hline metal2 [gx XMBC 0] 62.6 $yib 0.3 extended
    via via1 [sx XMB 1] 20.2 y
    rect metal2 [expr {[sx XMB 1] - 0.15}] $yib [expr {[sx XMB 1] + 0.15}] 20.3

    # ground strap
    foreach {dev i} {XMBC 0 XMBP 0 XMB 0 XMT 0 XMT 2 XMT 4 XMT 6 XMRT 2} {
        via via1 [sx $dev $i] 20.8 y
    }
    hline metal2 25.0 65.0 20.8 0.3 extended

    # tail node, and the switch out to the pair's common source
    strap XMT {1 3 5} 22.8
    via via1 [sx XMTS 0] 22.8 y
    hline metal2 [sx XMT 1] [sx XMTS 0] 22.8 0.3 extended
    via via1 [sx XMTS 1] 23.4 y
    hline metal2 52.0 [sx XMTS 1] 23.4 0.3 extended
    gbar XMTS 1 0 0
    gbar XMTS -1 0 0
    via via1 [gx XMTS 0] [gy XMTS 1] x
    hline metal2 48.0 [gx XMTS 0] [gy XMTS 1] 0.3 extended

    # drains: pcas, pbias and the replica fold
    via via1 [sx XMBC 1] 21.4 y
    hline metal2 [sx XMBC 1] 35.2 21.4 0.3 extended
    via via1 [sx XMBP 1] 20.2 y
    hline metal2 [sx XMBP 1] 34.4 20.2 0.3 extended
    via via1 [sx XMRT 0] 21.4 y
    hline metal2 [sx XMRT 0] 58.4 21.4 0.3 extended
}

# replica sink stack with its cascode, and the NMOS cascode bias diode
proc ota1::core_replica {x0 y} {
    set n sky130_fd_pr__nfet_01v8
    mos XMNC $n 31.78 $y 1.67 0.5 1
    mos XMR7 $n 34.31 $y 1.67 0.5 1
    mos XMR9 $n 36.84 $y 12 4 6

    # replica_sink, and the bottom of the stack to ground
    via via1 [sx XMR7 1] 27.0 y
    via via1 [sx XMR9 0] 27.0 y
    hline metal2 [sx XMR7 1] [sx XMR9 0] 27.0 0.3 extended
    via via1 [sx XMR9 6] 27.0 y
    hline metal2 [sx XMR9 6] 65.0 27.0 0.3 extended

    # ncas on the diode and the cascode gate
    gbar XMNC 1 0 0
    gbar XMR7 1 0 0
    set yg [gy XMNC 1]
    rect metal1 [gx XMNC 0] [expr {$yg - 0.13}] [gx XMR7 0] [expr {$yg + 0.13}]
    via via1 [gx XMNC 0] $yg x
    vline metal2 [gx XMNC 0] $yg 30.06 0.3 extended
    hline metal2 22.0 68.0 30.06 0.3 extended
    rect metal1 [expr {[sx XMNC 1] - 0.115}] [expr {[geometry XMNC y] + 0.5}] [expr {[sx XMNC 1] + 0.115}] $yg

    # vref on the stack gates and the replica cascode drain
    gbar XMR9 -1 0 5
    gbar XMR9 1 0 5
    via via1 [sx XMR7 0] 27.6 y
    hline metal2 [sx XMR7 0] 44.0 27.6 0.3 extended
}

# input pair, cascodes and sinks
proc ota1::core_nmos {x0 yN} {
    set yc [input_pair $x0 $yN 12 1.5 8.695 10.16 13.57]

    # common source, and the two fold nodes reaching out to their risers
    strap pair {0 2 4 6 8} [expr {$yc - 4.0}]
    strap pair {1 7} [expr {$yc + 4.0}]
    hline metal2 [expr {$x0 - 5.7}] [sx pair 1] [expr {$yc + 4.0}] 0.3 extended
    strap pair {3 5} [expr {$yc + 3.0}]
    hline metal2 [sx pair 5] [expr {$x0 + 5.7}] [expr {$yc + 3.0}] 0.3 extended

    # INN on the top gate row of the middle fingers, INP on the bottom rows of the outer ones
    gbar pair 1 2 5
    via via1 [expr {$x0 + 0.9}] [gy pair 1] y
    via via2 [expr {$x0 + 0.9}] [gy pair 1] x
    gbar pair -1 0 1
    gbar pair -1 6 7
    set yinp [gy pair -1]
    via via1 [gx pair 0] $yinp x
    via via1 [gx pair 7] $yinp x
    hline metal2 24.2 [gx pair 7] $yinp 0.3 extended
    via via2 24.2 $yinp x

    # cascodes and sinks, mirrored about the pair
    mos XM7 sky130_fd_pr__nfet_01v8 [expr {$x0 - 10.76}] $yN 10 0.5 1 -right
    mos XM9 sky130_fd_pr__nfet_01v8 [expr {$x0 - 13.29}] $yN 12 4 1 -right
    mos XM8 sky130_fd_pr__nfet_01v8 [expr {$x0 + 10.76}] $yN 10 0.5 1
    mos XM10 sky130_fd_pr__nfet_01v8 [expr {$x0 + 13.29}] $yN 12 4 1

    set ys [expr {$yN + 1.5}]
    strap XM9 1 $ys
    strap XM7 0 $ys
    hline metal2 [sx XM9 1] [sx XM7 0] $ys 0.3 extended
    strap XM10 0 $ys
    strap XM8 1 $ys
    hline metal2 [sx XM10 0] [sx XM8 1] $ys 0.3 extended
    via via1 [sx XM9 0] $ys y
    hline metal2 25.0 [sx XM9 0] $ys 0.3 extended
    via via1 [sx XM10 1] $ys y
    hline metal2 [sx XM10 1] 65.0 $ys 0.3 extended

    # cascode gates on one channel track, sink gates on the one above
    foreach dev {XM7 XM8 XM9 XM10} y {55.6 55.6 56.2 56.2} {
        gbar $dev 1 0 0
        via via1 [gx $dev 0] [gy $dev 1] x
        vline metal2 [gx $dev 0] [gy $dev 1] $y 0.3 extended
    }
    hline metal2 [gx XM7 0] [gx XM8 0] 55.6 0.3 extended
    hline metal2 [gx XM9 0] [gx XM10 0] 56.2 0.3 extended

    # outputs
    via via1 [sx XM7 1] 50.5 y
    via via2 [sx XM7 1] 50.5 x
    via via1 [sx XM8 0] 50.5 y
    via via2 [sx XM8 0] 50.5 x
}

# current sources and cascodes, with the bias and replica devices between the halves
proc ota1::core_pmos {x0 yP} {
    set p sky130_fd_pr__pfet_01v8
    mos XM5 $p [expr {$x0 - 4.845}] $yP 15 1 2 -right
    mos XM3 $p [expr {$x0 - 9.165}] $yP 10 1 6 -right topc 0 viagt 100
    mos XM6 $p [expr {$x0 + 4.845}] $yP 15 1 2
    mos XM4 $p [expr {$x0 + 9.165}] $yP 10 1 6 topc 0 viagt 100
    set yu [expr {$yP + 6.905}]
    mos XMR3 $p [expr {$x0 - 4.245}] $yP 10 1 1 topc 0
    mos XMPB $p [expr {$x0 - 1.215}] $yP 5 1 1 topc 0
    mos XMPN $p [expr {$x0 + 1.815}] $yP 5 1 1 topc 0
    mos XMR5 $p [expr {$x0 - 1.215}] $yu 5 1 1 topc 0
    mos XMPC $p [expr {$x0 + 1.815}] $yu 5 1 1 topc 0
    rect nwell [expr {$x0 - 18.31}] [expr {$yP - 0.265}] [expr {$x0 + 18.31}] [expr {$yP + 16.925}]

    # fold nodes
    set yf [expr {$yP + 2.0}]
    strap XM3 {1 3 5} $yf
    strap XM5 {0 2} $yf
    hline metal2 [sx XM3 1] [sx XM5 2] $yf 0.3 extended
    strap XM4 {1 3 5} $yf
    strap XM6 {0 2} $yf
    hline metal2 [sx XM6 0] [sx XM4 5] $yf 0.3 extended

    # outputs across to the risers above the NMOS cascodes
    via via1 [sx XM5 1] 62.0 y
    hline metal2 33.67 [sx XM5 1] 62.0 0.3 extended
    via via1 [sx XM6 1] 62.0 y
    hline metal2 [sx XM6 1] 56.33 62.0 0.3 extended

    # pbias on the bottom gate rows
    set yb 59.1
    foreach {dev j} {XM3 5 XM4 5 XMR3 0 XMPB 0 XMPN 0} {
        gbar $dev -1 0 $j
        via via1 [gx $dev 0] [gy $dev -1] x
    }
    hline metal2 [gx XM3 0] [gx XM4 5] $yb 0.3 extended
    via via1 [sx XMPB 1] 60.0 y
    rect metal2 [expr {[sx XMPB 1] - 0.15}] $yb [expr {[sx XMPB 1] + 0.15}] 60.15

    # supply: the PMOS sources run up to the rail in metal 1
    foreach {dev i} {XM3 0 XM3 2 XM3 4 XM3 6 XM4 0 XM4 2 XM4 4 XM4 6 XMR3 0} {
        vline metal1 [sx $dev $i] [expr {[geometry $dev y] + 4.5}] 78.5 0.23 extended
    }
    foreach dev {XMR3 XMPB XMPN} {
        via via1 [sx $dev 0] 61.5 y
    }
    hline metal2 [sx XMR3 0] [sx XMPN 0] 61.5 0.3 extended

    # ncas, pcas, vref, replica fold and pcas_source in the middle block
    via via1 [sx XMPN 1] 62.5 y
    hline metal2 36.0 [sx XMPN 1] 62.5 0.3 extended
    gbar XMR5 -1 0 0
    gbar XMPC -1 0 0
    set yg [gy XMPC -1]
    rect metal1 [gx XMR5 0] [expr {$yg - 0.13}] [gx XMPC 0] [expr {$yg + 0.13}]
    rect metal1 [expr {[sx XMPC 0] - 0.115}] $yg [expr {[sx XMPC 0] + 0.115}] [expr {[geometry XMPC y] - 2.3}]
    via via1 [sx XMPC 0] 67.0 y
    hline metal2 35.2 [sx XMPC 0] 67.0 0.3 extended
    via via1 [sx XMR5 0] 68.0 y
    hline metal2 44.0 [sx XMR5 0] 68.0 0.3 extended
    via via1 [sx XMR3 1] 69.0 y
    via via1 [sx XMR5 1] 69.0 y
    hline metal2 [sx XMR3 1] 58.4 69.0 0.3 extended
    via via1 [sx XMPC 1] 70.5 y
    hline metal2 [sx XMPC 1] 66.4 70.5 0.3 extended

    # pcas_gate on the top gate rows of the cascodes
    gbar XM5 1 0 1
    gbar XM6 1 0 1
    set yt [gy XM5 1]
    via via1 [gx XM5 0] $yt x
    via via1 [gx XM6 1] $yt x
    hline metal2 36.8 [gx XM6 1] $yt 0.3 extended
}

# long metal 3 risers between the switch band and the core rows
proc ota1::risers {} {
    # pcas, ncas, pcas_gate, ncas_gate from the bias switches
    foreach {x y1 y2} {35.2 8.8 67.0  36.0 9.4 62.5  36.8 10.9 74.65  37.6 7.0 55.6} {
        vline metal3 $x $y1 $y2 0.3 extended
        via via2 $x $y2 x
    }
    via via2 35.2 21.4 x
    via via2 36.0 30.06 x

    # pbias, replica fold, vref, common, outputs
    foreach {x y1 y2} {34.4 20.2 59.1  58.4 21.4 69.0  44.0 16.0 68.0  52.0 23.4 44.285  39.3 52.285 60.5  50.7 51.285 60.5
                       33.67 50.5 62.0  56.33 50.5 62.0} {
        vline metal3 $x $y1 $y2 0.3 extended
        via via2 $x $y1 x
        via via2 $x $y2 x
    }
    via via1 44.0 [gy XMR9 -1] y
    via via2 44.0 [gy XMR9 -1] x
    via via2 44.0 27.6 x

    # ground from the bottom rail
    foreach x {25.0 65.0} {
        vline metal3 $x 1.0 43.0 0.4 extended
        foreach y {1.0 20.8 43.0} {via via2 $x $y x}
    }
    via via2 65.0 27.0 x

    # pins into the core: EN to the tail switch, IB, CMGATE
    vline metal3 48 14.2 [gy XMTS 1] 0.4 extended
    via via2 48 [gy XMTS 1] x
    vline metal3 55 0.2 [gy XMT -1] 0.4 extended
    via via2 55 [gy XMT -1] x
    pin IB metal3 54.8 0 55.2 1.0
    vline metal3 54 0.2 56.2 0.4 extended
    via via2 54 56.2 x
    pin CMGATE metal3 53.8 0 54.2 1.0
}

# Switch band: the CMFB transmission gates under each column and the bias
# switches in the middle.  NMOS gates face down and PMOS gates face up, so the
# stripes of each gate pair meet in metal 1 between the rows.
proc ota1::switch_band {x0} {
    set yn 5.2
    set yp 9.06
    set n sky130_fd_pr__nfet_01v8
    set p sky130_fd_pr__pfet_01v8

    # gate tracks
    foreach y {2.6 3.2 3.8 4.4 13.0 13.6 14.2 14.8 15.4 16.0 16.6} {
        hline metal2 7.5 [expr {2 * $x0 - 7.5}] $y 0.3 extended
    }
    hline metal2 0.5 [expr {2 * $x0 - 0.5}] 17.3 0.6 extended

    # transmission gates, left group then its mirror image
    set gates {XS3 P1 XS7 P2 XS8 P2 XS4 P1 XS1 P1 XS5 P2 XS6 P2 XS2 P1}
    set ntrack {P1 2.6 P2 3.2 EN 3.8 ENB 4.4}
    set ptrack {P1 13.0 P2 13.6 EN 14.2 ENB 14.8}
    foreach side {-1 1} {
        set names [expr {$side < 0 ? {XS3 XS7 XS8 XS4} : {XS1 XS5 XS6 XS2}}]
        foreach k {0 1 2 3} name $names {
            set x [expr {$x0 + $side * (36.845 - 2.18 * $k)}]
            set opt [expr {$side < 0 ? {} : {-right}}]
            set ring [expr {$k == 0 ? ($side < 0 ? {viagl 100} : {viagr 100}) : {}}]
            set clock [dict get $gates $name]
            transmission_gate $name $x $yn $yp [dict get $ntrack $clock] [dict get $ptrack $clock] $opt $ring
        }

        # stripes to risers: metal 2 stubs between the rows, metal 3 up
        set i0 [expr {$side < 0 ? 0 : 1}]
        set i1 [expr {1 - $i0}]
        set d0 [lindex $names 0]N
        set d1 [lindex $names 1]N
        set d2 [lindex $names 2]N
        set d3 [lindex $names 3]N
        set mx [expr {$side < 0 ? 0.0 : 2 * $x0}]
        foreach {dev i xr y} [list $d0 $i0 8.3 7.4  $d1 $i1 17.6 8.6  $d2 $i0 14.4 7.4  $d3 $i1 16.1 7.4] {
            set xs [sx $dev $i]
            set xr [expr {abs($mx - $xr)}]
            via via1 $xs $y y
            hline metal2 $xs $xr $y 0.3 extended
            via via2 $xr $y x
        }
        foreach {da ia db ib xr} [list $d0 $i1 $d1 $i0 10.0  $d2 $i1 $d3 $i0 12.8] {
            set xa [sx $da $ia]
            set xb [sx $db $ib]
            set xr [expr {abs($mx - $xr)}]
            via via1 $xa 8.0 y
            via via1 $xb 8.0 y
            hline metal2 [expr {min($xa,$xb,$xr)}] [expr {max($xa,$xb,$xr)}] 8.0 0.3 extended
            via via2 $xr 8.0 x
        }

        # VCM and vref end on their tracks, CMSENSE also feeds the sense cap
        foreach {xr y} {8.3 15.4 16.1 16.0 14.4 16.6} {
            set xr [expr {abs($mx - $xr)}]
            vline metal3 $xr 7.4 $y 0.3 extended
            via via2 $xr $y x
        }

        # well and substrate ties of the group
        set xt [expr {$side < 0 ? [lindex [geometry $d0 ring] 0] : [lindex [geometry $d0 ring] 2]}]
        vline metal1 $xt [lindex [geometry [lindex $names 0]P ring] 3] 17.3 0.26 extended
        via via1 $xt 17.3 y
        vline metal1 $xt 1.0 [lindex [geometry $d0 ring] 1] 0.26 extended
    }
    rect nwell 7.5 [expr {$yp - 0.265}] [expr {2 * $x0 - 7.5}] [expr {$yp + 3.6}]

    # bias switches: pcas, ncas and the two cascode gates
    set x 36.0
    foreach nname {XSPC2 XSNC1 XSNC3} pname {XSPC1 XSNC2 XSPC3} nclock {EN EN ENB} pclock {ENB ENB EN} {
        mos $nname $n $x $yn 2 0.15 1 topc 0
        mos $pname $p $x $yp 2 0.15 1 botc 0
        gate_stub $nname -1 [dict get $ntrack $nclock]
        gate_stub $pname 1 [dict get $ptrack $pclock]
        set x [expr {$x + 2.18}]
    }
    foreach {nname pname} {XSPC2 XSPC1 XSNC1 XSNC2} {
        foreach i {0 1} {
            set xs [sx $nname $i]
            rect metal1 [expr {$xs - 0.115}] [expr {[geometry $nname y] + 0.1}] [expr {$xs + 0.115}] [expr {[geometry $pname y] - 0.1}]
        }
    }
    # pcas, ncas, pcas_gate, ncas_gate risers at 35.2, 36.0, 36.8, 37.6
    via via1 [sx XSPC2 0] 8.8 y
    hline metal2 35.2 [sx XSPC2 0] 8.8 0.3 extended
    via via2 35.2 8.8 x
    via via1 [sx XSNC1 0] 9.4 y
    hline metal2 36.0 [sx XSNC1 0] 9.4 0.3 extended
    via via2 36.0 9.4 x
    via via1 [sx XSPC1 1] 10.9 y
    via via1 [sx XSPC3 0] 10.9 y
    hline metal2 36.8 [sx XSPC3 0] 10.9 0.3 extended
    via via2 36.8 10.9 x
    via via1 [sx XSNC1 1] 7.0 y
    via via1 [sx XSNC3 0] 7.0 y
    hline metal2 37.6 [sx XSNC3 0] 7.0 0.3 extended
    via via2 37.6 7.0 x
    # XSNC3 source to ground, XSPC3 source to the supply
    via via1 [sx XSNC3 1] 6.4 y
    hline metal2 [sx XSNC3 1] 42.4 6.4 0.3 extended
    via via2 42.4 6.4 x
    vline metal3 42.4 1.0 6.4 0.3 extended
    via via2 42.4 1.0 x
    via via1 [sx XSPC3 1] 10.2 y
    hline metal2 [sx XSPC3 1] 42.4 10.2 0.3 extended
    via via2 42.4 10.2 x
    vline metal3 42.4 10.2 17.3 0.3 extended
    via via2 42.4 17.3 x

    # pins on the bottom edge
    set y {P1 2.6 P2 3.2 EN 3.8 ENB 4.4 P1B 13.0 P2B 13.6 VCM 15.4 CMSENSE 16.6}
    foreach name {P1 P2 EN ENB P1B P2B VCM CMSENSE} x {46 47 48 49 50 51 52 53} {
        vline metal3 $x 0.2 [dict get $y $name] 0.4 extended
        via via2 $x [dict get $y $name] x
        pin $name metal3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 1.0
    }
    via via2 48 14.2 x
    vline metal3 48 3.8 14.2 0.4 extended
    via via2 49 14.8 x
    vline metal3 49 4.4 14.8 0.4 extended
}

# Columns: the MOS decoupling caps, each split in two halves, one per side;
# the CMFB refresh and sense caps over them; a bias resistor above.
proc ota1::columns {x0} {
    foreach side {-1 1} {
        set m [expr {$side < 0 ? 0.0 : 2 * $x0}]
        set opt [expr {$side < 0 ? {} : {-right}}]
        set tie [expr {$side < 0 ? {viagl 100} : {viagr 100}}]
        set suffix [expr {$side < 0 ? "L" : "R"}]
        set xe [expr {abs($m - 1.5)}]
        mos XCNC$suffix sky130_fd_pr__nfet_01v8 $xe 19.0 10 20 1 {*}$opt {*}$tie
        mos XCPC$suffix sky130_fd_pr__pfet_01v8_lvt $xe 31.2 10 20 1 {*}$opt {*}$tie

        # XCNC: drain on ncas, gate and source on ground; XCPC: gate on pcas,
        # source and drain on the supply.  Rings are tied to the outer stripe.
        set nground [sx XCNC$suffix [expr {$side < 0 ? 0 : 1}]]
        set ndrain [sx XCNC$suffix [expr {$side < 0 ? 1 : 0}]]
        set pouter [sx XCPC$suffix [expr {$side < 0 ? 0 : 1}]]
        set pinner [sx XCPC$suffix [expr {$side < 0 ? 1 : 0}]]
        foreach x [list $nground $pouter] y {25.0 37.0} {
            via via1 $x $y y
            rect metal1 $xe [expr {$y - 0.3}] $x [expr {$y + 0.3}]
        }
        hline metal2 [expr {abs($m - 0.3)}] $nground 25.0 0.3 extended
        via via2 [expr {abs($m - 0.3)}] 25.0 x
        via via1 $pinner 37.0 y
        hline metal2 [expr {abs($m - 1.0)}] $pinner 37.0 0.3 extended
        via via2 [expr {abs($m - 1.0)}] 37.0 x
        via via1 $ndrain 29.4 y
        vline metal2 $ndrain 29.4 30.06 0.3 extended
        foreach row {-1 1} {
            set y [gy XCNC$suffix $row]
            set edge [expr {$row < 0 ? 19.0 : [lindex [geometry XCNC$suffix ring] 3]}]
            rect locali [expr {abs($m - 12.0)}] $y [expr {abs($m - 12.5)}] $edge
        }

        # pcas on the PMOS half
        set xg [expr {abs($m - 22.0)}]
        gbar XCPC$suffix -1 0 0
        via via1 $xg [gy XCPC$suffix -1] x

        # refresh cap below, sense cap above
        set xc [expr {abs($m - 8.2)}]
        set names [expr {$side < 0 ? {XCRN XCCN} : {XCRP XCCP}}]
        foreach name $names yc {25.6 35.7} {
            box [expr {$xc - 5.185}]um [expr {$yc - 4.455}]um [expr {$xc - 5.185}]um [expr {$yc - 4.455}]um
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 8.51 l 8.51
            if {$side > 0} {
                select cell $name
                sideways
            }
        }

        # Every plate is reached on metal 4 (top plates on tabs, bottom plates
        # on the strip the generator draws), because unrelated metal 3 must
        # keep 1.34 um from the MIM layer.
        set xt [expr {abs($m - 10.0)}]
        vline metal3 $xt 8.0 19.7 0.3 extended
        via via3 $xt 19.7 x
        vline metal4 $xt 19.7 22.0 0.4 extended
        set xb [expr {abs($m - 12.8)}]
        vline metal3 $xb 8.0 19.1 0.3 extended
        via via3 $xb 19.1 x
        vline metal4 $xb 19.1 22.0 0.4 extended
        set xs [expr {abs($m - 14.4)}]
        vline metal3 $xs 16.6 35.7 0.3 extended
        via via3 $xs 35.7 x
        hline metal4 $xs [expr {abs($m - 13.1)}] 35.7 0.4 extended
        set xo [expr {abs($m - 17.6)}]
        set xv [expr {abs($m - 9.0)}]
        vline metal3 $xo 8.6 50.4 0.3 extended
        via via2 $xo 50.4 x
        via via3 $xo 41.55 x
        hline metal4 $xo $xv 41.55 0.4 extended
        vline metal4 $xv 39.5 41.55 0.4 extended

        # supply risers at the edge
        set xvss [expr {abs($m - 0.3)}]
        set xvdd [expr {abs($m - 1.0)}]
        vline metal3 $xvss 1.0 46.0 0.4 extended
        via via2 $xvss 1.0 x
        vline metal3 $xvdd 17.3 79.0 0.4 extended
        via via2 $xvdd 17.3 x
        via via2 $xvdd 79.0 x
    }

    hline metal2 22.0 68.0 [gy XCPCL -1] 0.3 extended
    via via2 35.2 [gy XCPCL -1] x

    # ncas_source resistor, eight segments with both ends at the bottom,
    # taken off just below the INP track
    resistor XRNC 15.0 44.5 16.75 8 bottom
    via via1 [resistor_x XRNC 0] 45.4 y
    hline metal2 0.3 [resistor_x XRNC 0] 45.4 0.3 extended
    via via2 0.3 45.4 x
    via via1 [resistor_x XRNC 7] 45.4 y
    hline metal2 [resistor_x XRNC 7] 23.5 45.4 0.3 extended
    via via2 23.5 45.4 x
    vline metal3 23.5 27.0 45.4 0.3 extended
    via via2 23.5 27.0 x
    hline metal2 23.5 [sx XMNC 0] 27.0 0.3 extended
    via via1 [sx XMNC 0] 27.0 y

    # pcas_source resistor, four segments with both ends at the top
    resistor XRPC 67.71 53.0 18.75 4 top
    set yt [resistor_head XRPC 1]
    via via1 [resistor_x XRPC 0] $yt y
    hline metal2 66.4 [resistor_x XRPC 0] $yt 0.3 extended
    via via2 66.4 $yt x
    vline metal3 66.4 70.5 $yt 0.3 extended
    via via2 66.4 70.5 x
    vline metal1 [resistor_x XRPC 3] $yt 78.5 0.25 extended
}

# rails, edge pins and the routes that reach them
proc ota1::edges {x0} {
    set w [expr {2 * $x0}]
    supply_rails $w 80.0

    # INP, OUTN and SENSEN on the left, INN, OUTP and SENSEP on the right
    vline metal3 24.2 42.01 46.0 0.3 extended
    via via2 24.2 46.0 x
    hline metal2 0.2 24.2 46.0 0.3 extended
    pin INP metal2 0 45.8 1.0 46.2
    vline metal3 45.9 46.0 [gy pair 1] 0.3 extended
    via via2 45.9 46.0 x
    hline metal2 45.9 [expr {$w - 0.2}] 46.0 0.3 extended
    pin INN metal2 [expr {$w - 1.0}] 45.8 $w 46.2
    vline metal3 33.67 48.0 50.5 0.3 extended
    via via2 33.67 48.0 x
    hline metal2 0.2 33.67 48.0 0.3 extended
    pin OUTN metal2 0 47.8 1.0 48.2
    vline metal3 56.33 48.0 50.5 0.3 extended
    via via2 56.33 48.0 x
    hline metal2 56.33 [expr {$w - 0.2}] 48.0 0.3 extended
    pin OUTP metal2 [expr {$w - 1.0}] 47.8 $w 48.2
    hline metal2 0.2 17.6 50.4 0.3 extended
    pin SENSEN metal2 0 50.2 1.0 50.6
    hline metal2 72.4 [expr {$w - 0.2}] 50.4 0.3 extended
    pin SENSEP metal2 [expr {$w - 1.0}] 50.2 $w 50.6
}
