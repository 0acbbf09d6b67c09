#------------------------------------------------------------------------------
# current_mirror.test    Parameter limits, plan, netlist and area of current_mirror
#------------------------------------------------------------------------------

source [file join $::divmag_root tests helpers.tcl]
source [file join $::divmag_root lib params.tcl]
source [file join $::divmag_root lib netlist.tcl]
source [file join $::divmag_root lib current_mirror.tcl]

set cm_base [dict create procedure current_mirror type nfet_01v8 w 4.2 l 0.5 \
                 ratio 2:12:6 placement centroid dummies 1 taps sides]

proc cm_try {changes} {
    return [divmag::current_mirror_check [dict merge $::cm_base $changes]]
}

proc cm_without {key} {
    return [divmag::current_mirror_check [dict remove $::cm_base $key]]
}

proc cm_plan {changes} {
    return [divmag::current_mirror_plan [cm_try $changes]]
}

#------------------------------------------------------------------------------
# limits
#------------------------------------------------------------------------------

tcltest::test current_mirror-limit-1 {limits themselves are accepted} -body {
    foreach changes {
        {w 0.5} {w 20} {l 0.15} {l 4} {w 4.71 l 0.51} {type pfet_01v8}
        {ratio 1:1 placement interdigitated} {ratio 1:1:1:1:1:1:1:1:1:1:1 placement interdigitated}
        {ratio 2:2:24:24:24:12:12:12:12} {ratio 2:2:2:2:2:2:2:2:2:2:2}
        {ratio 128:128} {ratio 2:128:126} {dummies 0} {dummies 4} {taps ring}
        {placement interdigitated}
    } {
        cm_try $changes
    }
    return ok
} -result ok

tcltest::test current_mirror-limit-2 {w just below 0.5 um} -body {
    cm_try {w 0.49}
} -returnCodes error -result {current_mirror: w = 0.49 is out of range 0.5 to 20.0 um}

tcltest::test current_mirror-limit-3 {w just above 20 um} -body {
    cm_try {w 20.01}
} -returnCodes error -result {current_mirror: w = 20.01 is out of range 0.5 to 20.0 um}

tcltest::test current_mirror-limit-4 {l just below the kit's 0.15 um} -body {
    cm_try {l 0.14}
} -returnCodes error -result {current_mirror: l = 0.14 is out of range 0.15 to 4.0 um}

tcltest::test current_mirror-limit-5 {l just above 4 um} -body {
    cm_try {l 4.01}
} -returnCodes error -result {current_mirror: l = 4.01 is out of range 0.15 to 4.0 um}

tcltest::test current_mirror-limit-6 {w on the grid but not a multiple of 0.01 um} -body {
    cm_try {w 4.205}
} -returnCodes error -result {current_mirror: w = 4.205 um must be a multiple of 0.01 um}

tcltest::test current_mirror-limit-7 {l off the grid} -body {
    cm_try {l 0.501}
} -returnCodes error -result {current_mirror: l = 0.501 um must be a multiple of 0.01 um}

tcltest::test current_mirror-limit-8 {a reference with no output} -body {
    cm_try {ratio 2}
} -returnCodes error -match glob -result {current_mirror: ratio "2" must be unit counts joined by colons, *}

tcltest::test current_mirror-limit-9 {an output of no units} -body {
    cm_try {ratio 2:0}
} -returnCodes error -result {current_mirror: ratio count = 0 is out of range 1 to 128}

tcltest::test current_mirror-limit-10 {an output of 129 units} -body {
    cm_try {ratio 2:129 placement interdigitated}
} -returnCodes error -result {current_mirror: ratio count = 129 is out of range 1 to 128}

tcltest::test current_mirror-limit-11 {eleven outputs} -body {
    cm_try {ratio 1:1:1:1:1:1:1:1:1:1:1:1 placement interdigitated}
} -returnCodes error -result {current_mirror: ratio 1:1:1:1:1:1:1:1:1:1:1:1 has 11 outputs, at most 10}

tcltest::test current_mirror-limit-12 {257 units in all} -body {
    cm_try {ratio 128:128:1 placement interdigitated}
} -returnCodes error -result {current_mirror: ratio 128:128:1 has 257 units, at most 256}

tcltest::test current_mirror-limit-13 {ratio written with commas} -body {
    cm_try {ratio 2,12}
} -returnCodes error -match glob -result {current_mirror: ratio "2,12" must be unit counts *}

