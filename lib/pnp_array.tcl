#------------------------------------------------------------------------------
# pnp_array.tcl    Ratioed pnp_05v5 array for a PTAT bias cell
#------------------------------------------------------------------------------

namespace eval divmag {
    variable pnp_devices  {W0p68L0p68 W3p40L3p40}
    variable pnp_max_side 9

    # Geometry of the kit's fixed units in um, from the unit's lower-left
    # corner: cell size, the kit's array pitch, the emitter metal1 pad and
    # the outer edges of the base and collector rings. The drawing
    # procedure checks every value against the generated cell.
    variable pnp_units [dict create \
        W0p68L0p68 {size 3.98 pitch 3.72 emitter {1.575 2.405} base 0.945 collector 0.13} \
        W3p40L3p40 {size 6.70 pitch 6.44 emitter {1.825 4.875} base 0.945 collector 0.13}]

    variable pnp_base_band      0.36  ;# base ring width on li
    variable pnp_collector_band 0.505 ;# collector ring width on li
    variable pnp_bus            0.32  ;# metal1 bus, metal1 and metal2 columns
    variable pnp_track_offset   0.23  ;# emitter track centre from the pad centre
    variable pnp_contact_pitch  0.5   ;# mcon pitch along a bus
    variable pnp_contact_inset  0.1   ;# mcon inside the end of a ring band
    variable pnp_edge_gap       0.3   ;# unit cell edge to the first column
    variable pnp_column_pitch   0.8   ;# column to column
}

#------------------------------------------------------------------------------
# Parameters
#------------------------------------------------------------------------------

proc divmag::pnp_array_check {params} {
    variable pnp_devices
    variable pnp_max_side
    set what pnp_array
    divmag::check_keys $what $params {procedure device rows columns pattern dummies}

    if {[dict exists $params procedure]} {
        divmag::check_choice $what procedure [dict get $params procedure] {pnp_array}
    }
    set device [divmag::check_choice $what device [divmag::need $what $params device] \
                    $pnp_devices]
    set rows [divmag::check_int $what rows [divmag::need $what $params rows] 1 $pnp_max_side]
    set columns [divmag::check_int $what columns [divmag::need $what $params columns] \
                     1 $pnp_max_side]
    if {$rows * $columns < 2} {
        error "$what: rows x columns = 1 x 1 leaves no ratioed side"
    }

    set dummies 0
    if {[dict exists $params dummies]} {
        set dummies [divmag::check_int $what dummies [dict get $params dummies] 0 1]
    }

    if {[dict exists $params pattern]} {
        set pattern [dict get $params pattern]
    } else {
        set pattern [divmag::pnp_default_pattern $rows $columns]
        if {[string first O $pattern] < 0} {
            error "$what: rows x columns = $rows x $columns is all central reference\
                   units; give a pattern"
        }
    }
    set letters [divmag::pnp_pattern_rows $what $pattern $rows $columns]

    return [dict create device $device model sky130_fd_pr__pnp_05v5_$device \
                rows $rows columns $columns pattern $pattern letters $letters \
                dummies $dummies]
}

# The central unit, or the central two where a side is even, in each
# direction is the reference; every other unit is the ratioed side.
proc divmag::pnp_default_pattern {rows columns} {
    set r0 [expr {($rows - 1) / 2}]
    set r1 [expr {$rows / 2}]
    set c0 [expr {($columns - 1) / 2}]
    set c1 [expr {$columns / 2}]
    set out {}
    for {set r 0} {$r < $rows} {incr r} {
        set row ""
        for {set c 0} {$c < $columns} {incr c} {
            append row [expr {$r >= $r0 && $r <= $r1 && $c >= $c0 && $c <= $c1 ? "R" : "O"}]
        }
        lappend out $row
    }
    return [join $out /]
}

