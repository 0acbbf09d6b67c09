#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# size_tia.tcl    Grid search of the amplifier's sizes
#------------------------------------------------------------------------------

namespace eval size {
    variable tools [file dirname [file normalize [info script]]]
    variable root  [file dirname $tools]
}
source [file join $size::tools corners.tcl]
source [file join $size::tools lookup.tcl]
source [file join $size::tools polelist.tcl]

#------------------------------------------------------------------------------
# pick order
#------------------------------------------------------------------------------

# A candidate's key is a list of numbers compared in turn, smallest first:
# the figure of merit, then the total current, then the grid indices. Two
# different grid points never share a key, so the pick is one point of a
# total order and does not depend on the order of the loops.
proc size::better {a b} {
    if {[llength $a] != [llength $b]} {
        error "size: keys of unequal length: \"$a\" and \"$b\""
    }
    foreach x $a y $b {
        if {$x < $y} {return 1}
        if {$x > $y} {return 0}
    }
    return 0
}

#------------------------------------------------------------------------------
# survivor counts
#------------------------------------------------------------------------------

# Counts are a list of {name count} pairs in the order the filters apply,
# the first being the number of points visited.
proc size::count_text {title counts} {
    set lines [list "$title"]
    foreach pair $counts {
        lassign $pair name count
        lappend lines [format "  %-40s %12d" $name $count]
    }
    return [join $lines \n]
}

# Name of the filter that removed the last points, or "" when some survive.
proc size::binding {counts} {
    foreach pair $counts {
        lassign $pair name count
        if {$count == 0} {
            return $name
        }
    }
    return ""
}

# Fails with the binding filter named, for a search with no feasible point.
proc size::no_point {title counts} {
    set name [size::binding $counts]
    if {$name eq ""} {
        error "size: $title: no pick although points survive"
    }
    if {$name eq [lindex $counts 0 0]} {
        return -code error -errorcode {SIZE EMPTY} "size: $title: the grid is empty"
    }
    return -code error -errorcode {SIZE INFEASIBLE} \
        "size: $title: no feasible point; \"$name\" removed the last points"
}

#------------------------------------------------------------------------------
# numbers and files
#------------------------------------------------------------------------------

proc size::number {name value} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
        error "size: $name is not a number: \"$value\""
    }
    return [expr {double($value)}]
}

# Grid of count values from first in steps of step, as the report's
# first:step:last ranges give them; the count is exact, never a rounding
# of (last - first) / step.
proc size::steps {first step count} {
    set out {}
    for {set k 0} {$k < $count} {incr k} {
        lappend out [expr {$first + $k * $step}]
    }
    return $out
}

proc size::write_file {path text} {
    file mkdir [file dirname $path]
    set tmp $path.tmp
    set f [open $tmp w]
    puts -nonewline $f $text
    close $f
    file rename -force $tmp $path
}

#------------------------------------------------------------------------------
# command line
#------------------------------------------------------------------------------

proc size::options {argv allowed} {
    set result {}
    while {[llength $argv]} {
        set argv [lassign $argv option]
        if {![string match -* $option] || [lsearch -exact $allowed [string range $option 1 end]] < 0} {
            error "size: unknown option \"$option\" (known: -[join $allowed {, -}])"
        }
        if {![llength $argv]} {
            error "size: option $option needs a value"
        }
        set argv [lassign $argv value]
        dict set result [string range $option 1 end] $value
    }
    return $result
}

proc size::main {argv} {
    set argv [lassign $argv mode]
    switch -- $mode {
        report {
            uplevel #0 [list source [file join $size::tools size_report.tcl]]
            ::size::report::main $argv
        }
        design {
            uplevel #0 [list source [file join $size::tools size_design.tcl]]
            ::size::design::main $argv
        }
        default {
            error "size: usage: size_tia.tcl report|design ?options?"
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {size::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
