# Folded-cascode OTA cell

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# Place a via1 of 0.26 um centred at x y, with metal1 and metal2 pads
proc ota_via {x y} {
    paint_um m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    paint_um m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    paint_um v1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Draw met2 up and met1 across between via centres
proc ota_vwire {x y1 y2} {
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    paint_um m2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}
proc ota_hwire {y x1 x2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    paint_um m1 [expr {$x1 - 0.16}] [expr {$y - 0.13}] [expr {$x2 + 0.16}] [expr {$y + 0.13}]
}

# Draw a met2 riser with a via at each end
proc ota_riser {x y1 y2} {
    ota_via $x $y1
    ota_via $x $y2
    ota_vwire $x $y1 $y2
}

# Place a kit device with its bounding box at x y
proc ota_device {type name x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    eval [list magic::gencell sky130::$type $name] $args
}

# Place a kit device turned by 90 degrees, with its diffusion corner at x y.
# Its gate then runs along x, with source and drain strips below and above.
proc ota_turned {type name x y args} {
    box 0um 0um 0um 0um
    eval [list magic::gencell sky130::$type $name] $args
    select cell $name
    clockwise 90
    if {[string match *pfet* $type]} {
        move to [expr {$x - 0.31}]um [expr {$y - 0.18}]um
    } else {
        move to [expr {$x - 0.13}]um ${y}um
    }
}

# Contact a gate spanning g0 to g1 beside the diffusion edge x, on side -1
# (left) or 1 (right), and return the centre of its met1
proc ota_gate {x side g0 g1} {
    set near [expr {$x + $side * 0.25}]
    set far [expr {$x + $side * 0.42}]
    lassign [lsort -real [list $near $far]] c0 c1
    lassign [lsort -real [list $x [expr {$x + $side * 0.55}]]] p0 p1
    lassign [lsort -real [list [expr {$x + $side * 0.22}] [expr {$x + $side * 0.45}]]] m0 m1
    paint_um poly $p0 $g0 $p1 $g1
    paint_um pc $c0 [expr {$g0 + 0.2}] $c1 [expr {$g1 - 0.2}]
    paint_um li $c0 [expr {$g0 + 0.12}] $c1 [expr {$g1 - 0.12}]
    paint_um mcon $c0 [expr {$g0 + 0.25}] $c1 [expr {$g1 - 0.25}]
    paint_um m1 $m0 [expr {$g0 + 0.19}] $m1 [expr {$g1 - 0.19}]
    return [expr {($m0 + $m1) / 2}]
}

# Folded-cascode OTA, 72.4 x 49 um. Wires run in met1 across and met2 up,
# and every port leaves on met2 at the lower edge.
proc draw_ota {} {
    if {[cellname list exists ota] ne 0} {return}
    load ota -quiet
    set width 72.4
    set height 49.0

    # draw rails, taps and n-well
    paint_um nwell 0 23.6 $width $height
    paint_um m1 0 0 $width 1.16
    paint_um psd 0.3 0.13 [expr {$width - 0.3}] 0.44
    paint_um psc 0.42 0.2 [expr {$width - 0.42}] 0.37
    paint_um li 0.32 0.2 [expr {$width - 0.32}] 0.37
    paint_um mcon 0.5 0.2 [expr {$width - 0.5}] 0.37
    paint_um m1 0 47.74 $width $height
    paint_um nsd 0.3 48.3 [expr {$width - 0.3}] 48.64
    paint_um nsc 0.42 48.385 [expr {$width - 0.42}] 48.555
    paint_um li 0.32 48.385 [expr {$width - 0.32}] 48.555
    paint_um mcon 0.5 48.385 [expr {$width - 0.5}] 48.555

    # place the l=4 NMOS row (T XMTAIL, R XMREF, B1 XMB1, B3 XMB3, N9 XM9,
    # N10 XM10, S XMRS, D dummy), sources on the VSS rail
    set units {D 1.0 T 2.9 R 4.2 T 5.5 B1 6.8 T 8.1 T 9.4 T 10.7 B3 12.0 T 13.3
               R 14.6 T 15.9 N9 17.8 N10 19.1 S 21.0 N10 22.9 N9 24.2 D 26.1}
    set lane(TAIL) 6.6
    set lane(IB) 6.0
    set lane(BP) 7.2
    set lane(SINKN) 6.0
    set lane(SINKP) 7.8
    set lane(RS) 8.4
    set lane(VCMB) 9.0
    set lane(CMC) 7.2
    set lane(CN) 6.0
    array set net {T TAIL R IB B1 BP B3 CP N9 SINKN N10 SINKP S RS}
    set index 0
    foreach {kind x} $units {
        ota_turned sky130_fd_pr__nfet_01v8 mn$index $x 0.9 w 1 l 4 nf 1 guard 0 topc 0 botc 0
        set center [expr {$x + 0.5}]
        if {$kind ni {D B3}} {
            ota_via $center 5.335
            ota_vwire $center 5.335 $lane($net($kind))
            lappend drains($net($kind)) $center
        }
        incr index
    }

    # join and contact the gate runs
    foreach {x0 x1} {2.9 16.9 17.8 20.1 22.9 25.2} {
        for {set x [expr {$x0 + 1.0}]} {$x < $x1 - 0.1} {set x [expr {$x + 1.3}]} {
            paint_um poly $x 1.19 [expr {$x + 0.3}] 5.19
        }
    }
    set gate(IB) [ota_gate 2.9 -1 1.19 5.19]
    set gate(CMC) [ota_gate 17.8 -1 1.19 5.19]
    set gate(VCMB) [ota_gate 21.0 -1 1.19 5.19]
    set gate(CMC2) [ota_gate 22.9 -1 1.19 5.19]

    # tie the dummies to VSS
    set x [ota_gate 1.0 -1 1.19 5.19]
    paint_um m1 0.55 1.0 0.78 5.45
    paint_um m1 0.55 5.22 2.0 5.45
    set x [ota_gate 27.1 1 1.19 5.19]
    paint_um m1 27.32 1.0 27.55 5.45
    paint_um m1 26.1 5.22 27.55 5.45

    # place XMB6 and XMRC
    ota_device sky130_fd_pr__nfet_01v8 XMB6 32.5 2.0 w 0.42 l 10 nf 1 guard 0 topc 1 botc 0
    paint_um m1 32.53 1.0 32.76 2.55
    paint_um m1 42.6 2.13 43.05 2.94
    ota_riser 40.0 2.825 $lane(CN)
    lappend drains(CN) 40.0
    ota_device sky130_fd_pr__nfet_01v8 XMRC 49.0 1.4 w 4 l 2 nf 1 guard 0 topc 1 botc 0
    ota_riser 49.145 5.3 $lane(RS)
    ota_riser 51.435 5.3 $lane(VCMB)
    ota_riser 50.29 5.805 $lane(CN)
    lappend drains(RS) 49.145
    lappend drains(VCMB) 51.435
    lappend drains(CN) 50.29

    # place the input quad
    set quad {QD 27.56 QA1 30.44 QB1 33.32 QB2 36.20 QA2 39.08 QE 41.96}
    foreach {name x} $quad {
        ota_device sky130_fd_pr__nfet_01v8_lvt $name $x 10.7 w 10 l 2 nf 1 guard 0 topc 0 botc 1
        ota_via [expr {$x + 1.29}] 10.865
    }

    # tie the quad dummies to VSS
    foreach x {27.56 41.96} {
        paint_um m1 [expr {$x + 0.03}] 10.75 [expr {$x + 2.55}] 11.3
        ota_riser [expr {$x + 1.29}] 10.865 0.8
    }

    # tap the substrate above the quad
    # Its local interconnect reaches VSS only through the quad dummies.
    paint_um psd 17.0 22.55 55.0 22.85
    paint_um psc 17.12 22.615 54.88 22.785
    paint_um li 17.02 22.615 54.98 22.785
    paint_um m1 27.59 21.14 27.82 22.9
    paint_um m1 44.28 21.14 44.51 22.9
    paint_um mcon 27.62 22.615 27.79 22.785
    paint_um mcon 44.31 22.615 44.48 22.785

    # wire quad sources and drains
    paint_um m1 32.76 11.14 33.58 21.14
    paint_um m1 38.52 11.14 39.34 21.14
    paint_um m1 35.64 11.14 36.46 21.83
    paint_um m1 30.47 11.14 30.70 22.43
    paint_um m1 41.40 11.14 41.63 22.43
    foreach x {33.17 38.93} {
        ota_riser $x 11.4 $lane(TAIL)
        lappend drains(TAIL) $x
    }

    # wire INP and INN
    ota_hwire 10.2 31.73 40.37
    ota_hwire 9.6 34.61 37.49
    ota_riser 31.73 10.865 10.2
    ota_riser 40.37 10.865 10.2
    ota_riser 34.61 10.865 9.6
    ota_riser 37.49 10.865 9.6
    ota_vwire 31.73 0 10.2
    ota_vwire 37.49 0 9.6

    # place XM7 and XM8
    ota_device sky130_fd_pr__nfet_01v8 XM7 24.555 10.7 w 8 l 2 nf 1 guard 0 topc 0 botc 1
    ota_device sky130_fd_pr__nfet_01v8 XM8 44.965 10.7 w 8 l 2 nf 1 guard 0 topc 0 botc 1
    ota_via 25.3 10.865
    ota_via 46.8 10.865
    ota_riser 46.8 10.865 $lane(CN)
    lappend drains(CN) 46.8
    ota_riser 24.7 5.335 11.4
    ota_riser 47.4 11.4 $lane(SINKP)
    lappend drains(SINKP) 47.4
    ota_via 26.99 18.9
    ota_via 45.11 18.9

    # place XM5, XM6 and XMB4
    ota_turned sky130_fd_pr__pfet_01v8_lvt XM5 24.5 24.2 w 10 l 2 nf 1 guard 0 topc 0 botc 0
    ota_turned sky130_fd_pr__pfet_01v8_lvt XM6 37.6 24.2 w 10 l 2 nf 1 guard 0 topc 0 botc 0
    set x5 [ota_gate 24.5 -1 24.49 26.49]
    set x6 [ota_gate 47.6 1 24.49 26.49]
    ota_device sky130_fd_pr__pfet_01v8_lvt XMB4 17.5 24.6 w 0.42 l 4 nf 1 guard 0 topc 0 botc 1
    paint_um m1 21.8 24.665 22.23 25.52
    paint_um m1 17.71 25.1 17.94 27.56

    # route CP
    ota_hwire 23.2 12.5 $x6
    ota_riser 12.5 5.335 23.2
    ota_riser $x5 24.84 23.2
    ota_riser $x6 24.84 23.2
    ota_riser 19.0 24.78 23.2

    # bring the outputs down
    ota_via 26.99 24.345
    ota_via 45.11 24.345
    ota_vwire 26.99 0 24.345
    ota_vwire 45.11 0 24.345

    # place the l=8 PMOS array (A XM3, B XM4, C XMB2, D XMB5, E XMRP)
    # Its 30 units do not fit one row within the cell width, so they form two
    # rows with the upper one point-mirrored, and every row ends in dummies.
    set rows {27.3 {A B A B A E C D B A B A B A} 39.42 {B A B A B D C E A B A B A B}}
    array set array_net {A FOLDN B FOLDP C BP D CN E VCMB}
    array set bus {FOLDN 36.45 FOLDP 37.05 BP 37.65 CN 38.25 VCMB 38.85}
    set index 0
    foreach {y pattern} $rows {
        set lower [expr {$y < 30}]
        ota_turned sky130_fd_pr__pfet_01v8_lvt mpd$index 1.2 $y w 4 l 8 nf 1 guard 0 topc 0 botc 0
        ota_turned sky130_fd_pr__pfet_01v8_lvt mpe$index 66.9 $y w 4 l 8 nf 1 guard 0 topc 0 botc 0
        set k 0
        foreach kind $pattern {
            set x [expr {6.1 + 4.3 * $k}]
            ota_turned sky130_fd_pr__pfet_01v8_lvt mp${index}_$k $x $y w 4 l 8 nf 1 guard 0 topc 0 botc 0
            if {$k < 13} {
                paint_um poly [expr {$x + 4.0}] [expr {$y + 0.29}] [expr {$x + 4.3}] [expr {$y + 8.29}]
            }
            set center [expr {$x + 2.0}]
            if {$lower} {
                ota_riser [expr {$center + 1.0}] [expr {$y + 8.435}] $bus($array_net($kind))
                lappend taps($array_net($kind)) [expr {$center + 1.0}]
            } else {
                ota_riser [expr {$center - 1.0}] [expr {$y + 0.145}] $bus($array_net($kind))
                lappend taps($array_net($kind)) [expr {$center - 1.0}]
            }
            incr k
        }

        # contact BP beside the dummies
        set left [ota_gate 6.1 -1 [expr {$y + 0.29}] [expr {$y + 8.29}]]
        set right [ota_gate 66.0 1 [expr {$y + 0.29}] [expr {$y + 8.29}]]
        set end [expr {$lower ? $y + 7.94 : $y + 0.64}]
        ota_riser $left $end $bus(BP)
        ota_riser $right $end $bus(BP)
        lappend taps(BP) $left $right

        # tie the dummies to VDD
        ota_gate 1.2 -1 [expr {$y + 0.29}] [expr {$y + 8.29}]
        ota_gate 70.9 1 [expr {$y + 0.29}] [expr {$y + 8.29}]
        foreach strip {0.03 8.32} {
            paint_um m1 0 [expr {$y + $strip}] 5.2 [expr {$y + $strip + 0.23}]
            paint_um m1 66.9 [expr {$y + $strip}] $width [expr {$y + $strip + 0.23}]
        }
        incr index
    }

    # tap the n-well in the channel
    # It keeps the lower row and the cascodes within the 15 um latch-up
    # distance, and reaches VDD in local interconnect at the straps.
    paint_um nsd 0.3 36.98 [expr {$width - 0.3}] 37.28
    paint_um nsc 0.42 37.045 [expr {$width - 0.42}] 37.215
    paint_um li 0.32 37.045 [expr {$width - 0.32}] 37.215
    paint_um mcon 0.4 37.045 0.8 37.215
    paint_um mcon [expr {$width - 0.8}] 37.045 [expr {$width - 0.4}] 37.215

    # strap VDD at both ends
    paint_um m1 0 27.33 $width 27.56
    paint_um m1 0 27.33 0.98 $height
    paint_um m1 71.12 27.33 $width $height

    # run the array buses and drops
    foreach {name x} {FOLDN 33.9 FOLDP 38.2 CN 25.3 VCMB 21.0 BP 8.1} {
        lappend taps($name) $x
    }
    foreach name {FOLDN FOLDP BP CN VCMB} {
        set xs [lsort -real $taps($name)]
        ota_hwire $bus($name) [lindex $xs 0] [lindex $xs end]
    }
    ota_via 33.9 26.635
    ota_riser 33.9 $bus(FOLDN) 22.3
    ota_hwire 22.3 30.585 41.515
    ota_via 38.2 26.635
    ota_riser 38.2 $bus(FOLDP) 21.7
    ota_hwire 21.7 36.05 38.2
    ota_riser 25.3 $bus(CN) $lane(CN)
    lappend drains(CN) 25.3
    ota_riser 21.0 $bus(VCMB) $lane(VCMB)
    ota_riser 8.1 $lane(BP) $bus(BP)
    lappend drains(BP) 8.1

    # bring gate contacts to the ports
    foreach {name x} [list IB $gate(IB) CMC $gate(CMC) VCMB $gate(VCMB) CMC $gate(CMC2)] {
        ota_riser $x 4.84 $lane($name)
        lappend drains($name) $x
    }
    paint_um m2 [expr {$gate(VCMB) - 0.1}] 8.84 21.1 9.16
    paint_um m1 [expr {$gate(VCMB) - 0.16}] 8.84 21.16 9.16
    lappend drains(VCMB) 21.0
    foreach name {IB CMC VCMB} {
        ota_via $gate($name) 1.54
        ota_vwire $gate($name) 0 1.54
    }

    # join the row in its channel
    foreach name {TAIL IB BP SINKN SINKP RS VCMB CMC CN} {
        set xs [lsort -real $drains($name)]
        ota_hwire $lane($name) [lindex $xs 0] [lindex $xs end]
        foreach x $xs {
            ota_via $x $lane($name)
        }
    }

    pin_um VSS m1 0 0 $width 1.16
    pin_um VDD m1 0 47.74 $width $height
    pin_um IB m2 [expr {$gate(IB) - 0.1}] 0 [expr {$gate(IB) + 0.1}] 0.5
    pin_um CMC m2 [expr {$gate(CMC) - 0.1}] 0 [expr {$gate(CMC) + 0.1}] 0.5
    pin_um VCMB m2 [expr {$gate(VCMB) - 0.1}] 0 [expr {$gate(VCMB) + 0.1}] 0.5
    pin_um OUTN m2 26.89 0 27.09 0.5
    pin_um INP m2 31.63 0 31.83 0.5
    pin_um INN m2 37.39 0 37.59 0.5
    pin_um OUTP m2 45.01 0 45.21 0.5
}
