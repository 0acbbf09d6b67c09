#------------------------------------------------------------------------------
# size_design.test    Level chain and loop search of the amplifier
#------------------------------------------------------------------------------

source [file join $::divmag_root tests helpers.tcl]
source [file join $::divmag_root tools size_tia.tcl]
source [file join $::divmag_root tools size_design.tcl]

set design_limits [file join $::divmag_root signoff tia.limits.toml]

proc design_tables_dir {} {
    return [kit_tables]
}

proc design_tables {{dir ""}} {
    if {$dir eq ""} {set dir [design_tables_dir]}
    set tables [dict create]
    foreach corner [corners::pick [corners::read $::design_limits] {tt ss_125c ff_m40c}] {
        dict set tables [dict get $corner name] [size::design::load_corner $dir $corner]
    }
    return $tables
}

# One grid point of the default grid's first values, with overrides.
proc design_grid {args} {
    set grid [dict create]
    dict for {name values} $size::design::grid {
        dict set grid $name [list [lindex $values 0]]
    }
    foreach {name values} $args {
        dict set grid $name $values
    }
    return $grid
}

#------------------------------------------------------------------------------
# level chain, design review finding 7
#------------------------------------------------------------------------------

# An nfet Cherry-Hooper input at 0.9 V at ss_125c: the pair's source sits
# one body-affected Vgs below its gate, near 0.1 V, under the tail's Vdsat
# of about 0.14 V at gm/ID 12 and L 0.5 um, so the tail is in triode. At
# 1.15 V the source is near 0.35 V and the tail keeps over 50 mV.
tcltest::test design-chain-1 {a Cherry-Hooper input at 0.9 V is rejected at ss_125c, 1.15 V is accepted} -body {
    set tables [design_tables]
    set spec [dict get $size::design::roles m1]
    set pair [dict get [size::design::device $tables m1 $spec 0.3e-3] ss_125c]
    set tail [dict get [size::design::device $tables t1 [dict get $size::design::roles t1] 0.6e-3] ss_125c]
    lassign [size::design::input_pair $pair $tail 0.9 1.4] s_low low
    lassign [size::design::input_pair $pair $tail 1.15 1.4] s_high high
    # the tail, not the pair, is what fails
    list [expr {$low < $size::design::margin_min}] \
         [expr {abs($low - ($s_low - [dict get $tail vdsat])) < 1e-12}] \
         [expr {$high >= $size::design::margin_min}]
} -result {1 1 1}

# The threshold lies between: a gate 10 mV above the lowest accepted level
# passes and 10 mV below fails.
tcltest::test design-chain-2 {the input level just inside and just outside the chain} -body {
    set tables [design_tables]
    set pair [dict get [size::design::device $tables m1 [dict get $size::design::roles m1] 0.3e-3] ss_125c]
    set tail [dict get [size::design::device $tables t1 [dict get $size::design::roles t1] 0.6e-3] ss_125c]
    set low 0.9
    set high 1.3
    for {set k 0} {$k < 40} {incr k} {
        set mid [expr {($low + $high) / 2}]
        if {[lindex [size::design::input_pair $pair $tail $mid 1.4] 1] < 0.05} {set low $mid} else {set high $mid}
    }
    list [expr {$high > 0.9 && $high < 1.15}] \
         [expr {[lindex [size::design::input_pair $pair $tail [expr {$high + 0.01}] 1.4] 1] >= 0.05}] \
         [expr {[lindex [size::design::input_pair $pair $tail [expr {$high - 0.01}] 1.4] 1] < 0.05}]
} -result {1 1 1}

# A one-point grid whose CG drain sits near 0.88 V at ss_125c (1.1 kOhm at
# tt is about 1.32 kOhm there, times 0.7 mA) fails in the chain, and the
# search names the Cherry-Hooper stage.
tcltest::test design-chain-3 {a search whose only point fails the chain names the binding stage} -body {
    set result [size::design::search [design_tables] [design_grid icg 0.7e-3 rd 1100] 0]
    list [catch {size::design::pick $result 0} message options] \
         [dict get $options -errorcode] $message
} -result {1 {SIZE INFEASIBLE} {size: design: no feasible point; "ch1 levels" removed the last points}}

#------------------------------------------------------------------------------
# gain bound, design review finding 1
#------------------------------------------------------------------------------

