#------------------------------------------------------------------------------
# guard_ring.test    Parameter limits, ring closure, gaps and area of guard_ring
#------------------------------------------------------------------------------

source [file join $::divmag_root tests helpers.tcl]
source [file join $::divmag_root lib params.tcl]
source [file join $::divmag_root lib netlist.tcl]
source [file join $::divmag_root lib draw.tcl]
source [file join $::divmag_root lib guard_ring.tcl]

set gr_base [dict create procedure guard_ring tap p net vss inner {0 0 10 8} \
                 clearance 0.5 width 0.44 pitch 0.5 metal m1]

proc gr_try {changes} {
    return [divmag::guard_ring_check [dict merge $::gr_base $changes]]
}

proc gr_without {key} {
    return [divmag::guard_ring_check [dict remove $::gr_base $key]]
}

proc gr_plan {changes} {
    return [divmag::guard_ring_plan [gr_try $changes]]
}

#------------------------------------------------------------------------------
# geometry helpers
#------------------------------------------------------------------------------

# Compressed grid over the edges of the rectangles and of the frame boxes,
# with a margin cell all round. Returns xs, ys and the covered cells.
proc gr_grid {rects frames} {
    set xs {}
    set ys {}
    foreach rect [concat $rects $frames] {
        lassign $rect x0 y0 x1 y1
        lappend xs [format %.3f $x0] [format %.3f $x1]
        lappend ys [format %.3f $y0] [format %.3f $y1]
    }
    set xs [lsort -real -unique $xs]
    set ys [lsort -real -unique $ys]
    set xs [concat [expr {[lindex $xs 0] - 1}] $xs [expr {[lindex $xs end] + 1}]]
    set ys [concat [expr {[lindex $ys 0] - 1}] $ys [expr {[lindex $ys end] + 1}]]
    set covered [dict create]
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        for {set i 0} {$i < [llength $xs] - 1} {incr i} {
            set xc [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]
            if {$xc < $x0 || $xc > $x1} {continue}
            for {set j 0} {$j < [llength $ys] - 1} {incr j} {
                set yc [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]
                if {$yc >= $y0 && $yc <= $y1} {dict set covered $i,$j 1}
            }
        }
    }
    return [list $xs $ys $covered]
}

proc gr_cell_of {values v} {
    for {set i 0} {$i < [llength $values] - 1} {incr i} {
        if {$v >= [lindex $values $i] && $v < [lindex $values $i+1]} {return $i}
    }
    error "$v lies outside the grid"
}

# Flood fill through cells no rectangle covers, from the centre of the inner
# box. Returns "closed" when the fill never reaches the margin, else "open".
proc gr_flood {rects inner} {
    lassign [gr_grid $rects [list $inner]] xs ys covered
    lassign $inner x0 y0 x1 y1
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]
    set start [gr_cell_of $xs [expr {($x0 + $x1) / 2.0}]],[gr_cell_of $ys [expr {($y0 + $y1) / 2.0}]]
    set seen [dict create $start 1]
    set todo [list $start]
    while {[llength $todo] > 0} {
        set todo [lassign $todo cell]
        lassign [split $cell ,] i j
        if {$i == 0 || $j == 0 || $i == $nx - 1 || $j == $ny - 1} {return open}
        foreach {di dj} {1 0 -1 0 0 1 0 -1} {
            set next [expr {$i + $di}],[expr {$j + $dj}]
            if {[dict exists $seen $next] || [dict exists $covered $next]} {continue}
            dict set seen $next 1
            lappend todo $next
        }
    }
    return closed
}