# A pattern is rows of R (reference) and O (ratioed side) joined by "/",
# bottom row first. Returns the rows as lists of letters.
proc divmag::pnp_pattern_rows {what pattern rows columns} {
    if {![regexp {^[RO]+(/[RO]+)*$} $pattern]} {
        error "$what: pattern \"$pattern\" must be rows of letters R and O joined by /"
    }
    set parts [split $pattern /]
    if {[llength $parts] != $rows} {
        error "$what: pattern \"$pattern\" has [llength $parts] rows, rows = $rows"
    }
    foreach part $parts {
        if {[string length $part] != $columns} {
            error "$what: pattern \"$pattern\" has a row of [string length $part] units,\
                   columns = $columns"
        }
    }
    foreach letter {R O} side {reference "ratioed side"} {
        if {[string first $letter $pattern] < 0} {
            error "$what: pattern \"$pattern\" has no $side unit ($letter)"
        }
    }
    return [lmap part $parts {split $part ""}]
}

#------------------------------------------------------------------------------
# Placement plan
#------------------------------------------------------------------------------

# Rows of nets bottom first, with "." for a dummy, the unit count of each
# side and each side's centroid against the array centre in unit pitches.
# Pure Tcl, no drawing. A plan whose sides do not share the array centre is
# refused, because a gradient across the array would then enter the
# emitter voltage difference.
proc divmag::pnp_array_plan {checked} {
    set columns [dict get $checked columns]
    set ring    [dict get $checked dummies]
    set net_of  [dict create R e_ref O e_out]

    set rows {}
    set pad [lrepeat $ring .]
    foreach letters [dict get $checked letters] {
        lappend rows [concat $pad [lmap letter $letters {dict get $net_of $letter}] $pad]
    }
    if {$ring} {
        set full [lrepeat [expr {$columns + 2}] .]
        set rows [list $full {*}$rows $full]
    }

    set counts [dict create]
    foreach net {e_ref e_out .} {
        set n 0
        foreach row $rows {incr n [llength [lsearch -all -exact $row $net]]}
        dict set counts $net $n
    }
    set plan [dict create rows $rows columns [llength [lindex $rows 0]] \
                  nets {e_ref e_out} ports {e_ref e_out b c} counts $counts \
                  ratio [dict get $counts e_ref]:[dict get $counts e_out]]
    dict set plan centroids [divmag::pnp_centroids $rows {e_ref e_out}]
    dict for {net delta} [dict get $plan centroids] {
        lassign $delta dx dy
        if {abs($dx) > 1e-9 || abs($dy) > 1e-9} {
            error [format "pnp_array: pattern \"%s\" is not centred: %s lies %.3g columns,\
                           %.3g rows from the array centre" \
                       [dict get $checked pattern] $net $dx $dy]
        }
    }
    return $plan
}

# Centroid of each net's units against the array centre, in column and row
# pitches: net -> {dx dy}.
proc divmag::pnp_centroids {rows nets} {
    return [divmag::grid_centroids $rows $nets]
}

# One device per unit, bottom row first and left to right, pins in the
# kit's order c b e. Dummies have emitter and base on b.
proc divmag::pnp_array_devices {checked plan} {
    set model [dict get $checked model]
    set devices {}
    set k 0
    foreach row [dict get $plan rows] {
        foreach net $row {
            set emitter [expr {$net eq "." ? "b" : $net}]
            lappend devices [divmag::device Q[incr k] [list c b $emitter] $model {}]
        }
    }
    return $devices
}

#------------------------------------------------------------------------------
# Drawing
#------------------------------------------------------------------------------

# Bounding boxes of layers of one unit cell in um.
proc divmag::pnp_measure {cell} {
    set top [cellname list self]
    set s [divmag::units_per_um]
    set big [expr {100 * $s}]
    load $cell
    set out [dict create]
    foreach layer {metal1 nsubdiff psubdiff} {
        box values -$big -$big $big $big
        select area $layer
        dict set out $layer [lmap v [select bbox] {divmag::ongrid [expr {double($v) / $s}]}]
    }
    select top cell
    dict set out all [divmag::box_um]
    select clear
    load $top
    return $out
}

