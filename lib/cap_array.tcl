#------------------------------------------------------------------------------
# cap_array.tcl    Common-centroid cap_mim_m3_1 array
#------------------------------------------------------------------------------

namespace eval divmag {
    # kit unit geometry, um from its metal3 plate edge
    variable mim_surround   0.2   ;# plate beyond the MIM, three sides
    variable mim_end        1.66  ;# plate beyond the MIM, contact side
    variable mim_top_inset  0.395 ;# top-plate metal4 inside the plate
    variable mim_strip      0.5   ;# contact metal4, left edge inside the plate

    # The planner runs without Magic, so the rules it needs are kept here.
    # The drawing procedure compares them with divmag::rule first.
    variable mim_clear      1.34  ;# capm.11 MIM to metal3 across a gap
    variable cap_space      0.4   ;# met3.3d, met4.5b
    variable cap_wire       0.5   ;# tracks, spines and stubs
    variable cap_gap        1.2   ;# plate to plate
}

#------------------------------------------------------------------------------
# Parameters
#------------------------------------------------------------------------------

proc divmag::cap_array_check {params} {
    set what cap_array
    divmag::check_keys $what $params \
        {procedure unit_w unit_l units count placement dummies}

    if {[dict exists $params procedure]} {
        divmag::check_choice $what procedure [dict get $params procedure] {cap_array}
    }
    foreach key {unit_w unit_l} {
        set value [divmag::check_real $what $key [divmag::need $what $params $key] 2.0 30.0]
        divmag::check_grid $what $key $value
        # The generator centres the MIM on its origin, so an odd number of
        # grid steps would land the edges off grid and widen the device.
        set steps [expr {$value / 0.01}]
        if {abs($steps - round($steps)) > 1e-6} {
            error "$what: $key = $value um must be a multiple of 0.01 um"
        }
        set $key [divmag::cap_round $value]
    }
    set units [divmag::check_int $what units [divmag::need $what $params units] 1 32]
    set count [divmag::check_int $what count [divmag::need $what $params count] 1 4]

    set dummies 0
    if {[dict exists $params dummies]} {
        set dummies [divmag::check_int $what dummies [dict get $params dummies] 0 1]
    }
    set placement [expr {$count in {2 4} ? "centroid" : "rows"}]
    if {[dict exists $params placement]} {
        set placement [divmag::check_choice $what placement [dict get $params placement] \
                           {rows centroid}]
    }
    if {$placement eq "centroid"} {
        if {$count ni {2 4}} {
            error "$what: placement centroid needs count 2 or 4, got $count"
        }
        if {$units % $count != 0} {
            error "$what: placement centroid with count $count needs units a multiple\
                   of $count, got $units"
        }
    }
    return [dict create unit_w $unit_w unit_l $unit_l units $units count $count \
                placement $placement dummies $dummies]
}