# Openings of a ring band: connected groups of cells inside the outer box
# and outside the hole that no tap covers, each as its bounding box.
proc gr_openings {rects outer hole} {
    lassign [gr_grid $rects [list $outer $hole]] xs ys covered
    lassign $outer X0 Y0 X1 Y1
    lassign $hole x0 y0 x1 y1
    set free [dict create]
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set xc [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]
        for {set j 0} {$j < [llength $ys] - 1} {incr j} {
            set yc [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]
            set in_outer [expr {$xc > $X0 && $xc < $X1 && $yc > $Y0 && $yc < $Y1}]
            set in_hole  [expr {$xc > $x0 && $xc < $x1 && $yc > $y0 && $yc < $y1}]
            if {$in_outer && !$in_hole && ![dict exists $covered $i,$j]} {
                dict set free $i,$j 1
            }
        }
    }
    set openings {}
    foreach cell [dict keys $free] {
        if {![dict exists $free $cell]} {continue}
        set box {}
        set todo [list $cell]
        dict unset free $cell
        while {[llength $todo] > 0} {
            set todo [lassign $todo here]
            lassign [split $here ,] i j
            set box [divmag::union $box [list [lindex $xs $i] [lindex $ys $j] \
                                             [lindex $xs $i+1] [lindex $ys $j+1]]]
            foreach {di dj} {1 0 -1 0 0 1 0 -1} {
                set next [expr {$i + $di}],[expr {$j + $dj}]
                if {[dict exists $free $next]} {
                    dict unset free $next
                    lappend todo $next
                }
            }
        }
        lappend openings [lmap v $box {format %.3f $v}]
    }
    return $openings
}

# Shortest distance between two boxes, zero when they touch or overlap.
proc gr_distance {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set dx [expr {max($bx0 - $ax1, $ax0 - $bx1, 0.0)}]
    set dy [expr {max($by0 - $ay1, $ay0 - $by1, 0.0)}]
    return [expr {hypot($dx, $dy)}]
}

# Rectangles of the given layers in a saved .mag file, in um.
proc gr_mag_rects {path layers} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set scale 0.01
    if {[regexp -line {^magscale (\d+) (\d+)$} $text - num den]} {
        set scale [expr {0.01 * $num / $den}]
    }
    set rects {}
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line - layer]} {continue}
        if {$layer in $layers && [lindex $line 0] eq "rect"} {
            lappend rects [lmap v [lrange $line 1 4] {expr {$v * $scale}}]
        }
    }
    return $rects
}

# Reads a built GDS back into Magic and saves its top cell as a .mag file.
proc gr_read_back {gds cell out} {
    set script [write_file [file join $out read_back.tcl] [join {
        {gds read $env(GR_GDS)}
        {load $env(GR_CELL)}
        {save [file join $env(GR_OUT) $env(GR_CELL)_read]}
        {quit -noprompt}
    } \n]]
    run_magic $script [list GR_GDS $gds GR_CELL $cell GR_OUT $out]
    return [file join $out ${cell}_read.mag]
}

#------------------------------------------------------------------------------
# limits
#------------------------------------------------------------------------------

tcltest::test guard_ring-limit-1 {limits themselves are accepted} -body {
    foreach changes {
        {width 0.44} {width 10} {pitch 0.36} {pitch 10} {clearance 0.27} {clearance 50}
        {tap n clearance 0.54} {tap n well ring clearance 0.54} {tap n well full clearance 0.27}
        {inner {0 0 1 1}} {inner {-1000 -1000 1000 1000}} {metal m2} {net vdd_ring2}
        {gap_side none} {gap_side bottom gap_width 0.27} {gap_side top gap_width 11}
        {gap_side left gap_width 9} {gap_side right gap_width 0.27}
    } {
        gr_try $changes
    }
    return ok
} -result ok

tcltest::test guard_ring-limit-2 {width just below 0.44 um} -body {
    gr_try {width 0.435}
} -returnCodes error -result {guard_ring: width = 0.435 is out of range 0.44 to 10.0 um}

tcltest::test guard_ring-limit-3 {width just above 10 um} -body {
    gr_try {width 10.005}
} -returnCodes error -result {guard_ring: width = 10.005 is out of range 0.44 to 10.0 um}

tcltest::test guard_ring-limit-4 {pitch just below 0.36 um} -body {
    gr_try {pitch 0.355}
} -returnCodes error -result {guard_ring: pitch = 0.355 is out of range 0.36 to 10.0 um}