tcltest::test current_mirror-limit-14 {negative dummies} -body {
    cm_try {dummies -1}
} -returnCodes error -result {current_mirror: dummies = -1 is out of range 0 to 4}

tcltest::test current_mirror-limit-15 {too many dummies} -body {
    cm_try {dummies 5}
} -returnCodes error -result {current_mirror: dummies = 5 is out of range 0 to 4}

tcltest::test current_mirror-limit-16 {a device type the procedure does not draw} -body {
    cm_try {type nfet_03v3_nvt}
} -returnCodes error -result {current_mirror: type = "nfet_03v3_nvt" is not one of nfet_01v8, pfet_01v8}

tcltest::test current_mirror-limit-17 {an unknown placement} -body {
    cm_try {placement rows}
} -returnCodes error -result {current_mirror: placement = "rows" is not one of interdigitated, centroid}

tcltest::test current_mirror-limit-18 {common centroid with an odd count} -body {
    cm_try {ratio 2:3}
} -returnCodes error -result {current_mirror: placement centroid needs an even unit count for every device, got 2:3}

tcltest::test current_mirror-limit-19 {an unknown tap style} -body {
    cm_try {taps top}
} -returnCodes error -result {current_mirror: taps = "top" is not one of sides, ring}

tcltest::test current_mirror-limit-20 {non-numeric w} -body {
    cm_try {w 4.2um}
} -returnCodes error -result {current_mirror: w must be a number, got "4.2um"}

tcltest::test current_mirror-limit-21 {non-integer dummies} -body {
    cm_try {dummies 1.5}
} -returnCodes error -result {current_mirror: dummies must be an integer, got "1.5"}

tcltest::test current_mirror-limit-22 {missing w, type and ratio} -body {
    set out {}
    foreach key {w type ratio} {
        catch {cm_without $key} message
        lappend out $message
    }
    return $out
} -result {{current_mirror: parameter "w" is missing} {current_mirror: parameter "type" is missing} {current_mirror: parameter "ratio" is missing}}

tcltest::test current_mirror-limit-23 {misspelt key} -body {
    cm_try {dummy 1}
} -returnCodes error -match glob -result {current_mirror: unknown parameter "dummy" *}

tcltest::test current_mirror-limit-24 {another procedure's name} -body {
    cm_try {procedure diff_pair}
} -returnCodes error -result {current_mirror: procedure = "diff_pair" is not one of current_mirror}

tcltest::test current_mirror-limit-25 {placement defaults to centroid only for even counts} -body {
    set out {}
    foreach ratio {2:12:6 1:2} {
        lappend out [dict get [divmag::current_mirror_check \
            [dict create type nfet_01v8 w 2 l 0.5 ratio $ratio]] placement]
    }
    return $out
} -result {centroid interdigitated}

#------------------------------------------------------------------------------
# parameter files
#------------------------------------------------------------------------------

tcltest::test current_mirror-file-1 {missing parameter file} -body {
    divmag::read_params [file join [scratch cm_file] none.params]
} -returnCodes error -match glob -result {parameter file * cannot be read}

tcltest::test current_mirror-file-2 {ratio split over two words} -body {
    set path [write_file [file join [scratch cm_file] split.params] \
                  "procedure current_mirror\nratio 2: 12\n"]
    divmag::read_params $path
} -returnCodes error -match glob -result {*split.params:2: expected "key value", got "ratio 2: 12"}

tcltest::test current_mirror-file-3 {garbled file stops the Magic build} -body {
    set path [write_file [file join [scratch cm_file] current_mirror_bad.params] \
                  "procedure current_mirror\ntype nfet_01v8\nw \{4.2\n"]
    build_case $path [scratch cm_file]
} -returnCodes error -match glob -result {*build_primitive: *current_mirror_bad.params:3: expected "key value"*}

tcltest::test current_mirror-file-4 {an out-of-range value stops the Magic build} -body {
    set path [write_file [file join [scratch cm_file] current_mirror_wide.params] \
                  "procedure current_mirror\ntype nfet_01v8\nw 21\nl 0.5\nratio 1:2\n"]
    build_case $path [scratch cm_file]
} -returnCodes error -match glob -result {*build_primitive: current_mirror: w = 21 is out of range 0.5 to 20.0 um*}

#------------------------------------------------------------------------------
# plan
#------------------------------------------------------------------------------

