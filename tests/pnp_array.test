#------------------------------------------------------------------------------
# pnp_array.test    Parameter limits, plan, netlist and area of pnp_array
#------------------------------------------------------------------------------

source [file join $::divmag_root tests helpers.tcl]
source [file join $::divmag_root lib params.tcl]
source [file join $::divmag_root lib netlist.tcl]
source [file join $::divmag_root lib pnp_array.tcl]

set pnp_base [dict create procedure pnp_array device W0p68L0p68 rows 3 columns 3 dummies 0]

proc pnp_try {changes} {
    return [divmag::pnp_array_check [dict merge $::pnp_base $changes]]
}

proc pnp_without {key} {
    return [divmag::pnp_array_check [dict remove $::pnp_base $key]]
}

proc pnp_plan {changes} {
    return [divmag::pnp_array_plan [pnp_try $changes]]
}

# Each size is built once per test run.
proc pnp_built {size} {
    if {![info exists ::pnp_builds($size)]} {
        set path [file join $::divmag_root tests cases primitives pnp_array_$size.params]
        set ::pnp_builds($size) [build_case $path [scratch pnp_build]]
    }
    return $::pnp_builds($size)
}

#------------------------------------------------------------------------------
# limits
#------------------------------------------------------------------------------

tcltest::test pnp_array-limit-1 {limits themselves are accepted} -body {
    foreach changes {
        {rows 1} {columns 1} {rows 9 columns 9} {rows 1 columns 3} {rows 2 columns 4}
        {device W3p40L3p40} {dummies 0} {dummies 1}
        {rows 2 columns 4 pattern ROOR/ORRO} {rows 3 columns 3 pattern OOO/ORO/OOO}
    } {
        pnp_try $changes
    }
    return ok
} -result ok

tcltest::test pnp_array-limit-2 {no rows} -body {
    pnp_try {rows 0}
} -returnCodes error -result {pnp_array: rows = 0 is out of range 1 to 9}

tcltest::test pnp_array-limit-3 {ten rows} -body {
    pnp_try {rows 10}
} -returnCodes error -result {pnp_array: rows = 10 is out of range 1 to 9}

tcltest::test pnp_array-limit-4 {no columns} -body {
    pnp_try {columns 0}
} -returnCodes error -result {pnp_array: columns = 0 is out of range 1 to 9}

tcltest::test pnp_array-limit-5 {ten columns} -body {
    pnp_try {columns 10}
} -returnCodes error -result {pnp_array: columns = 10 is out of range 1 to 9}

tcltest::test pnp_array-limit-6 {a single unit} -body {
    pnp_try {rows 1 columns 1}
} -returnCodes error -result {pnp_array: rows x columns = 1 x 1 leaves no ratioed side}

tcltest::test pnp_array-limit-7 {a default plan with no ratioed side} -body {
    pnp_try {rows 2 columns 2}
} -returnCodes error -result {pnp_array: rows x columns = 2 x 2 is all central reference units; give a pattern}

tcltest::test pnp_array-limit-8 {negative dummies} -body {
    pnp_try {dummies -1}
} -returnCodes error -result {pnp_array: dummies = -1 is out of range 0 to 1}

tcltest::test pnp_array-limit-9 {a second dummy ring} -body {
    pnp_try {dummies 2}
} -returnCodes error -result {pnp_array: dummies = 2 is out of range 0 to 1}

tcltest::test pnp_array-limit-10 {a device the procedure does not draw} -body {
    pnp_try {device W1p00L1p00}
} -returnCodes error -result {pnp_array: device = "W1p00L1p00" is not one of W0p68L0p68, W3p40L3p40}

tcltest::test pnp_array-limit-11 {non-numeric rows} -body {
    pnp_try {rows 3x}
} -returnCodes error -result {pnp_array: rows must be an integer, got "3x"}

tcltest::test pnp_array-limit-12 {non-integer columns} -body {
    pnp_try {columns 2.5}
} -returnCodes error -result {pnp_array: columns must be an integer, got "2.5"}

tcltest::test pnp_array-limit-13 {non-integer dummies} -body {
    pnp_try {dummies yes}
} -returnCodes error -result {pnp_array: dummies must be an integer, got "yes"}

