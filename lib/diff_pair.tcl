#------------------------------------------------------------------------------
# diff_pair.tcl    Common-centroid nfet or pfet differential pair
#------------------------------------------------------------------------------

namespace eval divmag {
    # Wiring sizes in um; the front-end values come from the kit's ruleset.
    variable pair_sd_track   0.5   ;# source and drain tracks
    variable pair_g_track    0.32  ;# gate tracks, one via pad wide
    variable pair_track_gap  0.28  ;# met2.3b
    variable pair_clear      0.3   ;# row, tap or track to the next track
    variable pair_link       0.32  ;# end links, one via pad wide
    variable pair_link_gap   0.4   ;# row edge to the first end link
    variable pair_strip_half 0.115 ;# half width of a diffusion contact's metal1
}

#------------------------------------------------------------------------------
# Parameters
#------------------------------------------------------------------------------

proc divmag::diff_pair_check {params} {
    set what diff_pair
    divmag::check_keys $what $params \
        {procedure type w l fingers dummies pattern rows source taps}

    if {[dict exists $params procedure]} {
        divmag::check_choice $what procedure [dict get $params procedure] {diff_pair}
    }
    set type [divmag::check_choice $what type [divmag::need $what $params type] {nfet pfet}]
    foreach {key low high} {w 0.42 20.0 l 0.15 4.0} {
        set value [divmag::check_real $what $key [divmag::need $what $params $key] $low $high]
        divmag::check_grid $what $key $value
        # The generator centres the device on its origin, so an odd number
        # of grid steps would put the diffusion or gate edges off grid.
        set steps [expr {$value / 0.01}]
        if {abs($steps - round($steps)) > 1e-6} {
            error "$what: $key = $value um must be a multiple of 0.01 um"
        }
        set $key [expr {round($value / 0.005) * 0.005}]
    }
    set fingers [divmag::check_int $what fingers [divmag::need $what $params fingers] 2 64]

    set dummies 1
    if {[dict exists $params dummies]} {
        set dummies [divmag::check_int $what dummies [dict get $params dummies] 0 4]
    }
    set source common
    if {[dict exists $params source]} {
        set source [divmag::check_choice $what source [dict get $params source] \
                        {common separate}]
    }
    set taps 2
    if {[dict exists $params taps]} {
        set taps [divmag::check_int $what taps [dict get $params taps] 1 2]
    }
    set pattern ABBA
    if {[dict exists $params pattern]} {
        set pattern [dict get $params pattern]
    }
    set tile [divmag::pair_pattern_rows $what $pattern]
    set rows [llength $tile]
    if {[dict exists $params rows]} {
        set rows [divmag::check_int $what rows [dict get $params rows] 1 8]
        if {$rows % [llength $tile] != 0} {
            error "$what: rows = $rows is not a multiple of the [llength $tile] rows\
                   of pattern \"$pattern\""
        }
    }
    set units [expr {[regexp -all A $pattern] * $rows / [llength $tile]}]
    if {$fingers % $units != 0} {
        set where [expr {$rows == [llength $tile] ? "" : " in $rows rows"}]
        error "$what: fingers = $fingers is not a multiple of the $units A units\
               of pattern \"$pattern\"$where"
    }

    return [dict create type $type w $w l $l fingers $fingers dummies $dummies \
                pattern $pattern tile $tile rows $rows source $source taps $taps]
}

# A pattern is one tile of letters A and B, one or two rows separated by
# "/", bottom row first. Returns the rows of the tile.
proc divmag::pair_pattern_rows {what pattern} {
    if {![regexp {^[AB]+(/[AB]+)?$} $pattern]} {
        error "$what: pattern \"$pattern\" must be letters A and B in one row or two\
               rows joined by /"
    }
    set rows [split $pattern /]
    if {[llength $rows] == 2 && \
            [string length [lindex $rows 0]] != [string length [lindex $rows 1]]} {
        error "$what: pattern \"$pattern\" has rows of different lengths"
    }
    set count_a [regexp -all A $pattern]
    set count_b [regexp -all B $pattern]
    if {$count_a != $count_b} {
        error "$what: pattern \"$pattern\" has $count_a of A and $count_b of B"
    }
    return $rows
}