proc divmag::cap_round {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

#------------------------------------------------------------------------------
# Placement and connection plan
#------------------------------------------------------------------------------

# Rows of capacitor numbers, bottom row first, and the direction each
# capacitor of a row leaves it: down into the channel below or up.
proc divmag::cap_array_grid {checked} {
    set units [dict get $checked units]
    set count [dict get $checked count]
    set rows {}
    set ways {}

    if {[dict get $checked placement] eq "rows"} {
        # each capacitor fills a block of rows, paired around a shared channel
        set deep 1
        for {set d 1} {$d * $d <= $units / double($count)} {incr d} {
            if {$units % $d == 0} {set deep $d}
        }
        set columns [expr {$units / $deep}]
        for {set k 1} {$k <= $count} {incr k} {
            for {set j 0} {$j < $deep} {incr j} {
                lappend rows [lrepeat $columns $k]
                if {$j % 2 == 0 && $j + 1 < $deep} {
                    lappend ways [dict create $k up]
                } else {
                    lappend ways [dict create $k down]
                }
            }
        }
        return [list $rows $ways]
    }

    # Common centroid: every row is mirrored about the centre and holds two
    # capacitors in equal numbers. Of a pair, capacitor 1 leaves down and 2
    # up in every row, so both get the same length of channel wiring. Of
    # four, the first of each row leaves down and the second up, so that
    # capacitors 1 and 3 nest their spines on the left.
    if {$count == 2} {
        set best {}
        for {set c 4} {$c <= 2 * $units} {incr c 4} {
            if {(2 * $units) % $c != 0} {continue}
            set r [expr {2 * $units / $c}]
            if {$best eq "" || abs($c - $r) <= [lindex $best 0]} {
                set best [list [expr {abs($c - $r)}] $c $r]
            }
        }
        lassign $best - columns nrows
        set pairs {}
        for {set i 0} {$i < $nrows} {incr i} {
            lappend pairs [expr {$i % 2 == 0 ? {1 2} : {2 1}}]
        }
    } else {
        set columns $units
        set pairs {{1 2} {3 4} {4 3} {2 1}}
    }
    foreach pair $pairs {
        lassign $pair first second
        set row {}
        for {set c 0} {$c < $columns} {incr c} {
            set half [expr {min($c, $columns - 1 - $c)}]
            lappend row [expr {$half % 2 == 0 ? $first : $second}]
        }
        lappend rows $row
        if {$count == 2} {
            lappend ways [dict create 1 down 2 up]
        } else {
            lappend ways [dict create $first down $second up]
        }
    }
    return [list $rows $ways]
}

# Unit positions, channels, spine lanes and ports; pure Tcl, no drawing.
# Each unit is {cap row col x y}, with x y the unit cell's origin (um) and
# cap 0 for a dummy. Channel k lies below active row k.
proc divmag::cap_array_plan {checked} {
    variable mim_surround
    variable mim_end
    variable mim_clear
    variable cap_space
    variable cap_wire
    variable cap_gap

    lassign [divmag::cap_array_grid $checked] rows ways
    set count   [dict get $checked count]
    set dummies [dict get $checked dummies]
    set nrows   [llength $rows]
    set ncols   [llength [lindex $rows 0]]
    set plate_w [divmag::cap_round [expr {[dict get $checked unit_w] + $mim_surround + $mim_end}]]
    set plate_h [divmag::cap_round [expr {[dict get $checked unit_l] + 2 * $mim_surround}]]
    set clear   [expr {$mim_clear - $mim_surround}]
    set pitch_x [expr {$plate_w + $cap_gap}]

    # channel contents
    set channels {}
    set net_channels [dict create]
    for {set k 0} {$k <= $nrows} {incr k} {
        set upper ""
        set lower ""
        if {$k < $nrows} {
            dict for {cap way} [lindex $ways $k] {
                if {$way eq "down"} {set upper $cap}
            }
        }
        if {$k > 0} {
            dict for {cap way} [lindex $ways [expr {$k - 1}]] {
                if {$way eq "up"} {set lower $cap}
            }
        }
        if {$upper eq "" && $lower eq ""} {
            set kind empty
            set height $cap_gap
        } elseif {$upper eq "" || $lower eq "" || $upper == $lower} {
            set kind single
            set height [expr {2 * $clear + $cap_wire}]
        } else {
            set kind double
            set height [expr {2 * $clear + 2 * $cap_wire + $cap_space}]
        }
        foreach cap [lsort -unique [list $upper $lower]] {
            if {$cap ne ""} {dict lappend net_channels $cap $k}
        }
        lappend channels [dict create kind $kind upper $upper lower $lower height $height]
    }

    # spine sides: odd capacitors left, even right, none for one channel
    set sides [dict create]
    foreach side {left right} {set lanes($side) {}}
    for {set cap 1} {$cap <= $count} {incr cap} {
        set used [lsort -integer [dict get $net_channels $cap]]
        dict set net_channels $cap $used
        if {[llength $used] < 2} {
            dict set sides $cap none
            continue
        }
        set side [expr {$cap % 2 == 1 ? "left" : "right"}]
        dict set sides $cap $side
        lappend lanes($side) [list $cap [lindex $used 0] [lindex $used end]]
    }

    # Lanes nest: the widest span is outermost, and with dummies the tracks
    # of capacitor 1 run out to the ring, so it goes outside every other.
    set slots [dict create]
    foreach side {left right} {
        set order [lsort -integer -decreasing -index 0 [lmap lane $lanes($side) {
            lassign $lane cap lo hi
            list [expr {($cap == 1 && $dummies ? 1000 : 0) + $hi - $lo}] $cap $lo $hi
        }]]
        set n [llength $order]
        set slot $n
        foreach lane $order {
            dict set slots [lindex $lane 1] [incr slot -1]
        }
        foreach inner $order {
            lassign $inner - icap ilo ihi
            foreach outer $order {
                set ocap [lindex $outer 1]
                if {[dict get $slots $ocap] <= [dict get $slots $icap]} {continue}
                foreach k [dict get $net_channels $ocap] {
                    if {$k >= $ilo && $k <= $ihi} {
                        error "cap_array: tracks of capacitor $ocap cross the spine of\
                               capacitor $icap"
                    }
                }
            }
        }
        set nslots($side) $n
    }
    if {$dummies && [dict get $sides 1] eq "right"} {
        error "cap_array: capacitor 1 must reach the dummy ring on the left"
    }
    if {$dummies} {
        foreach lane $lanes(left) {
            lassign $lane cap lo hi
            if {$cap == 1} {continue}
            foreach k [dict get $net_channels 1] {
                if {$k >= $lo && $k <= $hi} {
                    error "cap_array: tracks of capacitor 1 cross the spine of capacitor $cap"
                }
            }
        }
    }

    # columns and rows of plates, lower left corners
    set xs {}
    for {set c 0} {$c < $ncols} {incr c} {
        lappend xs [divmag::cap_round [expr {$c * $pitch_x}]]
    }
    set ys {}
    set y 0.0
    for {set r 0} {$r < $nrows} {incr r} {
        if {$r > 0} {
            set y [expr {$y + $plate_h + [dict get [lindex $channels $r] height]}]
        }
        lappend ys [divmag::cap_round $y]
    }
    set last_right [expr {[lindex $xs end] + $plate_w}]
    set top [expr {[lindex $ys end] + $plate_h}]

    # channel edges: the plate top below and the plate bottom above
    set out {}
    for {set k 0} {$k <= $nrows} {incr k} {
        set ch [lindex $channels $k]
        set height [dict get $ch height]
        if {$k < $nrows} {
            set above [lindex $ys $k]
            set below [expr {$above - $height}]
        } else {
            set below $top
            set above [expr {$below + $height}]
        }
        dict set ch below [divmag::cap_round $below]
        dict set ch above [divmag::cap_round $above]
        lappend out $ch
    }
    set channels $out

    # spine lanes: metal4 nearest the plates on the left, metal3 on the right
    set step [expr {$cap_wire + $cap_space}]
    set spines [dict create]
    set n $nslots(left)
    set start3 [expr {max($clear, $cap_space + $n * $step)}]
    dict for {cap side} $sides {
        if {$side ne "left"} {continue}
        set s [dict get $slots $cap]
        set x4 [expr {-($cap_space + $s * $step)}]
        set x3 [expr {-($start3 + $s * $step)}]
        dict set spines $cap [list [divmag::cap_round [expr {$x3 - $cap_wire}]] [divmag::cap_round $x3] \
                                   [divmag::cap_round [expr {$x4 - $cap_wire}]] [divmag::cap_round $x4]]
    }
    if {$n > 0} {
        set ring_left [expr {-($start3 + $n * $cap_wire + ($n - 1) * $cap_space + $cap_space)}]
    } else {
        set ring_left [expr {-$cap_gap}]
    }
    set n $nslots(right)
    dict for {cap side} $sides {
        if {$side ne "right"} {continue}
        set s [dict get $slots $cap]
        set x3 [expr {$last_right + $cap_space + $s * $step}]
        set x4 [expr {$last_right + $cap_space + ($n + $s) * $step}]
        dict set spines $cap [list [divmag::cap_round $x3] [divmag::cap_round [expr {$x3 + $cap_wire}]] \
                                   [divmag::cap_round $x4] [divmag::cap_round [expr {$x4 + $cap_wire}]]]
    }
    if {$n > 0} {
        set outer3 [expr {$last_right + $cap_space + $n * $cap_wire + ($n - 1) * $cap_space}]
        set outer4 [expr {$outer3 + $n * $step}]
        set ring_right [expr {max($outer3 + $clear, $outer4 + $cap_space)}]
    } else {
        set ring_right [expr {$last_right + $cap_gap}]
    }
    set ring_left  [divmag::cap_round $ring_left]
    set ring_right [divmag::cap_round $ring_right]

    # units, bottom row first; origins are plate centres
    set half_w [expr {$plate_w / 2.0}]
    set half_h [expr {$plate_h / 2.0}]
    set units {}
    set col_x [lmap x $xs {expr {$x + $half_w}}]
    set row_y [lmap y $ys {expr {$y + $half_h}}]
    if {$dummies} {
        set col_x [list [expr {$ring_left - $half_w}] {*}$col_x [expr {$ring_right + $half_w}]]
        set y0 [expr {[dict get [lindex $channels 0] below] - $half_h}]
        set y1 [expr {[dict get [lindex $channels end] above] + $half_h}]
        set row_y [list $y0 {*}$row_y $y1]
    }
    set first [expr {$dummies ? -1 : 0}]
    for {set i 0} {$i < [llength $row_y]} {incr i} {
        set r [expr {$i + $first}]
        for {set j 0} {$j < [llength $col_x]} {incr j} {
            set c [expr {$j + $first}]
            if {$r < 0 || $r >= $nrows || $c < 0 || $c >= $ncols} {
                set cap 0
            } else {
                set cap [lindex $rows $r $c]
            }
            lappend units [list $cap $r $c [divmag::cap_round [lindex $col_x $j]] \
                               [divmag::cap_round [lindex $row_y $i]]]
        }
    }

    set ports {}
    for {set k 1} {$k <= $count} {incr k} {lappend ports t$k b$k}
    return [dict create rows $nrows columns $ncols grid $rows ways $ways \
                plate [list $plate_w $plate_h] units $units channels $channels \
                net_channels $net_channels sides $sides spines $spines \
                ring [list $ring_left $ring_right] ports $ports]
}

proc divmag::cap_array_devices {checked plan} {
    set params [dict create w [format %g [dict get $checked unit_w]] \
                    l [format %g [dict get $checked unit_l]]]
    set devices {}
    set k 0
    foreach unit [dict get $plan units] {
        set cap [lindex $unit 0]
        if {$cap == 0} {
            set pins {b1 b1}
        } else {
            set pins [list t$cap b$cap]
        }
        lappend devices [divmag::device C[incr k] $pins sky130_fd_pr__cap_mim_m3_1 $params]
    }
    return $devices
}

#------------------------------------------------------------------------------
# Drawing
#------------------------------------------------------------------------------

proc divmag::cap_rect {layer box} {
    upvar 1 extent extent
    divmag::rect_extent $layer $box
}

proc divmag::cap_array {params} {
    variable mim_surround
    variable mim_top_inset
    variable mim_strip
    variable mim_clear
    variable cap_space
    variable cap_wire
    set checked [divmag::cap_array_check $params]
    set plan [divmag::cap_array_plan $checked]

    # rules the planner assumed
    foreach {name value} [list mim_m3_space $mim_clear m3_wide_space $cap_space \
                              m4_wide_space $cap_space] {
        if {abs([divmag::rule $name] - $value) > 1e-9} {
            error "cap_array: rule $name is [divmag::rule $name], planned with $value"
        }
    }

    # unit geometry
    lassign [dict get $plan plate] plate_w plate_h
    set w     [dict get $checked unit_w]
    set clear [expr {$mim_clear - $mim_surround}]
    set half  [expr {$cap_wire / 2.0}]

    # units
    set defaults [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    set unit [dict merge $defaults [dict create w $w l [dict get $checked unit_l] \
                                        nx 1 ny 1 guard 0]]
    set unit_name [string map {. p} [format "divmag_mim_w%.2f_l%.2f" $w [dict get $checked unit_l]]]
    divmag::unit_cell $unit_name sky130::sky130_fd_pr__cap_mim_m3_1_draw $unit
    set extent {}
    set plates {}
    foreach u [dict get $plan units] {
        lassign $u cap r c x y
        divmag::place $unit_name $x $y
        set plate [list [expr {$x - $plate_w / 2.0}] [expr {$y - $plate_h / 2.0}] \
                        [expr {$x + $plate_w / 2.0}] [expr {$y + $plate_h / 2.0}]]
        dict set plates $r,$c $plate
        set extent [divmag::union $extent $plate]
    }

    # track heights in each channel, by capacitor and layer
    set tracks [dict create]
    set k 0
    foreach ch [dict get $plan channels] {
        set below [dict get $ch below]
        set above [dict get $ch above]
        set upper [dict get $ch upper]
        set lower [dict get $ch lower]
        set near_above [list [expr {$above - $cap_space - $cap_wire}] [expr {$above - $cap_space}]]
        set near_below [list [expr {$below + $cap_space}] [expr {$below + $cap_space + $cap_wire}]]
        set low3 [list [expr {$below + $clear}] [expr {$below + $clear + $cap_wire}]]
        set high3 [list [expr {$above - $clear - $cap_wire}] [expr {$above - $clear}]]
        switch -- [dict get $ch kind] {
            single {
                set cap [expr {$upper ne "" ? $upper : $lower}]
                dict set tracks $k,$cap m3 $low3
                dict set tracks $k,$cap m4 [expr {$upper ne "" ? $near_above : $near_below}]
            }
            double {
                dict set tracks $k,$upper m3 $high3
                dict set tracks $k,$upper m4 $near_above
                dict set tracks $k,$lower m3 $low3
                dict set tracks $k,$lower m4 $near_below
            }
        }
        incr k
    }

    # stubs from each active unit to its track
    set reach [dict create]
    set ways [dict get $plan ways]
    foreach u [dict get $plan units] {
        lassign $u cap r c x y
        if {$cap == 0} {continue}
        lassign [dict get $plates $r,$c] px0 py0 px1 py1
        set way [dict get [lindex $ways $r] $cap]
        set k [expr {$way eq "down" ? $r : $r + 1}]
        lassign [dict get $tracks $k,$cap m3] t3y0 t3y1
        lassign [dict get $tracks $k,$cap m4] t4y0 t4y1
        set s3 [list [expr {$px1 - 0.1 - $cap_wire}] [expr {$px1 - 0.1}]]
        set mid [expr {$px0 + $mim_surround + $w / 2.0}]
        set s4 [list [expr {$mid - $half}] [expr {$mid + $half}]]
        if {$way eq "down"} {
            set y3 [list $t3y0 [expr {$py0 + $cap_wire}]]
            set y4 [list $t4y0 [expr {$py0 + $mim_top_inset + $cap_wire}]]
        } else {
            set y3 [list [expr {$py1 - $cap_wire}] $t3y1]
            set y4 [list [expr {$py1 - $mim_top_inset - $cap_wire}] $t4y1]
        }
        divmag::cap_rect metal3 [list [lindex $s3 0] [lindex $y3 0] [lindex $s3 1] [lindex $y3 1]]
        divmag::cap_rect metal4 [list [lindex $s4 0] [lindex $y4 0] [lindex $s4 1] [lindex $y4 1]]
        dict lappend reach $k,$cap,m3 {*}$s3
        dict lappend reach $k,$cap,m4 {*}$s4
    }

    # tracks, out to the spine or, for capacitor 1 with dummies, to the ring
    set sides  [dict get $plan sides]
    set spines [dict get $plan spines]
    set ring_left [lindex [dict get $plan ring] 0]
    set dummies [dict get $checked dummies]
    set drawn [dict create]
    dict for {key xs} $reach {
        lassign [split $key ,] k cap layer
        set x0 [tcl::mathfunc::min {*}$xs]
        set x1 [tcl::mathfunc::max {*}$xs]
        set side [dict get $sides $cap]
        if {$side ne "none"} {
            lassign [dict get $spines $cap] a3 b3 a4 b4
            set spine [expr {$layer eq "m3" ? [list $a3 $b3] : [list $a4 $b4]}]
            if {$side eq "left"} {
                set x0 [lindex $spine 0]
            } else {
                set x1 [lindex $spine 1]
            }
        }
        if {$dummies && $cap == 1 && $layer eq "m3"} {
            set x0 $ring_left
        }
        lassign [dict get $tracks $k,$cap $layer] y0 y1
        set metal [expr {$layer eq "m3" ? "metal3" : "metal4"}]
        set box [list $x0 $y0 $x1 $y1]
        divmag::cap_rect $metal $box
        dict lappend drawn $cap,$layer $box
    }

    # spines
    set port_boxes [dict create]
    dict for {cap side} $sides {
        foreach layer {m3 m4} metal {metal3 metal4} net [list b$cap t$cap] {
            set boxes [dict get $drawn $cap,$layer]
            if {$side eq "none"} {
                dict set port_boxes $net [list $metal {*}[lindex $boxes 0]]
                continue
            }
            lassign [dict get $spines $cap] a3 b3 a4 b4
            set x [expr {$layer eq "m3" ? [list $a3 $b3] : [list $a4 $b4]}]
            set y0 [tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 1}]]
            set y1 [tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 3}]]
            set box [list [lindex $x 0] $y0 [lindex $x 1] $y1]
            divmag::cap_rect $metal $box
            dict set port_boxes $net [list $metal {*}$box]
        }
    }

    # Dummies: the top plate is tied to the contact on metal4 and the plates
    # are joined on metal3 into one ring, which the tracks of capacitor 1 meet.
    if {$dummies} {
        set rmax [dict get $plan rows]
        set cmax [dict get $plan columns]
        dict for {key plate} $plates {
            lassign [split $key ,] r c
            set ring [expr {$r < 0 || $r >= $rmax || $c < 0 || $c >= $cmax}]
            if {!$ring} {continue}
            lassign $plate px0 py0 px1 py1
            divmag::cap_rect metal4 [list [expr {$px0 + $mim_surround + $w - 0.3}] \
                                          [expr {$py0 + $mim_top_inset}] \
                                          [expr {$px1 - $mim_strip + 0.1}] \
                                          [expr {$py1 - $mim_top_inset}]]
            if {[dict exists $plates $r,[expr {$c + 1}]] && ($r < 0 || $r >= $rmax)} {
                lassign [dict get $plates $r,[expr {$c + 1}]] qx0
                divmag::cap_rect metal3 [list $px1 $py0 $qx0 $py1]
            }
            if {[dict exists $plates [expr {$r + 1}],$c] && ($c < 0 || $c >= $cmax)} {
                lassign [dict get $plates [expr {$r + 1}],$c] - qy0
                divmag::cap_rect metal3 [list $px0 $py1 $px1 $qy0]
            }
        }
    }

    set ports [divmag::add_ports $port_boxes [dict get $plan ports]]

    set devices [divmag::cap_array_devices $checked $plan]
    return [dict create bbox $extent ports $ports \
                port_order [dict get $plan ports] devices $devices]
}
