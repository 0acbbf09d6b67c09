#------------------------------------------------------------------------------
# current_mirror.tcl    Ratioed nfet_01v8 or pfet_01v8 current mirror
#------------------------------------------------------------------------------

namespace eval divmag {
    variable mirror_types   {nfet_01v8 pfet_01v8}
    variable mirror_outputs 10
    variable mirror_units   128
    variable mirror_total   256

    # Unit geometry of the kit's generator and the routing, in um. The
    # drawing procedure checks the diffusion against the generated unit.
    variable mirror_diff_extension  0.29  ;# diffusion beyond the gate, each side
    variable mirror_contact         0.145 ;# gate edge to diffusion contact centre
    variable mirror_diff_gap        0.28  ;# diffusion to diffusion
    variable mirror_strip           0.23  ;# metal1 over a diffusion contact
    variable mirror_track           0.32  ;# metal2 track over a via1 tile
    variable mirror_track_pitch     0.5   ;# track pitch
    variable mirror_track_offset    0.55  ;# diffusion edge to the nearest track centre
    variable mirror_tap_gap         0.5   ;# outermost shape to the tap diffusion
    variable mirror_tap_w           0.41  ;# tap width, contact and two enclosures
    variable mirror_well            0.2   ;# n-well beyond the pfet tap diffusion
    variable mirror_via_inset       0.1   ;# source via column inside the diffusion
}

#------------------------------------------------------------------------------
# Parameters
#------------------------------------------------------------------------------

proc divmag::current_mirror_check {params} {
    variable mirror_types
    variable mirror_outputs
    variable mirror_units
    variable mirror_total
    set what current_mirror
    divmag::check_keys $what $params \
        {procedure size type w l ratio dummies placement taps}

    if {[dict exists $params procedure]} {
        divmag::check_choice $what procedure [dict get $params procedure] {current_mirror}
    }
    set type [divmag::check_choice $what type [divmag::need $what $params type] $mirror_types]
    set w [divmag::check_real $what w [divmag::need $what $params w] 0.5 20.0]
    set l [divmag::check_real $what l [divmag::need $what $params l] 0.15 4.0]
    # The generator centres the gate on its origin, so W and L must be whole
    # multiples of 0.01 um to keep every edge on the 5 nm grid.
    foreach key {w l} {
        set value [set $key]
        set steps [expr {$value / 0.01}]
        if {abs($steps - round($steps)) > 1e-6} {
            error "$what: $key = $value um must be a multiple of 0.01 um"
        }
        set $key [expr {round($value / 0.005) * 0.005}]
    }

    # reference first, then every output
    set ratio [divmag::need $what $params ratio]
    if {![regexp {^[0-9]+(:[0-9]+)+$} $ratio]} {
        error "$what: ratio \"$ratio\" must be unit counts joined by colons,\
               reference first (as 2:12:6)"
    }
    set counts {}
    foreach part [split $ratio :] {
        lappend counts [divmag::check_int $what "ratio count" [scan $part %d] 1 $mirror_units]
    }
    if {[llength $counts] - 1 > $mirror_outputs} {
        error "$what: ratio $ratio has [expr {[llength $counts] - 1}] outputs,\
               at most $mirror_outputs"
    }
    set total [tcl::mathop::+ {*}$counts]
    if {$total > $mirror_total} {
        error "$what: ratio $ratio has $total units, at most $mirror_total"
    }

    set dummies 1
    if {[dict exists $params dummies]} {
        set dummies [divmag::check_int $what dummies [dict get $params dummies] 0 4]
    }
    set odd [lmap n $counts {expr {$n % 2}}]
    set placement [expr {1 in $odd ? "interdigitated" : "centroid"}]
    if {[dict exists $params placement]} {
        set placement [divmag::check_choice $what placement [dict get $params placement] \
                           {interdigitated centroid}]
    }
    if {$placement eq "centroid" && 1 in $odd} {
        error "$what: placement centroid needs an even unit count for every device,\
               got $ratio"
    }
    set taps sides
    if {[dict exists $params taps]} {
        set taps [divmag::check_choice $what taps [dict get $params taps] {sides ring}]
    }
    return [dict create type $type model sky130_fd_pr__$type w $w l $l \
                counts $counts ratio $ratio dummies $dummies \
                placement $placement taps $taps]
}

