#------------------------------------------------------------------------------
# res_array.tcl    Interdigitated res_high_po array
#------------------------------------------------------------------------------

namespace eval divmag {
    # head length and length offset of the kit's res_high_po generator
    variable res_head     2.16
    variable res_l_delta  0.16
    variable res_widths   {0p35 0.35 0p69 0.69 1p41 1.41 2p85 2.85 5p73 5.73}
}

#------------------------------------------------------------------------------
# Parameters
#------------------------------------------------------------------------------

proc divmag::res_array_check {params} {
    variable res_widths
    set what res_array
    divmag::check_keys $what $params \
        {procedure size width length units count pattern dummies body}

    set width [divmag::check_choice $what width [divmag::need $what $params width] \
                   [dict keys $res_widths]]
    set length [divmag::check_real $what length [divmag::need $what $params length] 0.5 100.0]
    divmag::check_grid $what length $length
    set units [divmag::check_int $what units [divmag::need $what $params units] 1 32]
    set count [divmag::check_int $what count [divmag::need $what $params count] 1 8]
    set dummies 0
    if {[dict exists $params dummies]} {
        set dummies [divmag::check_int $what dummies [dict get $params dummies] 0 4]
    }
    set body psub
    if {[dict exists $params body]} {
        set body [divmag::check_choice $what body [dict get $params body] {psub nwell}]
    }
    if {[dict exists $params pattern]} {
        set pattern [divmag::check_pattern $what [dict get $params pattern] $count $units]
    } else {
        set pattern [divmag::default_pattern $count $units]
    }
    return [dict create width $width w [dict get $res_widths $width] \
                length $length units $units count $count dummies $dummies \
                body $body pattern $pattern]
}

#------------------------------------------------------------------------------
# Placement and connection plan
#------------------------------------------------------------------------------

# Columns run left to right: dummies (marked "."), the pattern, dummies. Each resistor's
# units are chained in column order, joined alternately at the top and the
# bottom head. Returns columns, joins and terminals; pure Tcl, no drawing.
proc divmag::res_array_plan {checked} {
    set pattern [dict get $checked pattern]
    set dummies [dict get $checked dummies]
    set count [dict get $checked count]

    set columns {}
    for {set k 0} {$k < $dummies} {incr k} {lappend columns .}
    foreach letter [split $pattern ""] {lappend columns $letter}
    for {set k 0} {$k < $dummies} {incr k} {lappend columns .}

    set joins {}
    set terminals {}
    set devices {}
    set index 0
    foreach letter [divmag::letters $count] {
        incr index
        set where [lsearch -all -exact $columns $letter]
        set n [llength $where]
        for {set k 0} {$k < $n} {incr k} {
            set col [lindex $where $k]
            # units alternate which end faces the chain
            if {$k % 2 == 0} {
                set lower [expr {$k == 0 ? "a$index" : "n${index}_$k"}]
                set upper [expr {$k == $n - 1 ? "b$index" : "n${index}_[expr {$k + 1}]"}]
            } else {
                set upper "n${index}_$k"
                set lower [expr {$k == $n - 1 ? "b$index" : "n${index}_[expr {$k + 1}]"}]
            }
            lappend devices [list $col $upper $lower]
            if {$k < $n - 1} {
                set side [expr {$k % 2 == 0 ? "top" : "bottom"}]
                lappend joins [list $side $col [lindex $where [expr {$k + 1}]] \
                                   "n${index}_[expr {$k + 1}]"]
            }
        }
        lappend terminals [list bottom [lindex $where 0] "a$index"]
        set last_side [expr {$n % 2 == 1 ? "top" : "bottom"}]
        lappend terminals [list $last_side [lindex $where end] "b$index"]
    }
    foreach col [lsearch -all -exact $columns .] {
        lappend devices [list $col body body]
    }
    set devices [lsort -integer -index 0 $devices]

    set ports {}
    for {set k 1} {$k <= $count} {incr k} {lappend ports a$k b$k}
    lappend ports body
    return [dict create columns $columns joins $joins terminals $terminals \
                devices $devices ports $ports]
}

