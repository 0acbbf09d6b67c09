#------------------------------------------------------------------------------
# guard_ring.tcl    Closed p+ or n+ tap ring around a box
#------------------------------------------------------------------------------

namespace eval divmag {
    # Ring sizes in um. Every band is the ring of the tap band shrunk by its
    # inset, so the bands stay closed at the corners.
    variable ring_cut        0.17  ;# licon.1, mcon.1
    variable ring_cut_inset  0.12  ;# licon.7, tap over licon
    variable ring_li_inset   0.04  ;# li.5, licon enclosure 0.08 inside the tap's 0.12
    variable ring_m1_inset   0.06  ;# ct.4, mcon enclosure 0.06 inside the tap's 0.12
    variable ring_via_inset  0.03  ;# via.5a, metal1 over the via1 tile
    variable ring_via_tile   0.26  ;# via.1a + 2 via.4a
    variable ring_well       0.2   ;# n-well beyond the n+ tap, nwell.1 for a 0.44 um band
    variable ring_width_min  0.44  ;# via1 tile in the metal1 band, 0.84 um n-well band
    variable ring_pitch_min  0.36  ;# mcon.1 + ct.2
    variable ring_gap_min    0.27  ;# difftap.3, tap to tap
    variable ring_clear_min  0.27  ;# difftap.3, tap to diffusion at the box edge
    variable ring_clear_well 0.54  ;# the well's 0.2 um and nwell to n+ diffusion 0.34
    variable ring_inner_min  1.0
    variable ring_coord_max  1000.0
}

#------------------------------------------------------------------------------
# Parameters
#------------------------------------------------------------------------------

proc divmag::guard_ring_check {params} {
    variable ring_width_min
    variable ring_pitch_min
    variable ring_gap_min
    variable ring_clear_min
    variable ring_clear_well
    variable ring_inner_min
    variable ring_coord_max
    set what guard_ring
    divmag::check_keys $what $params \
        {procedure tap well net inner clearance width pitch metal gap_side gap_width}

    if {[dict exists $params procedure]} {
        divmag::check_choice $what procedure [dict get $params procedure] {guard_ring}
    }
    set tap [divmag::check_choice $what tap [divmag::need $what $params tap] {p n}]
    set well ring
    if {[dict exists $params well]} {
        if {$tap ne "n"} {
            error "$what: well applies to tap n only"
        }
        set well [divmag::check_choice $what well [dict get $params well] {ring full}]
    }
    set net [divmag::need $what $params net]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
        error "$what: net \"$net\" must be a letter followed by letters, digits or _"
    }

    # inner box
    set inner [divmag::need $what $params inner]
    if {[catch {llength $inner} count] || $count != 4} {
        error "$what: inner must be four numbers llx lly urx ury, got \"$inner\""
    }
    set box {}
    foreach key {llx lly urx ury} value $inner {
        set value [divmag::check_real $what "inner $key" $value -$ring_coord_max $ring_coord_max]
        divmag::check_grid $what "inner $key" $value
        lappend box [divmag::ongrid $value]
    }
    lassign $box llx lly urx ury
    set inner_w [divmag::ongrid [expr {$urx - $llx}]]
    set inner_h [divmag::ongrid [expr {$ury - $lly}]]
    if {$inner_w < $ring_inner_min - 1e-9 || $inner_h < $ring_inner_min - 1e-9} {
        error "$what: inner box is $inner_w x $inner_h um, at least $ring_inner_min um a side"
    }

    # ring band
    set low [expr {$tap eq "n" && $well eq "ring" ? $ring_clear_well : $ring_clear_min}]
    set clearance [divmag::check_real $what clearance [divmag::need $what $params clearance] \
                       $low 50.0]
    set width [divmag::check_real $what width [divmag::need $what $params width] \
                   $ring_width_min 10.0]
    set pitch $ring_pitch_min
    if {[dict exists $params pitch]} {
        set pitch [divmag::check_real $what pitch [dict get $params pitch] $ring_pitch_min 10.0]
    }
    foreach key {clearance width pitch} {
        divmag::check_grid $what $key [set $key]
        set $key [divmag::ongrid [set $key]]
    }
    set metal m1
    if {[dict exists $params metal]} {
        set metal [divmag::check_choice $what metal [dict get $params metal] {m1 m2}]
    }

    # gap, measured along the inner edge of its side
    set gap_side none
    if {[dict exists $params gap_side]} {
        set gap_side [divmag::check_choice $what gap_side [dict get $params gap_side] \
                          {none left right top bottom}]
    }
    set gap_width 0.0
    if {$gap_side eq "none"} {
        if {[dict exists $params gap_width]} {
            error "$what: gap_width is given but gap_side is none"
        }
    } else {
        set span [divmag::ongrid [expr {($gap_side in {bottom top} ? $inner_w : $inner_h) \
                                            + 2 * $clearance}]]
        set gap_width [divmag::check_real $what gap_width [divmag::need $what $params gap_width] \
                           $ring_gap_min $ring_coord_max]
        divmag::check_grid $what gap_width $gap_width
        set gap_width [divmag::ongrid $gap_width]
        if {$gap_width > $span + 1e-9} {
            error "$what: gap_width = $gap_width um is wider than the $span um inner\
                   edge of the $gap_side side"
        }
    }
    return [dict create tap $tap well $well net $net inner $box clearance $clearance \
                width $width pitch $pitch metal $metal gap_side $gap_side gap_width $gap_width]
}

