#------------------------------------------------------------------------------
# cf.test    Phantom-zero capacitor, formula and root locus
#------------------------------------------------------------------------------

source [file join $::divmag_root tests helpers.tcl]
source [file join $::divmag_root tools cf.tcl]

set cf_cases [file join $::divmag_root tests cases cf]
set cf_tool  [file join $::divmag_root tools cf.tcl]

proc cf_tool {args} {
    set status [catch {exec [info nameofexecutable] $::cf_tool {*}$args 2>@1} output]
    return [list $status $output]
}

proc cf_deck {name} {
    return [file join $::cf_cases $name.sp]
}

#------------------------------------------------------------------------------
# formula method
#------------------------------------------------------------------------------

# EE214 design project report, Part 1 section i) Phantom Zero Compensation,
# the arithmetic:
#   |p1| |p2|             = 1.53e9 * 1.778e9       = 2.72034e18 Hz^2
#   T0 |p1| |p2| / 2      = 14.44 * 2.72034e18 / 2 = 1.96409e19 Hz^2
#   |Zf|                  = sqrt(1.96409e19)       = 4.43180e9 Hz
#   Cf = 1/(2 pi Rf |Zf|) = 1/(2 pi 1e3 4.43180e9) = 1/2.78458e13 = 35.91 fF
tcltest::test cf-formula-report {report case gives 35.9 fF within 1 percent} -body {
    set cf [cf::formula 14.44 1.53e9 1.778e9 1e3]
    list [format %.2f [expr {$cf * 1e15}]] [expr {abs($cf / 35.9e-15 - 1) < 0.01}]
} -result {35.91 1}

tcltest::test cf-formula-zero {report case puts the phantom zero at 4.43 GHz} -body {
    format %.3f [expr {[cf::zero_hz 14.44 1.53e9 1.778e9] / 1e9}]
} -result 4.432

tcltest::test cf-formula-swap {p1 and p2 swapped give the same Cf} -body {
    expr {[cf::formula 14.44 1.778e9 1.53e9 1e3] == [cf::formula 14.44 1.53e9 1.778e9 1e3]}
} -result 1

tcltest::test cf-formula-sign {pole signs are ignored} -body {
    expr {[cf::formula 14.44 -1.53e9 -1.778e9 1e3] == [cf::formula 14.44 1.53e9 1.778e9 1e3]}
} -result 1

tcltest::test cf-formula-suffix {SPICE suffixes read as in a deck} -body {
    expr {[cf::formula 14.44 1.53g 1.778G 1k] == [cf::formula 14.44 1.53e9 1.778e9 1e3]}
} -result 1

tcltest::test cf-formula-rf-zero {Rf of zero fails} -body {
    cf::formula 14.44 1.53e9 1.778e9 0
} -returnCodes error -match glob -result {Rf must be above zero*}

tcltest::test cf-formula-rf-negative {negative Rf fails} -body {
    cf::formula 14.44 1.53e9 1.778e9 -1k
} -returnCodes error -match glob -result {Rf must be above zero*}

tcltest::test cf-formula-t0-zero {T0 of zero fails} -body {
    cf::formula 0 1.53e9 1.778e9 1e3
} -returnCodes error -match glob -result {T0 must be above zero*}

tcltest::test cf-formula-t0-negative {negative T0 fails} -body {
    cf::formula -14.44 1.53e9 1.778e9 1e3
} -returnCodes error -match glob -result {T0 must be above zero*}

tcltest::test cf-formula-pole-zero {a pole of zero fails} -body {
    cf::formula 14.44 0 1.778e9 1e3
} -returnCodes error -match glob -result {p1 and p2 must not be zero}

tcltest::test cf-formula-garbled {non-numeric input fails} -body {
    cf::formula 14.44 1.53e9 1.778x 1e3
} -returnCodes error -result {p2 is not a number: "1.778x"}

tcltest::test cf-formula-empty {empty input fails} -body {
    cf::formula 14.44 1.53e9 1.778e9 ""
} -returnCodes error -result {Rf is not a number: ""}