tcltest::test guard_ring-limit-5 {pitch just above 10 um} -body {
    gr_try {pitch 10.005}
} -returnCodes error -result {guard_ring: pitch = 10.005 is out of range 0.36 to 10.0 um}

tcltest::test guard_ring-limit-6 {clearance just below the tap spacing rule} -body {
    gr_try {clearance 0.265}
} -returnCodes error -result {guard_ring: clearance = 0.265 is out of range 0.27 to 50.0 um}

tcltest::test guard_ring-limit-7 {n ring with its well on the band, clearance just below 0.54 um} -body {
    gr_try {tap n clearance 0.535}
} -returnCodes error -result {guard_ring: clearance = 0.535 is out of range 0.54 to 50.0 um}

tcltest::test guard_ring-limit-8 {n ring with its well over the box, clearance just below 0.27 um} -body {
    gr_try {tap n well full clearance 0.265}
} -returnCodes error -result {guard_ring: clearance = 0.265 is out of range 0.27 to 50.0 um}

tcltest::test guard_ring-limit-9 {clearance just above 50 um} -body {
    gr_try {clearance 50.005}
} -returnCodes error -result {guard_ring: clearance = 50.005 is out of range 0.27 to 50.0 um}

tcltest::test guard_ring-limit-10 {inner coordinates just past 1000 um} -body {
    set out {}
    foreach inner {{-1000.005 0 10 8} {0 0 1000.005 8}} {
        catch {gr_try [list inner $inner]} message
        lappend out $message
    }
    return $out
} -result {{guard_ring: inner llx = -1000.005 is out of range -1000.0 to 1000.0 um} {guard_ring: inner urx = 1000.005 is out of range -1000.0 to 1000.0 um}}

tcltest::test guard_ring-limit-11 {inner box just under 1 um a side} -body {
    gr_try {inner {0 0 10 0.995}}
} -returnCodes error -result {guard_ring: inner box is 10.0 x 0.995 um, at least 1.0 um a side}

tcltest::test guard_ring-limit-12 {inner box with its corners swapped} -body {
    gr_try {inner {10 8 0 0}}
} -returnCodes error -result {guard_ring: inner box is -10.0 x -8.0 um, at least 1.0 um a side}

tcltest::test guard_ring-limit-13 {inner box of three numbers} -body {
    gr_try {inner {0 0 10}}
} -returnCodes error -result {guard_ring: inner must be four numbers llx lly urx ury, got "0 0 10"}

tcltest::test guard_ring-limit-14 {non-numeric inner coordinate} -body {
    gr_try {inner {0 0 10um 8}}
} -returnCodes error -result {guard_ring: inner urx must be a number, got "10um"}

tcltest::test guard_ring-limit-15 {inner coordinate off the grid} -body {
    gr_try {inner {0 0.001 10 8}}
} -returnCodes error -result {guard_ring: inner lly = 0.001 um is off the 0.005 um grid}

tcltest::test guard_ring-limit-16 {width off the grid} -body {
    gr_try {width 0.442}
} -returnCodes error -result {guard_ring: width = 0.442 um is off the 0.005 um grid}

tcltest::test guard_ring-limit-17 {non-numeric width, pitch and clearance} -body {
    set out {}
    foreach key {width pitch clearance} {
        catch {gr_try [list $key 0.5um]} message
        lappend out $message
    }
    return $out
} -result {{guard_ring: width must be a number, got "0.5um"} {guard_ring: pitch must be a number, got "0.5um"} {guard_ring: clearance must be a number, got "0.5um"}}

tcltest::test guard_ring-limit-18 {gap just narrower than the tap spacing rule} -body {
    gr_try {gap_side bottom gap_width 0.265}
} -returnCodes error -result {guard_ring: gap_width = 0.265 is out of range 0.27 to 1000.0 um}

tcltest::test guard_ring-limit-19 {gap wider than its side, on every side} -body {
    set out {}
    foreach side {bottom top left right} width {11.005 11.005 9.005 9.005} {
        catch {gr_try [list gap_side $side gap_width $width]} message
        lappend out $message
    }
    join $out \n
} -result {guard_ring: gap_width = 11.005 um is wider than the 11.0 um inner edge of the bottom side
guard_ring: gap_width = 11.005 um is wider than the 11.0 um inner edge of the top side
guard_ring: gap_width = 9.005 um is wider than the 9.0 um inner edge of the left side
guard_ring: gap_width = 9.005 um is wider than the 9.0 um inner edge of the right side}

