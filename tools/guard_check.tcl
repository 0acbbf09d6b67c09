#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# guard_check.tcl    Guard-ring closure check by flood fill
#------------------------------------------------------------------------------

# tclsh tools/guard_check.tcl [-work DIR] [-timeout SECONDS] LAYOUT CELL PROTECTED:RING ...
#
# The same file runs inside batch Magic, started by the tclsh side, to read
# the layout and write the geometry that the tclsh side judges.

namespace eval guard {
    variable p_taps  {psubdiff psubdiffcont mvpsubdiff mvpsubdiffcont}
    variable n_taps  {nsubdiff nsubdiffcont mvnsubdiff mvnsubdiffcont}
    variable wells   {nwell}
    variable timeout 300
    variable self    [file normalize [info script]]
    # Lines of Magic's log, between the read markers, that mean the layout
    # was not read whole.
    variable read_errors {^Error|Error while reading|Cannot open|couldn't be read|contained format error|Creating new cell|Unexpected EOF}
}

#------------------------------------------------------------------------------
# Rectangles
#------------------------------------------------------------------------------

proc guard::check_rect {what rect} {
    if {[catch {llength $rect} count] || $count != 4} {
        error "$what: expected four numbers llx lly urx ury, got \"$rect\""
    }
    foreach v $rect {
        if {![string is double -strict $v]} {
            error "$what: \"$v\" is not a number in \"$rect\""
        }
    }
    lassign $rect x0 y0 x1 y1
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "$what: rectangle \"$rect\" is empty or inverted"
    }
    return $rect
}

proc guard::check_rects {what rects} {
    if {[catch {llength $rects}]} {
        error "$what: not a list of rectangles"
    }
    foreach rect $rects {
        guard::check_rect $what $rect
    }
    return $rects
}

proc guard::clip {rect box} {
    lassign $rect x0 y0 x1 y1
    lassign $box bx0 by0 bx1 by1
    set out [list [expr {max($x0, $bx0)}] [expr {max($y0, $by0)}] \
                  [expr {min($x1, $bx1)}] [expr {min($y1, $by1)}]]
    lassign $out x0 y0 x1 y1
    if {$x1 <= $x0 || $y1 <= $y0} {
        return {}
    }
    return $out
}

proc guard::overlap {a b} {
    return [expr {[llength [guard::clip $a $b]] == 4}]
}

proc guard::bbox {rects} {
    set out {}
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        if {$out eq ""} {
            set out $rect
            continue
        }
        lassign $out a0 b0 a1 b1
        set out [list [expr {min($a0, $x0)}] [expr {min($b0, $y0)}] \
                      [expr {max($a1, $x1)}] [expr {max($b1, $y1)}]]
    }
    return $out
}

# Union of rectangles as disjoint horizontal bands. The fill grid is built
# from the result, so that a ring of many contact tiles gives a few bands
# and not one grid line per contact edge.
proc guard::merge {rects} {
    if {[llength $rects] == 0} {
        return {}
    }
    set ys [lsort -real -unique [concat {*}[lmap r $rects {list [lindex $r 1] [lindex $r 3]}]]]
    set order [lsort -real -index 1 $rects]
    set count [llength $order]
    set next 0
    set active {}
    set out {}
    set band {}
    set band_y0 {}
    for {set k 0} {$k < [llength $ys] - 1} {incr k} {
        set y [lindex $ys $k]
        while {$next < $count && [lindex $order $next 1] <= $y} {
            lappend active [lindex $order $next]
            incr next
        }
        set kept {}
        foreach r $active {
            if {[lindex $r 3] > $y} {lappend kept $r}
        }
        set active $kept

        # x intervals of this slab
        set spans {}
        foreach r [lsort -real -index 0 $active] {
            lassign $r x0 - x1
            if {[llength $spans] > 0 && $x0 <= [lindex $spans end 1]} {
                lset spans end 1 [expr {max([lindex $spans end 1], $x1)}]
            } else {
                lappend spans [list $x0 $x1]
            }
        }

        if {$spans ne $band} {
            foreach span $band {
                lappend out [list [lindex $span 0] $band_y0 [lindex $span 1] $y]
            }
            set band $spans
            set band_y0 $y
        }
    }
    foreach span $band {
        lappend out [list [lindex $span 0] $band_y0 [lindex $span 1] [lindex $ys end]]
    }
    return $out
}