tcltest::test current_mirror-plan-1 {common-centroid rows of the medium size} -body {
    set plan [cm_plan {}]
    set rows [dict get $plan rows]
    list [llength $rows] [dict get $plan columns] \
        [expr {[lindex $rows 1] eq [lreverse [lindex $rows 0]]}] [lindex $rows 0]
} -result {2 12 1 {. out1 out2 out1 ref out1 out2 out1 out1 out2 out1 .}}

tcltest::test current_mirror-plan-2 {every centroid plan centres each device on the array} -body {
    set out {}
    foreach ratio {2:12:6 4:24:12 2:2 8:96 2:4:6:8 2:2:24:24:24:12:12:12:12 2:2:4:4:4:2:2:2:2:2:2} {
        foreach dummies {0 2} {
            set plan [cm_plan [list ratio $ratio dummies $dummies]]
            dict for {net delta} [dict get $plan centroids] {
                lassign $delta dx dy
                if {abs($dx) > 1e-9 || abs($dy) > 1e-9} {lappend out "$ratio $net $delta"}
            }
        }
    }
    return [expr {$out eq "" ? "all centred" : $out}]
} -result {all centred}

tcltest::test current_mirror-plan-3 {unit counts per device and dummies at the row ends} -body {
    set plan [cm_plan {ratio 4:24:12 dummies 2}]
    set out {}
    foreach net {ref out1 out2 .} {
        set n 0
        foreach row [dict get $plan rows] {incr n [llength [lsearch -all -exact $row $net]]}
        lappend out $net $n
    }
    set row [lindex [dict get $plan rows] 0]
    lappend out [lrange $row 0 1] [lrange $row end-1 end]
} -result {ref 4 out1 24 out2 12 . 8 {. .} {. .}}

tcltest::test current_mirror-plan-8 {ten outputs: unit counts, dummies at the row ends and the reversed top row} -body {
    set plan [cm_plan {ratio 2:2:4:4:4:2:2:2:2:2:2}]
    set rows [dict get $plan rows]
    set out [list [dict get $plan nets]]
    foreach net [concat [dict get $plan nets] .] {
        set n 0
        foreach row $rows {incr n [llength [lsearch -all -exact $row $net]]}
        lappend out $n
    }
    lappend out [dict get $plan columns] [lindex $rows 0 0] [lindex $rows 0 end] \
        [expr {[lindex $rows 1] eq [lreverse [lindex $rows 0]]}]
} -result {{ref out1 out2 out3 out4 out5 out6 out7 out8 out9 out10} 2 2 4 4 4 2 2 2 2 2 2 4 16 . . 1}

tcltest::test current_mirror-plan-4 {a plan that is not centred is refused} -body {
    set plan [cm_plan {}]
    set rows [dict get $plan rows]
    # swap a reference unit with the output unit to its right
    set row [lindex $rows 0]
    set k [lsearch -exact $row ref]
    lset row $k [lindex $row [expr {$k + 1}]]
    lset row [expr {$k + 1}] ref
    lset rows 0 $row
    dict set plan rows $rows
    divmag::mirror_centred $plan
} -returnCodes error -result {current_mirror: plan is not centred: ref off by 0.5 columns, 0 rows; out1 off by -0.0833 columns, 0 rows}

tcltest::test current_mirror-plan-5 {an interdigitated row with two odd counts reports its offsets} -body {
    set plan [cm_plan {ratio 1:1:2 placement interdigitated}]
    list [lindex [dict get $plan rows] 0] [dict get $plan centroids]
} -result {{. out2 ref out1 out2 .} {ref {-0.5 0.0} out1 {0.5 0.0} out2 {0.0 0.0}}}

tcltest::test current_mirror-plan-6 {an interdigitated row with one odd count is mirrored} -body {
    set plan [cm_plan {ratio 1:2:4 placement interdigitated dummies 0}]
    list [lindex [dict get $plan rows] 0] [divmag::mirror_centred $plan]
} -result {{out2 out1 out2 ref out2 out1 out2} 1}

tcltest::test current_mirror-plan-7 {netlist pins: diode reference, outputs, shorted dummies} -body {
    set checked [cm_try {ratio 1:2 placement interdigitated}]
    set devices [divmag::current_mirror_devices $checked [divmag::current_mirror_plan $checked]]
    lmap dev $devices {dict get $dev pins}
} -result {{s s s body} {out1 ref s body} {ref ref s body} {out1 ref s body} {s s s body}}

#------------------------------------------------------------------------------
# built layouts
#------------------------------------------------------------------------------