#------------------------------------------------------------------------------
# Placement plan
#------------------------------------------------------------------------------

# Net of each device: the reference drain is ref, output k drains into outk.
proc divmag::mirror_nets {count} {
    set nets {ref}
    for {set k 1} {$k < $count} {incr k} {lappend nets out$k}
    return $nets
}

# Spreads devices of the given unit counts along one line. At each place the
# device furthest behind its even share is taken, the earlier one on a tie.
proc divmag::mirror_spread {counts} {
    set total [tcl::mathop::+ {*}$counts]
    set placed [lrepeat [llength $counts] 0]
    set order {}
    for {set p 1} {$p <= $total} {incr p} {
        set best -1
        set lead 0
        for {set i 0} {$i < [llength $counts]} {incr i} {
            set n [lindex $counts $i]
            if {[lindex $placed $i] >= $n} {continue}
            set behind [expr {$p * $n - [lindex $placed $i] * $total}]
            if {$best < 0 || $behind > $lead} {
                set best $i
                set lead $behind
            }
        }
        lappend order $best
        lset placed $best [expr {[lindex $placed $best] + 1}]
    }
    return $order
}

# Rows of nets, bottom row first, with "." for a dummy; pure Tcl, no
# drawing. Common centroid takes two rows, the top row being the bottom row
# reversed, so every device is point-symmetric about the array centre. The
# interdigitated row is mirrored about its centre when at most one count is
# odd, and is otherwise only spread.
proc divmag::current_mirror_plan {checked} {
    set counts  [dict get $checked counts]
    set dummies [dict get $checked dummies]
    set nets    [divmag::mirror_nets [llength $counts]]

    if {[dict get $checked placement] eq "centroid"} {
        set half [lmap n $counts {expr {$n / 2}}]
        set row [divmag::mirror_spread $half]
        set index_rows [list $row [lreverse $row]]
    } else {
        set odd {}
        for {set i 0} {$i < [llength $counts]} {incr i} {
            if {[lindex $counts $i] % 2} {lappend odd $i}
        }
        if {[llength $odd] <= 1} {
            set half [divmag::mirror_spread [lmap n $counts {expr {$n / 2}}]]
            set row [concat $half $odd [lreverse $half]]
        } else {
            set row [divmag::mirror_spread $counts]
        }
        set index_rows [list $row]
    }

    set rows {}
    set pad [lrepeat $dummies .]
    foreach index_row $index_rows {
        set row [lmap i $index_row {lindex $nets $i}]
        lappend rows [concat $pad $row $pad]
    }

    set ports [concat $nets s body]
    set plan [dict create rows $rows columns [llength [lindex $rows 0]] \
                  nets $nets ports $ports]
    dict set plan centroids [divmag::mirror_centroids $plan]
    if {[dict get $checked placement] eq "centroid"} {
        divmag::mirror_centred $plan
    }
    return $plan
}

# Centroid of each net's units against the array centre, in column and row
# pitches: net -> {dx dy}.
proc divmag::mirror_centroids {plan} {
    return [divmag::grid_centroids [dict get $plan rows] [dict get $plan nets]]
}

# Refuses a plan in which any net's centroid is off the array centre.
proc divmag::mirror_centred {plan} {
    set off {}
    dict for {net delta} [divmag::mirror_centroids $plan] {
        if {[llength $delta] == 0} {
            lappend off "$net has no units"
            continue
        }
        lassign $delta dx dy
        if {abs($dx) > 1e-9 || abs($dy) > 1e-9} {
            lappend off [format "%s off by %.3g columns, %.3g rows" $net $dx $dy]
        }
    }
    if {[llength $off] > 0} {
        error "current_mirror: plan is not centred: [join $off {; }]"
    }
    return 1
}