# 1 when the rectangle is covered by the union of the others.
proc guard::covered {rect rects} {
    set pieces {}
    foreach r $rects {
        set piece [guard::clip $r $rect]
        if {$piece ne ""} {lappend pieces $piece}
    }
    set area 0.0
    foreach r [guard::merge $pieces] {
        lassign $r x0 y0 x1 y1
        set area [expr {$area + ($x1 - $x0) * ($y1 - $y0)}]
    }
    lassign $rect x0 y0 x1 y1
    return [expr {abs($area - ($x1 - $x0) * ($y1 - $y0)) <= 1e-9 * abs($area)}]
}

#------------------------------------------------------------------------------
# Flood fill
#------------------------------------------------------------------------------

# Fills the open area of the domain outward from the seed box, over a grid
# compressed to the edges of the domain, the seed and the walls. The fill
# steps to all eight neighbours of a grid cell, so two wall shapes that meet
# only at a corner leave an opening. Returns a dict: result (closed or open),
# cells reached, and for an open fill the point where it met the domain edge
# and the first point it reached outside the bounding box of the walls.
proc guard::fill {domain seed walls} {
    guard::check_rect "domain" $domain
    guard::check_rect "seed box" $seed
    guard::check_rects "wall" $walls
    lassign $domain dx0 dy0 dx1 dy1
    lassign $seed sx0 sy0 sx1 sy1
    if {$sx0 < $dx0 || $sy0 < $dy0 || $sx1 > $dx1 || $sy1 > $dy1} {
        error "seed box \"$seed\" lies outside the domain \"$domain\""
    }
    set clipped {}
    foreach wall $walls {
        set piece [guard::clip $wall $domain]
        if {$piece ne ""} {lappend clipped $piece}
    }
    set merged [guard::merge $clipped]
    set outline [guard::bbox $merged]

    # grid lines
    set xs [list $dx0 $dx1 $sx0 $sx1]
    set ys [list $dy0 $dy1 $sy0 $sy1]
    foreach r $merged {
        lassign $r x0 y0 x1 y1
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    set xs [lsort -real -unique $xs]
    set ys [lsort -real -unique $ys]
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]

    # wall cells
    set grid [lrepeat [expr {$nx * $ny}] 0]
    foreach r $merged {
        lassign $r x0 y0 x1 y1
        set i0 [lsearch -sorted -real -exact $xs $x0]
        set i1 [lsearch -sorted -real -exact $xs $x1]
        set j0 [lsearch -sorted -real -exact $ys $y0]
        set j1 [lsearch -sorted -real -exact $ys $y1]
        for {set j $j0} {$j < $j1} {incr j} {
            for {set i $i0} {$i < $i1} {incr i} {
                lset grid [expr {$i + $j * $nx}] 1
            }
        }
    }

    # seed cells
    set queue {}
    set i0 [lsearch -sorted -real -exact $xs $sx0]
    set i1 [lsearch -sorted -real -exact $xs $sx1]
    set j0 [lsearch -sorted -real -exact $ys $sy0]
    set j1 [lsearch -sorted -real -exact $ys $sy1]
    for {set j $j0} {$j < $j1} {incr j} {
        for {set i $i0} {$i < $i1} {incr i} {
            set k [expr {$i + $j * $nx}]
            if {[lindex $grid $k] == 0} {
                lset grid $k 2
                lappend queue $i $j
            }
        }
    }
    if {[llength $queue] == 0} {
        error "the seed box \"$seed\" has no open area, it lies under the wall"
    }

    # fill; 2 marks a reached cell
    set escape {}
    set head 0
    while {$head < [llength $queue]} {
        set i [lindex $queue $head]
        set j [lindex $queue [expr {$head + 1}]]
        incr head 2
        set cx [expr {([lindex $xs $i] + [lindex $xs [expr {$i + 1}]]) / 2.0}]
        set cy [expr {([lindex $ys $j] + [lindex $ys [expr {$j + 1}]]) / 2.0}]
        if {$escape eq "" && $outline ne ""} {
            lassign $outline ox0 oy0 ox1 oy1
            if {$cx < $ox0 || $cx > $ox1 || $cy < $oy0 || $cy > $oy1} {
                set escape [list $cx $cy]
            }
        }
        if {$i == 0 || $j == 0 || $i == $nx - 1 || $j == $ny - 1} {
            return [dict create result open cells [expr {$head / 2}] \
                        edge [list $cx $cy] escape $escape]
        }
        foreach {di dj} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
            set k [expr {$i + $di + ($j + $dj) * $nx}]
            if {[lindex $grid $k] == 0} {
                lset grid $k 2
                lappend queue [expr {$i + $di}] [expr {$j + $dj}]
            }
        }
    }
    return [dict create result closed cells [expr {$head / 2}] edge {} escape {}]
}

