# Unit capacitor groups

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# Place a via2 centred at x y, with metal2 around it
proc capacitor_via2 {x y} {
    paint_um m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    paint_um via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Place a via4 of 1.18 um whose lower edge is at y
proc capacitor_via4 {x y} {
    paint_um via4 [expr {$x - 0.59}] $y [expr {$x + 0.59}] [expr {$y + 1.18}]
}

# Draw a two-row common-centroid array of MIM units ringed by dummies.
# lower and upper list the group of each inner column, left to right, and a
# group CS2P has the ports S2P_T and S2P_B. ptop and ntop give the order of
# the top-plate tracks of either half, bottom that of the bottom-plate tracks,
# and exits the channel (0 below, 1 above) where each bottom net leaves.
proc capacitor_array {cell lower upper ptop ntop bottom exits} {
    load $cell -quiet
    set pitch 19.56
    set height 16.1
    set columns [expr {[llength $lower] + 2}]
    set width [expr {1.62 + ($columns - 1) * $pitch + 19.54}]

    # find the bottom nets of either inner row
    set nets(below) {}
    set nets(above) {}
    foreach net $bottom {
        set group C[string range $net 0 end-2]
        if {[lsearch $lower $group] >= 0} {lappend nets(below) $net}
        if {[lsearch $upper $group] >= 0} {lappend nets(above) $net}
    }

    # stack the top-plate tracks and their ground shields in the channel
    set row0 1.62
    set row1 [expr {$row0 + $height + 2.2 + [llength $nets(below)]}]
    set channel [expr {$row1 + $height}]
    set shields [list [expr {$channel + 1.68}]]
    set y [expr {$channel + 3.08}]
    foreach half [list $ptop $ntop] {
        foreach net $half {
            if {$net eq "VSS"} {
                lappend shields $y
                set y [expr {$y + 1.4}]
            } else {
                set track(${net}_T) $y
                set y [expr {$y + 1.6}]
            }
        }
        if {$half eq $ptop} {set middle_shield $y}
        lappend shields $y
        set y [expr {$y + 1.4}]
    }
    set lower_shield [lindex $shields 0]
    set upper_shield [lindex $shields end]

    # place the remaining rows
    set row2 [expr {$upper_shield + 2.68}]
    set row3 [expr {$row2 + $height + 2.2 + [llength $nets(above)]}]
    set top [expr {$row3 + $height + 1.62}]
    set rows [list $row0 $row1 $row2 $row3]

    # assign the bottom-plate tracks, the nearest to the inner row first.
    # Unrelated metal3 must keep 1.34 um from a MIM (capm.11), hence 1.3 um from the plates.
    set k 0
    foreach net $nets(below) {
        set below($net) [expr {$row1 - 1.9 - $k}]
        incr k
    }
    set k 0
    foreach net $nets(above) {
        set above($net) [expr {$row2 + $height + 1.3 + $k}]
        incr k
    }

    # place the units, with dummies on the outer rows and columns
    set count 0
    for {set row 0} {$row < 4} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {1.62 + $column * $pitch}]
            set y [lindex $rows $row]
            set group ""
            if {$column > 0 && $column < $columns - 1} {
                if {$row == 1} {set group [lindex $lower [expr {$column - 1}]]}
                if {$row == 2} {set group [lindex $upper [expr {$column - 1}]]}
            }
            if {$group eq ""} {
                set name DUMMY$count
                incr count
            } else {
                if {![info exists index($group)]} {set index($group) 0}
                set name $group$index($group)
                incr index($group)
            }
            box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 15.7 l 15.7

            # short a dummy's plates and tie them to the shield on its right
            if {$group eq ""} {
                paint_um m4 [expr {$x + 15.5}] [expr {$y + 7.05}] [expr {$x + 18.0}] [expr {$y + 9.05}]
                if {$row == 0} {
                    paint_um m4 [expr {$x + 17.06}] 1.0 [expr {$x + 17.54}] [expr {$y + 1.0}]
                }
                if {$row == 3} {
                    paint_um m4 [expr {$x + 17.06}] [expr {$y + $height - 1.0}] [expr {$x + 17.54}] [expr {$top - 1.0}]
                }
                if {$row == 1} {
                    paint_um m4 [expr {$x + 4.96}] [expr {$y + $height - 0.45}] [expr {$x + 6.14}] [expr {$lower_shield + 0.5}]
                }
                if {$row == 2} {
                    paint_um m4 [expr {$x + 9.96}] [expr {$upper_shield + 0.5}] [expr {$x + 11.14}] [expr {$y + 0.45}]
                }
                continue
            }

            set net [string range $group 1 end]
            set stub [expr {$x + 8.05}]
            if {$row == 1} {
                # take the top plate up to its track.
                # The stub crosses the other tracks on metal5, so no top-plate wire runs over a bottom-plate one.
                set xs [expr {$x + 5.55}]
                paint_um m4 [expr {$xs - 0.59}] [expr {$channel - 0.45}] [expr {$xs + 0.59}] [expr {$channel + 1.28}]
                capacitor_via4 $xs [expr {$channel + 0.1}]
                capacitor_via4 $xs [expr {$track(${net}_T) + 0.01}]
                paint_um m5 [expr {$xs - 0.8}] [expr {$channel - 0.02}] [expr {$xs + 0.8}] [expr {$track(${net}_T) + 1.31}]

                # take the bottom plate down to its track on metal2
                set yt [expr {$below(${net}_B) + 0.3}]
                paint_um m3 [expr {$stub - 0.3}] [expr {$y - 0.66}] [expr {$stub + 0.3}] [expr {$y + 0.15}]
                capacitor_via2 $stub [expr {$y - 0.45}]
                capacitor_via2 $stub $yt
                paint_um m2 [expr {$stub - 0.2}] [expr {$yt - 0.2}] [expr {$stub + 0.2}] [expr {$y - 0.25}]
                lappend reach(below,${net}_B) $stub
            } else {
                set xs [expr {$x + 10.55}]
                paint_um m4 [expr {$xs - 0.59}] [expr {$y - 1.28}] [expr {$xs + 0.59}] [expr {$y + 0.45}]
                capacitor_via4 $xs [expr {$y - 1.28}]
                capacitor_via4 $xs [expr {$track(${net}_T) + 0.01}]
                paint_um m5 [expr {$xs - 0.8}] [expr {$track(${net}_T) - 0.11}] [expr {$xs + 0.8}] [expr {$y + 0.02}]

                set yt [expr {$above(${net}_B) + 0.3}]
                set y2 [expr {$y + $height}]
                paint_um m3 [expr {$stub - 0.3}] [expr {$y2 - 0.15}] [expr {$stub + 0.3}] [expr {$y2 + 0.66}]
                capacitor_via2 $stub [expr {$y2 + 0.45}]
                capacitor_via2 $stub $yt
                paint_um m2 [expr {$stub - 0.2}] [expr {$y2 + 0.25}] [expr {$stub + 0.2}] [expr {$yt + 0.2}]
                lappend reach(above,${net}_B) $stub
            }
            lappend reach(${net}_T) $xs
        }
    }

    # join each bottom net's two tracks on metal2 in a gap near the centre
    set centre [expr {$columns / 2}]
    set order {}
    for {set step 0} {$step < $columns} {incr step} {
        lappend order [expr {$centre - $step}] [expr {$centre + $step + 1}]
    }
    set gaps {}
    foreach gap $order {
        if {$gap >= 2 && $gap <= $columns - 2} {lappend gaps $gap}
    }
    set k 0
    foreach net $bottom {
        if {![info exists below($net)] || ![info exists above($net)]} continue
        set gap [lindex $gaps [expr {$k / 2}]]
        set xj [expr {1.62 + $gap * $pitch - 1.0 + ($k % 2 ? 0.35 : -0.35)}]
        set y1 [expr {$below($net) + 0.3}]
        set y2 [expr {$above($net) + 0.3}]
        capacitor_via2 $xj $y1
        capacitor_via2 $xj $y2
        paint_um m2 [expr {$xj - 0.2}] [expr {$y1 - 0.2}] [expr {$xj + 0.2}] [expr {$y2 + 0.2}]
        lappend reach(below,$net) $xj
        lappend reach(above,$net) $xj
        incr k
    }

    # run the bottom-plate tracks, p nets out to the left edge and n nets to the right
    foreach net $bottom exit $exits {
        foreach side {below above} {
            if {![info exists reach($side,$net)]} continue
            set xs [lsort -real $reach($side,$net)]
            set x1 [expr {[lindex $xs 0] - 0.3}]
            set x2 [expr {[lindex $xs end] + 0.3}]
            set y [set ${side}($net)]
            set pin ""
            if {($side eq "below") == ($exit == 0)} {
                if {[string index $net end-2] eq "P"} {
                    set x1 0
                    set pin [list 0 $y 1.0 [expr {$y + 0.6}]]
                } else {
                    set x2 $width
                    set pin [list [expr {$width - 1.0}] $y $width [expr {$y + 0.6}]]
                }
            }
            paint_um m3 $x1 $y $x2 [expr {$y + 0.6}]
            if {$pin ne ""} {pin_um $net m3 {*}$pin}
        }
    }

    # run the top-plate tracks out to the same edges
    foreach net [concat $ptop $ntop] {
        if {$net eq "VSS"} continue
        set xs [lsort -real $reach(${net}_T)]
        set y $track(${net}_T)
        if {[lsearch $ptop $net] >= 0} {
            paint_um m4 0 $y [expr {[lindex $xs end] + 0.59}] [expr {$y + 1.2}]
            pin_um ${net}_T m4 0 $y 1.0 [expr {$y + 1.2}]
        } else {
            paint_um m4 [expr {[lindex $xs 0] - 0.59}] $y $width [expr {$y + 1.2}]
            pin_um ${net}_T m4 [expr {$width - 1.0}] $y $width [expr {$y + 1.2}]
        }
    }

    # draw the ground bars, shields and the metal3 plane under the top-plate tracks
    paint_um m4 0 0 $width 1.6
    paint_um m4 0 [expr {$top - 1.6}] $width $top
    paint_um m4 0 [expr {$row0 + $height + 0.34}] $width [expr {$row1 - 0.34}]
    paint_um m4 0 [expr {$row2 + $height + 0.34}] $width [expr {$row3 - 0.34}]
    foreach y $shields {
        paint_um m4 0 $y $width [expr {$y + 1.0}]
    }
    paint_um m3 0 [expr {$channel + 1.2}] $width [expr {$row2 - 1.2}]
    for {set column 0} {$column <= $columns} {incr column} {
        set x [expr {1.62 + $column * $pitch}]
        paint_um m4 [expr {$x - 1.62}] 0 [expr {$x - 0.02}] [expr {$lower_shield + 1.0}]
        paint_um m4 [expr {$x - 1.62}] $upper_shield [expr {$x - 0.02}] $top
        foreach y $shields {
            paint_um via3 [expr {$x - 1.3}] [expr {$y + 0.2}] [expr {$x - 0.3}] [expr {$y + 0.8}]
        }
    }
    paint_um m4 0 $middle_shield 1.6 $upper_shield
    paint_um m4 [expr {$width - 1.6}] $lower_shield $width [expr {$middle_shield + 1.0}]
    pin_um VSS m4 0 0 $width 1.6

    box values 0 0 0 0
}

# I1 group: Cs1, Ci1 and Cfb of both halves
proc draw_capgroup1 {} {
    set upper {CFBN CI1P CFBP CFBN CI1N CFBP CS1P CFBN CI1P CFBP CFBN CI1N CFBP}
    capacitor_array capgroup1 [lreverse [string map {CS1P CS1N} $upper]] $upper \
        {S1P FBP VSS I1P} {I1N VSS FBN S1N} \
        {S1P_B S1N_B FBP_B FBN_B I1P_B I1N_B} {1 0 0 0 1 1}
}

# I2 group: Cs2 and Ci2 of both halves
proc draw_capgroup2 {} {
    capacitor_array capgroup2 {CI2N CI2P CS2P CS2N} {CS2N CS2P CI2P CI2N} \
        {S2P VSS I2P} {I2N VSS S2N} \
        {S2P_B S2N_B I2P_B I2N_B} {0 0 1 1}
}
