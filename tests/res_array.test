#------------------------------------------------------------------------------
# res_array.test    Parameter limits, netlist and area of res_array
#------------------------------------------------------------------------------

source [file join $::divmag_root tests helpers.tcl]
source [file join $::divmag_root lib params.tcl]
source [file join $::divmag_root lib netlist.tcl]
source [file join $::divmag_root lib res_array.tcl]

set res_base [dict create procedure res_array width 0p69 length 4 units 2 count 2 dummies 1]

proc res_try {changes} {
    set params [dict merge $::res_base $changes]
    return [divmag::res_array_check $params]
}

proc res_without {key} {
    return [divmag::res_array_check [dict remove $::res_base $key]]
}

#------------------------------------------------------------------------------
# limits
#------------------------------------------------------------------------------

tcltest::test res_array-limit-1 {limits themselves are accepted} -body {
    foreach changes {
        {length 0.5} {length 100} {units 1} {units 32} {count 1 units 2}
        {count 8 units 1} {dummies 0} {dummies 4} {width 0p35} {width 5p73}
        {body nwell} {body psub}
    } {
        res_try $changes
    }
    return ok
} -result ok

tcltest::test res_array-limit-2 {length just below the kit's 0.5 um} -body {
    res_try {length 0.495}
} -returnCodes error -result {res_array: length = 0.495 is out of range 0.5 to 100.0 um}

tcltest::test res_array-limit-3 {length just above 100 um} -body {
    res_try {length 100.005}
} -returnCodes error -result {res_array: length = 100.005 is out of range 0.5 to 100.0 um}

tcltest::test res_array-limit-4 {length off the grid} -body {
    res_try {length 4.001}
} -returnCodes error -result {res_array: length = 4.001 um is off the 0.005 um grid}

tcltest::test res_array-limit-5 {no units} -body {
    res_try {units 0}
} -returnCodes error -result {res_array: units = 0 is out of range 1 to 32}

tcltest::test res_array-limit-6 {too many units} -body {
    res_try {units 33}
} -returnCodes error -result {res_array: units = 33 is out of range 1 to 32}

tcltest::test res_array-limit-7 {no resistors} -body {
    res_try {count 0}
} -returnCodes error -result {res_array: count = 0 is out of range 1 to 8}

tcltest::test res_array-limit-8 {too many resistors} -body {
    res_try {count 9}
} -returnCodes error -result {res_array: count = 9 is out of range 1 to 8}

tcltest::test res_array-limit-9 {negative dummies} -body {
    res_try {dummies -1}
} -returnCodes error -result {res_array: dummies = -1 is out of range 0 to 4}

tcltest::test res_array-limit-10 {too many dummies} -body {
    res_try {dummies 5}
} -returnCodes error -result {res_array: dummies = 5 is out of range 0 to 4}

tcltest::test res_array-limit-11 {a width the kit does not have} -body {
    res_try {width 0p70}
} -returnCodes error -match glob -result {res_array: width = "0p70" is not one of 0p35, *}

tcltest::test res_array-limit-12 {an unknown body} -body {
    res_try {body pwell}
} -returnCodes error -result {res_array: body = "pwell" is not one of psub, nwell}

tcltest::test res_array-limit-13 {pattern with a unit short} -body {
    res_try {pattern ABB}
} -returnCodes error -result {res_array: pattern "ABB" has 1 of A, needs 2}

tcltest::test res_array-limit-14 {pattern naming a third resistor} -body {
    res_try {pattern ABBAC}
} -returnCodes error -result {res_array: pattern "ABBAC" uses letters beyond the 2 resistors}

tcltest::test res_array-limit-15 {non-numeric length} -body {
    res_try {length 4um}
} -returnCodes error -result {res_array: length must be a number, got "4um"}

tcltest::test res_array-limit-16 {non-integer units} -body {
    res_try {units 2.5}
} -returnCodes error -result {res_array: units must be an integer, got "2.5"}

tcltest::test res_array-limit-17 {missing units} -body {
    res_without units
} -returnCodes error -result {res_array: parameter "units" is missing}

tcltest::test res_array-limit-18 {misspelt key} -body {
    res_try {dummy 1}
} -returnCodes error -match glob -result {res_array: unknown parameter "dummy" *}

#------------------------------------------------------------------------------
# parameter files
#------------------------------------------------------------------------------

tcltest::test res_array-file-1 {missing parameter file} -body {
    divmag::read_params [file join [scratch res_file] none.params]
} -returnCodes error -match glob -result {parameter file * cannot be read}

tcltest::test res_array-file-2 {three words on a line} -body {
    set path [write_file [file join [scratch res_file] three.params] \
                  "procedure res_array\nwidth 0p69 wide\n"]
    divmag::read_params $path
} -returnCodes error -match glob -result {*three.params:2: expected "key value", got "width 0p69 wide"}

tcltest::test res_array-file-3 {unbalanced brace} -body {
    set path [write_file [file join [scratch res_file] brace.params] \
                  "procedure res_array\nlength \{4\n"]
    divmag::read_params $path
} -returnCodes error -match glob -result {*brace.params:2: expected "key value"*}

tcltest::test res_array-file-4 {key given twice} -body {
    set path [write_file [file join [scratch res_file] twice.params] \
                  "units 2\nunits 3\n"]
    divmag::read_params $path
} -returnCodes error -match glob -result {*twice.params:2: key "units" given twice}

