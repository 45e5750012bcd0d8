# Signal switch cells

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# Place a kit device with its lower left corner at x y
proc switch_device {type name x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    eval [list magic::gencell sky130::$type $name] $args
}

# Place a via1 of 0.26 um centred at x y, with metal1 and metal2 around it
proc switch_via1 {x y} {
    paint_um m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    paint_um m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    paint_um v1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Draw the rails, the n-well, and taps from x1 to x2
proc switch_rails {w h nwell_bottom x1 x2} {
    paint_um nwell 0 $nwell_bottom $w $h
    paint_um m1 0 0 $w 0.48
    paint_um m1 0 [expr {$h - 0.48}] $w $h

    # tap the substrate under VSS
    # The tap keeps 0.14 um from the cell edge, so that two cells can share
    # their VSS rail upside down and keep the taps 0.28 um apart.
    paint_um psd $x1 0.14 $x2 0.45
    paint_um psc [expr {$x1 + 0.12}] 0.21 [expr {$x2 - 0.12}] 0.38
    paint_um li [expr {$x1 + 0.02}] 0.21 [expr {$x2 - 0.02}] 0.38
    paint_um mcon [expr {$x1 + 0.2}] 0.21 [expr {$x2 - 0.2}] 0.38

    # tap the n-well under VDD
    set y [expr {$h - 0.48}]
    paint_um nsd $x1 $y $x2 [expr {$y + 0.3}]
    paint_um nsc [expr {$x1 + 0.12}] [expr {$y + 0.065}] [expr {$x2 - 0.12}] [expr {$y + 0.235}]
    paint_um li [expr {$x1 + 0.02}] [expr {$y + 0.065}] [expr {$x2 - 0.02}] [expr {$y + 0.235}]
    paint_um mcon [expr {$x1 + 0.2}] [expr {$y + 0.065}] [expr {$x2 - 0.2}] [expr {$y + 0.235}]

    pin_um VSS m1 0 0 $w 0.48
    pin_um VDD m1 0 [expr {$h - 0.48}] $w $h
}

# Transmission gate, 3 x 6 um
proc draw_tgate {} {
    if {[cellname list exists tgate] ne 0} {return}
    load tgate -quiet
    switch_rails 3.0 6.0 2.6 0.2 2.8

    # place devices, gates facing their tracks
    switch_device sky130_fd_pr__nfet_01v8_lvt tgate_n 1.135 0.75 \
        w 0.42 l 0.15 nf 1 guard 0 topc 0 botc 1
    switch_device sky130_fd_pr__pfet_01v8_lvt tgate_p 0.855 3.0 \
        w 0.84 l 0.35 nf 1 guard 0 topc 1 botc 0

    # run clock tracks across
    paint_um m1 1.34 0.785 1.66 1.045
    paint_um m2 0 0.785 3.0 1.045
    paint_um v1 1.37 0.785 1.63 1.045
    paint_um m1 1.34 4.34 1.66 4.60
    paint_um m2 0 4.34 3.0 4.60
    paint_um v1 1.37 4.34 1.63 4.60

    # bring A left and B right
    paint_um m1 1.065 1.19 1.295 3.31
    switch_via1 1.18 2.33
    paint_um m2 0 2.17 1.34 2.49
    paint_um m1 1.705 1.19 1.935 3.31
    switch_via1 1.82 2.33
    paint_um m2 1.66 2.17 3.0 2.49

    pin_um CK m2 0 0.785 3.0 1.045
    pin_um CKB m2 0 4.34 3.0 4.60
    pin_um A m2 0 2.17 0.5 2.49
    pin_um B m2 2.5 2.17 3.0 2.49
}

# T-switch, 11.4 x 6 um. XOUTER and XINNER abut on MID, and the inverter
# between XINNER and XSHUNT swaps the clock tracks for XSHUNT.
proc draw_tswitch {} {
    if {[cellname list exists tgate] eq 0} {draw_tgate}
    if {[cellname list exists tswitch] ne 0} {return}
    load tswitch -quiet
    switch_rails 11.4 6.0 2.6 6.07 8.33

    # place the gates
    foreach {name x} {XOUTER 0 XINNER 3.0 XSHUNT 8.4} {
        box ${x}um 0um ${x}um 0um
        getcell tgate
        identify $name
    }

    # place the control inverter
    set cx 7.0
    switch_device sky130_fd_pr__nfet_01v8 tswitch_n [expr {$cx - 0.365}] 0.75 \
        w 0.42 l 0.15 nf 1 guard 0 topc 0 botc 1
    switch_device sky130_fd_pr__pfet_01v8 tswitch_p [expr {$cx - 0.595}] 3.0 \
        w 0.84 l 0.25 nf 1 guard 0 topc 1 botc 0

    # tie inverter sources to rails
    paint_um m1 [expr {$cx + 0.105}] 1.19 [expr {$cx + 0.55}] 1.61
    paint_um m1 [expr {$cx + 0.31}] 0.4 [expr {$cx + 0.55}] 1.61
    paint_um m1 [expr {$cx + 0.155}] 3.31 [expr {$cx + 0.57}] 4.15
    paint_um m1 [expr {$cx + 0.33}] 3.31 [expr {$cx + 0.57}] 5.6

    # route CK to the gates and XSHUNT
    switch_via1 5.7 0.915
    paint_um m1 5.54 0.785 $cx 1.045
    paint_um m1 [expr {$cx - 0.16}] 0.785 [expr {$cx + 0.16}] 1.045
    paint_um v1 [expr {$cx - 0.13}] 0.785 [expr {$cx + 0.13}] 1.045
    paint_um m1 [expr {$cx - 0.16}] 4.34 [expr {$cx + 0.16}] 4.60
    paint_um v1 [expr {$cx - 0.13}] 4.34 [expr {$cx + 0.13}] 4.60
    paint_um m2 [expr {$cx - 0.16}] 0.755 [expr {$cx + 0.16}] 4.63
    paint_um m2 [expr {$cx - 0.16}] 4.34 8.4 4.60

    # route CKB to both tracks
    paint_um m1 [expr {$cx - 0.385}] 1.19 [expr {$cx - 0.105}] 4.15
    paint_um m1 [expr {$cx - 0.6}] 4.0 [expr {$cx - 0.31}] 4.60
    paint_um m1 5.54 4.34 [expr {$cx - 0.31}] 4.60
    switch_via1 5.7 4.47
    paint_um m1 [expr {$cx - 0.385}] 2.30 [expr {$cx + 0.76}] 2.56
    switch_via1 [expr {$cx + 0.6}] 2.43
    paint_um m2 [expr {$cx + 0.47}] 0.785 [expr {$cx + 0.73}] 2.59
    paint_um m2 [expr {$cx + 0.47}] 0.785 8.4 1.045

    # route MID over to XSHUNT
    switch_via1 3.0 2.33
    paint_um m1 2.87 2.33 3.13 5.03
    switch_via1 3.0 5.03
    paint_um m2 2.84 4.87 8.24 5.19
    switch_via1 8.08 5.03
    paint_um m1 7.95 2.33 8.21 5.03
    switch_via1 8.08 2.33
    paint_um m2 7.92 2.17 8.4 2.49

    # bring A to the lower edge
    paint_um m2 6.0 2.17 6.44 2.49
    paint_um m2 6.16 0 6.44 2.49

    pin_um A m2 6.16 0 6.44 0.5
    pin_um B m2 0 2.17 0.5 2.49
    pin_um REF m2 10.9 2.17 11.4 2.49
    pin_um CK m2 0 0.785 0.5 1.045
}