#------------------------------------------------------------------------------
# Placement and connection plan
#------------------------------------------------------------------------------

# Centroids in column and row indices of each side's units and of all of
# them, for the tiled rows.
proc divmag::pair_centroids {rows} {
    set sum [dict create A {0 0 0} B {0 0 0} all {0 0 0}]
    set r 0
    foreach row $rows {
        set c 0
        foreach letter [split $row ""] {
            foreach key [list $letter all] {
                lassign [dict get $sum $key] n sx sy
                dict set sum $key [list [incr n] [expr {$sx + $c}] [expr {$sy + $r}]]
            }
            incr c
        }
        incr r
    }
    set out [dict create]
    dict for {key value} $sum {
        lassign $value n sx sy
        dict set out $key [list [expr {double($sx) / $n}] [expr {double($sy) / $n}]]
    }
    return $out
}

# Rows bottom first, each unit {row col side flip} with side A, B or D for a
# dummy and flip 1 where the drain is the right-hand strip; the vertical
# stack of tap rows, track groups and unit rows; each unit's connections;
# the end links of nets with more than one track; and the ports. Pure Tcl,
# no drawing.
proc divmag::diff_pair_plan {checked} {
    set what diff_pair
    set tile      [dict get $checked tile]
    set dummies   [dict get $checked dummies]
    set source    [dict get $checked source]
    set tile_rows [llength $tile]
    set blocks    [expr {[dict get $checked rows] / $tile_rows}]
    set repeat    [expr {[dict get $checked fingers] / ([regexp -all A [join $tile ""]] * $blocks)}]

    # tiled rows and the centring test
    set rows {}
    for {set b 0} {$b < $blocks} {incr b} {
        foreach row $tile {
            lappend rows [string repeat $row $repeat]
        }
    }
    set centroids [divmag::pair_centroids $rows]
    set centre [dict get $centroids all]
    foreach side {A B} {
        lassign [dict get $centroids $side] x y
        if {abs($x - [lindex $centre 0]) > 1e-9 || abs($y - [lindex $centre 1]) > 1e-9} {
            error [format "%s: pattern \"%s\" is not common-centroid: %s lies at column %.3g,\
                           row %.3g, the array centre at column %.3g, row %.3g" \
                       $what [dict get $checked pattern] $side $x $y {*}$centre]
        }
    }
    set pad [string repeat D $dummies]
    set rows [lmap row $rows {string cat $pad $row $pad}]

    # Track groups bottom-up, one block of rows for each repeat of the tile.
    # Each side's drain and source lie nearer one row than the other, and
    # each side has half its units in each row, so both sides have the same
    # stub lengths when there are two rows. Blocks are separated by tap rows
    # that stop short of the end links.
    set s_nets [expr {$source eq "common" ? {s} : {sa sb}}]
    set stack [list tap]
    for {set b 0} {$b < $blocks} {incr b} {
        set r [expr {$b * $tile_rows}]
        if {$b > 0} {
            lappend stack {tap inner}
        }
        if {$tile_rows == 1} {
            lappend stack [list tracks sd [list db da {*}[lreverse $s_nets]]] \
                [list row $r top] [list tracks gate {ga gb}]
        } else {
            lappend stack [list tracks gate {gb ga}] [list row $r bottom] \
                [list tracks sd [list {*}$s_nets da db {*}$s_nets]] \
                [list row [expr {$r + 1}] top] [list tracks gate {gb ga}]
        }
    }
    if {[dict get $checked taps] == 2} {
        lappend stack tap
    }

    # units and their connections; a net with two tracks in reach of a row
    # takes the one nearer to it
    set units {}
    set stubs {}
    for {set r 0} {$r < [llength $rows]} {incr r} {
        set row [lindex $rows $r]
        set flip [expr {$r % $tile_rows == 1}]
        set at [lsearch -glob $stack "row $r *"]
        for {set c 0} {$c < [string length $row]} {incr c} {
            set side [string index $row $c]
            lappend units [list $r $c $side $flip]
            if {$side eq "D"} {continue}
            set x [string tolower $side]
            set s_net [expr {$source eq "common" ? "s" : "s$x"}]
            foreach {strip net} [list drain d$x source $s_net gate g$x] {
                set group [expr {$strip eq "gate" ? "gate" : "sd"}]
                lappend stubs [divmag::pair_stub $stack $at $group $net \
                                   [list $r $c $strip]]
            }
        }
    }

    # end links, inner first, for nets with more than one track; each link
    # lists every track of its net from the lowest to the highest
    set links {}
    foreach net [list da db {*}$s_nets ga gb] {
        set found {}
        set k 0
        foreach item $stack {
            if {[lindex $item 0] eq "tracks"} {
                foreach index [lsearch -all -exact [lindex $item 2] $net] {
                    lappend found [list $k $index]
                }
            }
            incr k
        }
        if {[llength $found] > 1} {
            lappend links [list $net $found]
        }
    }
    divmag::pair_check_columns $stubs $tile_rows

    if {$source eq "common"} {
        set ports {da db ga gb s body}
    } else {
        set ports {da db ga gb sa sb body}
    }
    return [dict create rows $rows units $units stack $stack stubs $stubs \
                links $links centroids $centroids ports $ports tile_rows $tile_rows]
}