#------------------------------------------------------------------------------
# Ring plan
#------------------------------------------------------------------------------

proc divmag::ring_floor {value} {
    return [expr {floor($value / 0.005 + 1e-6) * 0.005}]
}

# Rectangles of a closed band between an outer box and a hole: bottom and
# top run the full width, left and right fill between them. The interval
# g0 g1 along the gap side is cut out of that side's rectangle.
proc divmag::ring_rects {outer hole {side none} {g0 0} {g1 0}} {
    lassign $outer X0 Y0 X1 Y1
    lassign $hole x0 y0 x1 y1
    set rects [dict create \
        bottom [list $X0 $Y0 $X1 $y0] right [list $x1 $y0 $X1 $y1] \
        top    [list $X0 $y1 $X1 $Y1] left  [list $X0 $y0 $x0 $y1]]
    set out {}
    foreach name {bottom right top left} {
        lassign [dict get $rects $name] a0 b0 a1 b1
        if {$name ne $side} {
            lappend out [list $a0 $b0 $a1 $b1]
        } elseif {$side in {bottom top}} {
            lappend out [list $a0 $b0 $g0 $b1] [list $g1 $b0 $a1 $b1]
        } else {
            lappend out [list $a0 $b0 $a1 $g0] [list $a0 $g1 $a1 $b1]
        }
    }
    set kept {}
    foreach rect $out {
        lassign $rect a0 b0 a1 b1
        if {$a1 - $a0 > 1e-9 && $b1 - $b0 > 1e-9} {
            lappend kept [lmap v $rect {divmag::ongrid $v}]
        }
    }
    return $kept
}

proc divmag::ring_band {outer hole inset side g0 g1} {
    return [divmag::ring_rects [divmag::grow $outer -$inset] [divmag::grow $hole $inset] \
                $side [expr {$g0 - $inset}] [expr {$g1 + $inset}]]
}

# Contact centres across the band, measured from its outer edge: rows at the
# pitch, centred in the band.
proc divmag::ring_rows {width pitch} {
    variable ring_cut
    variable ring_cut_inset
    set room [expr {$width - 2 * $ring_cut_inset - $ring_cut}]
    set rows [expr {int(floor($room / $pitch + 1e-6)) + 1}]
    set start [divmag::ring_floor [expr {($width - ($rows - 1) * $pitch) / 2.0}]]
    set out {}
    for {set k 0} {$k < $rows} {incr k} {
        lappend out [divmag::ongrid [expr {$start + $k * $pitch}]]
    }
    return $out
}

# Centres along one straight run between two corner columns at a and b,
# at exactly the pitch, with the slack shared between both ends.
proc divmag::ring_run {a b pitch} {
    set run [expr {$b - $a - 2 * $pitch}]
    if {$run < -1e-9} {
        return {}
    }
    set n [expr {int(floor($run / $pitch + 1e-6)) + 1}]
    set start [expr {$a + $pitch + [divmag::ring_floor [expr {($run - ($n - 1) * $pitch) / 2.0}]]}]
    set out {}
    for {set k 0} {$k < $n} {incr k} {
        lappend out [divmag::ongrid [expr {$start + $k * $pitch}]]
    }
    return $out
}