tcltest::test pnp_array-limit-14 {missing device, rows and columns} -body {
    set out {}
    foreach key {device rows columns} {
        catch {pnp_without $key} message
        lappend out $message
    }
    return $out
} -result {{pnp_array: parameter "device" is missing} {pnp_array: parameter "rows" is missing} {pnp_array: parameter "columns" is missing}}

tcltest::test pnp_array-limit-15 {misspelt key} -body {
    pnp_try {dummy 1}
} -returnCodes error -match glob -result {pnp_array: unknown parameter "dummy" *}

tcltest::test pnp_array-limit-16 {another procedure's name} -body {
    pnp_try {procedure current_mirror}
} -returnCodes error -result {pnp_array: procedure = "current_mirror" is not one of pnp_array}

tcltest::test pnp_array-limit-17 {a pattern letter other than R and O} -body {
    pnp_try {pattern OOO/ODO/OOO}
} -returnCodes error -result {pnp_array: pattern "OOO/ODO/OOO" must be rows of letters R and O joined by /}

tcltest::test pnp_array-limit-18 {a pattern with too few rows} -body {
    pnp_try {pattern ORO/OOO}
} -returnCodes error -result {pnp_array: pattern "ORO/OOO" has 2 rows, rows = 3}

tcltest::test pnp_array-limit-19 {a pattern row one unit too long} -body {
    pnp_try {pattern OOO/OROO/OOO}
} -returnCodes error -result {pnp_array: pattern "OOO/OROO/OOO" has a row of 4 units, columns = 3}

tcltest::test pnp_array-limit-20 {a pattern with no reference} -body {
    pnp_try {pattern OOO/OOO/OOO}
} -returnCodes error -result {pnp_array: pattern "OOO/OOO/OOO" has no reference unit (R)}

tcltest::test pnp_array-limit-21 {a pattern with no ratioed side} -body {
    pnp_try {rows 1 columns 2 pattern RR}
} -returnCodes error -result {pnp_array: pattern "RR" has no ratioed side unit (O)}

#------------------------------------------------------------------------------
# parameter files
#------------------------------------------------------------------------------

tcltest::test pnp_array-file-1 {missing parameter file} -body {
    divmag::read_params [file join [scratch pnp_file] none.params]
} -returnCodes error -match glob -result {parameter file * cannot be read}

tcltest::test pnp_array-file-2 {pattern split over two words} -body {
    set path [write_file [file join [scratch pnp_file] split.params] \
                  "procedure pnp_array\npattern OOO/ORO /OOO\n"]
    divmag::read_params $path
} -returnCodes error -match glob -result {*split.params:2: expected "key value", got "pattern OOO/ORO /OOO"}

tcltest::test pnp_array-file-3 {garbled file stops the Magic build} -body {
    set path [write_file [file join [scratch pnp_file] pnp_array_bad.params] \
                  "procedure pnp_array\ndevice W0p68L0p68\nrows \{3\n"]
    build_case $path [scratch pnp_file]
} -returnCodes error -match glob -result {*build_primitive: *pnp_array_bad.params:3: expected "key value"*}

tcltest::test pnp_array-file-4 {an out-of-range value stops the Magic build} -body {
    set path [write_file [file join [scratch pnp_file] pnp_array_wide.params] \
                  "procedure pnp_array\ndevice W0p68L0p68\nrows 3\ncolumns 10\n"]
    build_case $path [scratch pnp_file]
} -returnCodes error -match glob -result {*build_primitive: pnp_array: columns = 10 is out of range 1 to 9*}

#------------------------------------------------------------------------------
# plan
#------------------------------------------------------------------------------

tcltest::test pnp_array-plan-1 {centre unit against its eight neighbours} -body {
    set plan [pnp_plan {}]
    list [dict get $plan rows] [dict get $plan counts] [dict get $plan ratio] \
        [dict get $plan centroids]
} -result {{{e_out e_out e_out} {e_out e_ref e_out} {e_out e_out e_out}} {e_ref 1 e_out 8 . 0} 1:8 {e_ref {0.0 0.0} e_out {0.0 0.0}}}