# One connection {row col strip net stack_item track_index}: the track of
# the net in the track group next to the row on the side of the strip.
proc divmag::pair_stub {stack at group net unit} {
    foreach k [list [expr {$at - 1}] [expr {$at + 1}]] {
        set item [lindex $stack $k]
        if {[lindex $item 0] ne "tracks" || [lindex $item 1] ne $group} {continue}
        set where [lsearch -all -exact [lindex $item 2] $net]
        if {[llength $where] == 0} {continue}
        set index [expr {$k < $at ? [lindex $where end] : [lindex $where 0]}]
        return [list {*}$unit $net $k $index]
    }
    error "diff_pair: no track for $net next to row [lindex $unit 0]"
}

# Stubs of two rows that share a column of a track group must not overlap:
# the lower row's stub has to end below the upper row's.
proc divmag::pair_check_columns {stubs tile_rows} {
    set reach [dict create]
    foreach stub $stubs {
        lassign $stub r c strip net k index
        if {$strip eq "gate"} {continue}
        set flip [expr {$r % $tile_rows == 1}]
        set left [expr {($strip eq "drain") != $flip}]
        dict lappend reach $k,$c,$left [list $r $index $net]
    }
    dict for {key list} $reach {
        if {[llength $list] < 2} {continue}
        lassign [lsort -integer -index 0 $list] low high
        if {[lindex $low 1] >= [lindex $high 1]} {
            error "diff_pair: stubs of [lindex $low 2] and [lindex $high 2] overlap\
                   in column [lindex [split $key ,] 1]"
        }
    }
}

proc divmag::diff_pair_devices {checked plan} {
    set model sky130_fd_pr__[dict get $checked type]_01v8
    set params [dict create l [format %g [dict get $checked l]] \
                    w [format %g [dict get $checked w]]]
    set common [expr {[dict get $checked source] eq "common"}]
    set devices {}
    set count [dict create A 0 B 0 D 0]
    foreach unit [dict get $plan units] {
        lassign $unit r c side
        dict incr count $side
        if {$side eq "D"} {
            set pins {body body body body}
        } else {
            set x [string tolower $side]
            set pins [list d$x g$x [expr {$common ? "s" : "s$x"}] body]
        }
        lappend devices [divmag::device $side[dict get $count $side] $pins $model $params]
    }
    return $devices
}

#------------------------------------------------------------------------------
# Drawing
#------------------------------------------------------------------------------

# The generator centres a unit's bounding box, not its gate, on the origin,
# so the gate and gate contact positions are read back from the drawn cell.
# Returns bbox, contacts (both diffusion contacts), centre (gate centre y)
# and pad (gate contact centre y), in um from the unit's origin.
proc divmag::pair_unit_shape {name type} {
    set scale [divmag::units_per_um]
    set top [cellname list self]
    load $name -silent
    select top cell
    set shape [dict create bbox [divmag::box_um]]
    foreach {key layer} [list gate $type contacts [string index $type 0]dc pc pc] {
        select area $layer
        dict set shape $key [lmap v [select bbox] {divmag::ongrid [expr {double($v) / $scale}]}]
    }
    select clear
    load $top
    lassign [dict get $shape gate] - g0 - g1
    lassign [dict get $shape pc] - p0 - p1
    dict set shape centre [expr {($g0 + $g1) / 2.0}]
    dict set shape pad [expr {($p0 + $p1) / 2.0}]
    return $shape
}

