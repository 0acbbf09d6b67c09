#------------------------------------------------------------------------------
# cap_array.test    Parameter limits, plan, netlist and area of cap_array
#------------------------------------------------------------------------------

source [file join $::divmag_root tests helpers.tcl]
source [file join $::divmag_root lib params.tcl]
source [file join $::divmag_root lib netlist.tcl]
source [file join $::divmag_root lib cap_array.tcl]

set cap_base [dict create procedure cap_array unit_w 4 unit_l 4 units 4 count 2 \
                  placement centroid dummies 1]

proc cap_try {changes} {
    return [divmag::cap_array_check [dict merge $::cap_base $changes]]
}

proc cap_without {key} {
    return [divmag::cap_array_check [dict remove $::cap_base $key]]
}

proc cap_plan {changes} {
    return [divmag::cap_array_plan [cap_try $changes]]
}

#------------------------------------------------------------------------------
# limits
#------------------------------------------------------------------------------

tcltest::test cap_array-limit-1 {limits themselves are accepted} -body {
    foreach changes {
        {unit_w 2} {unit_w 30} {unit_l 2} {unit_l 30} {units 2} {units 32}
        {count 1 placement rows} {count 4 placement centroid} {count 3 placement rows}
        {dummies 0} {dummies 1} {unit_w 4.01 unit_l 29.99}
    } {
        cap_try $changes
    }
    return ok
} -result ok

tcltest::test cap_array-limit-2 {unit_w just below the kit's 2 um} -body {
    cap_try {unit_w 1.99}
} -returnCodes error -result {cap_array: unit_w = 1.99 is out of range 2.0 to 30.0 um}

tcltest::test cap_array-limit-3 {unit_w just above the kit's 30 um} -body {
    cap_try {unit_w 30.01}
} -returnCodes error -result {cap_array: unit_w = 30.01 is out of range 2.0 to 30.0 um}

tcltest::test cap_array-limit-4 {unit_l just below the kit's 2 um} -body {
    cap_try {unit_l 1.99}
} -returnCodes error -result {cap_array: unit_l = 1.99 is out of range 2.0 to 30.0 um}

tcltest::test cap_array-limit-5 {unit_l just above the kit's 30 um} -body {
    cap_try {unit_l 30.01}
} -returnCodes error -result {cap_array: unit_l = 30.01 is out of range 2.0 to 30.0 um}

tcltest::test cap_array-limit-6 {unit_w off the 0.005 um grid} -body {
    cap_try {unit_w 4.001}
} -returnCodes error -result {cap_array: unit_w = 4.001 um is off the 0.005 um grid}

tcltest::test cap_array-limit-7 {unit_l on the grid but an odd number of steps} -body {
    cap_try {unit_l 4.005}
} -returnCodes error -result {cap_array: unit_l = 4.005 um must be a multiple of 0.01 um}

tcltest::test cap_array-limit-8 {no units} -body {
    cap_try {units 0}
} -returnCodes error -result {cap_array: units = 0 is out of range 1 to 32}

tcltest::test cap_array-limit-9 {too many units} -body {
    cap_try {units 33}
} -returnCodes error -result {cap_array: units = 33 is out of range 1 to 32}

tcltest::test cap_array-limit-10 {no capacitors} -body {
    cap_try {count 0}
} -returnCodes error -result {cap_array: count = 0 is out of range 1 to 4}

tcltest::test cap_array-limit-11 {too many capacitors} -body {
    cap_try {count 5}
} -returnCodes error -result {cap_array: count = 5 is out of range 1 to 4}

tcltest::test cap_array-limit-12 {negative dummies} -body {
    cap_try {dummies -1}
} -returnCodes error -result {cap_array: dummies = -1 is out of range 0 to 1}

tcltest::test cap_array-limit-13 {a second dummy ring} -body {
    cap_try {dummies 2}
} -returnCodes error -result {cap_array: dummies = 2 is out of range 0 to 1}

tcltest::test cap_array-limit-14 {an unknown placement} -body {
    cap_try {placement ring}
} -returnCodes error -result {cap_array: placement = "ring" is not one of rows, centroid}