tcltest::test pnp_array-plan-2 {the dummy ring surrounds the array and keeps the centroids} -body {
    set plan [pnp_plan {dummies 1}]
    set rows [dict get $plan rows]
    list [llength $rows] [dict get $plan columns] [lindex $rows 0] [lindex $rows 2] \
        [dict get $plan counts] [dict get $plan centroids]
} -result {5 5 {. . . . .} {. e_out e_ref e_out .} {e_ref 1 e_out 8 . 16} {e_ref {0.0 0.0} e_out {0.0 0.0}}}

tcltest::test pnp_array-plan-3 {default reference block of even sides} -body {
    set out {}
    foreach {rows columns} {4 4 2 4 1 3 3 5} {
        set plan [pnp_plan [list rows $rows columns $columns]]
        lappend out [dict get $plan ratio] [dict get $plan centroids]
    }
    return $out
} -result {4:12 {e_ref {0.0 0.0} e_out {0.0 0.0}} 4:4 {e_ref {0.0 0.0} e_out {0.0 0.0}} 1:2 {e_ref {0.0 0.0} e_out {0.0 0.0}} 1:14 {e_ref {0.0 0.0} e_out {0.0 0.0}}}

tcltest::test pnp_array-plan-4 {a reference off the centre is refused} -body {
    pnp_plan {pattern ROO/OOO/OOO}
} -returnCodes error -result {pnp_array: pattern "ROO/OOO/OOO" is not centred: e_ref lies -1 columns, -1 rows from the array centre}

tcltest::test pnp_array-plan-5 {netlist pins: each side's emitter, dummies on the base} -body {
    set checked [pnp_try {rows 1 columns 3 dummies 1}]
    set devices [divmag::pnp_array_devices $checked [divmag::pnp_array_plan $checked]]
    list [llength $devices] [lrange [lmap dev $devices {dict get $dev pins}] 5 9] \
        [lsort -unique [lmap dev $devices {dict get $dev model}]]
} -result {15 {{c b b} {c b e_out} {c b e_ref} {c b e_out} {c b b}} sky130_fd_pr__pnp_05v5_W0p68L0p68}

#------------------------------------------------------------------------------
# built layouts
#------------------------------------------------------------------------------

# Device count and the count on each emitter net of a written netlist.
proc pnp_netlist_counts {path} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set counts [dict create count 0 e_ref 0 e_out 0 b 0]
    foreach line [split $text \n] {
        if {![string match X* $line]} {continue}
        dict incr counts count
        dict incr counts [lindex $line 3]
    }
    return $counts
}

tcltest::test pnp_array-build-1 {device count per emitter net for the small and medium sizes} -body {
    set out {}
    set cases [file join $::divmag_root tests cases primitives]
    foreach size {small medium} {
        set checked [divmag::pnp_array_check \
                         [divmag::read_params [file join $cases pnp_array_$size.params]]]
        set ring [expr {2 * [dict get $checked dummies]}]
        set expect [expr {([dict get $checked rows] + $ring) * ([dict get $checked columns] + $ring)}]
        set got [pnp_netlist_counts [pnp_built $size].spice]
        lappend out $size [expr {[dict get $got count] == $expect}] \
            [dict get $got count] [dict get $got e_ref] [dict get $got e_out] [dict get $got b]
    }
    return $out
} -result {small 1 9 1 8 0 medium 1 25 1 8 16}

# Hand calculation for the small size (3 x 3 of W0p68L0p68 at the kit's
# 3.72 um pitch, each unit cell 3.98 um square):
#   array  = 2 x 3.72 + 3.98 = 11.42 um a side
#   left   = 0.3 gap + 0.32 base column + 0.48 + 0.32 collector column = 1.42 um
#   right  = 0.3 gap + 0.32 e_out column + 0.48 + 0.32 e_ref column = 1.42 um
#   area   = (11.42 + 2 x 1.42) x 11.42 = 14.26 x 11.42 = 162.8 um2
tcltest::test pnp_array-build-2 {area of the small size against a hand calculation} -body {
    set area [dict get [read_info [pnp_built small].info] area_um2]
    set hand [expr {14.26 * 11.42}]
    set ratio [expr {$area / $hand}]
    expr {$ratio > 0.9 && $ratio < 1.1 ? "within 10%" : "area $area against $hand"}
} -result {within 10%}