proc divmag::pair_rect {layer box} {
    upvar 1 extent extent
    divmag::rect_extent $layer $box
}

proc divmag::diff_pair {params} {
    variable pair_sd_track
    variable pair_g_track
    variable pair_track_gap
    variable pair_clear
    variable pair_link
    variable pair_link_gap
    variable pair_strip_half
    set checked [divmag::diff_pair_check $params]
    set plan [divmag::diff_pair_plan $checked]
    set type [dict get $checked type]
    set w    [dict get $checked w]
    set l    [dict get $checked l]

    # unit geometry from the kit's ruleset
    set contact  [divmag::rule contact_size]
    set strip_x  [expr {$l / 2.0 + [divmag::rule gate_to_diffcont]}]
    set diff_x   [expr {$strip_x + $contact / 2.0 + [divmag::rule diff_surround]}]
    set pitch    [divmag::ongrid [expr {2 * $diff_x + [divmag::rule diff_spacing]}]]
    set metal_x  [expr {$strip_x + $pair_strip_half}]
    set via      [divmag::rule v1_tile]
    set via_pad  [expr {$via + 2 * [divmag::rule v1_surround]}]
    set tap_h    [expr {$contact + 2 * [divmag::rule tap_surround]}]
    set stub     [expr {2 * $pair_strip_half}]
    set gate_stub 0.26
    if {abs($via_pad - $pair_link) > 1e-9 || abs($via_pad - $pair_g_track) > 1e-9} {
        error "diff_pair: via pad is $via_pad um, planned with $pair_link um"
    }

    # unit cells, gate contact on top or at the bottom
    set generator sky130::sky130_fd_pr__${type}_01v8_draw
    set defaults [sky130::sky130_fd_pr__${type}_01v8_defaults]
    set base [string map {. p} [format "divmag_%s_w%.2f_l%.2f" $type $w $l]]
    foreach {where topc botc} {top 1 0 bottom 0 1} {
        set unit [dict merge $defaults [dict create w $w l $l nf 1 m 1 guard 0 \
                                            topc $topc botc $botc]]
        set cell($where) [divmag::unit_cell ${base}_$where $generator $unit]
        set shape($where) [divmag::pair_unit_shape $cell($where) $type]
        lassign [dict get $shape($where) contacts] - - cx1
        if {abs($cx1 - ($strip_x + $contact / 2.0)) > 1e-6} {
            error "diff_pair: unit contacts end at $cx1 um, planned at\
                   [expr {$strip_x + $contact / 2.0}] um"
        }
    }

    # vertical stack
    set ncols [string length [lindex [dict get $plan rows] 0]]
    set y 0.0
    set track_y [dict create]
    set row_y [dict create]
    set tap_boxes {}
    set k 0
    foreach item [dict get $plan stack] {
        switch -- [lindex $item 0] {
            tap {
                if {$k > 0} {set y [expr {$y + $pair_clear - $pair_track_gap}]}
                lappend tap_boxes [list $y [expr {$y + $tap_h}] [expr {[lindex $item 1] eq "inner"}]]
                set y [expr {$y + $tap_h + $pair_clear}]
            }
            tracks {
                set width [expr {[lindex $item 1] eq "sd" ? $pair_sd_track : $pair_g_track}]
                set index 0
                foreach net [lindex $item 2] {
                    dict set track_y $k,$index [list $y [expr {$y + $width}] $net]
                    set y [expr {$y + $width + $pair_track_gap}]
                    incr index
                }
            }
            row {
                lassign $item - r pads
                if {$k > 0} {set y [expr {$y + $pair_clear - $pair_track_gap}]}
                lassign [dict get $shape($pads) bbox] - below - above
                set yc [divmag::ongrid [expr {$y - $below}]]
                dict set row_y $r [list $yc $pads $k]
                set y [expr {$yc + $above + $pair_clear}]
            }
        }
        incr k
    }

    # Horizontal extent: the rows, then end links on both sides. Drain links
    # lie inside the source links and those inside the gate links, and the
    # right side mirrors the order of each group, so that neither side's
    # links are always the outer ones.
    set row_left  [expr {-$metal_x}]
    set row_right [expr {($ncols - 1) * $pitch + $metal_x}]
    set links [dict get $plan links]
    set link_x [dict create]
    set step [expr {$pair_link + $pair_track_gap}]
    set n 0
    foreach group [list [lsearch -all -inline -regexp -index 0 $links {^d}] \
                       [lsearch -all -inline -regexp -index 0 $links {^s}] \
                       [lsearch -all -inline -regexp -index 0 $links {^g}]] {
        set size [llength $group]
        for {set k 0} {$k < $size} {incr k} {
            set inner [expr {$pair_link_gap + $pair_link / 2.0}]
            set left_at  [expr {$inner + ($n + $k) * $step}]
            set right_at [expr {$inner + ($n + $size - 1 - $k) * $step}]
            dict set link_x [lindex $group $k 0] [list [expr {$row_left - $left_at}] \
                                                      [expr {$row_right + $right_at}]]
        }
        incr n $size
    }
    set margin [expr {$n == 0 ? 0.0 : \
        $pair_link_gap + $n * $pair_link + ($n - 1) * $pair_track_gap}]
    set left  [divmag::ongrid [expr {$row_left - $margin}]]
    set right [divmag::ongrid [expr {$row_right + $margin}]]
    set extent {}

    # units
    foreach unit [dict get $plan units] {
        lassign $unit r c side
        lassign [dict get $row_y $r] yc pads
        divmag::place $cell($pads) [expr {$c * $pitch}] $yc
    }
    foreach r [dict keys $row_y] {
        lassign [dict get $row_y $r] yc pads
        lassign [dict get $shape($pads) bbox] x0 y0 x1 y1
        set extent [divmag::union $extent [list $x0 [expr {$yc + $y0}] \
                                               [expr {($ncols - 1) * $pitch + $x1}] \
                                               [expr {$yc + $y1}]]]
    }

    # tracks
    dict for {key track} $track_y {
        lassign $track y0 y1
        divmag::pair_rect metal2 [list $left $y0 $right $y1]
    }

    # stubs from each strip or gate contact to its track
    foreach entry [dict get $plan stubs] {
        lassign $entry r c strip net k index
        lassign [dict get $row_y $r] yc pads
        lassign [dict get $track_y $k,$index] y0 y1
        set ym [expr {($y0 + $y1) / 2.0}]
        set xc [expr {$c * $pitch}]
        set flip [expr {$r % [dict get $plan tile_rows] == 1}]
        set half [expr {$stub / 2.0}]
        switch -- $strip {
            drain  {set x [expr {$flip ? $xc + $strip_x : $xc - $strip_x}]}
            source {set x [expr {$flip ? $xc - $strip_x : $xc + $strip_x}]}
            gate   {set x $xc; set half [expr {$gate_stub / 2.0}]}
        }
        set yc [expr {$yc + [dict get $shape($pads) [expr {$strip eq "gate" ? "pad" : "centre"}]]}]
        divmag::rect metal1 [expr {$x - $half}] [expr {min($yc, $ym)}] \
            [expr {$x + $half}] [expr {max($yc, $ym)}]
        divmag::via_stack m1 m2 [expr {$x - $via / 2.0}] [expr {$ym - $via / 2.0}] \
            [expr {$x + $via / 2.0}] [expr {$ym + $via / 2.0}]
    }

    # end links between the tracks of one net, with a via on each of them
    foreach link $links {
        lassign $link net tracks
        set ys [lmap track $tracks {
            lassign [dict get $track_y [join $track ,]] t0 t1
            expr {($t0 + $t1) / 2.0}
        }]
        set ya [lindex $ys 0]
        set yb [lindex $ys end]
        foreach x [dict get $link_x $net] {
            divmag::pair_rect metal1 [list [expr {$x - $pair_link / 2.0}] [expr {$ya - $via_pad / 2.0}] \
                                           [expr {$x + $pair_link / 2.0}] [expr {$yb + $via_pad / 2.0}]]
            foreach yv $ys {
                divmag::via_stack m1 m2 [expr {$x - $via / 2.0}] [expr {$yv - $via / 2.0}] \
                    [expr {$x + $via / 2.0}] [expr {$yv + $via / 2.0}]
            }
        }
    }

    # Body tap rows, widened for body links when no dummy joins them. Tap
    # rows between blocks span the unit rows only, so that the end links
    # pass them on metal1.
    set body_links [expr {[dict get $checked dummies] == 0 && [llength $tap_boxes] > 1}]
    set tap_left  $left
    set tap_right $right
    if {$body_links} {
        set tap_left  [expr {$left - $pair_link_gap - $pair_link}]
        set tap_right [expr {$right + $pair_link_gap + $pair_link}]
    }
    set tap_kind [expr {$type eq "nfet" ? "p" : "n"}]
    set tap_m1 {}
    set inner_m1 {}
    foreach tap $tap_boxes {
        lassign $tap y0 y1 inner
        if {$inner} {
            lappend inner_m1 [divmag::tap_row $tap_kind $row_left $y0 $row_right $y1]
            lappend tap_m1 [lindex $inner_m1 end]
        } else {
            lappend tap_m1 [divmag::tap_row $tap_kind $tap_left $y0 $tap_right $y1]
            set extent [divmag::union $extent [list $tap_left $y0 $tap_right $y1]]
        }
    }
    set body_m1 [lindex $tap_m1 0]
    lassign $body_m1 - tap_y0
    lassign [lindex $tap_m1 end] - - - tap_y1
    if {$body_links} {
        set link_xs [list [expr {$tap_left + $pair_link / 2.0}] [expr {$tap_right - $pair_link / 2.0}]]
        foreach x $link_xs {
            divmag::rect metal1 [expr {$x - $pair_link / 2.0}] $tap_y0 \
                [expr {$x + $pair_link / 2.0}] $tap_y1
        }

        # an inner tap row reaches the body links on metal2, over the end links
        set inset [expr {$pair_link / 2.0}]
        foreach box $inner_m1 {
            lassign $box x0 y0 x1 y1
            set ym [expr {($y0 + $y1) / 2.0}]
            divmag::rect metal2 $tap_left [expr {$ym - $via_pad / 2.0}] \
                $tap_right [expr {$ym + $via_pad / 2.0}]
            foreach x [list {*}$link_xs [expr {$x0 + $inset}] [expr {$x1 - $inset}]] {
                divmag::via_stack m1 m2 [expr {$x - $via / 2.0}] [expr {$ym - $via / 2.0}] \
                    [expr {$x + $via / 2.0}] [expr {$ym + $via / 2.0}]
            }
        }
    }

    # Dummies: strips and gate are covered by one metal1 column that runs
    # across any tracks on the way to the tap rows.
    foreach unit [dict get $plan units] {
        lassign $unit r c side
        if {$side ne "D"} {continue}
        lassign [dict get $row_y $r] yc pads
        if {[dict get $checked taps] == 2} {
            set top $tap_y1
        } elseif {$pads eq "top"} {
            set top [expr {$yc + [dict get $shape($pads) pad] + $pair_strip_half}]
        } else {
            set top [expr {$yc + [dict get $shape($pads) centre] + $w / 2.0}]
        }
        set xc [expr {$c * $pitch}]
        divmag::rect metal1 [expr {$xc - $metal_x}] $tap_y0 [expr {$xc + $metal_x}] $top
    }

    # n-well body
    if {$type eq "pfet"} {
        set nw [divmag::grow $extent 0.2]
        divmag::rect nwell {*}$nw
        set extent [divmag::union $extent $nw]
    }

    # ports at the middle of the nearest track of each net
    set mid [expr {($ncols - 1) * $pitch / 2.0}]
    set port_boxes [dict create]
    foreach key [lsort -dictionary [dict keys $track_y]] {
        lassign [dict get $track_y $key] y0 y1 net
        if {[dict exists $port_boxes $net]} {continue}
        dict set port_boxes $net [list metal2 [expr {$mid - 0.25}] $y0 [expr {$mid + 0.25}] $y1]
    }
    dict set port_boxes body [list metal1 {*}$body_m1]
    set ports [divmag::add_ports $port_boxes [dict get $plan ports]]

    set devices [divmag::diff_pair_devices $checked $plan]
    return [dict create bbox $extent ports $ports \
                port_order [dict get $plan ports] devices $devices]
}
