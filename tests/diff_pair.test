#------------------------------------------------------------------------------
# diff_pair.test    Parameter limits, plan, netlist and area of diff_pair
#------------------------------------------------------------------------------

source [file join $::divmag_root tests helpers.tcl]
source [file join $::divmag_root lib params.tcl]
source [file join $::divmag_root lib netlist.tcl]
source [file join $::divmag_root lib diff_pair.tcl]

set pair_base [dict create procedure diff_pair type nfet w 5.28 l 0.15 fingers 10 dummies 1]

proc pair_try {changes} {
    return [divmag::diff_pair_check [dict merge $::pair_base $changes]]
}

proc pair_without {key} {
    return [divmag::diff_pair_check [dict remove $::pair_base $key]]
}

proc pair_plan {changes} {
    return [divmag::diff_pair_plan [pair_try $changes]]
}

#------------------------------------------------------------------------------
# limits
#------------------------------------------------------------------------------

tcltest::test diff_pair-limit-1 {limits themselves are accepted} -body {
    foreach changes {
        {w 0.42} {w 20} {l 0.15} {l 4} {fingers 2} {fingers 64} {dummies 0}
        {dummies 4} {taps 1} {taps 2} {type pfet} {source separate}
        {pattern ABBA/BAAB fingers 4} {pattern AB/BA fingers 2} {procedure diff_pair}
        {rows 1} {rows 8 fingers 16} {pattern ABBA/BAAB rows 8 fingers 64}
        {pattern ABBA/BAAB rows 4 fingers 8}
    } {
        pair_try $changes
    }
    return ok
} -result ok

tcltest::test diff_pair-limit-2 {W just below the kit's 0.42 um} -body {
    pair_try {w 0.41}
} -returnCodes error -result {diff_pair: w = 0.41 is out of range 0.42 to 20.0 um}

tcltest::test diff_pair-limit-3 {W just above 20 um} -body {
    pair_try {w 20.01}
} -returnCodes error -result {diff_pair: w = 20.01 is out of range 0.42 to 20.0 um}

tcltest::test diff_pair-limit-4 {W off the grid} -body {
    pair_try {w 5.281}
} -returnCodes error -result {diff_pair: w = 5.281 um is off the 0.005 um grid}

tcltest::test diff_pair-limit-5 {W on the grid but an odd number of steps} -body {
    pair_try {w 5.285}
} -returnCodes error -result {diff_pair: w = 5.285 um must be a multiple of 0.01 um}

tcltest::test diff_pair-limit-6 {L just below the kit's 0.15 um} -body {
    pair_try {l 0.14}
} -returnCodes error -result {diff_pair: l = 0.14 is out of range 0.15 to 4.0 um}

tcltest::test diff_pair-limit-7 {L just above 4 um} -body {
    pair_try {l 4.01}
} -returnCodes error -result {diff_pair: l = 4.01 is out of range 0.15 to 4.0 um}

tcltest::test diff_pair-limit-8 {L an odd number of grid steps} -body {
    pair_try {l 0.155}
} -returnCodes error -result {diff_pair: l = 0.155 um must be a multiple of 0.01 um}

tcltest::test diff_pair-limit-9 {one finger a side} -body {
    pair_try {fingers 1}
} -returnCodes error -result {diff_pair: fingers = 1 is out of range 2 to 64}

tcltest::test diff_pair-limit-10 {too many fingers} -body {
    pair_try {fingers 65}
} -returnCodes error -result {diff_pair: fingers = 65 is out of range 2 to 64}

tcltest::test diff_pair-limit-11 {negative dummies} -body {
    pair_try {dummies -1}
} -returnCodes error -result {diff_pair: dummies = -1 is out of range 0 to 4}

tcltest::test diff_pair-limit-12 {too many dummies} -body {
    pair_try {dummies 5}
} -returnCodes error -result {diff_pair: dummies = 5 is out of range 0 to 4}

tcltest::test diff_pair-limit-13 {no tap row} -body {
    pair_try {taps 0}
} -returnCodes error -result {diff_pair: taps = 0 is out of range 1 to 2}

tcltest::test diff_pair-limit-14 {three tap rows} -body {
    pair_try {taps 3}
} -returnCodes error -result {diff_pair: taps = 3 is out of range 1 to 2}