tcltest::test guard_ring-limit-20 {gap side without a width} -body {
    gr_try {gap_side left}
} -returnCodes error -result {guard_ring: parameter "gap_width" is missing}

tcltest::test guard_ring-limit-21 {gap width without a gap side} -body {
    gr_try {gap_width 1}
} -returnCodes error -result {guard_ring: gap_width is given but gap_side is none}

tcltest::test guard_ring-limit-22 {non-numeric gap width} -body {
    gr_try {gap_side top gap_width wide}
} -returnCodes error -result {guard_ring: gap_width must be a number, got "wide"}

tcltest::test guard_ring-limit-23 {unknown tap, well, metal and gap side} -body {
    set out {}
    foreach changes {{tap pn} {tap n well half} {metal m3} {gap_side middle gap_width 1}} {
        catch {gr_try $changes} message
        lappend out $message
    }
    join $out \n
} -result {guard_ring: tap = "pn" is not one of p, n
guard_ring: well = "half" is not one of ring, full
guard_ring: metal = "m3" is not one of m1, m2
guard_ring: gap_side = "middle" is not one of none, left, right, top, bottom}

tcltest::test guard_ring-limit-24 {a well for a p ring} -body {
    gr_try {well full}
} -returnCodes error -result {guard_ring: well applies to tap n only}

tcltest::test guard_ring-limit-25 {a net name that is no port name} -body {
    gr_try {net 1vss}
} -returnCodes error -result {guard_ring: net "1vss" must be a letter followed by letters, digits or _}

tcltest::test guard_ring-limit-26 {missing tap, net, inner, clearance and width} -body {
    set out {}
    foreach key {tap net inner clearance width} {
        catch {gr_without $key} message
        lappend out $message
    }
    join $out \n
} -result {guard_ring: parameter "tap" is missing
guard_ring: parameter "net" is missing
guard_ring: parameter "inner" is missing
guard_ring: parameter "clearance" is missing
guard_ring: parameter "width" is missing}

tcltest::test guard_ring-limit-27 {misspelt key} -body {
    gr_try {gap 1}
} -returnCodes error -match glob -result {guard_ring: unknown parameter "gap" *}

tcltest::test guard_ring-limit-28 {another procedure's name} -body {
    gr_try {procedure res_array}
} -returnCodes error -result {guard_ring: procedure = "res_array" is not one of guard_ring}

tcltest::test guard_ring-limit-29 {defaults: minimum pitch, metal1, well on the band, no gap} -body {
    set checked [divmag::guard_ring_check [dict remove [dict merge $::gr_base {tap n clearance 1}] \
                                               pitch metal]]
    dict map {key value} $checked {
        if {$key ni {pitch metal well gap_side}} {continue}
        set value
    }
} -result {well ring pitch 0.36 metal m1 gap_side none}

#------------------------------------------------------------------------------
# parameter files
#------------------------------------------------------------------------------

tcltest::test guard_ring-file-1 {missing parameter file} -body {
    divmag::read_params [file join [scratch gr_file] none.params]
} -returnCodes error -match glob -result {parameter file * cannot be read}

tcltest::test guard_ring-file-2 {inner box written without braces} -body {
    set path [write_file [file join [scratch gr_file] loose.params] \
                  "procedure guard_ring\ninner 0 0 10 8\n"]
    divmag::read_params $path
} -returnCodes error -match glob -result {*loose.params:2: expected "key value", got "inner 0 0 10 8"}

tcltest::test guard_ring-file-3 {garbled file stops the Magic build} -body {
    set path [write_file [file join [scratch gr_file] guard_ring_bad.params] \
                  "procedure guard_ring\ntap p\ninner \{0 0 10 8\n"]
    build_case $path [scratch gr_file]
} -returnCodes error -match glob -result {*build_primitive: *guard_ring_bad.params:3: expected "key value"*}