tcltest::test cap_array-limit-15 {centroid of three capacitors} -body {
    cap_try {count 3 units 6}
} -returnCodes error -match glob -result {cap_array: placement centroid needs count 2 or 4, got 3}

tcltest::test cap_array-limit-16 {centroid pair with an odd number of units} -body {
    cap_try {units 3}
} -returnCodes error -match glob -result {cap_array: placement centroid with count 2 needs units*2, got 3}

tcltest::test cap_array-limit-17 {non-numeric unit_w} -body {
    cap_try {unit_w 4um}
} -returnCodes error -result {cap_array: unit_w must be a number, got "4um"}

tcltest::test cap_array-limit-18 {non-integer units} -body {
    cap_try {units 2.5}
} -returnCodes error -result {cap_array: units must be an integer, got "2.5"}

tcltest::test cap_array-limit-19 {missing unit_l} -body {
    cap_without unit_l
} -returnCodes error -result {cap_array: parameter "unit_l" is missing}

tcltest::test cap_array-limit-20 {misspelt key} -body {
    cap_try {dummy 1}
} -returnCodes error -match glob -result {cap_array: unknown parameter "dummy" *}

tcltest::test cap_array-limit-21 {another procedure's name} -body {
    cap_try {procedure res_array}
} -returnCodes error -result {cap_array: procedure = "res_array" is not one of cap_array}

#------------------------------------------------------------------------------
# parameter files
#------------------------------------------------------------------------------

tcltest::test cap_array-file-1 {missing parameter file} -body {
    divmag::read_params [file join [scratch cap_file] none.params]
} -returnCodes error -match glob -result {parameter file * cannot be read}

tcltest::test cap_array-file-2 {three words on a line} -body {
    set path [write_file [file join [scratch cap_file] three.params] \
                  "procedure cap_array\nunit_w 4 um\n"]
    divmag::read_params $path
} -returnCodes error -match glob -result {*three.params:2: expected "key value", got "unit_w 4 um"}

tcltest::test cap_array-file-3 {unbalanced brace} -body {
    set path [write_file [file join [scratch cap_file] brace.params] \
                  "procedure cap_array\nunits \{4\n"]
    divmag::read_params $path
} -returnCodes error -match regexp -result {brace\.params:2: expected "key value"}

tcltest::test cap_array-file-4 {garbled file stops the Magic build} -body {
    set path [write_file [file join [scratch cap_file] cap_array_bad.params] \
                  "procedure cap_array\nunit_w\n"]
    build_case $path [scratch cap_file]
} -returnCodes error -match glob -result {*build_primitive: *cap_array_bad.params:2: expected "key value"*}

#------------------------------------------------------------------------------
# plan
#------------------------------------------------------------------------------

tcltest::test cap_array-plan-1 {centroid patterns for two and four capacitors} -body {
    list [dict get [cap_plan {units 4}] grid] [dict get [cap_plan {units 8}] grid] \
         [dict get [cap_plan {count 4 units 4}] grid]
} -result {{{1 2 2 1} {2 1 1 2}} {{1 2 2 1} {2 1 1 2} {1 2 2 1} {2 1 1 2}} {{1 2 2 1} {3 4 4 3} {4 3 3 4} {2 1 1 2}}}

# Mean unit position of each capacitor, rounded to the nanometre.
proc cap_centroids {plan} {
    set out {}
    foreach unit [dict get $plan units] {
        lassign $unit cap r c x y
        if {$cap == 0} {continue}
        dict lappend sums $cap [list $x $y]
    }
    foreach cap [lsort -integer [dict keys $sums]] {
        set points [dict get $sums $cap]
        set sx 0.0
        set sy 0.0
        foreach point $points {
            set sx [expr {$sx + [lindex $point 0]}]
            set sy [expr {$sy + [lindex $point 1]}]
        }
        lappend out [format "%.3f %.3f" [expr {$sx / [llength $points]}] \
                         [expr {$sy / [llength $points]}]]
    }
    return $out
}

tcltest::test cap_array-plan-2 {every capacitor of a centroid array shares one centroid} -body {
    set out {}
    foreach changes {{units 2} {units 4} {units 12} {units 16 unit_w 7.5}
                     {count 4 units 8 dummies 0}} {
        lappend out [llength [lsort -unique [cap_centroids [cap_plan $changes]]]]
    }
    return $out
} -result {1 1 1 1 1}