tcltest::test diff_pair-limit-15 {a device type the procedure does not draw} -body {
    pair_try {type nfet_lvt}
} -returnCodes error -result {diff_pair: type = "nfet_lvt" is not one of nfet, pfet}

tcltest::test diff_pair-limit-16 {an unknown source connection} -body {
    pair_try {source shared}
} -returnCodes error -result {diff_pair: source = "shared" is not one of common, separate}

tcltest::test diff_pair-limit-17 {another procedure's parameter file} -body {
    pair_try {procedure res_array}
} -returnCodes error -result {diff_pair: procedure = "res_array" is not one of diff_pair}

tcltest::test diff_pair-limit-18 {pattern with a third letter} -body {
    pair_try {pattern ABCA}
} -returnCodes error -result {diff_pair: pattern "ABCA" must be letters A and B in one row or two rows joined by /}

tcltest::test diff_pair-limit-19 {pattern of three rows} -body {
    pair_try {pattern AB/BA/AB}
} -returnCodes error -result {diff_pair: pattern "AB/BA/AB" must be letters A and B in one row or two rows joined by /}

tcltest::test diff_pair-limit-20 {pattern rows of different lengths} -body {
    pair_try {pattern ABBA/BA}
} -returnCodes error -result {diff_pair: pattern "ABBA/BA" has rows of different lengths}

tcltest::test diff_pair-limit-21 {pattern with more A than B} -body {
    pair_try {pattern ABA}
} -returnCodes error -result {diff_pair: pattern "ABA" has 2 of A and 1 of B}

tcltest::test diff_pair-limit-22 {fingers that do not fill whole tiles} -body {
    pair_try {fingers 5}
} -returnCodes error -result {diff_pair: fingers = 5 is not a multiple of the 2 A units of pattern "ABBA"}

tcltest::test diff_pair-limit-23 {non-numeric W} -body {
    pair_try {w 5.28um}
} -returnCodes error -result {diff_pair: w must be a number, got "5.28um"}

tcltest::test diff_pair-limit-24 {non-integer fingers} -body {
    pair_try {fingers 2.5}
} -returnCodes error -result {diff_pair: fingers must be an integer, got "2.5"}

tcltest::test diff_pair-limit-25 {missing L} -body {
    pair_without l
} -returnCodes error -result {diff_pair: parameter "l" is missing}

tcltest::test diff_pair-limit-26 {missing type} -body {
    pair_without type
} -returnCodes error -result {diff_pair: parameter "type" is missing}

tcltest::test diff_pair-limit-27 {misspelt key} -body {
    pair_try {finger 10}
} -returnCodes error -match glob -result {diff_pair: unknown parameter "finger" *}

tcltest::test diff_pair-limit-28 {no unit row} -body {
    pair_try {rows 0}
} -returnCodes error -result {diff_pair: rows = 0 is out of range 1 to 8}

tcltest::test diff_pair-limit-29 {nine unit rows} -body {
    pair_try {pattern ABBA/BAAB rows 9 fingers 36}
} -returnCodes error -result {diff_pair: rows = 9 is out of range 1 to 8}

tcltest::test diff_pair-limit-30 {rows that do not repeat a two-row tile} -body {
    pair_try {pattern ABBA/BAAB rows 3 fingers 12}
} -returnCodes error -result {diff_pair: rows = 3 is not a multiple of the 2 rows of pattern "ABBA/BAAB"}

tcltest::test diff_pair-limit-31 {fingers that do not fill whole tiles in every row} -body {
    pair_try {pattern ABBA/BAAB rows 4 fingers 20}
} -returnCodes error -result {diff_pair: fingers = 20 is not a multiple of the 8 A units of pattern "ABBA/BAAB" in 4 rows}

#------------------------------------------------------------------------------
# parameter files
#------------------------------------------------------------------------------

tcltest::test diff_pair-file-1 {missing parameter file} -body {
    divmag::read_params [file join [scratch pair_file] none.params]
} -returnCodes error -match glob -result {parameter file * cannot be read}

