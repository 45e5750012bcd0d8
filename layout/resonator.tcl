# Resonator core

set layout_dir [file dirname [file normalize [info script]]]
set gds_file [file join [file dirname $layout_dir] build layout resonator.gds]
foreach name {switch cmfb ota capacitors} {
    source [file join $layout_dir $name.tcl]
}

# Coordinates below are in um with the lower left corner of capgroup1 at the
# origin. The offset moves the lower left corner of the core to 0 0.
set offset_x 38.0
set offset_y 14.8

# Set the box to a rectangle given by two corners, snapped to the 5 nm grid
# These helpers keep clear of the names snap and tag, which are Magic
# commands that the device generators call.
proc grid_um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}
proc set_box {x1 y1 x2 y2} {
    global offset_x offset_y
    lassign [lsort -real [list $x1 $x2]] x1 x2
    lassign [lsort -real [list $y1 $y2]] y1 y2
    box values [grid_um [expr {$x1 + $offset_x}]] [grid_um [expr {$y1 + $offset_y}]] \
        [grid_um [expr {$x2 + $offset_x}]] [grid_um [expr {$y2 + $offset_y}]]
}

# Paint or erase one layer over a rectangle
proc rect {layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    paint $layer
}
proc clear {layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    erase $layer
}

# Draw horizontal and vertical wires by their centre lines
proc hwire {layer y x1 x2 width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}
proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# Paint a square pad centred at x y
proc pad {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Place vias and via stacks centred at x y, from metal level low to high
proc via {x y low high} {
    for {set level $low} {$level < $high} {incr level} {
        set below [expr {$level > $low}]
        set above [expr {$level + 1 < $high}]
        switch $level {
            1 {
                pad m1 $x $y 0.32
                pad m2 $x $y [expr {$above ? 0.38 : 0.32}]
                pad v1 $x $y 0.26
            }
            2 {
                pad m2 $x $y 0.38
                pad m3 $x $y [expr {$above ? 0.5 : 0.4}]
                pad v2 $x $y 0.28
            }
            3 {
                pad m3 $x $y [expr {$below ? 0.5 : 0.4}]
                pad m4 $x $y [expr {$below ? 0.5 : 0.4}]
                pad v3 $x $y 0.32
            }
        }
    }
}

# Place a cell with the lower left corner of its bounding box at x y,
# after the given flips (sideways, upsidedown)
proc place {cell name x y args} {
    global offset_x offset_y
    box values 0 0 0 0
    getcell $cell
    identify $name
    select cell $name
    foreach flip $args {$flip}
    move to [grid_um [expr {$x + $offset_x}]] [grid_um [expr {$y + $offset_y}]]
    select clear
}

# Label a net on the metal already painted around x y
proc label_net {name layer x y {port 0}} {
    set_box [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $name c $layer
    if {$port} {port make}
}

# Collect vertical metal3 lines, drawn once all their taps are known
set verticals [dict create]

proc vertical {key x width} {
    dict set ::verticals $key [list $x $width {} {}]
}

proc tap {key y {cut 1}} {
    lassign [dict get $::verticals $key] x width low high
    if {$low eq "" || $y < $low} {set low $y}
    if {$high eq "" || $y > $high} {set high $y}
    dict set ::verticals $key [list $x $width $low $high]
    if {$cut} {via $x $y 2 3}
    return $x
}

proc draw_verticals {} {
    dict for {key line} $::verticals {
        lassign $line x width low high
        if {$low eq ""} continue
        vwire m3 $x [expr {$low - 0.2}] [expr {$high + 0.2}] $width
    }
}

# Column frames
# A column runs beside one edge of a capacitor group, and u counts outwards
# from that edge. The switches sit at u 14 to 17. The plate and summing nets
# stay inside them, and clocks, supplies and the other nets run outside.
set strip_u {P1 18.0 P1B 18.8 P2 19.6 P2B 20.4 P1E 21.2 P1EB 22.0 P2E 22.8 P2EB 23.6
             HOLD 24.4 DP 25.2 DN 26.0 VCM 27.2 X2 28.0 DAC 28.8 VSS 29.9 VDD 31.0
             VREFP 36.5 VREFN 37.3}
set strip_u2 {P1 18.0 P1B 18.8 P2 19.6 P2B 20.4 P2E 21.2 P2EB 22.0 HOLD 22.8
              VCM 24.0 X1 24.8 VSS 26.0 VDD 27.2}
set edge_u 38.0

proc column {name edge dir nets} {
    global column_name column_edge column_dir
    set column_name $name
    set column_edge $edge
    set column_dir $dir
    foreach {net u} $nets {
        set width [expr {$net in {VSS VDD} ? 0.6 : 0.3}]
        vertical $name.$net [cx $u] $width
    }
}

proc cx {u} {
    return [expr {$::column_edge + $::column_dir * $u}]
}

proc urect {layer u1 y1 u2 y2} {
    rect $layer [cx $u1] $y1 [cx $u2] $y2
}

proc ustub {layer y u1 u2 height} {
    rect $layer [cx $u1] [expr {$y - $height / 2.0}] [cx $u2] [expr {$y + $height / 2.0}]
}

proc uvia {u y low high} {
    via [cx $u] $y $low $high
}

# Run a metal2 stub from u_from to the strip line of net at height y
proc strip_stub {y net u_from height} {
    set key $::column_name.$net
    set x [lindex [dict get $::verticals $key] 0]
    set u [expr {($x - $::column_edge) * $::column_dir}]
    set end [expr {$u > $u_from ? $u + 0.19 : $u - 0.19}]
    ustub m2 $y $u_from $end $height
    tap $key $y
}

# Height of a feature at offset in a row cell, upside down if flip
proc row_y {y0 flip offset} {
    return [expr {$flip ? $y0 + 6.0 - $offset : $y0 + $offset}]
}

# Tie both rails of a row cell to the supply lines. The side is 1 where the
# cell's outer edge faces the lines, -1 where its inner edge does. The vias
# sit near the cell's edge, and a rail shared by two rows is tied once.
set tied [dict create]
proc rail_stubs {y0 flip u_edge side} {
    set bottom [expr {$flip ? "VDD" : "VSS"}]
    set top [expr {$flip ? "VSS" : "VDD"}]
    foreach {net y1 y2 y} [list $bottom $y0 [expr {$y0 + 0.48}] [expr {$y0 + 0.16}] \
                              $top [expr {$y0 + 5.52}] [expr {$y0 + 6.0}] [expr {$y0 + 5.84}]] {
        set key $::column_name,[format %.2f [expr {$y1 < $y0 + 1.0 ? $y0 : $y0 + 6.0}]]
        if {[dict exists $::tied $key]} {
            set y [dict get $::tied $key]
            if {$u_edge == [dict get $::tied $key,u]} continue
        }
        dict set ::tied $key $y
        dict set ::tied $key,u $u_edge
        set u_via [expr {$u_edge + $side * 0.35}]
        set low [expr {min($y1, $y - 0.16)}]
        set high [expr {max($y2, $y + 0.16)}]
        urect m1 [expr {$u_edge - $side * 0.1}] $y1 [expr {$u_edge + $side * 0.6}] $y2
        urect m1 $u_edge $low [expr {$u_edge + $side * 0.6}] $high
        uvia $u_via $y 1 2
        strip_stub $y $net $u_via 0.26
    }
}

# Place a transmission gate in the switch strip, its inner terminal (A or B)
# facing the array, and feed its clocks and rails from the outer strip
proc tgate_row {name y0 flip inner ck ckb} {
    set mirror [expr {($::column_dir < 0) == ($inner eq "A")}]
    place_row tgate $name 14.0 17.0 $y0 $mirror $flip
    strip_stub [row_y $y0 $flip 0.915] $ck 17.0 0.26
    strip_stub [row_y $y0 $flip 4.47] $ckb 17.0 0.26
    rail_stubs $y0 $flip 17.0 1
    return [row_y $y0 $flip 2.33]
}

# Place a DAC level switch beyond the outer strip, with dac on its inner side
proc level_row {name y0 flip ck ckb level} {
    set mirror [expr {$::column_dir < 0}]
    place_row tgate $name 32.5 35.5 $y0 $mirror $flip
    strip_stub [row_y $y0 $flip 0.915] $ck 32.5 0.26
    strip_stub [row_y $y0 $flip 4.47] $ckb 32.5 0.26
    rail_stubs $y0 $flip 32.5 -1
    set y [row_y $y0 $flip 2.33]
    strip_stub $y DAC 32.6 0.32
    ustub m2 $y 35.4 $::edge_u 0.32
    tap $::column_name.$level $y
    return $y
}

# Place a reset T-switch across the switch strip and the inner region, with
# REF and CK on its outer edge, B on its inner edge and A at u 11.9. CK is
# taken from the shunt gate's track, which carries it to the outer edge.
proc tswitch_row {name y0 flip} {
    set mirror [expr {$::column_dir < 0}]
    place_row tswitch $name 5.6 17.0 $y0 $mirror $flip
    strip_stub [row_y $y0 $flip 4.47] HOLD 17.0 0.26
    strip_stub [row_y $y0 $flip 2.33] VCM 16.9 0.32
    rail_stubs $y0 $flip 17.0 1
    return [row_y $y0 $flip 2.33]
}

proc place_row {cell name u_inner u_outer y0 mirror flip} {
    set x [expr {min([cx $u_inner], [cx $u_outer])}]
    set flips {}
    if {$mirror} {lappend flips sideways}
    if {$flip} {lappend flips upsidedown}
    place $cell $name $x $y0 {*}$flips
}

# Lift the outer terminal of a switch at height y to metal4 and bring it
# over the cell to u_to
proc hop {y u_to} {
    uvia 16.6 $y 2 4
    ustub m4 $y 16.85 $u_to 0.5
}

# Metal3 ground plane of an inner region, less the holes (u1 y1 u2 y2) around
# vias and metal3 stubs
proc plane {u1 y1 u2 y2 holes} {
    urect m3 $u1 $y1 $u2 $y2
    foreach {hu1 hy1 hu2 hy2} $holes {
        clear m3 [cx $hu1] $hy1 [cx $hu2] $hy2
    }
}

# Ground shields on metal4, tied down to the metal3 plane every few um
# except near the listed x or y positions
proc shield {x1 y1 x2 y2 {skip {}}} {
    rect m4 $x1 $y1 $x2 $y2
    lassign [lsort -real [list $x1 $x2]] x1 x2
    lassign [lsort -real [list $y1 $y2]] y1 y2
    set along [expr {$x2 - $x1 > $y2 - $y1}]
    set start [expr {$along ? $x1 : $y1}]
    set stop [expr {$along ? $x2 : $y2}]
    for {set t [expr {$start + 1.0}]} {$t < $stop - 0.8} {set t [expr {$t + 6.0}]} {
        set near 0
        foreach s $skip {
            if {abs($t - $s) < 1.5} {set near 1}
        }
        if {$near} continue
        if {$along} {
            pad v3 $t [expr {($y1 + $y2) / 2.0}] 0.32
        } else {
            pad v3 [expr {($x1 + $x2) / 2.0}] $t 0.32
        }
    }
}

# Place the cells
proc place_cells {} {
    draw_tgate
    draw_tswitch
    draw_cmfb
    draw_ota
    draw_capgroup1
    draw_capgroup2
    load resonator -quiet

    place capgroup1 XCAP1 0 0
    place capgroup2 XCAP2 88.02 214.4 upsidedown
    place ota XOTA1 109.71 109.0 sideways
    place ota XOTA2 109.71 158.0 sideways upsidedown
    place cmfb XCMFB1 186.0 122.0 upsidedown
    place cmfb XCMFB2 186.0 160.0
}

# Draw the ground planes under the plate and summing nets
proc draw_planes {} {
    column L1 0.0 -1 {}
    plane 0 42.0 13.6 101.9 {8.8 44.8 10.2 46.2  11.2 48.9 12.6 50.3  0 77.5 5.7 79.1  0 80.5 2.7 82.1}
    column R1 295.0 1 {}
    plane 0 42.0 13.6 101.9 {8.8 55.4 10.2 56.8  11.2 66.7 12.6 68.1  0 81.5 2.7 83.1}
    set b 214.4
    column L2 88.02 -1 {}
    plane 0 [expr {$b - 0.3}] 13.6 [expr {$b + 56.0}] [list 0 [expr {$b + 19.5}] 2.7 [expr {$b + 21.1}] \
        11.2 [expr {$b + 47.1}] 12.6 [expr {$b + 48.5}]  8.8 [expr {$b + 52.0}] 10.2 [expr {$b + 53.4}]]
    column R2 206.98 1 {}
    plane 0 [expr {$b - 0.3}] 13.6 [expr {$b + 56.0}] [list 0 [expr {$b + 18.5}] 2.7 [expr {$b + 20.1}] \
        11.2 [expr {$b + 36.3}] 12.6 [expr {$b + 37.7}]  8.8 [expr {$b + 43.0}] 10.2 [expr {$b + 44.4}]]

    # channels to the OTAs
    rect m3 -13.6 101.9 308.6 108.6
    rect m3 74.42 207.4 220.58 214.1
    foreach x {144.62 150.38} {
        foreach y {105.5 210.5} {
            clear m3 [expr {$x - 0.7}] [expr {$y - 0.7}] [expr {$x + 0.7}] [expr {$y + 0.7}]
        }
    }
}

# Draw the switches beside the left edge of capgroup1 (p side of I1)
proc draw_left_i1 {} {
    column L1 0.0 -1 $::strip_u

    # feedback sampling
    set y1 [tgate_row XFBCMP 16.0 0 A P2 P2B]
    strip_stub $y1 VCM 16.9 0.32
    set y2 [tgate_row XFB1P 22.0 1 A P1 P1B]
    strip_stub $y2 X2 16.9 0.32
    ustub m2 $y1 14.1 4.85 0.32
    ustub m2 $y2 14.1 4.85 0.32
    urect m2 4.85 [expr {$y1 - 0.16}] 5.15 [expr {$y2 + 0.16}]
    uvia 5.0 22.32 2 3
    urect m3 0 22.02 5.0 22.62

    # top plate switches
    set y3 [tgate_row XTOP1PC 38.0 0 A P1E P1EB]
    strip_stub $y3 VCM 16.9 0.32
    set y4 [tgate_row XTOP1PS 44.0 1 A P2 P2B]
    set y5 [tswitch_row XRST1P 50.0 0]
    ustub m2 $y3 14.1 9.35 0.32
    ustub m2 $y4 14.1 9.35 0.32
    urect m2 9.35 [expr {$y3 - 0.16}] 9.65 [expr {$y4 + 0.16}]
    uvia 9.5 45.5 2 4
    urect m4 0 44.1 9.75 46.9
    shield [cx 0] 47.35 [cx 9.0] 48.25

    # summing node
    hop $y4 11.4
    urect m4 11.65 [expr {$y4 - 0.25}] 12.15 49.9
    urect m2 11.76 49.41 12.04 50.05
    uvia 11.9 49.6 2 4
    urect m4 0 48.7 12.15 49.9
    urect m4 10.6 48.7 11.4 106.0
    shield [cx 9.35] 50.4 [cx 9.85] 104.5
    shield [cx 12.6] 50.4 [cx 13.1] 107.0

    # integrator output
    output_drop $y5 102.75 81.28

    # input and DAC sampling
    set y6 [tgate_row XIN1P 72.0 0 A P1 P1B]
    ustub m2 $y6 16.9 $::edge_u 0.32
    set y7 [tgate_row XDAC1P 78.0 1 A P2 P2B]
    strip_stub $y7 DAC 16.9 0.32
    ustub m2 $y6 14.1 4.85 0.32
    ustub m2 $y7 14.1 4.85 0.32
    urect m2 4.85 [expr {$y6 - 0.16}] 5.15 [expr {$y7 + 0.16}]
    uvia 5.0 78.28 2 3
    urect m3 0 77.98 5.0 78.58
    level_row XREFPH 78.0 1 DN DP VREFP
    level_row XREFPL 84.0 0 DP DN VREFN
}

# Draw the switches beside the right edge of capgroup1 (n side of I1)
proc draw_right_i1 {} {
    column R1 295.0 1 $::strip_u

    # feedback sampling
    set y1 [tgate_row XFBCMN 8.0 0 A P2 P2B]
    strip_stub $y1 VCM 16.9 0.32
    set y2 [tgate_row XFB1N 14.0 1 A P1 P1B]
    strip_stub $y2 X2 16.9 0.32
    ustub m2 $y1 14.1 4.85 0.32
    ustub m2 $y2 14.1 4.85 0.32
    urect m2 4.85 [expr {$y1 - 0.16}] 5.15 21.51
    uvia 5.0 21.32 2 3
    urect m3 0 21.02 5.0 21.62

    # input and DAC sampling
    set y3 [tgate_row XIN1N 26.0 0 A P1 P1B]
    ustub m2 $y3 16.9 $::edge_u 0.32
    set y4 [tgate_row XDAC1N 32.0 1 A P2 P2B]
    strip_stub $y4 DAC 16.9 0.32
    ustub m2 $y3 14.1 3.85 0.32
    ustub m2 $y4 14.1 3.85 0.32
    urect m2 3.85 23.13 4.15 [expr {$y4 + 0.16}]
    uvia 4.0 23.32 2 3
    urect m3 0 23.02 4.0 23.62
    level_row XREFNL 32.0 1 DP DN VREFP
    level_row XREFNH 38.0 0 DN DP VREFN

    # top plate switches
    set y5 [tgate_row XTOP1NS 49.0 1 A P2 P2B]
    set y6 [tgate_row XTOP1NC 55.0 0 A P1E P1EB]
    strip_stub $y6 VCM 16.9 0.32
    set y7 [tswitch_row XRST1N 61.0 1]
    ustub m2 $y5 14.1 9.35 0.32
    ustub m2 $y6 14.1 9.35 0.32
    urect m2 9.35 [expr {$y5 - 0.16}] 9.65 [expr {$y6 + 0.16}]
    uvia 9.5 56.1 2 4
    urect m4 0 54.7 9.75 57.5
    shield [cx 0] 53.35 [cx 9.0] 54.25

    # summing node
    hop $y5 11.4
    urect m4 0 51.7 12.15 52.9
    urect m4 10.6 51.7 11.4 106.0
    urect m2 11.76 66.95 12.04 67.59
    uvia 11.9 67.4 2 4
    urect m4 11.4 67.15 12.15 67.65
    shield [cx 9.35] 58.0 [cx 9.85] 104.5
    shield [cx 12.6] 53.4 [cx 13.1] 107.0 {67.4}

    # integrator output
    output_drop $y7 102.75 82.28
}

# Bring an integrator output from the reset switch's terminal at height y
# along metal2 at u 2 to y_end, and down to its metal3 line at y_via. The
# run starts at the stub's far edge.
proc output_drop {y y_end y_via} {
    ustub m2 $y 5.7 1.85 0.32
    urect m2 1.85 [expr {$y_end > $y ? $y - 0.16 : $y + 0.16}] 2.15 $y_end
    uvia 2.0 $y_via 2 3
    urect m3 0 [expr {$y_via - 0.3}] 2.0 [expr {$y_via + 0.3}]
}

# Place I2's pair of x1 sampling switches (XIN2 side to X1 in P2, its C
# switch to VCM in P1) from height y0, joined on metal2 and taken to metal3
proc x1_sampling {side y0} {
    set y4 [tgate_row XIN2$side $y0 0 A P2 P2B]
    strip_stub $y4 X1 16.9 0.32
    set y5 [tgate_row XIN2${side}C [expr {$y0 + 6.0}] 1 A P1 P1B]
    strip_stub $y5 VCM 16.9 0.32
    ustub m2 $y4 14.1 4.85 0.32
    ustub m2 $y5 14.1 4.85 0.32
    urect m2 4.85 [expr {$y4 - 0.16}] 5.15 [expr {$y5 + 0.16}]
    uvia 5.0 [expr {$y0 + 6.08}] 2 3
    urect m3 0 [expr {$y0 + 5.78}] 5.0 [expr {$y0 + 6.38}]
}

# Draw the switches beside the left edge of capgroup2 (p side of I2)
proc draw_left_i2 {} {
    column L2 88.02 -1 $::strip_u2
    set b 214.4

    # top plate switches
    set y1 [tswitch_row XRST2P [expr {$b + 41.4}] 1]
    set y2 [tgate_row XTOP2PS [expr {$b + 47.4}] 0 A P1 P1B]
    set y3 [tgate_row XTOP2PC [expr {$b + 53.4}] 1 A P2E P2EB]
    strip_stub $y3 VCM 16.9 0.32
    ustub m2 $y2 14.1 9.35 0.32
    ustub m2 $y3 14.1 9.35 0.32
    urect m2 9.35 [expr {$y2 - 0.16}] 9.65 [expr {$y3 + 0.16}]
    uvia 9.5 [expr {$b + 52.7}] 2 4
    urect m4 0 [expr {$b + 52.1}] 9.75 [expr {$b + 53.3}]
    shield [cx 0] [expr {$b + 50.75}] [cx 9.0] [expr {$b + 51.65}]

    # summing node
    hop $y2 11.4
    urect m4 0 [expr {$b + 49.1}] 12.15 [expr {$b + 50.3}]
    urect m2 11.76 [expr {$b + 47.35}] 12.04 [expr {$b + 47.99}]
    uvia 11.9 [expr {$b + 47.8}] 2 4
    urect m4 11.4 [expr {$b + 47.55}] 12.15 [expr {$b + 49.1}]
    urect m4 10.6 210.0 11.4 [expr {$b + 50.3}]
    shield [cx 9.35] 211.5 [cx 9.85] [expr {$b + 48.6}]
    shield [cx 12.6] 209.0 [cx 13.1] [expr {$b + 49.0}] [list [expr {$b + 47.8}]]

    # integrator output
    output_drop $y1 213.25 [expr {$b + 20.32}]

    x1_sampling P [expr {$b + 68.0}]
}

# Draw the switches beside the right edge of capgroup2 (n side of I2)
proc draw_right_i2 {} {
    column R2 206.98 1 $::strip_u2
    set b 214.4

    # top plate switches
    set y1 [tswitch_row XRST2N [expr {$b + 30.6}] 1]
    set y2 [tgate_row XTOP2NC [expr {$b + 36.6}] 0 A P2E P2EB]
    strip_stub $y2 VCM 16.9 0.32
    set y3 [tgate_row XTOP2NS [expr {$b + 42.6}] 1 A P1 P1B]
    ustub m2 $y2 14.1 9.35 0.32
    ustub m2 $y3 14.1 9.35 0.32
    urect m2 9.35 [expr {$y2 - 0.16}] 9.65 [expr {$y3 + 0.16}]
    uvia 9.5 [expr {$b + 43.7}] 2 4
    urect m4 0 [expr {$b + 43.1}] 9.75 [expr {$b + 44.3}]
    shield [cx 0] [expr {$b + 44.75}] [cx 9.0] [expr {$b + 45.65}]

    # summing node
    hop $y3 11.4
    urect m4 0 [expr {$b + 46.1}] 12.15 [expr {$b + 47.3}]
    urect m4 10.6 210.0 11.4 [expr {$b + 47.3}]
    urect m2 11.76 [expr {$b + 36.55}] 12.04 [expr {$b + 37.19}]
    uvia 11.9 [expr {$b + 37.0}] 2 4
    urect m4 11.4 [expr {$b + 36.75}] 12.15 [expr {$b + 37.25}]
    shield [cx 9.35] 211.5 [cx 9.85] [expr {$b + 42.6}]
    shield [cx 12.6] 209.0 [cx 13.1] [expr {$b + 45.55}] [list [expr {$b + 37.0}]]

    # integrator output
    output_drop $y1 213.25 [expr {$b + 19.32}]

    x1_sampling N [expr {$b + 69.0}]
}

# Draw the channels between the capacitor groups and the OTAs. Each carries the
# summing nodes on metal4 between ground shields, and the other OTA nets on
# metal2 under the metal3 plane.
proc draw_channels {} {
    foreach mirror {0 1} {
        # mirror the second channel about the line between the OTAs
        set flip [list apply {{mirror y} {expr {$mirror ? 316.0 - $y : $y}}} $mirror]
        set outer [{*}$flip 102.6]
        set vcmb [{*}$flip 103.4]
        set cmc [{*}$flip 104.2]
        set sum [{*}$flip 105.5]
        set bias [{*}$flip 108.2]
        set edge [{*}$flip 109.0]
        set rail [{*}$flip 109.83]

        # OTA outputs, common-mode nets and bias
        if {$mirror} {
            hwire m2 $outer 85.87 137.1 0.3
            hwire m2 $outer 155.02 229.65 0.3
            hwire m2 $vcmb 161.285 227.85 0.3
        } else {
            hwire m2 $outer -2.15 137.1 0.3
            hwire m2 $outer 155.02 297.15 0.3
            hwire m2 $vcmb 161.285 221.55 0.3
        }
        hwire m2 $cmc 164.485 191.65 0.3
        if {$mirror} {
            hwire m2 $bias 179.385 182.55 0.3
            vwire m2 182.425 199.0 [expr {$bias + 0.15}] 0.25
        } else {
            hwire m2 $bias 179.385 184.35 0.3
            vwire m2 184.2 [expr {$bias - 0.15}] 118.0 0.3
        }
        foreach {x width y} [list 137.0 0.2 $outer 155.12 0.2 $outer 161.445 0.32 $vcmb \
                                 164.645 0.32 $cmc 179.545 0.32 $bias 144.62 0.2 $sum 150.38 0.2 $sum] {
            set end [expr {$y < $edge ? $y - 0.15 : $y + 0.15}]
            vwire m2 $x $end [expr {$edge + ($mirror ? -0.05 : 0.05)}] $width
        }

        # summing nodes
        foreach x {144.62 150.38} {
            via $x $sum 2 4
        }
        if {$mirror} {
            hwire m4 $sum 76.62 144.87 1.0
            hwire m4 $sum 150.13 218.38 1.0
            shield 78.17 211.5 216.83 212.0
            shield 74.92 209.0 220.08 209.5
        } else {
            hwire m4 $sum -11.4 144.87 1.0
            hwire m4 $sum 150.13 306.4 1.0
            shield -9.85 104.0 304.85 104.5
            shield -13.1 106.5 308.1 107.0
        }

        # ground the OTA's VSS rail from the plane
        foreach x {112.0 116.0 120.0 124.0 128.0 133.0 141.0 147.5} {
            via $x $rail 1 3
            vwire m3 $x [{*}$flip 108.4] $rail 0.4
        }
    }
}

# Run the crossing lines over the OTAs' common VDD rail and through the gap
# between the CMFBs. x1p goes to CMFB1, x2p to CMFB2 and the right I1
# column, and x2n to the left I1 column. Ground lines in the gap keep them
# off the clock lines along the CMFB edges.
proc draw_band {} {
    # x1p up from the channel, along the rail and down to CMFB1
    vwire m2 104.0 102.45 110.2 0.3
    via 104.0 110.0 2 3
    vwire m3 104.0 109.8 157.2 0.3
    via 104.0 157.0 2 3
    hwire m2 157.0 103.81 183.65 0.3
    vwire m2 183.5 146.87 157.15 0.3
    hwire m2 147.0 183.35 186.3 0.26

    # x2p down from the upper channel, along the rail, up to CMFB2 and on
    vwire m2 105.0 205.8 213.55 0.3
    via 105.0 206.0 2 3
    vwire m3 105.0 157.6 206.2 0.3
    via 105.0 157.8 2 3
    hwire m2 157.8 104.81 323.19 0.3
    tap R1.X2 157.8
    via 184.6 157.8 2 3
    vwire m3 184.6 157.6 169.2 0.3
    via 184.6 169.0 2 3
    hwire m2 169.0 184.41 186.3 0.26

    # x2n through the gap and along the rail
    hwire m2 158.6 -28.19 229.69 0.3
    tap L1.X2 158.6

    # tie the CMFB grounds across the gap
    rect m1 186.0 155.52 218.1 160.48
    foreach y {156.75 159.5} {
        hwire m2 $y 185.0 220.59 0.4
        foreach x {190.0 198.0 206.0 214.0} {
            via $x $y 1 2
        }
        tap bus.VSS $y
    }
}

# Run the lines on the right of the CMFBs and tap them
proc draw_cmfb_bus {} {
    foreach {net x width} {VDD 219.4 0.6 VSS 220.4 0.6 vcmb1 221.4 0.3 x1n 222.3 0.3 VCM 223.2 0.3
                           P1 224.1 0.3 P2 225.0 0.3 P1B 225.9 0.3 P2B 226.8 0.3 vcmb2 227.7 0.3
                           X2N 229.5 0.3} {
        vertical bus.$net $x $width
    }

    # reach down into the lower channel and up into the upper one
    tap bus.VSS 108.4 0
    tap bus.VSS 213.8 0
    foreach {net x y} {vcmb1 221.4 103.4 x1n 222.3 102.6} {
        vwire m2 $x [expr {$y - 0.15}] 110.2 0.3
        tap bus.$net 110.0
    }
    vwire m2 227.7 205.8 212.75 0.3
    tap bus.vcmb2 206.0
    vwire m2 229.5 211.8 213.55 0.3
    tap bus.X2N 212.0
    tap bus.X2N 158.6

    # pins on the right edges of CMFB1 and CMFB2
    foreach {net y height} {x1n 136.0 0.26 vcmb1 146.2 0.26 VCM 146.9 0.26 P2B 151.53 0.32
                            P1B 154.57 0.26 P2 155.085 0.26 P1 155.72 0.26
                            P1 160.28 0.26 P2 160.915 0.26 P1B 161.43 0.26 P2B 164.47 0.32
                            VCM 169.1 0.26 vcmb2 169.8 0.26 X2N 180.0 0.26} {
        set x [lindex [dict get $::verticals bus.$net] 0]
        hwire m2 $y 217.9 [expr {$x + 0.19}] $height
        tap bus.$net $y
    }

    # CMFB supplies from their right-hand VDD straps
    foreach y {124.0 128.0 188.0 192.0} {
        rect m1 217.8 [expr {$y - 0.16}] 218.61 [expr {$y + 0.16}]
        via 218.45 $y 1 2
        hwire m2 $y 218.29 219.59 0.32
        tap bus.VDD $y
    }

    # CMFB common-mode lines
    vwire m2 191.5 104.05 122.3 0.2
    vwire m2 191.5 193.7 211.95 0.2

    # feeds from the right I1 column
    foreach {net y} {VDD 140.0 P1 147.8 P2 148.6 P1B 149.4 P2B 150.2 VCM 166.0} {
        set x1 [lindex [dict get $::verticals bus.$net] 0]
        set x2 [lindex [dict get $::verticals R1.$net] 0]
        hwire m2 $y [expr {$x1 - 0.19}] [expr {$x2 + 0.19}] 0.3
        tap bus.$net $y
        tap R1.$net $y
    }
}

# Join the left and right columns under capgroup1, with the port ends at the
# left edge
proc draw_trunk {} {
    rect m4 0 -1.6 295.0 0
    rect m3 0.5 -2.2 294.5 -0.4
    for {set x 2.5} {$x < 290.0} {set x [expr {$x + 5.0}]} {
        pad v2 $x -1.9 0.28
        pad v3 [expr {$x + 2.5}] -1.0 0.32
    }
    set lines {VSS -1.9 1.0 VREFP -2.85 0.3 VREFN -3.45 0.3 VCM -4.05 0.3}
    set y -5.55
    foreach net {P1 P1B P2 P2B P1E P1EB P2E P2EB HOLD DP DN} {
        lappend lines $net $y 0.3
        set y [expr {$y - 0.8}]
    }
    lappend lines VDD -14.5 0.6
    foreach {net y width} $lines {
        set x2 [lindex [dict get $::verticals R1.$net] 0]
        hwire m2 $y -38.0 [expr {$x2 + 0.35}] $width
        tap L1.$net $y
        tap R1.$net $y
    }
    hwire m2 -4.8 -30.2 325.2 0.4
    tap L1.VSS -4.8
    tap R1.VSS -4.8
}

# Join the I1 columns to the I2 columns
proc draw_jogs {} {
    set y 232.0
    foreach net {P1 P1B P2 P2B P2E P2EB HOLD VCM VSS VDD} {
        set width [expr {$net in {VSS VDD} ? 0.5 : 0.3}]
        if {$net eq "VSS"} {set y [expr {$y + 0.1}]}
        foreach {lower upper} {L1 L2 R1 R2} {
            set x1 [lindex [dict get $::verticals $lower.$net] 0]
            set x2 [lindex [dict get $::verticals $upper.$net] 0]
            lassign [lsort -real [list $x1 $x2]] x1 x2
            hwire m2 $y [expr {$x1 - 0.35}] [expr {$x2 + 0.35}] $width
            tap $lower.$net $y
            tap $upper.$net $y
        }
        set y [expr {$y + ($net eq "VSS" ? 1.0 : 0.8)}]
    }
}

# Bring x1 up to the I2 columns and VDD to the OTAs
proc draw_risers {} {
    foreach {x y net} {63.22 102.6 L2.X1 231.78 102.6 R2.X1} {
        vwire m2 $x [expr {$y - 0.15}] 110.2 0.3
        tap $net 110.0
    }
    via 110.3 140.0 1 2
    hwire m2 140.0 -31.19 110.46 0.3
    tap L1.VDD 140.0
}

# Ports and probed nets
proc draw_labels {} {
    foreach {net x y layer} {
        VDD -37.7 -14.5 m2  VSS -37.7 -1.9 m2  INP -37.8 74.33 m2  INN 332.8 28.33 m2
        VREFP -37.8 81.67 m2  VREFN -37.8 86.33 m2  VCM -37.7 -4.05 m2
        P1 -37.7 -5.55 m2  P1B -37.7 -6.35 m2  P1E -37.7 -8.75 m2  P1EB -37.7 -9.55 m2
        P2 -37.7 -7.15 m2  P2B -37.7 -7.95 m2  P2E -37.7 -10.35 m2  P2EB -37.7 -11.15 m2
        DP -37.7 -12.75 m2  DN -37.7 -13.55 m2  HOLD -37.7 -11.95 m2
        IB1 184.2 117.5 m2  IB2 182.42 199.5 m2  X2P 260.0 157.8 m2  X2N 60.0 158.6 m2} {
        label_net $net $layer $x $y 1
    }
    foreach {net x y layer} {
        sum1p 60.0 105.5 m4  sum1n 240.0 105.5 m4  sum2p 110.0 210.5 m4  sum2n 190.0 210.5 m4
        x1p 60.0 102.6 m2  x1n 240.0 102.6 m2  cmc1 180.0 104.2 m2  cmc2 180.0 211.8 m2
        top1p -5.0 45.5 m4  top1n 300.0 56.1 m4  top2p 83.02 267.1 m4  top2n 211.98 258.1 m4} {
        label_net $net $layer $x $y
    }
}

if {[catch {
    file delete -force $gds_file
    file mkdir [file dirname $gds_file]
    foreach step {
        place_cells draw_planes draw_left_i1 draw_right_i1 draw_left_i2 draw_right_i2
        draw_channels draw_cmfb_bus draw_band draw_trunk draw_jogs draw_risers
        draw_verticals draw_labels
    } {
        puts "resonator: $step"
        $step
    }
    select top cell
    gds write $gds_file
} problem]} {
    puts stderr "resonator: $problem"
    puts stderr $errorInfo
    exit 1
}
puts "resonator: wrote $gds_file"
quit -noprompt