tcltest::test cap_array-plan-3 {dummies form a ring of b1-shorted units} -body {
    set plan [cap_plan {}]
    set rows [dict get $plan rows]
    set columns [dict get $plan columns]
    set ring 0
    set inside 0
    foreach unit [dict get $plan units] {
        lassign $unit cap r c
        set edge [expr {$r < 0 || $r >= $rows || $c < 0 || $c >= $columns}]
        if {$cap == 0 && $edge} {incr ring}
        if {$cap != 0 && !$edge} {incr inside}
    }
    set pins [lmap dev [divmag::cap_array_devices [cap_try {}] $plan] {dict get $dev pins}]
    set shorted [llength [lsearch -all -exact $pins {b1 b1}]]
    list $rows $columns $ring $inside $shorted
} -result {2 4 16 8 16}

tcltest::test cap_array-plan-4 {ports come top plate first for each capacitor} -body {
    dict get [cap_plan {count 4 units 4}] ports
} -result {t1 b1 t2 b2 t3 b3 t4 b4}

#------------------------------------------------------------------------------
# built layouts
#------------------------------------------------------------------------------

tcltest::test cap_array-build-1 {netlist device count for the small and medium sizes} -body {
    set out {}
    set cases [file join $::divmag_root tests cases primitives]
    foreach size {small medium} {
        set path [file join $cases cap_array_$size.params]
        set checked [divmag::cap_array_check [divmag::read_params $path]]
        set plan [divmag::cap_array_plan $checked]
        set ring [expr {[dict get $checked dummies] ? \
                            2 * ([dict get $plan rows] + [dict get $plan columns]) + 4 : 0}]
        set expect [expr {[dict get $checked count] * [dict get $checked units] + $ring}]
        set base [build_case $path [scratch cap_build]]
        set got [divmag::netlist_count $base.spice sky130_fd_pr__cap_mim_m3_1]
        lappend out $size [expr {$got == $expect}] $got
    }
    return $out
} -result {small 1 2 medium 1 24}

# Hand calculation for the medium size: two capacitors of four 4 x 4 um units
# in two rows of four (ABBA over BAAB) inside a ring of dummies. A unit's
# metal3 plate is 4 + 0.2 + 1.66 = 5.86 um wide and 4 + 2 x 0.2 = 4.4 um tall.
#   width  = 6 plates + 3 gaps of 1.2 + 2 spine lanes, each holding a metal3
#            and a metal4 spine, 0.4 + 0.5 + 0.4 + 0.5 + 0.4 = 2.2 um
#          = 35.16 + 3.6 + 4.4 = 43.16 um
#   height = 4 plates + 2 outer channels of 1.14 + 0.5 + 1.14 + 1 middle
#            channel of 1.14 + 0.5 + 0.4 + 0.5 + 1.14
#          = 17.6 + 5.56 + 3.68 = 26.84 um
#   area   = 43.16 x 26.84 = 1158.4 um2
tcltest::test cap_array-build-2 {area of the medium size against a hand calculation} -body {
    set cases [file join $::divmag_root tests cases primitives]
    set base [build_case [file join $cases cap_array_medium.params] [scratch cap_area]]
    set area [dict get [read_info $base.info] area_um2]
    set hand [expr {43.16 * 26.84}]
    set ratio [expr {$area / $hand}]
    expr {$ratio > 0.9 && $ratio < 1.1 ? "within 10%" : "area $area against $hand"}
} -result {within 10%}

tcltest::test cap_array-build-3 {netlist ports and shorted dummies of the medium size} -body {
    set cases [file join $::divmag_root tests cases primitives]
    set base [build_case [file join $cases cap_array_medium.params] [scratch cap_pins]]
    set fh [open $base.spice r]
    set lines [split [read $fh] \n]
    close $fh
    set header [lsearch -inline -glob $lines {.subckt *}]
    set shorted [llength [lsearch -all -glob $lines {XC* b1 b1 *}]]
    list $header $shorted
} -result {{.subckt cap_array_medium t1 b1 t2 b2} 16}