tcltest::test diff_pair-file-2 {a line without a value} -body {
    set path [write_file [file join [scratch pair_file] bare.params] \
                  "procedure diff_pair\nfingers\n"]
    divmag::read_params $path
} -returnCodes error -match glob -result {*bare.params:2: expected "key value", got "fingers"}

tcltest::test diff_pair-file-3 {garbled file stops the Magic build} -body {
    set path [write_file [file join [scratch pair_file] diff_pair_bad.params] \
                  "procedure diff_pair\ntype nfet w 5.28\n"]
    build_case $path [scratch pair_file]
} -returnCodes error -match glob -result {*build_primitive: *diff_pair_bad.params:2: expected "key value"*}

tcltest::test diff_pair-file-4 {a value past its limit stops the Magic build} -body {
    set path [write_file [file join [scratch pair_file] diff_pair_wide.params] \
                  "procedure diff_pair\ntype nfet\nw 21\nl 0.15\nfingers 2\n"]
    build_case $path [scratch pair_file]
} -returnCodes error -match glob -result {*build_primitive: diff_pair: w = 21 is out of range 0.42 to 20.0 um*}

#------------------------------------------------------------------------------
# plan
#------------------------------------------------------------------------------

tcltest::test diff_pair-plan-1 {ABBA centroids of both sides lie at the array centre} -body {
    set plan [pair_plan {pattern ABBA fingers 10}]
    list [dict get $plan centroids] [lindex [dict get $plan rows] 0]
} -result {{A {9.5 0.0} B {9.5 0.0} all {9.5 0.0}} DABBAABBAABBAABBAABBAD}

tcltest::test diff_pair-plan-2 {ABBA/BAAB centroids of both sides lie at the array centre} -body {
    set plan [pair_plan {pattern ABBA/BAAB fingers 8 dummies 2}]
    list [dict get $plan centroids] [dict get $plan rows]
} -result {{A {3.5 0.5} B {3.5 0.5} all {3.5 0.5}} {DDABBAABBADD DDBAABBAABDD}}

tcltest::test diff_pair-plan-3 {a pattern that is not centred is refused} -body {
    pair_plan {pattern AABB fingers 4}
} -returnCodes error -result {diff_pair: pattern "AABB" is not common-centroid: A lies at column 2.5, row 0, the array centre at column 3.5, row 0}

tcltest::test diff_pair-plan-4 {a side wholly in one row is refused} -body {
    pair_plan {pattern AA/BB fingers 2}
} -returnCodes error -result {diff_pair: pattern "AA/BB" is not common-centroid: A lies at column 0.5, row 0, the array centre at column 0.5, row 0.5}

tcltest::test diff_pair-plan-5 {AB repeated in one row is refused} -body {
    pair_plan {pattern AB fingers 4}
} -returnCodes error -result {diff_pair: pattern "AB" is not common-centroid: A lies at column 3, row 0, the array centre at column 3.5, row 0}

tcltest::test diff_pair-plan-6 {in two rows each side's stubs reach equally far} -body {
    set plan [pair_plan {pattern ABBA/BAAB fingers 8 source separate}]
    set sums [dict create]
    set stack [dict get $plan stack]
    foreach stub [dict get $plan stubs] {
        lassign $stub r c strip net k index
        set row_at [lsearch -glob $stack "row $r *"]
        set count [llength [lindex $stack $k 2]]
        set reach [expr {$k > $row_at ? $index : $count - 1 - $index}]
        dict incr sums $strip,[string index $net end] $reach
    }
    lmap strip {drain source gate} {
        expr {[dict get $sums $strip,a] == [dict get $sums $strip,b]}
    }
} -result {1 1 1}

tcltest::test diff_pair-plan-7 {dummies sit at both ends of every row} -body {
    set plan [pair_plan {pattern ABBA/BAAB fingers 4 dummies 2}]
    set out {}
    foreach unit [dict get $plan units] {
        lassign $unit r c side
        if {$side eq "D"} {lappend out $r,$c}
    }
    return $out
} -result {0,0 0,1 0,6 0,7 1,0 1,1 1,6 1,7}

tcltest::test diff_pair-plan-8 {nets with two tracks have end links} -body {
    lmap link [dict get [pair_plan {pattern ABBA/BAAB fingers 4 source separate}] links] {
        lindex $link 0
    }
} -result {sa sb ga gb}