tcltest::test guard_ring-file-4 {an out-of-range value stops the Magic build} -body {
    set path [write_file [file join [scratch gr_file] guard_ring_thin.params] \
                  "procedure guard_ring\ntap p\nnet vss\ninner \{0 0 10 8\}\nclearance 0.5\nwidth 0.3\n"]
    build_case $path [scratch gr_file]
} -returnCodes error -match glob -result {*build_primitive: guard_ring: width = 0.3 is out of range 0.44 to 10.0 um*}

#------------------------------------------------------------------------------
# plan
#------------------------------------------------------------------------------

set gr_variants {
    {}
    {tap n metal m2 clearance 1 width 0.6}
    {tap n well full clearance 0.27 width 1.5 pitch 0.36}
    {inner {-2.98 -0.125 14.09 17.225} clearance 1 width 1.2 pitch 0.48}
    {inner {0.005 0 5.01 4.005} clearance 0.3 width 2 pitch 0.6 metal m2}
    {inner {0 0 1 1} clearance 0.27 width 0.44 pitch 1}
}

tcltest::test guard_ring-plan-1 {a closed ring encloses the inner box with no break} -body {
    set out {}
    foreach changes $gr_variants {
        set checked [gr_try $changes]
        set plan [divmag::guard_ring_plan $checked]
        lappend out [gr_flood [dict get $plan taps] [dict get $checked inner]] \
            [llength [gr_openings [dict get $plan taps] [dict get $plan outer] [dict get $plan hole]]]
    }
    return $out
} -result {closed 0 closed 0 closed 0 closed 0 closed 0 closed 0}

tcltest::test guard_ring-plan-2 {every tap lies the clearance from the inner box and inside the outer box} -body {
    set out {}
    foreach changes $gr_variants {
        set checked [gr_try $changes]
        set plan [divmag::guard_ring_plan $checked]
        set near Inf
        foreach rect [dict get $plan taps] {
            set near [expr {min($near, [gr_distance $rect [dict get $checked inner]])}]
            if {[divmag::union $rect [dict get $plan outer]] ne [dict get $plan outer]} {
                lappend out "$rect beyond the outer box"
            }
        }
        if {abs($near - [dict get $checked clearance]) > 1e-6} {
            lappend out "nearest tap $near um for clearance [dict get $checked clearance]"
        }
    }
    return [expr {$out eq "" ? "all at the clearance" : $out}]
} -result {all at the clearance}

tcltest::test guard_ring-plan-3 {a gap makes exactly one opening of its width, centred on its side} -body {
    set out {}
    foreach side {bottom right top left} width {0.27 2.5 11 9} {
        set checked [gr_try [list gap_side $side gap_width $width metal m2]]
        set plan [divmag::guard_ring_plan $checked]
        set openings [gr_openings [dict get $plan taps] [dict get $plan outer] [dict get $plan hole]]
        lappend out [list $side [llength $openings] [lindex $openings 0] \
                         [gr_flood [dict get $plan taps] [dict get $checked inner]]]
    }
    join $out \n
} -result {bottom 1 {4.865 -0.940 5.135 -0.500} open
right 1 {10.500 2.750 10.940 5.250} open
top 1 {-0.500 8.500 10.500 8.940} open
left 1 {-0.940 -0.500 -0.500 8.500} open}

tcltest::test guard_ring-plan-4 {the opening matches the gap box and no cut, metal or via crosses it} -body {
    set out {}
    foreach changes {
        {gap_side bottom gap_width 0.27 metal m2}
        {gap_side right gap_width 1.005 inner {0.005 0 5.01 4.005} width 2 pitch 0.6 metal m2}
        {gap_side top gap_width 3 tap n clearance 0.6 pitch 0.36}
    } {
        set checked [gr_try $changes]
        set plan [divmag::guard_ring_plan $checked]
        set gap [dict get $plan gap]
        lassign [gr_openings [dict get $plan taps] [dict get $plan outer] [dict get $plan hole]] opening
        lassign $gap g0 h0 g1 h1
        set width [expr {[dict get $checked gap_side] in {bottom top} ? $g1 - $g0 : $h1 - $h0}]
        lappend out [expr {$opening eq [lmap v $gap {format %.3f $v}]}] [format %.3f $width]
        set crossing 0
        foreach key {li m1 cuts vias} {
            foreach rect [dict get $plan $key] {
                if {[gr_distance $rect $gap] < 1e-9} {incr crossing}
            }
        }
        lappend out $crossing
    }
    return $out
} -result {1 0.270 0 1 1.005 0 1 3.000 0}