# One device per unit, bottom row first and left to right. Dummies have
# drain, gate and source on s.
proc divmag::current_mirror_devices {checked plan} {
    set params [dict create w [format %g [dict get $checked w]] \
                    l [format %g [dict get $checked l]]]
    set model [dict get $checked model]
    set devices {}
    set k 0
    foreach row [dict get $plan rows] {
        foreach net $row {
            if {$net eq "."} {
                set pins {s s s body}
            } else {
                set pins [list $net ref s body]
            }
            lappend devices [divmag::device M[incr k] $pins $model $params]
        }
    }
    return $devices
}

#------------------------------------------------------------------------------
# Drawing
#------------------------------------------------------------------------------

# Boxes of one unit cell in um: diffusion, gate, the metal1 gate pad on the
# given side and all paint.
proc divmag::mirror_measure {cell type side} {
    set top [cellname list self]
    set s [divmag::units_per_um]
    set big [expr {100 * $s}]
    load $cell
    set out [dict create]
    foreach key {diff gate} layer [list [string index $type 0]diff [string range $type 0 3]] {
        box values -$big -$big $big $big
        select area $layer
        dict set out $key [select bbox]
    }
    lassign [dict get $out gate] - gy0 - gy1
    if {$side eq "below"} {
        box values -$big -$big $big [expr {$gy0 - 1}]
    } else {
        box values -$big [expr {$gy1 + 1}] $big $big
    }
    select area metal1
    dict set out pad [select bbox]
    select top cell
    dict set out all [box values]
    select clear
    load $top
    dict for {key value} $out {
        dict set out $key [lmap v $value {divmag::ongrid [expr {double($v) / $s}]}]
    }
    return $out
}

# The kit's latch-up rule wants every diffusion within 15 um of a tap of
# the body. Each unit's diffusion is sampled every 0.25 um along its edges
# and centre line, and 0.5 um is kept in hand for the sampling.
proc divmag::mirror_tap_reach {diffs taps} {
    set worst 0.0
    foreach diff $diffs {
        lassign $diff x0 y0 x1 y1
        set n [expr {max(1, int(ceil(($y1 - $y0) / 0.25)))}]
        for {set k 0} {$k <= $n} {incr k} {
            set y [expr {$y0 + ($y1 - $y0) * $k / double($n)}]
            foreach x [list $x0 [expr {($x0 + $x1) / 2.0}] $x1] {
                set near Inf
                foreach tap $taps {
                    lassign $tap tx0 ty0 tx1 ty1
                    set dx [expr {max($tx0 - $x, 0.0, $x - $tx1)}]
                    set dy [expr {max($ty0 - $y, 0.0, $y - $ty1)}]
                    set near [expr {min($near, hypot($dx, $dy))}]
                }
                set worst [expr {max($worst, $near)}]
            }
        }
    }
    if {$worst > 14.5} {
        set hint [expr {[llength $taps] == 2 ? "use taps ring or fewer units" \
                                              : "use fewer or narrower units"}]
        error [format "current_mirror: a unit lies %.2f um from the nearest body tap,\
                       beyond the 15 um latch-up rule; %s" $worst $hint]
    }
    return $worst
}