tcltest::test diff_pair-plan-9 {64 fingers in four rows: both centroids at the array centre} -body {
    set plan [pair_plan {pattern ABBA/BAAB rows 4 fingers 64}]
    set rows [dict get $plan rows]
    list [dict get $plan centroids] [llength $rows] [lsort -unique [lmap row $rows {string length $row}]] \
        [lindex $rows 0] [lindex $rows 1] [expr {[lrange $rows 2 3] eq [lrange $rows 0 1]}]
} -result {{A {15.5 1.5} B {15.5 1.5} all {15.5 1.5}} 4 34 DABBAABBAABBAABBAABBAABBAABBAABBAD DBAABBAABBAABBAABBAABBAABBAABBAABD 1}

tcltest::test diff_pair-plan-10 {in four rows each side's stubs reach equally far in every block} -body {
    set plan [pair_plan {pattern ABBA/BAAB rows 4 fingers 64 source separate}]
    set sums [dict create]
    set stack [dict get $plan stack]
    foreach stub [dict get $plan stubs] {
        lassign $stub r c strip net k index
        set row_at [lsearch -glob $stack "row $r *"]
        set count [llength [lindex $stack $k 2]]
        set reach [expr {$k > $row_at ? $index : $count - 1 - $index}]
        dict incr sums [expr {$r / 2}],$strip,[string index $net end] $reach
    }
    set out {}
    foreach block {0 1} {
        foreach strip {drain source gate} {
            lappend out [expr {[dict get $sums $block,$strip,a] == [dict get $sums $block,$strip,b]}]
        }
    }
    return $out
} -result {1 1 1 1 1 1}

tcltest::test diff_pair-plan-11 {dummies sit at both ends of every row of four} -body {
    set plan [pair_plan {pattern ABBA/BAAB rows 4 fingers 64 dummies 2}]
    set out {}
    foreach unit [dict get $plan units] {
        lassign $unit r c side
        if {$side eq "D"} {lappend out $r,$c}
    }
    return $out
} -result {0,0 0,1 0,34 0,35 1,0 1,1 1,34 1,35 2,0 2,1 2,34 2,35 3,0 3,1 3,34 3,35}

tcltest::test diff_pair-plan-12 {blocks of rows are parted by tap rows and every net's tracks are linked} -body {
    set plan [pair_plan {pattern ABBA/BAAB rows 4 fingers 16 source separate}]
    set kinds [lmap item [dict get $plan stack] {lrange $item 0 1}]
    set links [lmap link [dict get $plan links] {list [lindex $link 0] [llength [lindex $link 1]]}]
    list $kinds $links
} -result {{tap {tracks gate} {row 0} {tracks sd} {row 1} {tracks gate} {tap inner} {tracks gate} {row 2} {tracks sd} {row 3} {tracks gate} tap} {{da 2} {db 2} {sa 4} {sb 4} {ga 4} {gb 4}}}

#------------------------------------------------------------------------------
# netlist
#------------------------------------------------------------------------------

# Device count and total W of each side in a written netlist: a side's
# devices are those on its drain, the dummies those with every pin on body.
proc netlist_sides {path} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set out [dict create da {0 0} db {0 0} body {0 0}]
    foreach line [split $text \n] {
        if {![string match -nocase x* $line]} {continue}
        set drain [lindex $line 1]
        regexp {w=([0-9.]+)} $line - w
        lassign [dict get $out $drain] n total
        dict set out $drain [list [incr n] [expr {$total + $w}]]
    }
    return $out
}

tcltest::test diff_pair-build-1 {device count and W a side of two built sizes} -body {
    set cases [file join $::divmag_root tests cases primitives]
    set out {}
    foreach size {small large} {
        set path [file join $cases diff_pair_$size.params]
        set checked [divmag::diff_pair_check [divmag::read_params $path]]
        set rows [dict get $checked rows]
        set fingers [dict get $checked fingers]
        set w [dict get $checked w]
        set expect [dict create \
            da [list $fingers [expr {$fingers * $w}]] \
            db [list $fingers [expr {$fingers * $w}]] \
            body [list [expr {2 * $rows * [dict get $checked dummies]}] \
                       [expr {2 * $rows * [dict get $checked dummies] * $w}]]]
        set base [build_case $path [scratch pair_build]]
        set got [netlist_sides $base.spice]
        set same 1
        foreach key {da db body} {
            lassign [dict get $got $key] n total
            lassign [dict get $expect $key] en etotal
            if {$n != $en || abs($total - $etotal) > 1e-6} {set same 0}
        }
        lappend out $size $same [divmag::netlist_count $base.spice]
    }
    return $out
} -result {small 1 6 large 1 24}