tcltest::test guard_ring-plan-5 {every cut has its tap enclosure and the pitch to the next cut} -body {
    set out {}
    foreach changes [concat $gr_variants {{gap_side left gap_width 2}}] {
        set plan [gr_plan $changes]
        set pitch [dict get [gr_try $changes] pitch]
        set cuts [dict get $plan cuts]
        set bad 0
        foreach cut $cuts {
            set inside 0
            foreach rect [dict get $plan taps] {
                lassign $rect x0 y0 x1 y1
                lassign $cut a0 b0 a1 b1
                if {$a0 - $x0 > 0.12 - 1e-6 && $x1 - $a1 > 0.12 - 1e-6 &&
                    $b0 - $y0 > -1e-6 && $y1 - $b1 > -1e-6} {set inside 1}
                if {$b0 - $y0 > 0.12 - 1e-6 && $y1 - $b1 > 0.12 - 1e-6 &&
                    $a0 - $x0 > -1e-6 && $x1 - $a1 > -1e-6} {set inside 1}
            }
            if {!$inside} {incr bad}
        }
        set close 0
        for {set i 0} {$i < [llength $cuts]} {incr i} {
            lassign [lindex $cuts $i] ax ay
            for {set j [expr {$i + 1}]} {$j < [llength $cuts]} {incr j} {
                lassign [lindex $cuts $j] bx by
                if {max(abs($ax - $bx), abs($ay - $by)) < $pitch - 1e-6} {incr close}
            }
        }
        lappend out [expr {[llength $cuts] > 8}] $bad $close
    }
    return $out
} -result {1 0 0 1 0 0 1 0 0 1 0 0 1 0 0 0 0 0 1 0 0}

tcltest::test guard_ring-plan-6 {n-well under the band, or over the band and the inner box} -body {
    set out {}
    foreach changes {{tap n clearance 1} {tap n well full clearance 1} {}} {
        set checked [gr_try $changes]
        set plan [divmag::guard_ring_plan $checked]
        set well [dict get $plan well]
        if {[llength $well] == 0} {
            lappend out none
            continue
        }
        set inner [dict get $checked inner]
        set covers 0
        foreach rect $well {
            if {[divmag::union $rect $inner] eq $rect} {set covers 1}
        }
        set near Inf
        foreach rect $well {set near [expr {min($near, [gr_distance $rect $inner])}]}
        lappend out [llength $well] $covers [format %.3f $near]
    }
    return $out
} -result {4 0 0.800 1 1 0.000 none}

tcltest::test guard_ring-plan-7 {netlist of a ring: its port and no device} -body {
    set checked [gr_try {net vdd}]
    set plan [divmag::guard_ring_plan $checked]
    set devices [divmag::guard_ring_devices $checked $plan]
    list [llength $devices] [dict get $plan ports] [dict get $plan port_side] \
        [divmag::netlist_text guard_ring_test [dict get $plan ports] $devices]
} -result {0 vdd bottom {* guard_ring_test
.subckt guard_ring_test vdd
.ends guard_ring_test
}}

tcltest::test guard_ring-plan-8 {the port moves to the top side when the gap is at the bottom} -body {
    set plan [gr_plan {gap_side bottom gap_width 1}]
    list [dict get $plan port_side] [lmap v [dict get $plan port_box] {format %.3f $v}]
} -result {top {-0.880 8.560 10.880 8.880}}

#------------------------------------------------------------------------------
# built layouts
#------------------------------------------------------------------------------