# Rf of 1.3 kOhm drawn by res_array at tt: at ff_m40c its sheet and head
# resistance fall to about 0.84 of typical, so Rf is near 1.09 kOhm and
# Tz = 2 Rf T/(1 + T) with T = 6 is about 1.87 kOhm, under 2 kOhm. The test
# computes the ff value from the table itself.
tcltest::test design-tz-1 {Rf of 1.3 kOhm with T0 of 6 misses Tz at ff_m40c} -body {
    set tables [design_tables]
    set res [size::design::resistor $tables 1300]
    set table [dict get $tables ff_m40c res_high_po]
    set w [dict get {1p41 1.41 2p85 2.85 5p73 5.73} [dict get $res width]]
    set rsq [gmid::lookup $table rsq $w -in w]
    set rhead [gmid::lookup $table rhead $w -in w]
    set rf [expr {[dict get $res units] * ($rsq * [dict get $res length] / $w + 2 * $rhead)}]
    set tz [size::design::tz [dict get $res ff_m40c] 6]
    list [expr {abs($rf - [dict get $res ff_m40c]) < 1e-9 * $rf}] \
         [expr {abs($tz - 2 * $rf * 6 / 7.0) < 1e-9 * $tz}] \
         [expr {$rf > 1050 && $rf < 1130}] \
         [expr {$tz < $size::design::tz_min}]
} -result {1 1 1 1}

# The same Rf at 1.9 kOhm meets the bound: 2 x 1.9 x 0.84 x 6/7 = 2.7 kOhm.
tcltest::test design-tz-2 {Rf of 1.9 kOhm with T0 of 6 meets Tz at ff_m40c} -body {
    set res [size::design::resistor [design_tables] 1900]
    expr {[size::design::tz [dict get $res ff_m40c] 6] >= $size::design::tz_min}
} -result 1

#------------------------------------------------------------------------------
# drawn values
#------------------------------------------------------------------------------

# 790 Ohm with 1p41 units: (790 - 2 x 138.9) x 1.41 / 324.7 = 2.22 um.
tcltest::test design-res-1 {a resistor is drawn at the tt value within the length grid} -body {
    set res [size::design::resistor [design_tables] 790]
    list [dict get $res width] [dict get $res units] \
         [expr {abs([dict get $res tt] - 790) < 2}] \
         [expr {abs([dict get $res length] / 0.005 - round([dict get $res length] / 0.005)) < 1e-6}]
} -result {1p41 1 1 1}

tcltest::test design-res-2 {a value too small for any width fails} -body {
    size::design::resistor [design_tables] 20
} -returnCodes error -result {size: design: res_array cannot draw 20 ohm}

# 1 pF of MIM at 2.00 fF/um^2 and 0.152 fF/um of edge is a square of
# about 22.2 um.
tcltest::test design-cap-1 {a capacitor is a square of the tt value} -body {
    set cap [size::design::capacitor [design_tables] 1e-12]
    list [expr {abs([dict get $cap tt] - 1e-12) < 0.01e-12}] \
         [expr {[dict get $cap side] > 21.5 && [dict get $cap side] < 22.6}] \
         [expr {[dict get $cap ss_125c] > [dict get $cap tt] && [dict get $cap ff_m40c] < [dict get $cap tt]}]
} -result {1 1 1}

#------------------------------------------------------------------------------
# Cherry-Hooper stage
#------------------------------------------------------------------------------

# With RF infinite the stage is two common-source stages in cascade,
# gm1 ra x gm2 rb; 2 mS x 2 kOhm x 3 mS x 1 kOhm = 12.
tcltest::test design-ch-1 {gain with the local feedback opened} -body {
    lassign [size::design::ch_small 2e-3 3e-3 2000 1000 1e12 10e-15 10e-15] gain
    expr {abs($gain - 12.0) < 1e-6}
} -result 1

# DC levels of an nfet stage: with RF infinite, x = vdd - ia ra and
# y = vdd - ib rb.
tcltest::test design-ch-2 {levels with the local feedback opened} -body {
    lassign [size::design::ch_levels 1.8 0.3e-3 0.2e-3 2000 1500 1e12 0] x y
    list [format %.4f $x] [format %.4f $y]
} -result {1.2000 1.5000}

