# Switched-capacitor CMFB cell

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# Place a square pad of half size r on a layer
proc cmfb_pad {layer x y r} {
    paint_um $layer [expr {$x - $r}] [expr {$y - $r}] [expr {$x + $r}] [expr {$y + $r}]
}

# Place a via stack centred at x y, from metal level low to metal level high
proc cmfb_via {x y low high} {
    for {set level $low} {$level < $high} {incr level} {
        switch $level {
            1 {cmfb_pad m1 $x $y 0.16; cmfb_pad m2 $x $y 0.16; cmfb_pad v1 $x $y 0.13}
            2 {cmfb_pad m2 $x $y 0.25; cmfb_pad m3 $x $y 0.25; cmfb_pad v2 $x $y 0.14}
            3 {cmfb_pad m3 $x $y 0.25; cmfb_pad m4 $x $y 0.25; cmfb_pad v3 $x $y 0.16}
        }
    }
}

# Draw vertical and horizontal wires, 0.3 um wide on met3 and met4
proc cmfb_vwire {layer x y1 y2} {
    set r [expr {$layer in {m1 m2} ? 0.1 : 0.15}]
    paint_um $layer [expr {$x - $r}] $y1 [expr {$x + $r}] $y2
}
proc cmfb_hwire {layer y x1 x2} {
    set r [expr {$layer in {m1 m2} ? 0.13 : 0.15}]
    paint_um $layer $x1 [expr {$y - $r}] $x2 [expr {$y + $r}]
}