proc divmag::current_mirror {params} {
    variable mirror_diff_extension
    variable mirror_contact
    variable mirror_diff_gap
    variable mirror_strip
    variable mirror_track
    variable mirror_track_pitch
    variable mirror_track_offset
    variable mirror_tap_gap
    variable mirror_tap_w
    variable mirror_well
    variable mirror_via_inset
    set checked [divmag::current_mirror_check $params]
    set plan [divmag::current_mirror_plan $checked]
    set type [dict get $checked type]
    set w [dict get $checked w]
    set l [dict get $checked l]
    set rows [dict get $plan rows]
    set nrows [llength $rows]
    set ncols [dict get $plan columns]
    set outputs [lrange [dict get $plan nets] 1 end]

    # units: gate pad below for the bottom row, above for the top row
    set generator sky130::sky130_fd_pr__${type}_draw
    set defaults [sky130::sky130_fd_pr__${type}_defaults]
    set tag [string map {. p} [format "%s_w%.2f_l%.2f" $type $w $l]]
    set cells {}
    set shapes {}
    foreach side {below above} topc {0 1} botc {1 0} {
        set unit [dict merge $defaults [dict create w $w l $l nf 1 m 1 guard 0 \
                                            topc $topc botc $botc]]
        set name divmag_cm_${tag}_$side
        divmag::unit_cell $name $generator $unit
        lappend cells $name
        lappend shapes [divmag::mirror_measure $name $type $side]
    }

    # unit geometry, checked against the generated cell
    set half_diff [expr {$l / 2.0 + $mirror_diff_extension}]
    set contact   [expr {$l / 2.0 + $mirror_contact}]
    set strip     [expr {$mirror_strip / 2.0}]
    foreach shape $shapes {
        lassign [dict get $shape diff] dx0 - dx1
        if {abs($dx1 - $half_diff) > 0.003 || abs($dx0 + $half_diff) > 0.003} {
            error "current_mirror: unit diffusion [divmag::fmt [dict get $shape diff]] does not\
                   match the expected half width $half_diff"
        }
    }
    set pitch [divmag::ongrid [expr {2 * $half_diff + $mirror_diff_gap}]]
    set half_track [expr {$mirror_track / 2.0}]
    set via1  [divmag::rule v1_tile]
    set via2  [divmag::rule v2_tile]

    # row and track heights: bottom row diffusion from 0 to W, then the
    # channel, then the top row
    set ntracks [expr {$nrows == 2 ? 2 * [llength $outputs] + 1 : [llength $outputs] + 1}]
    set track_y {}
    for {set t 0} {$t < $ntracks} {incr t} {
        lappend track_y [divmag::ongrid [expr {$w + $mirror_track_offset + $t * $mirror_track_pitch}]]
    }
    set row_y [list 0.0]
    if {$nrows == 2} {
        lappend row_y [divmag::ongrid [expr {[lindex $track_y end] + $mirror_track_offset}]]
    }
    # track of each net in each row's half of the channel; ref in the middle
    # is shared by both rows
    set track_of [dict create]
    set k 0
    foreach net $outputs {
        dict set track_of 0,$net $k
        incr k
    }
    dict set track_of 0,ref $k
    dict set track_of 1,ref $k
    foreach net [lreverse $outputs] {
        incr k
        dict set track_of 1,$net $k
    }

    set xs {}
    for {set c 0} {$c < $ncols} {incr c} {
        lappend xs [divmag::ongrid [expr {$c * $pitch}]]
    }
    set extent {}
    set diffs {}
    set reach [dict create]
    for {set r 0} {$r < $nrows} {incr r} {
        set shape [lindex $shapes $r]
        lassign [dict get $shape gate] - gy0
        lassign [dict get $shape pad] px0 py0 px1 py1
        lassign [dict get $shape all] ax0 ay0 ax1 ay1
        set y0 [lindex $row_y $r]
        set y1 [expr {$y0 + $w}]
        set oy [divmag::ongrid [expr {$y0 - $gy0}]]
        set pad_y0 [expr {$py0 + $oy}]
        set pad_y1 [expr {$py1 + $oy}]
        set row [lindex $rows $r]

        # units
        for {set c 0} {$c < $ncols} {incr c} {
            set x [lindex $xs $c]
            divmag::place [lindex $cells $r] $x $oy
            lappend diffs [list [expr {$x - $half_diff}] $y0 [expr {$x + $half_diff}] $y1]
            set extent [divmag::union $extent [list [expr {$x + $ax0}] [expr {$ay0 + $oy}] \
                                                   [expr {$x + $ax1}] [expr {$ay1 + $oy}]]]
        }

        # gate bus over the pads of the active units
        set active [lsearch -all -not -exact $row .]
        set bx0 [expr {min([lindex $xs [lindex $active 0]] + $px0, \
                           [lindex $xs [lindex $active 0]] - $contact - $strip)}]
        set bx1 [expr {max([lindex $xs [lindex $active end]] + $px1, \
                           [lindex $xs [lindex $active end]] + $contact + $strip)}]
        divmag::rect metal1 $bx0 $pad_y0 $bx1 $pad_y1
        set extent [divmag::union $extent [list $bx0 $pad_y0 $bx1 $pad_y1]]

        for {set c 0} {$c < $ncols} {incr c} {
            set x [lindex $xs $c]
            set net [lindex $row $c]
            set x_drain [expr {$x - $contact}]
            set x_source [expr {$x + $contact}]

            # Each source has a via column up to the metal3 plane, so that
            # every unit sees the same source resistance.
            divmag::via_stack m1 m3 [expr {$x_source - $via2 / 2.0}] [expr {$y0 + $mirror_via_inset}] \
                [expr {$x_source + $via2 / 2.0}] [expr {$y1 - $mirror_via_inset}]

            if {$net eq "."} {
                # dummy: drain, gate pad and source joined on metal1
                set dy0 [expr {$r == 0 ? $pad_y0 : $y0}]
                set dy1 [expr {$r == 0 ? $y1 : $pad_y1}]
                divmag::rect metal1 [expr {min($x_drain - $strip, $x + $px0)}] $dy0 \
                    [expr {max($x_source + $strip, $x + $px1)}] $dy1
                continue
            }

            # the reference drain joins the gate bus, which makes the diode
            if {$net eq "ref"} {
                if {$r == 0} {
                    divmag::rect metal1 [expr {$x_drain - $strip}] $pad_y0 [expr {$x_drain + $strip}] $y0
                } else {
                    divmag::rect metal1 [expr {$x_drain - $strip}] $y1 [expr {$x_drain + $strip}] $pad_y1
                }
            }

            # drain down or up to its track
            set ty [lindex $track_y [dict get $track_of $r,$net]]
            if {$r == 0} {
                divmag::rect metal1 [expr {$x_drain - $strip}] $y1 [expr {$x_drain + $strip}] $ty
            } else {
                divmag::rect metal1 [expr {$x_drain - $strip}] $ty [expr {$x_drain + $strip}] $y0
            }
            divmag::via_stack m1 m2 [expr {$x_drain - $via1 / 2.0}] [expr {$ty - $via1 / 2.0}] \
                [expr {$x_drain + $via1 / 2.0}] [expr {$ty + $via1 / 2.0}]
            dict lappend reach [dict get $track_of $r,$net] $x_drain
        }
    }
    set array_right [expr {[lindex $xs end] + $half_diff}]
    set array_left  [expr {-$half_diff}]

    # Joins of the two halves of each output, metal1 columns right of the
    # array; each track runs out to its own column.
    if {$nrows == 2} {
        set cx [expr {$array_right + $mirror_tap_gap + $half_track}]
        foreach net $outputs {
            set lo [lindex $track_y [dict get $track_of 0,$net]]
            set hi [lindex $track_y [dict get $track_of 1,$net]]
            divmag::rect metal1 [expr {$cx - $half_track}] [expr {$lo - $half_track}] \
                [expr {$cx + $half_track}] [expr {$hi + $half_track}]
            foreach ty [list $lo $hi] {
                divmag::via_stack m1 m2 [expr {$cx - $via1 / 2.0}] [expr {$ty - $via1 / 2.0}] \
                    [expr {$cx + $via1 / 2.0}] [expr {$ty + $via1 / 2.0}]
            }
            dict lappend reach [dict get $track_of 0,$net] $cx
            dict lappend reach [dict get $track_of 1,$net] $cx
            set array_right [expr {$cx + $half_track}]
            set cx [expr {$cx + $mirror_track + $mirror_track_pitch}]
        }
    }

    # tracks
    set port_boxes [dict create]
    dict for {t xlist} $reach {
        set ty [lindex $track_y $t]
        set box [list [expr {[tcl::mathfunc::min {*}$xlist] - $half_track}] [expr {$ty - $half_track}] \
                      [expr {[tcl::mathfunc::max {*}$xlist] + $half_track}] [expr {$ty + $half_track}]]
        divmag::rect metal2 {*}$box
        set extent [divmag::union $extent $box]
        foreach net [dict get $plan nets] {
            if {[dict get $track_of 0,$net] == $t} {
                dict set port_boxes $net [list metal2 {*}$box]
            }
        }
    }

    # source plane over every unit
    set top_row [expr {[lindex $row_y end] + $w}]
    set plane [list [expr {-$pitch / 2.0}] 0.0 [expr {[lindex $xs end] + $pitch / 2.0}] $top_row]
    divmag::rect metal3 {*}$plane
    dict set port_boxes s [list metal3 {*}$plane]

    # body taps
    lassign $extent - ey0 - ey1
    set ey0 [expr {$ey0 - $mirror_tap_gap}]
    set ey1 [expr {$ey1 + $mirror_tap_gap}]
    set tap_kind [expr {$type eq "nfet_01v8" ? "p" : "n"}]
    set left_x1  [expr {$array_left - $mirror_tap_gap}]
    set right_x0 [expr {$array_right + $mirror_tap_gap}]
    if {[dict get $checked taps] eq "ring"} {
        set ty0 [expr {$ey0 - $mirror_tap_w}]
        set ty1 [expr {$ey1 + $mirror_tap_w}]
        divmag::tap_row $tap_kind [expr {$left_x1 - $mirror_tap_w}] $ty0 \
            [expr {$right_x0 + $mirror_tap_w}] $ey0
        divmag::tap_row $tap_kind [expr {$left_x1 - $mirror_tap_w}] $ey1 \
            [expr {$right_x0 + $mirror_tap_w}] $ty1
    } else {
        set ty0 $ey0
        set ty1 $ey1
    }
    set left_tap  [list [expr {$left_x1 - $mirror_tap_w}] $ty0 $left_x1 $ty1]
    set right_tap [list $right_x0 $ty0 [expr {$right_x0 + $mirror_tap_w}] $ty1]
    set body_m1 [divmag::tap_row $tap_kind {*}$left_tap]
    divmag::tap_row $tap_kind {*}$right_tap
    set taps [list $left_tap $right_tap]
    if {[dict get $checked taps] eq "ring"} {
        lappend taps [list [lindex $left_tap 0] $ty0 [lindex $right_tap 2] $ey0] \
                     [list [lindex $left_tap 0] $ey1 [lindex $right_tap 2] $ty1]
    }
    divmag::mirror_tap_reach $diffs $taps
    dict set port_boxes body [list metal1 {*}$body_m1]
    set extent [list [expr {$left_x1 - $mirror_tap_w}] $ty0 [expr {$right_x0 + $mirror_tap_w}] $ty1]

    # n-well body
    if {$type eq "pfet_01v8"} {
        set extent [divmag::grow $extent $mirror_well]
        divmag::rect nwell {*}$extent
    }

    set ports [divmag::add_ports $port_boxes [dict get $plan ports]]

    set devices [divmag::current_mirror_devices $checked $plan]
    return [dict create bbox $extent ports $ports \
                port_order [dict get $plan ports] devices $devices]
}