tcltest::test guard_ring-build-1 {the small size's taps read back from GDS form a closed loop} -body {
    set cases [file join $::divmag_root tests cases primitives]
    set out [scratch gr_build]
    set base [build_case [file join $cases guard_ring_small.params] $out]
    set mag [gr_read_back $base.gds guard_ring_small $out]
    set rects [gr_mag_rects $mag {psubdiff psubdiffcont}]
    set checked [divmag::guard_ring_check [divmag::read_params [file join $cases guard_ring_small.params]]]
    set info [read_info $base.info]
    list [gr_flood $rects [dict get $checked inner]] [dict get $info devices] [dict get $info ports] \
        [divmag::netlist_count $base.spice]
} -result {closed 0 vss 0}

tcltest::test guard_ring-build-2 {a gap read back from GDS is the one opening, of its width} -body {
    set out [scratch gr_gap]
    set path [write_file [file join $out guard_ring_gap.params] [join {
        {procedure guard_ring} {tap n} {net vdd} {inner {0 0 6 4}} {clearance 0.6}
        {width 0.5} {metal m2} {gap_side left} {gap_width 1.5}
    } \n]\n]
    set base [build_case $path $out]
    set mag [gr_read_back $base.gds guard_ring_gap $out]
    set rects [gr_mag_rects $mag {nsubdiff nsubdiffcont}]
    set plan [divmag::guard_ring_plan [divmag::guard_ring_check [divmag::read_params $path]]]
    set openings [gr_openings $rects [dict get $plan outer] [dict get $plan hole]]
    lassign [lindex $openings 0] - y0 - y1
    list [llength $openings] [format %.3f [expr {$y1 - $y0}]] \
        [gr_flood $rects {0 0 6 4}]
} -result {1 1.500 open}

# Closed form for the large size, the drawn box of the ring:
#   width  = 17.07 inner + 2 x 1 clearance + 2 x 1.2 ring = 21.47 um
#   height = 17.35 inner + 2 x 1 clearance + 2 x 1.2 ring = 21.75 um
#   area   = 21.47 x 21.75 = 467.0 um2
tcltest::test guard_ring-build-3 {area of the large size against its closed form} -body {
    set cases [file join $::divmag_root tests cases primitives]
    set base [build_case [file join $cases guard_ring_large.params] [scratch gr_area]]
    set area [dict get [read_info $base.info] area_um2]
    set hand [expr {(17.07 + 2 * 1 + 2 * 1.2) * (17.35 + 2 * 1 + 2 * 1.2)}]
    set ratio [expr {$area / $hand}]
    expr {$ratio > 0.9 && $ratio < 1.1 ? "within 10%" : "area $area against $hand"}
} -result {within 10%}

tcltest::test guard_ring-build-4 {place_named gives the ring instance its id, which GDS keeps} -body {
    set out [scratch gr_place]
    set script [write_file [file join $out place.tcl] [join {
        {source [file join $env(GR_ROOT) lib divmag.tcl]}
        {load ring -silent}
        {divmag::guard_ring [divmag::read_params $env(GR_PARAMS)]}
        {load top -silent}
        {divmag::place_named ring 0 0 input_pair_ring}
        {set again [catch {divmag::place_named ring 40 0 input_pair_ring} message]}
        {puts "AGAIN $again $message"}
        {gds write [file join $env(GR_OUT) top.gds]}
        {load fresh -silent}
        {gds read [file join $env(GR_OUT) top.gds]}
        {load top}
        {box values -100000 -100000 100000 100000}
        {select area}
        {puts "USES [lindex [what -list] 2]"}
        {quit -noprompt}
    } \n]]
    set params [file join $::divmag_root tests cases primitives guard_ring_small.params]
    set log [run_magic $script [list GR_ROOT $::divmag_root GR_PARAMS $params GR_OUT $out]]
    regexp -line {^AGAIN .*$} $log again
    regexp -line {^USES .*$} $log uses
    list $again $uses
} -result {{AGAIN 1 place_named: id "input_pair_ring" is already used in the edit cell} {USES {input_pair_ring ring}}}