# Common-mode feedback, 32.1 x 34 um. The switch row (P1 group left, P2
# group right) is at the bottom, with a channel of met1 lanes above it, then
# the refresh pair and the sense pair.
proc draw_cmfb {} {
    if {[cellname list exists tgate] eq 0} {draw_tgate}
    if {[cellname list exists cmfb] ne 0} {return}
    load cmfb -quiet
    set width 32.1
    set height 34.0
    set center [expr {$width / 2}]

    # draw rails, n-well and VDD straps
    paint_um nwell 0 2.6 $width 6.0
    paint_um m1 0 0 $width 0.48
    paint_um m1 0 5.52 $width 6.0
    paint_um m1 0 [expr {$height - 0.48}] $width $height
    paint_um m1 0 5.52 0.3 $height
    paint_um m1 [expr {$width - 0.3}] 5.52 $width $height

    # place switches, stubs to verticals
    set switches {
        XSHPB 1 OUTP RPB
        XSHPT 1 CMC RPT
        XSHNT 0 RNT CMC
        XSHNB 0 RNB OUTN
        XCHPB 1 VCM RPB
        XCHPT 1 VCMB RPT
        XCHNT 0 RNT VCMB
        XCHNB 0 RNB VCM
    }
    set index 0
    foreach {name mirrored left right} $switches {
        set x [expr {0.9 + 3.9 * $index}]
        box ${x}um 0um ${x}um 0um
        getcell tgate
        identify $name
        if {$mirrored} {
            select cell $name
            sideways
        }
        set left_x($index) $x

        paint_um m2 [expr {$x - 0.34}] 2.17 $x 2.49
        paint_um m2 [expr {$x + 3.0}] 2.17 [expr {$x + 3.34}] 2.49
        lappend vertical($left) [expr {$x - 0.24}]
        lappend vertical($right) [expr {$x + 3.24}]
        incr index
    }

    # bridge the tracks within each group
    foreach index {0 1 2 4 5 6} {
        set x [expr {$left_x($index) + 3.0}]
        paint_um m2 $x 0.785 [expr {$x + 0.9}] 1.045
        cmfb_via [expr {$x - 0.3}] 4.47 1 2
        cmfb_via [expr {$x + 1.2}] 4.47 1 2
        paint_um m1 [expr {$x - 0.3}] 4.34 [expr {$x + 1.2}] 4.60
    }

    # run P1 and P1B to the right
    set x [expr {$left_x(3) + 2.53}]
    paint_um m2 [expr {$x - 0.13}] 0.15 [expr {$x + 0.13}] 1.045
    paint_um m2 [expr {$x - 0.13}] 0.15 $width 0.41
    cmfb_via $x 4.47 1 2
    paint_um m1 [expr {$x - 0.13}] 1.43 [expr {$x + 0.13}] 4.47
    cmfb_via $x 1.43 1 2
    paint_um m2 $x 1.30 $width 1.56

    # bring P2 and P2B out
    set x [expr {$left_x(7) + 3.0}]
    paint_um m2 $x 0.785 $width 1.045
    cmfb_via [expr {$x - 0.3}] 4.47 1 2
    paint_um m1 [expr {$x - 0.3}] 4.34 $width 4.60
    cmfb_via [expr {$width - 0.16}] 4.47 1 2

    # join the stubs in the channel
    set lane_y {6.4 6.9 7.4 7.9 8.4 8.9}
    set lanes {RPB 0 CMC 1 VCM 1 RPT 2 RNT 3 RNB 4 VCMB 5}
    foreach {net lane} $lanes {
        set y [lindex $lane_y $lane]
        set xs [lsort -real $vertical($net)]
        cmfb_hwire m1 $y [expr {[lindex $xs 0] - 0.16}] [expr {[lindex $xs end] + 0.16}]
        foreach x $xs {
            cmfb_vwire m2 $x 2.17 [expr {$y + 0.16}]
            cmfb_via $x $y 1 2
        }
        set lane_of($net) $y
    }

    # place each capacitor pair mirrored about the centre
    set refresh_y 11.2
    set sense_y 21.8
    box [expr {$center - 0.7 - 9.76}]um ${refresh_y}um [expr {$center - 0.7 - 9.76}]um ${refresh_y}um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCRP w 7.9 l 7.9
    select cell XCRP
    sideways
    box [expr {$center + 0.7}]um ${refresh_y}um [expr {$center + 0.7}]um ${refresh_y}um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCRN w 7.9 l 7.9
    box [expr {$center - 0.7 - 13.06}]um ${sense_y}um [expr {$center - 0.7 - 13.06}]um ${sense_y}um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCSP w 11.2 l 11.2
    select cell XCSP
    sideways
    box [expr {$center + 0.7}]um ${sense_y}um [expr {$center + 0.7}]um ${sense_y}um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCSN w 11.2 l 11.2

    # drop the refresh plates to their lanes
    foreach {net side x plate} {RPB -1 6.05 bottom RPT -1 10.05 top RNT 1 10.05 top RNB 1 6.05 bottom} {
        set x [expr {$center + $side * ($center - $x)}]
        set y0 $lane_of($net)
        if {$plate eq "bottom"} {
            set y1 10.75
            paint_um m3 [expr {$x - 0.35}] 10.5 [expr {$x + 0.35}] $refresh_y
            cmfb_via $x $y1 2 3
        } else {
            set y1 9.75
            paint_um m4 [expr {$x - 0.3}] 9.5 [expr {$x + 0.3}] [expr {$refresh_y + 0.6}]
            cmfb_via $x $y1 2 4
        }
        cmfb_via $x $y0 1 2
        cmfb_vwire m2 $x $y0 $y1
    }

    # connect the sense plates
    set y_outp [expr {$sense_y - 1.8}]
    set y_outn [expr {$sense_y - 1.8}]
    set y_cmc [expr {$sense_y - 1.45}]
    set x [lindex $vertical(OUTP) 0]
    cmfb_vwire m2 $x 2.17 $y_outp
    cmfb_hwire m2 $y_outp [expr {$x - 0.1}] 3.3
    cmfb_vwire m2 3.2 $y_outp [expr {$sense_y - 0.35}]
    paint_um m3 2.85 [expr {$sense_y - 0.7}] 3.55 $sense_y
    cmfb_via 3.2 [expr {$sense_y - 0.35}] 2 3
    cmfb_hwire m2 9.0 0 $x

    set x [lindex $vertical(OUTN) 0]
    set x_tab [expr {$width - 3.2}]
    cmfb_vwire m2 $x 2.17 $y_outn
    cmfb_hwire m2 $y_outn [expr {$x - 0.1}] $width
    cmfb_vwire m2 $x_tab $y_outn [expr {$sense_y - 0.35}]
    paint_um m3 [expr {$x_tab - 0.35}] [expr {$sense_y - 0.7}] [expr {$x_tab + 0.35}] $sense_y
    cmfb_via $x_tab [expr {$sense_y - 0.35}] 2 3

    set x [lindex [lsort -real $vertical(CMC)] 0]
    cmfb_vwire m2 $x $lane_of(CMC) $y_cmc
    cmfb_hwire m2 $y_cmc [expr {$x - 0.1}] 5.6
    paint_um m4 5.2 [expr {$y_cmc - 0.25}] 5.8 [expr {$sense_y + 0.6}]
    cmfb_via 5.5 $y_cmc 2 4
    cmfb_vwire m2 5.5 $y_cmc $height

    # mirror the CMC tongue on XCSN
    paint_um m4 [expr {$width - 5.8}] [expr {$y_cmc - 0.25}] [expr {$width - 5.2}] [expr {$sense_y + 0.6}]

    # tie the sense top plates
    set y [expr {$sense_y + 5.8}]
    paint_um m4 [expr {$center - 1.5}] [expr {$y - 0.5}] [expr {$center + 1.5}] [expr {$y + 0.5}]

    # bring VCM and VCMB out
    set x [lindex [lsort -real $vertical(VCM)] end]
    cmfb_vwire m2 $x $lane_of(VCM) 9.1
    cmfb_hwire m2 9.1 [expr {$x - 0.1}] $width
    set x [lindex [lsort -real $vertical(VCMB)] end]
    cmfb_vwire m2 $x $lane_of(VCMB) 9.8
    cmfb_hwire m2 9.8 [expr {$x - 0.1}] $width

    pin_um VSS m1 0 0 $width 0.48
    pin_um VDD m1 0 [expr {$height - 0.48}] $width $height
    pin_um P1 m2 [expr {$width - 0.5}] 0.15 $width 0.41
    pin_um P1B m2 [expr {$width - 0.5}] 1.30 $width 1.56
    pin_um P2 m2 [expr {$width - 0.5}] 0.785 $width 1.045
    pin_um P2B m2 [expr {$width - 0.32}] 4.31 $width 4.63
    pin_um VCM m2 [expr {$width - 0.5}] 8.97 $width 9.23
    pin_um VCMB m2 [expr {$width - 0.5}] 9.67 $width 9.93
    pin_um OUTN m2 [expr {$width - 0.5}] [expr {$y_outn - 0.13}] $width [expr {$y_outn + 0.13}]
    pin_um OUTP m2 0 8.87 0.5 9.13
    pin_um CMC m2 5.4 [expr {$height - 0.5}] 5.6 $height
}