# Track index for each join on one side: intervals in column order take the
# lowest track whose last interval ends left of them.
proc divmag::assign_tracks {intervals} {
    set order [lsort -integer -index 0 [lmap iv $intervals {
        list [expr {min([lindex $iv 0], [lindex $iv 1])}] \
             [expr {max([lindex $iv 0], [lindex $iv 1])}] [lindex $iv 2]
    }]]
    set ends {}
    set out {}
    foreach iv $order {
        lassign $iv left right net
        set track -1
        for {set t 0} {$t < [llength $ends]} {incr t} {
            if {[lindex $ends $t] < $left} {
                set track $t
                break
            }
        }
        if {$track < 0} {
            set track [llength $ends]
            lappend ends $right
        } else {
            lset ends $track $right
        }
        lappend out [list $left $right $net $track]
    }
    return $out
}

proc divmag::res_array_devices {checked plan} {
    set model sky130_fd_pr__res_high_po_[dict get $checked width]
    set devices {}
    set k 0
    foreach dev [dict get $plan devices] {
        lassign $dev col upper lower
        lappend devices [divmag::device R[incr k] [list $upper $lower body] $model \
                             [dict create l [format %g [dict get $checked length]]]]
    }
    return $devices
}

#------------------------------------------------------------------------------
# Drawing
#------------------------------------------------------------------------------