# The whole ring as rectangles in um; pure Tcl, no drawing. taps is the
# tap diffusion, the only shapes that form the guard wall.
proc divmag::guard_ring_plan {checked} {
    variable ring_cut
    variable ring_cut_inset
    variable ring_li_inset
    variable ring_m1_inset
    variable ring_via_inset
    variable ring_via_tile
    variable ring_well
    set w     [dict get $checked width]
    set c     [dict get $checked clearance]
    set pitch [dict get $checked pitch]
    set side  [dict get $checked gap_side]
    set gap   [dict get $checked gap_width]
    lassign [dict get $checked inner] llx lly urx ury

    set hole  [lmap v [divmag::grow [list $llx $lly $urx $ury] $c] {divmag::ongrid $v}]
    set outer [lmap v [divmag::grow $hole $w] {divmag::ongrid $v}]
    lassign $outer X0 Y0 X1 Y1
    lassign $hole x0 y0 x1 y1

    # gap interval along its side, centred within one grid step
    set g0 0.0
    set g1 0.0
    set gap_box {}
    if {$side ne "none"} {
        if {$side in {bottom top}} {
            set centre [expr {($x0 + $x1) / 2.0}]
        } else {
            set centre [expr {($y0 + $y1) / 2.0}]
        }
        set g0 [divmag::ring_floor [expr {$centre - $gap / 2.0}]]
        set g1 [divmag::ongrid [expr {$g0 + $gap}]]
        switch -- $side {
            bottom {set gap_box [list $g0 $Y0 $g1 $y0]}
            top    {set gap_box [list $g0 $y1 $g1 $Y1]}
            left   {set gap_box [list $X0 $g0 $x0 $g1]}
            right  {set gap_box [list $x1 $g0 $X1 $g1]}
        }
    }

    set taps [divmag::ring_band $outer $hole 0.0 $side $g0 $g1]
    set li   [divmag::ring_band $outer $hole $ring_li_inset $side $g0 $g1]
    set m1   [divmag::ring_band $outer $hole $ring_m1_inset $side $g0 $g1]

    # Contact cuts: a grid in each corner square, and columns at the pitch
    # along each side between the corner grids. Cuts too near the gap are
    # left out.
    set rows [divmag::ring_rows $w $pitch]
    set first [lindex $rows 0]
    set last  [lindex $rows end]
    set across_left   [lmap t $rows {expr {$X0 + $t}}]
    set across_right  [lmap t $rows {expr {$X1 - $w + $t}}]
    set across_bottom [lmap t $rows {expr {$Y0 + $t}}]
    set across_top    [lmap t $rows {expr {$Y1 - $w + $t}}]
    set along_x [divmag::ring_run [expr {$X0 + $last}] [expr {$X1 - $w + $first}] $pitch]
    set along_y [divmag::ring_run [expr {$Y0 + $last}] [expr {$Y1 - $w + $first}] $pitch]
    set centres {}
    foreach xs [list $across_left $across_right] {
        foreach x $xs {
            foreach y [concat $across_bottom $across_top] {lappend centres [list $x $y corner]}
        }
    }
    foreach y $across_bottom {foreach x $along_x {lappend centres [list $x $y bottom]}}
    foreach y $across_top    {foreach x $along_x {lappend centres [list $x $y top]}}
    foreach x $across_left   {foreach y $along_y {lappend centres [list $x $y left]}}
    foreach x $across_right  {foreach y $along_y {lappend centres [list $x $y right]}}

    set half [expr {$ring_cut / 2.0}]
    set keep_out [list [expr {$g0 - $ring_cut_inset}] [expr {$g1 + $ring_cut_inset}]]
    set cuts {}
    foreach centre $centres {
        lassign $centre x y run
        if {$run eq $side} {
            set along [expr {$side in {bottom top} ? $x : $y}]
            lassign $keep_out k0 k1
            if {$along + $half > $k0 + 1e-9 && $along - $half < $k1 - 1e-9} {continue}
        }
        lappend cuts [lmap v [list [expr {$x - $half}] [expr {$y - $half}] \
                                   [expr {$x + $half}] [expr {$y + $half}]] {divmag::ongrid $v}]
    }

    # Via1 tiles run along the straight parts only, so that the four strips
    # never meet in a corner; a piece beside the gap shorter than a tile is
    # left out.
    set vias {}
    if {[dict get $checked metal] eq "m2"} {
        set in [expr {$ring_m1_inset + $ring_via_inset}]
        set strips [dict create \
            bottom [list $x0 [expr {$Y0 + $in}] $x1 [expr {$y0 - $in}]] \
            top    [list $x0 [expr {$y1 + $in}] $x1 [expr {$Y1 - $in}]] \
            left   [list [expr {$X0 + $in}] $y0 [expr {$x0 - $in}] $y1] \
            right  [list [expr {$x1 + $in}] $y0 [expr {$X1 - $in}] $y1]]
        set cut0 [expr {$g0 - $ring_m1_inset - $ring_via_inset}]
        set cut1 [expr {$g1 + $ring_m1_inset + $ring_via_inset}]
        foreach name {bottom right top left} {
            lassign [dict get $strips $name] a0 b0 a1 b1
            set pieces [list [list $a0 $b0 $a1 $b1]]
            if {$name eq $side && $side in {bottom top}} {
                set pieces [list [list $a0 $b0 $cut0 $b1] [list $cut1 $b0 $a1 $b1]]
            } elseif {$name eq $side} {
                set pieces [list [list $a0 $b0 $a1 $cut0] [list $a0 $cut1 $a1 $b1]]
            }
            foreach piece $pieces {
                lassign $piece a0 b0 a1 b1
                if {$a1 - $a0 >= $ring_via_tile - 1e-9 && $b1 - $b0 >= $ring_via_tile - 1e-9} {
                    lappend vias [lmap v $piece {divmag::ongrid $v}]
                }
            }
        }
    }

    # n-well under the band, or over the band and the inner box
    set well {}
    set extent $outer
    if {[dict get $checked tap] eq "n"} {
        set well_outer [lmap v [divmag::grow $outer $ring_well] {divmag::ongrid $v}]
        if {[dict get $checked well] eq "full"} {
            set well [list $well_outer]
        } else {
            set well [divmag::ring_rects $well_outer \
                          [lmap v [divmag::grow $hole -$ring_well] {divmag::ongrid $v}]]
        }
        set extent $well_outer
    }

    # port on the top metal of the bottom side, or of the top side when the
    # gap is at the bottom
    set port_side [expr {$side eq "bottom" ? "top" : "bottom"}]
    set mx0 [expr {$X0 + $ring_m1_inset}]
    set mx1 [expr {$X1 - $ring_m1_inset}]
    if {$port_side eq "bottom"} {
        set port_box [list $mx0 [expr {$Y0 + $ring_m1_inset}] $mx1 [expr {$y0 - $ring_m1_inset}]]
    } else {
        set port_box [list $mx0 [expr {$y1 + $ring_m1_inset}] $mx1 [expr {$Y1 - $ring_m1_inset}]]
    }

    return [dict create outer $outer hole $hole extent $extent gap $gap_box \
                taps $taps li $li m1 $m1 cuts $cuts vias $vias well $well \
                port_side $port_side port_box [lmap v $port_box {divmag::ongrid $v}] \
                ports [list [dict get $checked net]]]
}