tcltest::test res_array-file-5 {empty file} -body {
    set path [write_file [file join [scratch res_file] empty.params] "# nothing\n"]
    divmag::read_params $path
} -returnCodes error -match glob -result {parameter file * holds no parameters}

tcltest::test res_array-file-6 {garbled file stops the Magic build} -body {
    set path [write_file [file join [scratch res_file] res_array_bad.params] \
                  "procedure res_array\nwidth\n"]
    build_case $path [scratch res_file]
} -returnCodes error -match glob -result {*build_primitive: *res_array_bad.params:2: expected "key value"*}

#------------------------------------------------------------------------------
# plan
#------------------------------------------------------------------------------

tcltest::test res_array-plan-1 {default interleave for two and three} -body {
    list [divmag::default_pattern 2 2] [divmag::default_pattern 3 2] \
         [divmag::default_pattern 1 3]
} -result {ABBA ABCCBA AAA}

# Walks each resistor's chain from a to b through the planned devices.
proc chain_units {plan index} {
    set devices [dict get $plan devices]
    set net a$index
    set used {}
    set steps 0
    while {$net ne "b$index" && $steps < 100} {
        incr steps
        set found 0
        foreach dev $devices {
            lassign $dev col upper lower
            if {$col in $used} {continue}
            if {$upper eq $net} {set net $lower; set found 1}
            if {!$found && $lower eq $net} {set net $upper; set found 1}
            if {$found} {lappend used $col; break}
        }
        if {!$found} {return "broken at $net"}
    }
    return [llength $used]
}

tcltest::test res_array-plan-2 {every resistor chains all its units from a to b} -body {
    set out {}
    foreach {count units} {1 1 1 4 2 3 3 2 2 10} {
        set checked [res_try [list count $count units $units]]
        set plan [divmag::res_array_plan $checked]
        for {set k 1} {$k <= $count} {incr k} {
            lappend out [chain_units $plan $k]
        }
    }
    return $out
} -result {1 4 3 3 2 2 2 10 10}

tcltest::test res_array-plan-3 {dummies sit at both ends with every pin on body} -body {
    set plan [divmag::res_array_plan [res_try {dummies 2}]]
    set out {}
    foreach dev [dict get $plan devices] {
        lassign $dev col upper lower
        if {$upper eq "body"} {lappend out $col $lower}
    }
    return [list [dict get $plan columns] $out]
} -result {{. . A B B A . .} {0 body 1 body 6 body 7 body}}

tcltest::test res_array-plan-4 {track assignment does not depend on input order} -body {
    set intervals {{0 3 x} {1 2 y} {4 6 z} {2 5 w}}
    set forward [divmag::assign_tracks $intervals]
    set backward [divmag::assign_tracks [lreverse $intervals]]
    list [expr {$forward eq $backward}] $forward
} -result {1 {{0 3 x 0} {1 2 y 1} {2 5 w 2} {4 6 z 0}}}

tcltest::test res_array-plan-5 {a fourth resistor D is not taken for a dummy} -body {
    set plan [divmag::res_array_plan [res_try {count 4 units 1 dummies 1}]]
    list [dict get $plan columns] [chain_units $plan 4] [dict get $plan devices]
} -result {{. A B C D .} 1 {{0 body body} {1 b1 a1} {2 b2 a2} {3 b3 a3} {4 b4 a4} {5 body body}}}

#------------------------------------------------------------------------------
# built layouts
#------------------------------------------------------------------------------

tcltest::test res_array-build-1 {netlist device count for the small and large sizes} -body {
    set out {}
    foreach size {small large} {
        set cases [file join $::divmag_root tests cases primitives]
        set params [divmag::read_params [file join $cases res_array_$size.params]]
        set checked [divmag::res_array_check $params]
        set expect [expr {[dict get $checked count] * [dict get $checked units] \
                              + 2 * [dict get $checked dummies]}]
        set base [build_case [file join $cases res_array_$size.params] [scratch res_build]]
        set got [divmag::netlist_count $base.spice sky130_fd_pr__res_high_po_[dict get $checked width]]
        lappend out $size [expr {$got == $expect}] $got
    }
    return $out
} -result {small 1 6 large 1 24}

# Hand calculation for the small size (0p69, length 4, ABBA with one dummy a
# side, so six columns at a pitch of 0.69 + 0.48 = 1.17 um):
#   width  = 5 x 1.17 + 0.69 + 2 x (0.6 tap gap + 0.41 tap + 0.16 half pad)
#          = 5.85 + 0.69 + 2.34 = 8.88 um
#   height = unit 4 + 4.16 heads, plus on each side 0.5 + 0.32 to the first
#            track's outer edge and 0.6 per further track; the top holds the
#            two overlapping joins, the bottom the four terminals
#          = 8.16 + 2 x 0.82 + (1 + 3) x 0.6 = 12.2 um
#   area   = 8.88 x 12.2 = 108.3 um2
tcltest::test res_array-build-2 {area of the small size against a hand calculation} -body {
    set cases [file join $::divmag_root tests cases primitives]
    set base [build_case [file join $cases res_array_small.params] [scratch res_area]]
    set area [dict get [read_info $base.info] area_um2]
    set hand [expr {8.88 * 12.2}]
    set ratio [expr {$area / $hand}]
    expr {$ratio > 0.9 && $ratio < 1.1 ? "within 10%" : "area $area against $hand"}
} -result {within 10%}