proc divmag::res_array {params} {
    variable res_head
    variable res_l_delta
    set checked [divmag::res_array_check $params]
    set plan [divmag::res_array_plan $checked]
    set w [dict get $checked w]
    set length [dict get $checked length]
    set columns [dict get $plan columns]

    # unit geometry
    set body_half [expr {($length - $res_l_delta) / 2.0}]
    set head_mid  [expr {$body_half + $res_head / 2.0}]
    set unit_top  [expr {$body_half + $res_head}]
    set pitch     [divmag::ongrid [expr {$w + 0.48}]]
    set stub      0.25
    set via       [divmag::rule v1_tile]
    set pad       [expr {$via + 2 * [divmag::rule v1_surround]}]
    set track_pitch [expr {$pad + 0.28}]
    set tap_w     [expr {[divmag::rule contact_size] + 2 * [divmag::rule tap_surround]}]
    # an n+ tap needs more room from the resistor's implant than a p+ tap
    set tap_gap   [expr {[dict get $checked body] eq "psub" ? 0.6 : 0.9}]

    # units
    set width [dict get $checked width]
    set defaults [sky130::sky130_fd_pr__res_high_po_${width}_defaults]
    set unit [dict merge $defaults [dict create l $length w $w nx 1 m 1 guard 0]]
    set unit_name [string map {. p} [format "divmag_rhp_%s_l%.3f" $width $length]]
    divmag::unit_cell $unit_name sky130::sky130_fd_pr__res_high_po_${width}_draw $unit
    set xs {}
    for {set c 0} {$c < [llength $columns]} {incr c} {
        set x [divmag::ongrid [expr {$c * $pitch}]]
        lappend xs $x
        divmag::place $unit_name $x 0
    }
    set left  [expr {[lindex $xs 0] - $w / 2.0}]
    set right [expr {[lindex $xs end] + $w / 2.0}]

    # body taps on both sides
    set tap_kind [expr {[dict get $checked body] eq "psub" ? "p" : "n"}]
    set tap_left_box [list [expr {$left - $tap_gap - $tap_w}] [expr {-$unit_top}] \
                           [expr {$left - $tap_gap}] $unit_top]
    set tap_right_box [list [expr {$right + $tap_gap}] [expr {-$unit_top}] \
                            [expr {$right + $tap_gap + $tap_w}] $unit_top]
    set body_m1 [divmag::tap_row $tap_kind {*}$tap_left_box]
    set body_m1_right [divmag::tap_row $tap_kind {*}$tap_right_box]

    # dummy heads tied to the nearer tap on metal1
    set ncol [llength $columns]
    for {set c 0} {$c < $ncol} {incr c} {
        if {[lindex $columns $c] ne "."} {continue}
        set x [lindex $xs $c]
        foreach y [list $head_mid [expr {-$head_mid}]] {
            if {$c < $ncol / 2} {
                set x0 [lindex $body_m1 0]
                set x1 [expr {$x + $stub / 2.0}]
            } else {
                set x0 [expr {$x - $stub / 2.0}]
                set x1 [lindex $body_m1_right 2]
            }
            divmag::rect metal1 $x0 [expr {$y - $stub / 2.0}] $x1 [expr {$y + $stub / 2.0}]
        }
    }

    # tracks: joins first, terminals outermost and full width
    set full_left  [lindex $tap_left_box 0]
    set full_right [lindex $tap_right_box 2]
    set port_boxes {}
    set extent [list $full_left [expr {-$unit_top}] $full_right $unit_top]
    foreach side {top bottom} {
        set sign [expr {$side eq "top" ? 1 : -1}]
        set intervals {}
        foreach join [dict get $plan joins] {
            lassign $join jside c0 c1 net
            if {$jside eq $side} {lappend intervals [list $c0 $c1 $net]}
        }
        set assigned [divmag::assign_tracks $intervals]
        set ntracks 0
        foreach iv $assigned {
            set ntracks [expr {max($ntracks, [lindex $iv 3] + 1)}]
        }
        set rows {}
        foreach iv $assigned {
            lassign $iv c0 c1 net track
            lappend rows [list [lindex $xs $c0] [lindex $xs $c1] $net $track [list $c0 $c1]]
        }
        foreach term [dict get $plan terminals] {
            lassign $term tside col net
            if {$tside ne $side} {continue}
            lappend rows [list $full_left $full_right $net $ntracks [list $col]]
            incr ntracks
        }
        foreach row $rows {
            lassign $row x0 x1 net track cols
            set yc [expr {$sign * ($unit_top + 0.5 + $pad / 2.0 + $track * $track_pitch)}]
            set half [expr {$pad / 2.0}]
            # track
            set tx0 [expr {min($x0, $x1) - $half}]
            set tx1 [expr {max($x0, $x1) + $half}]
            divmag::rect metal2 $tx0 [expr {$yc - $half}] $tx1 [expr {$yc + $half}]
            # stubs and vias
            foreach c $cols {
                set x [lindex $xs $c]
                set yh [expr {$sign * $head_mid}]
                divmag::rect metal1 [expr {$x - $stub / 2.0}] [expr {min($yh, $yc)}] \
                    [expr {$x + $stub / 2.0}] [expr {max($yh, $yc)}]
                divmag::via_stack m1 m2 [expr {$x - $via / 2.0}] [expr {$yc - $via / 2.0}] \
                    [expr {$x + $via / 2.0}] [expr {$yc + $via / 2.0}]
            }
            if {[string match {[ab]*} $net] && [llength $cols] == 1} {
                dict set port_boxes $net [list metal2 $tx0 [expr {$yc - $half}] \
                                              $tx1 [expr {$yc + $half}]]
            }
            set extent [divmag::union $extent [list $tx0 [expr {$yc - $half}] \
                                                    $tx1 [expr {$yc + $half}]]]
        }
    }
    dict set port_boxes body [list metal1 {*}$body_m1]

    # n-well body
    if {[dict get $checked body] eq "nwell"} {
        set nw [divmag::grow [list $full_left [expr {-$unit_top}] $full_right $unit_top] 0.18]
        divmag::rect nwell {*}$nw
        set extent [divmag::union $extent $nw]
    }

    set ports [divmag::add_ports $port_boxes [dict get $plan ports]]

    set devices [divmag::res_array_devices $checked $plan]
    return [dict create bbox $extent ports $ports \
                port_order [dict get $plan ports] devices $devices]
}