#------------------------------------------------------------------------------
# Magic cell files
#------------------------------------------------------------------------------

# Parses the text of a .mag file into its scale, its cell uses and the rect
# lines of each paint layer.
proc guard::mag_parse {text {name cell}} {
    set scale {1 1}
    set uses {}
    set paint [dict create]
    set layer {}
    set use {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {continue}
        set where "$name.mag:$number"
        switch -- [lindex $words 0] {
            << {
                set layer [lindex $words 1]
                if {$use ne ""} {lappend uses $use; set use {}}
            }
            magscale {
                guard::int_words $where $words 2
                set scale [lrange $words 1 2]
            }
            use {
                if {[llength $words] < 3} {
                    error "$where: use line without an instance id: \"$line\""
                }
                if {$use ne ""} {lappend uses $use}
                set use [dict create def [lindex $words 1] id [lindex $words 2] \
                             transform {} array {}]
            }
            array {
                guard::int_words $where $words 6
                if {$use eq ""} {error "$where: array outside a use"}
                dict set use array [lrange $words 1 6]
            }
            transform {
                guard::int_words $where $words 6
                if {$use eq ""} {error "$where: transform outside a use"}
                dict set use transform [lrange $words 1 6]
            }
            rect {
                guard::int_words $where $words 4
                if {$layer ne ""} {dict lappend paint $layer [lrange $words 1 4]}
            }
            tri {
                if {$layer ne ""} {dict lappend paint $layer:tri [lrange $words 1 end]}
            }
        }
    }
    if {$use ne ""} {lappend uses $use}
    foreach use $uses {
        if {[dict get $use transform] eq ""} {
            error "$name.mag: use [dict get $use id] has no transform"
        }
    }
    return [dict create scale $scale uses $uses paint $paint]
}

proc guard::int_words {where words count} {
    if {[llength $words] != $count + 1} {
        error "$where: expected [lindex $words 0] and $count integers, got \"$words\""
    }
    foreach v [lrange $words 1 end] {
        if {![string is integer -strict $v]} {
            error "$where: \"$v\" is not an integer in \"$words\""
        }
    }
}

# Nanometres per file unit: a file without magscale is in lambda, and
# "magscale a b" makes the unit a/b lambda.
proc guard::nm_per_unit {parsed lambda_per_um} {
    lassign [dict get $parsed scale] a b
    return [expr {1000.0 * $a / ($b * $lambda_per_um)}]
}

proc guard::to_nm {rect factor} {
    return [lmap v $rect {expr {round($v * $factor)}}]
}

# Transforms are {a b c d e f} with x' = a x + b y + c, y' = d x + e y + f,
# and c, f in nm.
proc guard::compose {outer inner} {
    lassign $outer oa ob oc od oe of
    lassign $inner ia ib ic id ie if
    return [list [expr {$oa * $ia + $ob * $id}] [expr {$oa * $ib + $ob * $ie}] \
                 [expr {$oa * $ic + $ob * $if + $oc}] \
                 [expr {$od * $ia + $oe * $id}] [expr {$od * $ib + $oe * $ie}] \
                 [expr {$od * $ic + $oe * $if + $of}]]
}

# Transforms of a use from its cell into the parent, one for each element
# of an array. Magic takes the array steps in the cell's own coordinates,
# before the transform.
proc guard::use_steps {use factor} {
    lassign [dict get $use transform] a b c d e f
    foreach v [list $a $b $d $e] {
        if {abs($v) > 1} {
            error "instance [dict get $use id] has a scaled transform"
        }
    }
    set c [expr {round($c * $factor)}]
    set f [expr {round($f * $factor)}]
    set array [dict get $use array]
    if {$array eq ""} {
        return [list [list $a $b $c $d $e $f]]
    }
    lassign $array xlo xhi xsep ylo yhi ysep
    set steps {}
    for {set i 0} {$i <= abs($xhi - $xlo)} {incr i} {
        for {set j 0} {$j <= abs($yhi - $ylo)} {incr j} {
            set dx [expr {round($i * $xsep * $factor)}]
            set dy [expr {round($j * $ysep * $factor)}]
            lappend steps [guard::compose [list $a $b $c $d $e $f] [list 1 0 $dx 0 1 $dy]]
        }
    }
    return $steps
}