tcltest::test cf-number-leading-point {a number with no digit before its point} -body {
    list [cf::number x .5p] [cf::number x -.25k]
} -result {5e-13 -250.0}

tcltest::test cf-number-lone-point {a lone point fails} -body {
    cf::number x .
} -returnCodes error -result {x is not a number: "."}

tcltest::test cf-formula-missing {missing argument fails} -body {
    cf::formula 14.44 1.53e9 1.778e9
} -returnCodes error -match glob -result {wrong # args*}

tcltest::test cf-cli-formula {command line prints the report case} -body {
    lassign [cf_tool formula -t0 14.44 -p1 1.53g -p2 1.778g -rf 1k] status output
    list $status [regexp {Cf   35.91 fF} $output]
} -result {0 1}

tcltest::test cf-cli-missing-value {command line fails on an option without value} -body {
    lassign [cf_tool formula -t0 14.44 -p1 1.53g -p2 -rf 1k] status output
    list $status [regexp {option -p2 needs a value} $output]
} -result {1 1}

tcltest::test cf-cli-missing-option {command line fails on a missing option} -body {
    lassign [cf_tool formula -t0 14.44 -p1 1.53g -p2 1.778g] status output
    list $status [regexp {missing option -rf} $output]
} -result {1 1}

tcltest::test cf-cli-garbled {command line fails on a garbled number} -body {
    lassign [cf_tool formula -t0 14.44 -p1 1.53g -p2 1.778g -rf 1kk] status output
    list $status [regexp {Rf is not a number} $output]
} -result {1 1}

#------------------------------------------------------------------------------
# root locus, two-pole loop
#------------------------------------------------------------------------------

# loop_2pole.sp in closed form. G1 = 1/rin = 1 mS, C1 = cin = 1 pF, Gf = 1/Rf = 1 mS,
# gm ra = 1 and tau2 = ra ca = 100 ps, so v(out) = -A v(in)/(1 + s tau2)
# with A = a0 = 20. KCL at in, with e1 driving out:
#   Iin = v(in) [G1 + s C1 + (Gf + s Cf)(1 + A/(1 + s tau2))]
# Times (1 + s tau2), the characteristic polynomial a s^2 + b s + c is
#   a = tau2 (C1 + Cf)                        = 1e-10 (1e-12 + Cf)
#   b = C1 + Cf (1 + A) + tau2 (G1 + Gf)      = 1.2e-12 + 21 Cf
#   c = G1 + Gf (1 + A)                       = 22e-3
# The roots are -b/2a +/- j sqrt(4ac - b^2)/2a, so |Im| = |Re| when
# b^2 = 2ac. With Cf = x pF this is (1.2 + 21 x)^2 = 4.4 (1 + x), that is
#   441 x^2 + 46 x - 2.96 = 0
#   x = (-46 + sqrt(46^2 + 4 441 2.96)) / 882 = (-46 + 85.659) / 882
#   Cf = 44.965 fF
# Above it b^2 > 2ac and the pair is inside 45 degrees. On the grid 12 fF to
# 82 fF in 5 fF steps the pick must be 47 fF, and 42 fF must fail.
# At Cf = 12 fF: a = 1.012e-22, b = 1.452e-12, c = 0.022, so
#   Re = -b/2a = -7.1739e9 rad/s = -1.14176 GHz
#   Im = sqrt(4ac - b^2)/2a = sqrt(8.9056e-24 - 2.1083e-24)/2.024e-22
#      = 2.60716e-12/2.024e-22 = 1.28812e10 rad/s = 2.05011 GHz
set cf_hand 44.965e-15

tcltest::test cf-locus-hand {sweep picks the hand value within one step} -body {
    set result [cf::root_locus [cf_deck loop_2pole] [cf::steps 12f 82f 15] in out \
        -run [scratch cf_hand]]
    set pick [dict get $result pick]
    set step [expr {5e-15}]
    set fail [lindex [dict get $result steps] 6]
    list [format %.1f [expr {[dict get $pick cf] * 1e15}]] \
        [expr {[dict get $pick cf] >= $cf_hand && [dict get $pick cf] - $cf_hand < $step}] \
        [format %.1f [expr {[dict get $fail cf] * 1e15}]] [dict get $fail ok]
} -result {47.0 1 42.0 0}

tcltest::test cf-locus-hand-poles {first step's pair matches the hand roots} -body {
    set steps [cf::sweep [cf_deck loop_2pole] [cf::value_list 12f] in out \
        -run [scratch cf_hand_poles]]
    lassign [dict get [lindex $steps 0] pair] a b
    set tau [expr {2 * acos(-1)}]
    list [format %.4f [expr {[lindex $a 0] / $tau / 1e9}]] \
        [format %.4f [expr {[lindex $a 1] / $tau / 1e9}]] \
        [format %.4f [expr {[lindex $b 1] / $tau / 1e9}]]
} -result {-1.1418 2.0501 -2.0501}

tcltest::test cf-locus-one-run {one ngspice run covers the whole sweep} -body {
    set run [scratch cf_one_run]
    cf::sweep [cf_deck loop_2pole] [cf::steps 12f 82f 15] in out -run $run
    set fh [open [file join $run sweep.log] r]
    set log [read $fh]
    close $fh
    list [lsort [glob -tails -directory $run *]] [regexp -all -line {^cf_step \d+$} $log]
} -result {{sweep.log sweep.sp} 15}

tcltest::test cf-locus-none {sweep with no qualifying Cf fails} -body {
    cf::root_locus [cf_deck loop_2pole] [cf::steps 2f 20f 4] in out -run [scratch cf_none]
} -returnCodes error -match glob -result {no Cf in the sweep puts the dominant pair within 45 degrees*}

tcltest::test cf-cli-locus {command line prints each step and the pick} -body {
    lassign [cf_tool locus -deck [cf_deck loop_2pole] -in in -out out \
        -from 12f -to 82f -count 15 -run [scratch cf_cli_locus]] status output
    list $status [llength [regexp -all -inline -line {^ +\d+ +\d+\.\d+ } $output]] \
        [regexp {pick  Cf 47 fF \(step 8,} $output]
} -result {0 15 1}

tcltest::test cf-cli-none {command line exits non-zero when no Cf qualifies} -body {
    lassign [cf_tool locus -deck [cf_deck loop_2pole] -in in -out out \
        -list "2f 8f 14f 20f" -run [scratch cf_cli_none]] status output
    list $status [regexp {no Cf in the sweep} $output]
} -result {1 1}

#------------------------------------------------------------------------------
# root locus, report loop
#------------------------------------------------------------------------------

# The EE214 design project report, Part 1 section e) Determining Closed Loop
# Poles, solves (1 - s/p1)(1 - s/p2)(1 - s/p3) + T0 = 0 with the poles in
# GHz and gives (-1.27 +/- j6.31)e9 at 78.62 degrees. The report labels the
# roots rad/s, but with the poles in GHz they are in GHz. report_3pole.sp
# has that loop at Cf = 0, so its pair in GHz must match.
tcltest::test cf-locus-report-cf0 {report loop without Cf matches the report's roots} -body {
    set steps [cf::sweep [cf_deck report_3pole] [cf::value_list 0] in out \
        -run [scratch cf_report_cf0]]
    set step [lindex $steps 0]
    lassign [dict get $step pair] a
    set tau [expr {2 * acos(-1)}]
    list [format %.2f [expr {[lindex $a 0] / $tau / 1e9}]] \
        [format %.2f [expr {[lindex $a 1] / $tau / 1e9}]] \
        [format %.1f [dict get $step angle]]
} -result {-1.27 6.31 78.6}

# Section j) of the same part settles on Cf of about 25 fF by trial.
tcltest::test cf-locus-report-pick {report loop picks 25 fF on a 1 fF grid} -body {
    set result [cf::root_locus [cf_deck report_3pole] [cf::steps 20f 40f 21] in out \
        -run [scratch cf_report_pick]]
    format %.1f [expr {[dict get $result pick cf] * 1e15}]
} -result 25.0

# Without p3 the loop is (1 + s/p1)(1 + s/p2) + T0 (1 + s/z) with
# z = 1/(2 pi Rf Cf) and s, p, z in GHz. |Im| = |Re| when b^2 = 2ac with
# a = 1/(p1 p2), b = 1/p1 + 1/p2 + T0/z and c = 1 + T0:
#   1/p1 + 1/p2      = 0.65359 + 0.56243           = 1.21602
#   sqrt(2 (1 + T0) / (p1 p2)) = sqrt(30.88 / 2.72034) = 3.36920
#   T0/z             = 3.36920 - 1.21602           = 2.15318, z = 6.7064 GHz
#   Cf = 1/(2 pi 1e3 6.7064e9)                     = 23.73 fF
# The formula drops the 1/p1 + 1/p2 term and the 1 in 1 + T0, which gives
# 35.9 fF. The deck's Cf also loads the input node, which moves the
# crossing by a fraction of a femtofarad, so the 1 fF grid must pick 24 fF.
tcltest::test cf-locus-report-no-p3 {report loop without p3 picks the two-pole value} -body {
    set fh [open [cf_deck report_3pole] r]
    set text [read $fh]
    close $fh
    if {![regsub {(fp3\s*=\s*)52\.84g} $text {\11e15} text]} {
        error "report_3pole.sp has no fp3 of 52.84g"
    }
    set deck [write_file [file join [scratch cf_report_no_p3] report_2pole.sp] $text]
    set result [cf::root_locus $deck [cf::steps 20f 40f 21] in out \
        -run [scratch cf_report_no_p3]]
    format %.1f [expr {[dict get $result pick cf] * 1e15}]
} -result 24.0

#------------------------------------------------------------------------------
# root locus, failures
#------------------------------------------------------------------------------

tcltest::test cf-locus-floating {floating node makes the sweep fail} -body {
    cf::sweep [cf_deck floating] [cf::steps 12f 82f 15] in out -run [scratch cf_floating]
} -returnCodes error -match glob -result {pz failed at step 1 (Cf 12 fF): *singular matrix*}

tcltest::test cf-locus-vloop {deck without operating point makes the sweep fail} -body {
    cf::sweep [cf_deck vloop] [cf::steps 12f 82f 15] in out -run [scratch cf_vloop]
} -returnCodes error -match glob -result {pz failed at step 1 (Cf 12 fF): Error:*}

tcltest::test cf-locus-no-deck {missing deck fails} -body {
    cf::sweep [cf_deck absent] [cf::steps 12f 82f 15] in out -run [scratch cf_absent]
} -returnCodes error -match glob -result {cannot read deck*}

tcltest::test cf-locus-no-param {deck without the parameter fails} -body {
    cf::sweep [cf_deck loop_2pole] [cf::steps 12f 82f 15] in out -param cx \
        -run [scratch cf_no_param]
} -returnCodes error -match glob -result {*has no .param cx}

tcltest::test cf-locus-no-node {pz node missing from the deck fails} -body {
    cf::sweep [cf_deck loop_2pole] [cf::steps 12f 82f 15] in outx -run [scratch cf_no_node]
} -returnCodes error -match glob -result {node "outx" is not in deck*}

tcltest::test cf-locus-bad-count {step count below 2 fails} -body {
    cf::steps 12f 82f 1
} -returnCodes error -match glob -result {step count must be an integer of 2 or more*}

tcltest::test cf-locus-negative {negative Cf fails} -body {
    cf::value_list {10f -5f}
} -returnCodes error -match glob -result {Cf must not be negative*}

tcltest::test cf-locus-no-ngspice {missing ngspice fails} -body {
    set saved $::env(PATH)
    set ::env(PATH) [scratch cf_empty_path]
    unset -nocomplain ::auto_execs(ngspice)
    set status [catch {
        cf::sweep [cf_deck loop_2pole] [cf::steps 12f 82f 15] in out -run [scratch cf_no_tool]
    } message]
    set ::env(PATH) $saved
    unset -nocomplain ::auto_execs(ngspice)
    list $status $message
} -result {1 {ngspice not found on PATH}}

#------------------------------------------------------------------------------
# log parsing
#------------------------------------------------------------------------------

set cf_good_step {cf_step 1
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Using SPARSE 1.3 as Direct Linear Solver
No. of Data Rows : 1
cf_plot pz1
pole(1) = -1.0e+10,2.0e+09
pole(2) = -1.0e+10,-2.0e+09
cf_end 1
}

tcltest::test cf-parse-good {clean log gives the poles} -body {
    cf::parse_log "$cf_good_step\ncf_done\n" {1e-15}
} -result {{{-10000000000.0 2000000000.0} {-10000000000.0 -2000000000.0}}}

tcltest::test cf-parse-nan {nan pole fails} -body {
    cf::parse_log [string map {-1.0e+10,2.0e+09 nan,nan} "$cf_good_step\ncf_done\n"] {1e-15}
} -returnCodes error -match glob -result {pz returned a pole that is not a number*}

tcltest::test cf-parse-unknown {unknown line inside a step fails} -body {
    cf::parse_log [string map {"cf_plot pz1" "cf_plot pz1\nPZ: no convergence"} \
        "$cf_good_step\ncf_done\n"] {1e-15}
} -returnCodes error -result {pz failed at step 1 (Cf 1 fF): PZ: no convergence}

tcltest::test cf-parse-no-poles {step without poles fails} -body {
    cf::parse_log "cf_step 1\ncf_plot pz1\ncf_end 1\ncf_done\n" {1e-15}
} -returnCodes error -result {pz printed no poles at step 1 (Cf 1 fF)}

tcltest::test cf-parse-origin {pole at the origin fails} -body {
    cf::parse_log [string map {-1.0e+10,2.0e+09 0.0,0.0} "$cf_good_step\ncf_done\n"] {1e-15}
} -returnCodes error -match glob -result {pz found a pole at the origin at step 1*}

tcltest::test cf-parse-stale-plot {step that reuses the previous plot fails} -body {
    set second [string map {"cf_step 1" "cf_step 2" "cf_end 1" "cf_end 2"} $cf_good_step]
    cf::parse_log "$cf_good_step$second\ncf_done\n" {1e-15 2e-15}
} -returnCodes error -result {pz produced no result at step 2 (Cf 2 fF)}

tcltest::test cf-parse-short {log that ends early fails} -body {
    cf::parse_log $cf_good_step {1e-15 2e-15}
} -returnCodes error -result {ngspice log ends early at step 2 (Cf 2 fF)}

tcltest::test cf-parse-load-error {error while loading the deck fails} -body {
    cf::parse_log "Error on line 12\ncf_done\n" {1e-15}
} -returnCodes error -result {ngspice while loading the deck: Error on line 12}

#------------------------------------------------------------------------------
# picks in both orders
#------------------------------------------------------------------------------

proc cf_step {cf ok} {
    return [dict create index 0 cf $cf poles {} pair {} angle [expr {$ok ? 40.0 : 50.0}] ok $ok]
}

tcltest::test cf-pick-order {the least qualifying Cf wins whichever order the steps come in} -body {
    set steps [list [cf_step 30e-15 1] [cf_step 20e-15 0] [cf_step 25e-15 1] [cf_step 40e-15 1]]
    list [dict get [cf::pick $steps] cf] [dict get [cf::pick [lreverse $steps]] cf]
} -result {25e-15 25e-15}

tcltest::test cf-pick-none {no qualifying step is an error naming the nearest} -body {
    cf::pick [list [cf_step 20e-15 0] [cf_step 10e-15 0]]
} -returnCodes error -match glob -result {no Cf in the sweep puts the dominant pair within 45 degrees*}

# Poles in rad/s: a pair at -1 +/- j2 (magnitude 2.24) and a real pole at -5.
tcltest::test cf-dominant-order {the pair nearest the origin is taken in either order} -body {
    set poles {{-5.0 0.0} {-1.0 2.0} {-1.0 -2.0}}
    set a [cf::dominant $poles]
    set b [cf::dominant [lreverse $poles]]
    list [expr {$a eq $b}] [lindex $a 0] [format %.2f [lindex $a 1]] [lindex $a 2]
} -result {1 {{-1.0 2.0} {-1.0 -2.0}} 63.43 0}