# Device count and total W on each drain net of a written netlist.
proc cm_netlist_widths {path} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set widths [dict create]
    foreach line [split $text \n] {
        if {![string match X* $line]} {continue}
        set drain [lindex $line 1]
        regexp {w=([0-9.]+)} $line - w
        dict incr widths count
        if {![dict exists $widths $drain]} {dict set widths $drain 0.0}
        dict set widths $drain [expr {[dict get $widths $drain] + $w}]
    }
    return $widths
}

tcltest::test current_mirror-build-1 {device count and total W per output for the small and medium sizes} -body {
    set out {}
    set cases [file join $::divmag_root tests cases primitives]
    foreach size {small medium} {
        set path [file join $cases current_mirror_$size.params]
        set checked [divmag::current_mirror_check [divmag::read_params $path]]
        set counts [dict get $checked counts]
        set rows [expr {[dict get $checked placement] eq "centroid" ? 2 : 1}]
        set expect [expr {[tcl::mathop::+ {*}$counts] + 2 * $rows * [dict get $checked dummies]}]
        set base [build_case $path [scratch cm_build]]
        set got [cm_netlist_widths $base.spice]
        lappend out $size [expr {[dict get $got count] == $expect}] [dict get $got count]
        set nets [divmag::mirror_nets [llength $counts]]
        foreach net $nets n $counts {
            set want [expr {$n * [dict get $checked w]}]
            lappend out $net [expr {abs([dict get $got $net] - $want) < 1e-6}]
        }
    }
    return $out
} -result {small 1 5 ref 1 out1 1 medium 1 24 ref 1 out1 1 out2 1}

# Hand calculation for the medium size (nfet, W 4.2, L 0.5, 2:12:6 in two
# rows of 10 units and one dummy at each end, so 12 columns at a pitch of
# L + 0.58 diffusion + 0.28 gap = 1.36 um):
#   width  = 11 x 1.36 + 1.08 diffusion
#            + 0.5 + 2 x 0.32 + 0.5 for the two output join columns
#            + 2 x (0.5 tap gap + 0.41 tap)
#          = 16.04 + 1.64 + 1.82 = 19.5 um
#   height = 2 x 4.2 rows + 2 x 0.55 + 4 x 0.5 for five tracks between them
#            + 2 x 0.44 poly pads beyond the rows (0.275 + 0.085 + 0.08)
#            + 2 x 0.5 tap gaps
#          = 8.4 + 3.1 + 0.88 + 1.0 = 13.38 um
#   area   = 19.5 x 13.38 = 260.9 um2
tcltest::test current_mirror-build-2 {area of the medium size against a hand calculation} -body {
    set cases [file join $::divmag_root tests cases primitives]
    set base [build_case [file join $cases current_mirror_medium.params] [scratch cm_area]]
    set area [dict get [read_info $base.info] area_um2]
    set hand [expr {19.5 * 13.38}]
    set ratio [expr {$area / $hand}]
    expr {$ratio > 0.9 && $ratio < 1.1 ? "within 10%" : "area $area against $hand"}
} -result {within 10%}

tcltest::test current_mirror-build-3 {an array too wide for side taps stops the build} -body {
    set path [write_file [file join [scratch cm_reach] current_mirror_wide.params] \
                  "procedure current_mirror\ntype nfet_01v8\nw 4.2\nl 0.5\nratio 2:24:24\ntaps sides\n"]
    build_case $path [scratch cm_reach]
} -returnCodes error -match glob -result {*current_mirror: a unit lies * um from the nearest body tap, beyond the 15 um latch-up rule; use taps ring or fewer units*}

# Ten outputs, the most a mirror takes, on the unit of the nfet bias tree
# in a tap ring, checked against its own netlist by Magic and netgen.
# The case current_mirror_xlarge, which signoff/primitives.toml also signs off.
tcltest::test current_mirror-build-4 {ten outputs give each device its width in the netlist} -body {
    set path [file join $::divmag_root tests cases primitives current_mirror_xlarge.params]
    set checked [divmag::current_mirror_check [divmag::read_params $path]]
    set counts [dict get $checked counts]
    set base [build_case $path [scratch cm_outputs]]
    set got [cm_netlist_widths $base.spice]
    set out [list [dict get $got count]]
    foreach net [divmag::mirror_nets [llength $counts]] n $counts {
        lappend out [expr {abs([dict get $got $net] - $n * [dict get $checked w]) < 1e-6}]
    }
    concat $out [list ports [dict get [read_info $base.info] ports]]
} -result {32 1 1 1 1 1 1 1 1 1 1 1 ports {ref out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 s body}}