# A pfet input sources ia into x: x = ia ra.
tcltest::test design-ch-3 {levels of the pfet stage with the local feedback opened} -body {
    lassign [size::design::ch_levels 1.8 0.3e-3 0.2e-3 3000 1500 1e12 1] x y
    list [format %.4f $x] [format %.4f $y]
} -result {0.9000 1.5000}

#------------------------------------------------------------------------------
# pick order, design review finding 8
#------------------------------------------------------------------------------

# Two values of the last variable in either order give the same pick.
tcltest::test design-pick-1 {the pick does not depend on the order of grid values} -body {
    set tables [design_tables]
    set grid [dict get $size::design::grid]
    set a [size::design::search $tables [dict replace $grid cf {60e-15 90e-15} icg {0.5e-3} vin {0.5} rd {1200}] 0]
    set b [size::design::search $tables [dict replace $grid cf {90e-15 60e-15} icg {0.5e-3} vin {0.5} rd {1200}] 0]
    set pa [size::design::pick $a 0]
    set pb [size::design::pick $b 0]
    list [expr {[dict get $pa point] eq [dict get $pb point]}] \
         [expr {[dict get $a counts] eq [dict get $b counts]}]
} -result {1 1}

tcltest::test design-pick-2 {an empty grid fails and names the grid} -body {
    set result [size::design::search [design_tables] [design_grid cf {}] 0]
    list [catch {size::design::pick $result 0} message options] [dict get $options -errorcode] $message
} -result {1 {SIZE EMPTY} {size: design: the grid is empty}}

#------------------------------------------------------------------------------
# bad input
#------------------------------------------------------------------------------

proc design_cli {args} {
    set status [catch {exec tclsh [file join $::divmag_root tools size_tia.tcl] design {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

tcltest::test design-input-1 {a missing table fails and writes no proposal} -body {
    set out [scratch design_missing]
    set dir [scratch design_missing_tables]
    file copy -force {*}[glob -directory [design_tables_dir] *.tbl] $dir
    file delete [file join $dir pfet_01v8_ss_125c.tbl]
    lassign [design_cli -tables $dir -out $out] status output
    list $status [regexp {table \S+pfet_01v8_ss_125c.tbl is missing} $output] [file exists [file join $out proposal.tcl]]
} -result {1 1 0}

tcltest::test design-input-2 {a garbled table fails} -body {
    set dir [scratch design_garbled_tables]
    file copy -force {*}[glob -directory [design_tables_dir] *.tbl] $dir
    set path [file join $dir nfet_01v8_body_tt.tbl]
    set f [open $path a]
    puts $f "0.3 0.9 0.5 1e-6 x 1 0.1"
    close $f
    lassign [design_cli -tables $dir -out [scratch design_garbled]] status output
    list $status [regexp {nfet_01v8_body_tt.tbl:\d+: "x" is not a number} $output]
} -result {1 1}

tcltest::test design-input-3 {a limits file without the ss_125c corner fails} -body {
    set text [read [set f [open $design_limits r]]][close $f]
    regsub {name    = "ss_125c"} $text {name    = "ss_hot"} text
    set limits [file join [scratch design_corner] tia.limits.toml]
    write_file $limits $text
    lassign [design_cli -tables [design_tables_dir] -limits $limits -out [scratch design_corner_out]] status output
    list $status [regexp {no corner "ss_125c"} $output]
} -result {1 1}

tcltest::test design-input-4 {a garbled corner fails} -body {
    set text [read [set f [open $design_limits r]]][close $f]
    regsub {temp    = 125} $text {temp    = 12x5} text
    set limits [file join [scratch design_corner_garbled] tia.limits.toml]
    write_file $limits $text
    lassign [design_cli -tables [design_tables_dir] -limits $limits -out [scratch design_corner_garbled_out]] status output
    list $status [regexp {tia.limits.toml:\d+: cannot read value "12x5"} $output]
} -result {1 1}

tcltest::test design-input-5 {an unknown option fails} -body {
    design_cli -table x
} -result {1 {size: unknown option "-table" (known: -tables, -limits, -out)}}

tcltest::test design-input-6 {a grid value that is not a number fails} -body {
    size::design::grid_check [design_grid rd {900 9x0}]
} -returnCodes error -result {size: grid value of rd is not a number: "9x0"}