# Taps are wires to the body, so the ring's netlist holds no device.
proc divmag::guard_ring_devices {checked plan} {
    return {}
}

#------------------------------------------------------------------------------
# Drawing
#------------------------------------------------------------------------------

proc divmag::guard_ring {params} {
    set checked [divmag::guard_ring_check $params]
    set plan [divmag::guard_ring_plan $checked]
    if {[dict get $checked tap] eq "p"} {
        set diff psubdiff
        set cont psubdiffcont
    } else {
        set diff nsubdiff
        set cont nsubdiffcont
    }

    foreach rect [dict get $plan well] {divmag::rect nwell {*}$rect}
    foreach rect [dict get $plan taps] {divmag::rect $diff {*}$rect}
    foreach rect [dict get $plan li]   {divmag::rect locali {*}$rect}
    foreach rect [dict get $plan cuts] {divmag::rect $cont {*}$rect}
    foreach rect [dict get $plan m1]   {divmag::rect metal1 {*}$rect}
    foreach rect [dict get $plan cuts] {divmag::rect mcon {*}$rect}

    set layer metal1
    if {[dict get $checked metal] eq "m2"} {
        foreach rect [dict get $plan m1] {divmag::rect metal2 {*}$rect}
        foreach rect [dict get $plan vias] {divmag::via_stack m1 m2 {*}$rect}
        set layer metal2
    }

    set net [dict get $checked net]
    set port_boxes [dict create $net [list $layer {*}[dict get $plan port_box]]]
    set ports [divmag::add_ports $port_boxes [dict get $plan ports]]
    return [dict create bbox [dict get $plan extent] ports $ports \
                port_order [dict get $plan ports] \
                devices [divmag::guard_ring_devices $checked $plan]]
}

# Places a cell instance with its origin at x y (um) and gives it the
# instance id, so that a ring can be found by name (input_pair_ring).
proc divmag::place_named {cell x y id} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $id]} {
        error "place_named: id \"$id\" must be a letter followed by letters, digits or _"
    }
    # Magic keeps the old id with only a warning when the new one is taken,
    # so the id of the selected instance is read back, and an instance left
    # with another id is deleted again.
    select clear
    divmag::place $cell $x $y
    identify $id
    if {[list $id $cell] ni [lindex [what -list] 2]} {
        delete
        error "place_named: id \"$id\" is already used in the edit cell"
    }
    return $id
}
