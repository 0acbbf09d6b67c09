#------------------------------------------------------------------------------
# params.tcl    Parameter files and range checks
#------------------------------------------------------------------------------

namespace eval divmag {}

# A parameter file holds one "key value" pair a line. Blank lines and lines
# starting with # are ignored. Anything else is an error with its line number.
proc divmag::read_params {path} {
    if {![file readable $path]} {
        error "parameter file $path cannot be read"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh

    set params [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} words] || $words != 2} {
            error "$path:$number: expected \"key value\", got \"$line\""
        }
        lassign $line key value
        if {![regexp {^[a-z][a-z0-9_]*$} $key]} {
            error "$path:$number: bad key \"$key\""
        }
        if {[dict exists $params $key]} {
            error "$path:$number: key \"$key\" given twice"
        }
        dict set params $key $value
    }
    if {[dict size $params] == 0} {
        error "parameter file $path holds no parameters"
    }
    return $params
}

# Keys not in the allowed list are errors, so that a misspelt key is never
# silently replaced by its default.
proc divmag::check_keys {what params allowed} {
    foreach key [dict keys $params] {
        if {$key ni $allowed} {
            error "$what: unknown parameter \"$key\" (allowed: [join $allowed {, }])"
        }
    }
}

proc divmag::need {what params key} {
    if {![dict exists $params $key]} {
        error "$what: parameter \"$key\" is missing"
    }
    return [dict get $params $key]
}

proc divmag::check_int {what key value low high} {
    if {![string is integer -strict $value]} {
        error "$what: $key must be an integer, got \"$value\""
    }
    if {$value < $low || $value > $high} {
        error "$what: $key = $value is out of range $low to $high"
    }
    return $value
}

proc divmag::check_real {what key value low high} {
    if {![string is double -strict $value]} {
        error "$what: $key must be a number, got \"$value\""
    }
    if {$value < $low || $value > $high} {
        error "$what: $key = $value is out of range $low to $high um"
    }
    return $value
}

proc divmag::check_choice {what key value choices} {
    if {$value ni $choices} {
        error "$what: $key = \"$value\" is not one of [join $choices {, }]"
    }
    return $value
}

# Coordinates must land on the 5 nm manufacturing grid.
proc divmag::check_grid {what key value} {
    set steps [expr {$value / 0.005}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "$what: $key = $value um is off the 0.005 um grid"
    }
    return $value
}

# pattern letters
proc divmag::letters {count} {
    return [lrange {A B C D E F G H} 0 [expr {$count - 1}]]
}

# Default interleave: each group of count units is mirrored on the next,
# giving ABBA for two and ABCCBA for three.
proc divmag::default_pattern {count units} {
    set forward [divmag::letters $count]
    set backward [lreverse $forward]
    set pattern ""
    for {set k 0} {$k < $units} {incr k} {
        if {$k % 2 == 0} {
            append pattern [join $forward ""]
        } else {
            append pattern [join $backward ""]
        }
    }
    return $pattern
}

proc divmag::check_pattern {what pattern count units} {
    if {![regexp {^[A-H]+$} $pattern]} {
        error "$what: pattern \"$pattern\" must be letters A to H"
    }
    foreach letter [divmag::letters $count] {
        set seen [regexp -all $letter $pattern]
        if {$seen != $units} {
            error "$what: pattern \"$pattern\" has $seen of $letter, needs $units"
        }
    }
    if {[string length $pattern] != $count * $units} {
        error "$what: pattern \"$pattern\" uses letters beyond the $count resistors"
    }
    return $pattern
}

# Centroid of each net's units on a grid of rows (lists of net names, bottom
# row first), as {dx dy} in pitches from the grid's centre. A net with no
# unit gets an empty offset.
proc divmag::grid_centroids {rows nets} {
    set xc [expr {([llength [lindex $rows 0]] - 1) / 2.0}]
    set yc [expr {([llength $rows] - 1) / 2.0}]
    set out [dict create]
    foreach net $nets {
        set sx 0.0
        set sy 0.0
        set n 0
        for {set r 0} {$r < [llength $rows]} {incr r} {
            foreach c [lsearch -all -exact [lindex $rows $r] $net] {
                set sx [expr {$sx + $c}]
                set sy [expr {$sy + $r}]
                incr n
            }
        }
        if {$n == 0} {
            dict set out $net {}
            continue
        }
        dict set out $net [list [expr {$sx / $n - $xc}] [expr {$sy / $n - $yc}]]
    }
    return $out
}