# mcon tiles at the contact pitch along a band from x0 to x1, centred.
proc divmag::pnp_contacts {x0 x1 y} {
    variable pnp_contact_pitch
    variable pnp_contact_inset
    set half [expr {[divmag::rule contact_size] / 2.0}]
    set mid [expr {($x0 + $x1) / 2.0}]
    set reach [expr {($x1 - $x0) / 2.0 - $pnp_contact_inset - $half}]
    set k [expr {int(floor($reach / $pnp_contact_pitch + 1e-9))}]
    for {set j -$k} {$j <= $k} {incr j} {
        set x [expr {$mid + $j * $pnp_contact_pitch}]
        divmag::rect mcon [expr {$x - $half}] [expr {$y - $half}] \
            [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc divmag::pnp_array {params} {
    variable pnp_units
    variable pnp_base_band
    variable pnp_collector_band
    variable pnp_bus
    variable pnp_track_offset
    variable pnp_edge_gap
    variable pnp_column_pitch
    set checked [divmag::pnp_array_check $params]
    set plan [divmag::pnp_array_plan $checked]
    set device [dict get $checked device]
    set rows [dict get $plan rows]
    set nrows [llength $rows]
    set ncols [dict get $plan columns]

    # unit cell
    set name divmag_pnp_$device
    set generator sky130::sky130_fd_pr__pnp_05v5_${device}_draw
    divmag::unit_cell $name $generator [sky130::sky130_fd_pr__pnp_05v5_${device}_defaults]
    # The generator leaves its kit instance selected, and "cellname list
    # self" names a selected cell before the edit cell.
    select clear
    set shape [divmag::pnp_measure $name]

    # unit geometry, checked against the generated cell
    set unit [dict get $pnp_units $device]
    set size  [dict get $unit size]
    set pitch [dict get $unit pitch]
    lassign [dict get $unit emitter] pad0 pad1
    set base_edge [dict get $unit base]
    set coll_edge [dict get $unit collector]
    set expect [dict create all [list 0 0 $size $size] \
                    metal1 [list $pad0 $pad0 $pad1 $pad1] \
                    nsubdiff [list $base_edge $base_edge [expr {$size - $base_edge}] \
                                  [expr {$size - $base_edge}]] \
                    psubdiff [list $coll_edge $coll_edge [expr {$size - $coll_edge}] \
                                  [expr {$size - $coll_edge}]]]
    dict for {key box} $expect {
        foreach got [dict get $shape $key] want $box {
            if {abs($got - $want) > 0.003} {
                error "pnp_array: unit $key [divmag::fmt [dict get $shape $key]] does not match\
                       the expected [divmag::fmt $box]"
            }
        }
    }
    set centre [expr {$size / 2.0}]
    set half   [expr {$pnp_bus / 2.0}]
    set via1   [divmag::rule v1_tile]

    # units at the kit's pitch, so that neighbouring collector rings abut
    set xs {}
    for {set c 0} {$c < $ncols} {incr c} {lappend xs [divmag::ongrid [expr {$c * $pitch}]]}
    set ys {}
    for {set r 0} {$r < $nrows} {incr r} {lappend ys [divmag::ongrid [expr {$r * $pitch}]]}
    foreach y $ys {
        foreach x $xs {
            divmag::place $name $x $y
        }
    }
    set array_right [expr {[lindex $xs end] + $size}]
    set array_top   [expr {[lindex $ys end] + $size}]

    # columns: collector and base on the left, the two emitters on the right
    set x_b    [expr {-$pnp_edge_gap - $half}]
    set x_c    [expr {$x_b - $pnp_column_pitch}]
    set x_eout [expr {$array_right + $pnp_edge_gap + $half}]
    set x_eref [expr {$x_eout + $pnp_column_pitch}]
    set x_of   [dict create e_out $x_eout e_ref $x_eref]

    # base bus along the top band of every row's base rings
    set base_ys {}
    set base_x1 [expr {[lindex $xs end] + $size - $base_edge}]
    foreach y $ys {
        set yb [expr {$y + $size - $base_edge - $pnp_base_band / 2.0}]
        lappend base_ys $yb
        divmag::rect metal1 [expr {$x_b - $half}] [expr {$yb - $half}] $base_x1 [expr {$yb + $half}]
        foreach x $xs {
            divmag::pnp_contacts [expr {$x + $base_edge}] [expr {$x + $size - $base_edge}] $yb
        }
        divmag::via_stack m1 m2 [expr {$x_b - $via1 / 2.0}] [expr {$yb - $via1 / 2.0}] \
            [expr {$x_b + $via1 / 2.0}] [expr {$yb + $via1 / 2.0}]
    }
    divmag::rect metal2 [expr {$x_b - $half}] [expr {[lindex $base_ys 0] - $half}] \
        [expr {$x_b + $half}] [expr {[lindex $base_ys end] + $half}]

    # Collector buses over the horizontal collector bands, where the bands
    # of two rows meet and along the outer edges. They reach the collector
    # column on metal1 under the base column.
    set coll_ys [list [expr {$coll_edge + $pnp_collector_band / 2.0}]]
    foreach y [lrange $ys 1 end] {lappend coll_ys [expr {$y + $coll_edge}]}
    lappend coll_ys [expr {$array_top - $coll_edge - $pnp_collector_band / 2.0}]
    set coll_x1 [expr {$array_right - $coll_edge}]
    foreach yc $coll_ys {
        divmag::rect metal1 [expr {$x_c - $half}] [expr {$yc - $half}] $coll_x1 [expr {$yc + $half}]
        foreach x $xs {
            divmag::pnp_contacts [expr {$x + $coll_edge}] [expr {$x + $size - $coll_edge}] $yc
        }
    }
    divmag::rect metal1 [expr {$x_c - $half}] [expr {[lindex $coll_ys 0] - $half}] \
        [expr {$x_c + $half}] [expr {[lindex $coll_ys end] + $half}]

    # Emitters: two metal2 tracks cross every pad of a row and each unit
    # takes a via to its own track. A dummy's pad is joined to the base
    # bus on metal1.
    set track_ys [dict create]
    for {set r 0} {$r < $nrows} {incr r} {
        set y [lindex $ys $r]
        set row [lindex $rows $r]
        set yc [expr {$y + $centre}]
        set track [dict create e_out [expr {$yc - $pnp_track_offset}] \
                       e_ref [expr {$yc + $pnp_track_offset}]]
        for {set c 0} {$c < $ncols} {incr c} {
            set net [lindex $row $c]
            set xc [expr {[lindex $xs $c] + $centre}]
            if {$net eq "."} {
                divmag::rect metal1 [expr {$xc - $half}] [expr {$y + $pad1 - $half}] \
                    [expr {$xc + $half}] [lindex $base_ys $r]
                continue
            }
            set yt [dict get $track $net]
            divmag::via_stack m1 m2 [expr {$xc - $via1 / 2.0}] [expr {$yt - $via1 / 2.0}] \
                [expr {$xc + $via1 / 2.0}] [expr {$yt + $via1 / 2.0}]
        }
        foreach net {e_ref e_out} {
            set first [lsearch -exact $row $net]
            if {$first < 0} {continue}
            set yt [dict get $track $net]
            set xt [dict get $x_of $net]
            divmag::rect metal2 [expr {[lindex $xs $first] + $centre - $half}] [expr {$yt - $half}] \
                [expr {$xt + $half}] [expr {$yt + $half}]
            divmag::via_stack m1 m2 [expr {$xt - $via1 / 2.0}] [expr {$yt - $via1 / 2.0}] \
                [expr {$xt + $via1 / 2.0}] [expr {$yt + $via1 / 2.0}]
            dict lappend track_ys $net $yt
        }
    }
    set port_boxes [dict create]
    foreach net {e_ref e_out} {
        set list [dict get $track_ys $net]
        set xt [dict get $x_of $net]
        set box [list [expr {$xt - $half}] [expr {[tcl::mathfunc::min {*}$list] - $half}] \
                     [expr {$xt + $half}] [expr {[tcl::mathfunc::max {*}$list] + $half}]]
        divmag::rect metal1 {*}$box
        dict set port_boxes $net [list metal1 {*}$box]
    }
    dict set port_boxes b [list metal2 [expr {$x_b - $half}] [expr {[lindex $base_ys 0] - $half}] \
                               [expr {$x_b + $half}] [expr {[lindex $base_ys end] + $half}]]
    dict set port_boxes c [list metal1 [expr {$x_c - $half}] [expr {[lindex $coll_ys 0] - $half}] \
                               [expr {$x_c + $half}] [expr {[lindex $coll_ys end] + $half}]]

    set ports [divmag::add_ports $port_boxes [dict get $plan ports]]
    set extent [list [expr {$x_c - $half}] 0.0 [expr {$x_eref + $half}] $array_top]
    set devices [divmag::pnp_array_devices $checked $plan]
    return [dict create bbox $extent ports $ports \
                port_order [dict get $plan ports] devices $devices]
}