proc guard::apply {transform rect} {
    lassign $transform a b c d e f
    lassign $rect x0 y0 x1 y1
    set xs {}
    set ys {}
    foreach {x y} [list $x0 $y0 $x1 $y1] {
        lappend xs [expr {$a * $x + $b * $y + $c}]
        lappend ys [expr {$d * $x + $e * $y + $f}]
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                 [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

#------------------------------------------------------------------------------
# Geometry file
#------------------------------------------------------------------------------

# The file that Magic writes: one record a line, coordinates in nm, closed
# by an end line. Every other line is an error.
proc guard::read_dump {path} {
    if {![file readable $path]} {
        error "Magic wrote no geometry file"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set dump [dict create cell {} top {} instances {} missing {} arrays {} \
                  taps {} wells {} errors {}]
    set number 0
    set ended 0
    set fields {guard_dump 1 cell 1 top 4 instance 6 missing 1 array 1 tap 6 well 5}
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {continue}
        if {$ended} {
            error "geometry file line $number follows the end line: \"$line\""
        }
        set kind [lindex [split $line] 0]
        if {$kind eq "error"} {
            dict lappend dump errors [string range $line 6 end]
            continue
        }
        if {$kind eq "end"} {
            set ended 1
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {![dict exists $fields $kind] || [llength $words] != [dict get $fields $kind] + 1} {
            error "geometry file line $number cannot be parsed: \"$line\""
        }
        set coords [switch -- $kind {
            top      {lrange $words 1 4}
            instance {lrange $words 3 6}
            tap      {lrange $words 3 6}
            well     {lrange $words 2 5}
            default  {list}
        }]
        foreach v $coords {
            if {![string is integer -strict $v]} {
                error "geometry file line $number cannot be parsed: \"$line\""
            }
        }
        switch -- $kind {
            guard_dump {}
            cell       {dict set dump cell [lindex $words 1]}
            top        {dict set dump top [guard::check_rect "top box" $coords]}
            instance   {dict set dump instances [lindex $words 1] \
                            [dict create def [lindex $words 2] box $coords]}
            missing    {dict lappend dump missing [lindex $words 1]}
            array      {dict lappend dump arrays [lindex $words 1]}
            tap        {
                if {[lindex $words 2] ni {p n}} {
                    error "geometry file line $number cannot be parsed: \"$line\""
                }
                dict update dump taps taps {
                    dict lappend taps [lindex $words 1] [list [lindex $words 2] $coords]
                }
            }
            well       {
                dict update dump wells wells {
                    dict lappend wells [lindex $words 1] $coords
                }
            }
        }
    }
    if {!$ended} {
        error "geometry file is incomplete, it has no end line"
    }
    return $dump
}

#------------------------------------------------------------------------------
# Verdicts
#------------------------------------------------------------------------------

proc guard::um {nm} {
    return [format %.3f [expr {$nm / 1000.0}]]
}

proc guard::point {xy} {
    lassign $xy x y
    return "([guard::um $x], [guard::um $y]) um"
}

# Judges one protected instance and its ring from the geometry file.
# Returns {PASS|FAIL reason}.
proc guard::judge {dump protected ring} {
    set cell [dict get $dump cell]
    set reasons {}
    foreach {role id} [list "protected instance" $protected "ring instance" $ring] {
        if {$id in [dict get $dump missing] || ![dict exists $dump instances $id]} {
            lappend reasons "$role $id is not in cell $cell"
        } elseif {$id in [dict get $dump arrays]} {
            lappend reasons "$role $id is an array, which the check does not read"
        }
    }
    if {[llength $reasons] > 0} {
        return [list FAIL [join $reasons "; "]]
    }

    set def [dict get $dump instances $ring def]
    set taps {}
    if {[dict exists $dump taps $ring]} {
        set taps [dict get $dump taps $ring]
    }
    set wells {}
    if {[dict exists $dump wells $ring]} {
        set wells [dict get $dump wells $ring]
    }
    if {[llength $taps] == 0} {
        lappend reasons "ring instance $ring (cell $def) draws no tap of its own"
    }

    # tap type against the well
    set kinds {}
    foreach tap $taps {
        lassign $tap kind rect
        if {$kind ni $kinds} {lappend kinds $kind}
    }
    foreach tap $taps {
        lassign $tap kind rect
        lassign $rect x0 y0 x1 y1
        set at [guard::point [list $x0 $y0]]
        if {$kind eq "p"} {
            set inside {}
            foreach w $wells {
                if {$inside eq ""} {set inside [guard::clip $rect $w]}
            }
            if {$inside ne ""} {
                lappend reasons "p+ tap of $ring lies in nwell at [guard::point [lrange $inside 0 1]]"
                break
            }
        }
        if {$kind eq "n" && ![guard::covered $rect $wells]} {
            lappend reasons "n+ tap of $ring lies outside nwell at $at"
            break
        }
    }

    # closure
    set walls [lmap tap $taps {lindex $tap 1}]
    set fill [guard::fill [dict get $dump top] [dict get $dump instances $protected box] $walls]
    if {[dict get $fill result] eq "open"} {
        set text "fill from $protected reaches the boundary of $cell at [guard::point [dict get $fill edge]]"
        if {[dict get $fill escape] ni [list "" [dict get $fill edge]]} {
            append text ", leaving the outline of $ring at [guard::point [dict get $fill escape]]"
        }
        lappend reasons $text
    }
    if {[llength $reasons] > 0} {
        return [list FAIL [join $reasons "; "]]
    }
    set type [join [lmap kind $kinds {string cat $kind +}] " and "]
    return [list PASS "$ring ($type tap, [llength $taps] shapes) encloses $protected"]
}

#------------------------------------------------------------------------------
# Magic side
#------------------------------------------------------------------------------

namespace eval guard {
    variable cells [dict create]
}

proc guard::magic_write {fh line} {
    puts $fh $line
    flush $fh
}

proc guard::read_file {path} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

# Saves a cell into the work folder, which is Magic's current folder, and
# parses the file once. The file takes the cell's own name, so the cell
# keeps its name.
proc guard::magic_cell {def} {
    variable cells
    if {![dict exists $cells $def]} {
        load $def
        save $def
        dict set cells $def [guard::mag_parse [guard::read_file $def.mag] $def]
    }
    return [dict get $cells $def]
}

# Follows an instance path (a/b) from the top cell. Returns the dict
# def transform array, or {} when an instance on the path is missing.
proc guard::magic_find {top path lambda} {
    set transform {1 0 0 0 1 0}
    set def $top
    set array 0
    foreach id [split $path /] {
        set parsed [guard::magic_cell $def]
        set found {}
        foreach use [dict get $parsed uses] {
            if {[dict get $use id] eq $id} {set found $use}
        }
        if {$found eq ""} {
            return {}
        }
        set steps [guard::use_steps $found [guard::nm_per_unit $parsed $lambda]]
        set transform [guard::compose $transform [lindex $steps 0]]
        set array [expr {$array || [llength $steps] > 1 || [dict get $found array] ne ""}]
        set def [dict get $found def]
    }
    return [dict create def $def transform $transform array $array]
}

# Well shapes of every cell of the hierarchy in top coordinates. Flattening
# is no use here, because a child's pwell replaces the parent's nwell on
# the same plane.
proc guard::magic_wells {def transform lambda out_var} {
    variable wells
    upvar $out_var out
    set parsed [guard::magic_cell $def]
    set factor [guard::nm_per_unit $parsed $lambda]
    foreach layer $wells {
        if {[dict exists $parsed paint $layer:tri]} {
            error "cell $def holds non-Manhattan $layer, which the check does not read"
        }
        if {[dict exists $parsed paint $layer]} {
            foreach rect [dict get $parsed paint $layer] {
                lappend out [guard::apply $transform [guard::to_nm $rect $factor]]
            }
        }
    }
    foreach use [dict get $parsed uses] {
        foreach step [guard::use_steps $use $factor] {
            guard::magic_wells [dict get $use def] [guard::compose $transform $step] $lambda out
        }
    }
}

proc guard::magic_box_nm {} {
    return [lmap v [select bbox] {expr {round($v * 1000.0)}}]
}

proc guard::magic_main {} {
    variable p_taps
    variable n_taps
    global env
    set layout $env(DIVMAG_GUARD_LAYOUT)
    set cell   $env(DIVMAG_GUARD_CELL)
    set pairs  $env(DIVMAG_GUARD_PAIRS)
    set fh [open $env(DIVMAG_GUARD_DUMP) w]
    guard::magic_write $fh "guard_dump 1"
    if {[catch {
        drc off
        cd $env(DIVMAG_GUARD_WORK)

        # read
        puts "guard_check: read start"
        if {[string match -nocase *.gds $layout]} {
            gds flatten no
            gds read $layout
            if {[cellname list exists $cell] eq "0"} {
                error "cell $cell is not in $layout"
            }
        } else {
            if {[file rootname [file tail $layout]] ne $cell} {
                error "layout $layout holds cell [file rootname [file tail $layout]], not $cell"
            }
            addpath [file dirname $layout]
        }
        load $cell
        puts "guard_check: read end"
        guard::magic_write $fh "cell $cell"

        # scale and top box
        units lambda
        box values 0 0 1um 1um
        set lambda [lindex [box values] 2]
        units microns
        select top cell
        guard::magic_write $fh "top [guard::magic_box_nm]"

        # instances
        set found_ids [dict create]
        set rings {}
        foreach pair $pairs {
            lassign [split $pair :] protected ring
            if {$ring ni $rings} {lappend rings $ring}
            foreach id [list $protected $ring] {
                if {[dict exists $found_ids $id]} {continue}
                set found [guard::magic_find $cell $id $lambda]
                if {$found eq ""} {
                    guard::magic_write $fh "missing $id"
                    continue
                }
                dict set found_ids $id $found
                load $cell
                select clear
                select cell $id
                guard::magic_write $fh "instance $id [dict get $found def] [guard::magic_box_nm]"
                if {[dict get $found array]} {
                    guard::magic_write $fh "array $id"
                }
            }
        }

        # own tap shapes of each ring
        set ring_boxes [dict create]
        foreach ring $rings {
            if {![dict exists $found_ids $ring]} {continue}
            set found [dict get $found_ids $ring]
            set def [dict get $found def]
            set parsed [guard::magic_cell $def]
            set factor [guard::nm_per_unit $parsed $lambda]
            set shapes {}
            foreach {kind layers} [list p $p_taps n $n_taps] {
                foreach layer $layers {
                    if {[dict exists $parsed paint $layer:tri]} {
                        error "ring cell $def holds non-Manhattan $layer, which the check does not read"
                    }
                    if {![dict exists $parsed paint $layer]} {continue}
                    foreach rect [dict get $parsed paint $layer] {
                        set top_rect [guard::apply [dict get $found transform] \
                                          [guard::to_nm $rect $factor]]
                        guard::magic_write $fh "tap $ring $kind $top_rect"
                        lappend shapes $top_rect
                    }
                }
            }
            if {[llength $shapes] > 0} {
                dict set ring_boxes $ring [guard::bbox $shapes]
            }
        }

        # well under each ring
        if {[dict size $ring_boxes] > 0} {
            set all {}
            guard::magic_wells $cell {1 0 0 0 1 0} $lambda all
            foreach rect $all {
                dict for {ring box} $ring_boxes {
                    if {[guard::overlap $rect $box]} {
                        guard::magic_write $fh "well $ring $rect"
                    }
                }
            }
        }
    } message]} {
        guard::magic_write $fh "error [string map {\n { }} $message]"
    }
    guard::magic_write $fh "end"
    close $fh
}

#------------------------------------------------------------------------------
# tclsh side
#------------------------------------------------------------------------------

proc guard::usage {} {
    puts stderr "usage: tclsh tools/guard_check.tcl \[-work DIR\] \[-timeout SECONDS\] LAYOUT CELL PROTECTED:RING ..."
    exit 2
}

proc guard::report {results} {
    set failed 0
    foreach result $results {
        lassign $result pair verdict reason
        puts [format "%-4s  %-32s  %s" $verdict $pair $reason]
        if {$verdict ne "PASS"} {set failed 1}
    }
    return $failed
}

# Every pair fails with the same reason.
proc guard::fail_all {pairs reason} {
    return [lmap pair $pairs {list $pair FAIL $reason}]
}

# Runs Magic on the layout and judges every pair. Returns a list of
# {pair verdict reason}.
proc guard::check {layout cell pairs work timeout} {
    variable self
    foreach pair $pairs {
        if {![regexp {^[^:\s]+:[^:\s]+$} $pair]} {
            return [guard::fail_all $pairs "argument \"$pair\" is not PROTECTED:RING"]
        }
    }
    if {![regexp {\.(gds|mag)$} $layout]} {
        return [guard::fail_all $pairs "layout $layout cannot be read, it is neither .gds nor .mag"]
    }
    if {![file isfile $layout] || ![file readable $layout]} {
        return [guard::fail_all $pairs "layout $layout cannot be read, no such readable file"]
    }

    # Magic works in an empty folder, so that no cell file left there by an
    # earlier run can stand in for a cell of the layout.
    set cells [file join $work cells]
    file delete -force $cells
    file mkdir $cells
    set dump [file join $work geometry.txt]
    file delete $dump
    set magic [file join [file dirname $self] magic.sh]
    # tests stand in for Magic here
    if {[info exists ::env(DIVMAG_GUARD_MAGIC)]} {
        set magic $::env(DIVMAG_GUARD_MAGIC)
    }
    set env_pairs [list DIVMAG_GUARD_LAYOUT [file normalize $layout] DIVMAG_GUARD_CELL $cell \
                       DIVMAG_GUARD_PAIRS $pairs DIVMAG_GUARD_WORK [file normalize $cells] \
                       DIVMAG_GUARD_DUMP [file normalize $dump]]
    set assignments [lmap {key value} $env_pairs {string cat $key = $value}]
    set log [file join $work magic.log]
    set status 0
    if {[catch {exec env {*}$assignments timeout -k 10 $timeout $magic $self >& $log} \
             message options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code eq "CHILDSTATUS"} {
            set status [lindex [dict get $options -errorcode] 2]
        } else {
            return [guard::fail_all $pairs "Magic could not be run: $message"]
        }
    }
    if {$status == 124 || $status == 137} {
        return [guard::fail_all $pairs "Magic timed out after $timeout s reading $layout"]
    }
    if {$status != 0} {
        return [guard::fail_all $pairs "Magic exited with status $status reading $layout (log $log)"]
    }

    # read errors that Magic only prints
    set reading 0
    foreach line [split [guard::read_file $log] \n] {
        if {$line eq "guard_check: read start"} {set reading 1; continue}
        if {$line eq "guard_check: read end"} {set reading 0; continue}
        if {$reading && [regexp $guard::read_errors $line]} {
            return [guard::fail_all $pairs "layout $layout cannot be read: [string trim $line]"]
        }
    }

    if {[catch {guard::read_dump $dump} geometry]} {
        return [guard::fail_all $pairs "layout $layout cannot be read: $geometry"]
    }
    if {[llength [dict get $geometry errors]] > 0} {
        return [guard::fail_all $pairs "layout $layout cannot be read: [lindex [dict get $geometry errors] 0]"]
    }

    set results {}
    foreach pair $pairs {
        lassign [split $pair :] protected ring
        if {[catch {guard::judge $geometry $protected $ring} verdict]} {
            lappend results [list $pair FAIL "check could not run: $verdict"]
        } else {
            lappend results [list $pair {*}$verdict]
        }
    }
    return $results
}

proc guard::main {argv} {
    variable timeout
    set work {}
    while {[string match -* [lindex $argv 0]]} {
        switch -- [lindex $argv 0] {
            -work    {set work [lindex $argv 1]}
            -timeout {set timeout [lindex $argv 1]}
            default  {guard::usage}
        }
        set argv [lrange $argv 2 end]
    }
    if {[llength $argv] < 3 || ![string is integer -strict $timeout] || $timeout <= 0} {
        guard::usage
    }
    set pairs [lrange $argv 2 end]
    set keep [expr {$work ne ""}]
    if {!$keep} {
        set tmp [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
        set work [file join $tmp guard_check.[pid]]
    }
    if {[catch {guard::check [lindex $argv 0] [lindex $argv 1] $pairs $work $timeout} results]} {
        set results [guard::fail_all $pairs "check could not run: $results"]
    }
    if {!$keep} {
        file delete -force $work
    }
    exit [guard::report $results]
}

if {[info commands ::magic::box] ne "" && [info exists env(DIVMAG_GUARD_DUMP)]} {
    guard::magic_main
    quit -noprompt
} elseif {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    guard::main $argv
}