tcltest::test diff_pair-build-2 {dummies have every pin on body and sides their own nets} -body {
    set plan [pair_plan {pattern ABBA/BAAB fingers 4 dummies 1 source separate}]
    set devices [divmag::diff_pair_devices [pair_try {pattern ABBA/BAAB fingers 4 source separate}] $plan]
    lsort -unique [lmap dev $devices {dict get $dev pins}]
} -result {{body body body body} {da ga sa body} {db gb sb body}}

# The stage-2 pfet pair's finger W at the limit of 64 fingers a side, and a
# pair without dummies whose inner tap row reaches the body links on metal2.
# Each is checked against its own netlist by Magic and netgen.
# The case diff_pair_xlarge, which signoff/primitives.toml also signs off,
# and a pair of 16 fingers in four rows with no dummies and one tap row.
tcltest::test diff_pair-build-4 {64 fingers a side in four rows give every finger in the netlist} -body {
    set xlarge [file join $::divmag_root tests cases primitives diff_pair_xlarge.params]
    set f16 [write_file [file join [scratch pair_rows] diff_pair_f16.params] \
                 "procedure diff_pair\ntype nfet\nw 2\nl 0.15\nfingers 16\ndummies 0\npattern ABBA/BAAB\nrows 4\nsource separate\ntaps 1\n"]
    set out {}
    foreach path [list $xlarge $f16] {
        set checked [divmag::diff_pair_check [divmag::read_params $path]]
        set fingers [dict get $checked fingers]
        set w [dict get $checked w]
        set dummies [expr {2 * [dict get $checked rows] * [dict get $checked dummies]}]
        set base [build_case $path [scratch pair_rows]]
        set got [netlist_sides $base.spice]
        set same 1
        foreach {key n} [list da $fingers db $fingers body $dummies] {
            lassign [dict get $got $key] count total
            if {$count != $n || abs($total - $n * $w) > 1e-6} {set same 0}
        }
        lappend out [file rootname [file tail $path]] $same [divmag::netlist_count $base.spice]
    }
    return $out
} -result {diff_pair_xlarge 1 136 diff_pair_f16 1 32}

#------------------------------------------------------------------------------
# area
#------------------------------------------------------------------------------

# Hand calculation for the medium size (nfet W 5.28 L 0.15, ten fingers a
# side in one row, one dummy an end, two tap rows):
#   pitch  = 0.15 + 2 x (0.145 + 0.085 + 0.06) + 0.28 = 1.01 um
#   width  = 21 pitches between the outer fingers + 2 x 0.365 diffusion
#          = 21.21 + 0.73 = 21.94 um
#   height = 2 taps of 0.41 + 4 gaps of 0.3 + 3 tracks of 0.5 + 2 track gaps
#            of 0.28 + the unit (5.28 + 0.13 gate end + 0.44 gate contact)
#            + 2 gate tracks of 0.32 + 1 track gap of 0.28
#          = 0.82 + 1.2 + 1.5 + 0.56 + 5.85 + 0.64 + 0.28 = 10.85 um
#   area   = 21.94 x 10.85 = 238.0 um2
tcltest::test diff_pair-build-3 {area of the medium size against a hand calculation} -body {
    set cases [file join $::divmag_root tests cases primitives]
    set base [build_case [file join $cases diff_pair_medium.params] [scratch pair_area]]
    set area [dict get [read_info $base.info] area_um2]
    set hand [expr {21.94 * 10.85}]
    set ratio [expr {$area / $hand}]
    expr {$ratio > 0.9 && $ratio < 1.1 ? "within 10%" : "area $area against $hand"}
} -result {within 10%}
