#------------------------------------------------------------------------------
# check_figures.test    Cross-checks of the amplifier's bench figures
#------------------------------------------------------------------------------

source [file join $::divmag_root tests helpers.tcl]
source [file join $::divmag_root tools check_figures.tcl]

set figures_tool [file join $::divmag_root tools check_figures.tcl]
set figures_case [file join $::divmag_root tests cases figures]

proc figures_verdict {result} {
    return [dict get $result pass]
}

proc figures_tool {args} {
    set status [catch {exec [info nameofexecutable] $::figures_tool {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

# A copy of the case folder in the scratch folder, laid out as a sign-off
# run (run) and a levels run (levels): the case keeps each run's figures as
# run.txt and post.txt, which the copy names run.log and post.log.
proc figures_copy {name} {
    set dir [file join [scratch figures_$name] case]
    file delete -force $dir
    file copy $::figures_case $dir
    set folders [list $dir]
    while {[llength $folders]} {
        set folders [lassign $folders folder]
        foreach path [glob -nocomplain -directory $folder *] {
            if {[file isdirectory $path]} {
                lappend folders $path
            } elseif {[file tail $path] in {run.txt post.txt}} {
                file rename $path [file rootname $path].log
            }
        }
    }
    figures_model_curves $dir
    return $dir
}

proc figures_case_run {dir} {
    figures_tool -run [file join $dir run] -levels [file join $dir levels] \
        -tables [file join $dir tables] -limits [file join $dir tia.limits.toml]
}

proc figures_edit {path from to} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set count [regsub -line -- $from $text $to text]
    if {$count != 1} {
        error "$path: \"$from\" matched $count lines"
    }
    write_file $path $text
}

# Table lines that failed, without the folder part of their messages.
proc figures_failures {output dir} {
    set lines {}
    foreach line [split $output \n] {
        if {[regexp {\sFAIL\s} $line]} {
            lappend lines [regsub -all {\s+} [string map [list $dir/ {}] $line] { }]
        }
    }
    return $lines
}

#------------------------------------------------------------------------------
# rise time against the step of the AC curve
#------------------------------------------------------------------------------

# Rows {f re im} of a single pole at fp with DC value h0, 50 a decade from
# 100 kHz to 10 GHz, as the model bench writes them.
proc figures_pole {fp {h0 3000.0} {top 1e10}} {
    set rows {}
    for {set k 0} {1e5 * 10 ** ($k / 50.0) <= $top * 1.0001} {incr k} {
        set f [expr {1e5 * 10 ** ($k / 50.0)}]
        set u [expr {$f / $fp}]
        lappend rows [list $f [expr {$h0 / (1 + $u * $u)}] [expr {-$h0 * $u / (1 + $u * $u)}]]
    }
    return $rows
}

# The model bench's curve of each corner of a case folder: the single pole
# whose 10 to 90 percent rise, ln 9 / (2 pi fp), is the case's step rise,
# written as -Tz.
proc figures_model_curves {dir} {
    foreach c {tt ss_125c ff_m40c} {
        lassign [figures::pick [file join $dir run step $c run.log] rise_ps] rise
        set fp [expr {log(9) / (2 * acos(-1) * $rise * 1e-12)}]
        set lines [lmap row [figures_pole $fp] {
            lassign $row f re im
            format "%.10e %.10e %.10e" $f [expr {-$re}] [expr {-$im}]
        }]
        file mkdir [file join $dir run model $c]
        write_file [file join $dir run model $c tz_extracted.txt] "[join $lines \n]\n"
    }
}

# Si(1) = 0.946083, Si(5) = 1.549931, Si(10) = 1.658348, Si(50) = 1.551617,
# and the series meets the asymptotic form at 20.
tcltest::test check_figures-si {the sine integral against tabulated values, both sides of 20} -body {
    list {*}[lmap x {1 5 10 50} {format %.6f [figures::si $x]}] \
        [expr {abs([figures::si 19.9999999] - [figures::si 20.0000001]) < 1e-7}] \
        [catch {figures::si -1} message] $message
} -result {0.946083 1.549931 1.658348 1.551617 1 1 {si: x must be at least 0, got -1}}

# A single pole steps as 1 - exp(-t/tau). With the final value F taken as
# the mean from 2.4 to 2.9 ns, as the bench takes it, the rise is
# tau ln((1 - 0.1 F) / (1 - 0.9 F)): 869.4 ps at 400 MHz, where the step
# has nearly settled (ln 9 / (2 pi fp) = 874.3 ps), and 1314 ps at 250 MHz, where
# it has not (1398.9 ps settled).
tcltest::test check_figures-acstep-pole {the rise of a single pole, settled and not} -body {
    lmap fp {400e6 250e6 800e6} {
        set rise [figures::ac_rise_ps [figures_pole $fp]]
        set tau [expr {1.0 / (2 * acos(-1) * $fp)}]
        set final [expr {1 - $tau * (exp(-2.4e-9 / $tau) - exp(-2.9e-9 / $tau)) / 0.5e-9}]
        set exact [expr {$tau * log((1 - 0.1 * $final) / (1 - 0.9 * $final)) * 1e12}]
        expr {abs($rise / $exact - 1) < 0.005 ? "ok" : "off: $rise against $exact"}
    }
} -result {ok ok ok}

tcltest::test check_figures-acstep-band {4.9 percent passes, 5.1 percent fails, either way} -body {
    set rows [figures_pole 400e6]
    set model [figures::ac_rise_ps $rows]
    lmap k {1.049 0.951 1.051 0.949} {figures_verdict [figures::step_rise [expr {$k * $model}] $rows]}
} -result {1 1 0 0}

tcltest::test check_figures-acstep-short {a curve too short or ending too low fails} -body {
    list [catch {figures::ac_rise_ps [lrange [figures_pole 400e6] 0 18]} a] $a \
        [catch {figures::ac_rise_ps [figures_pole 400e6 3000.0 3e9]} b] $b \
        [catch {figures::step_rise 0 [figures_pole 400e6]} c] $c
} -result {1 {the AC curve holds 19 rows, at least 20 needed} 1 {the AC curve ends before ten times its -3 dB frequency} 1 {rise_ps must be above zero, got 0.0}}

tcltest::test check_figures-acstep-curve {a missing or garbled curve fails} -body {
    set dir [scratch figures_curve]
    set path [write_file [file join $dir tz_extracted.txt] "1e5 -3000 0.1\n1.05e5 -3000 0.l\n"]
    list [catch {figures::ac_curve [file join $dir absent.txt]} a] [string match {*absent.txt cannot be read} $a] \
        [catch {figures::ac_curve $path} b] [string match {*line 2 is not frequency, real, imaginary*} $b]
} -result {1 1 1 1}

#------------------------------------------------------------------------------
# Tz against the loop
#------------------------------------------------------------------------------

# 2 x 2300 x 2 / 3 = 3066.67 Ohm.
tcltest::test check_figures-tz-exact {Tz of 2 Rf T0 / (1 + T0)} -body {
    format %.2f [dict get [figures::transimpedance 3000 2300 2] model]
} -result 3066.67

tcltest::test check_figures-tz-band {1.9 percent passes, 2.1 percent fails, either way} -body {
    set model [expr {2 * 2300 * 2 / 3.0}]
    lmap k {1.019 0.981 1.021 0.979} {
        figures_verdict [figures::transimpedance [expr {$k * $model}] 2300 2]
    }
} -result {1 1 0 0}

tcltest::test check_figures-tz-text {a word for T0 fails} -body {
    figures::transimpedance 3000 2300 nan
} -returnCodes error -result {t0 = "nan" is not a number}

#------------------------------------------------------------------------------
# noise
#------------------------------------------------------------------------------

# sqrt(4 x 1.380649e-23 x 300.15 x 349e6 / 1000) / sqrt(2) = 53.8 nA, and
# at 125 C the same times sqrt(398.15 / 300.15).
tcltest::test check_figures-noise-exact {1 kOhm at 27 C and 125 C} -body {
    list [format %.1f [figures::thermal_na 1000 27]] \
        [format %.4f [expr {[figures::thermal_na 1000 125] / [figures::thermal_na 1000 27]}]] \
        [format %.4f [expr {sqrt(398.15 / 300.15)}]]
} -result {53.8 1.1517 1.1517}

# -273.15 C is exactly 0 K, which has no thermal noise to compare with;
# 0.05 K above it gives sqrt(4 k 0.05 K 349 MHz / 1 kOhm) / sqrt(2) = 0.694 nA.
tcltest::test check_figures-noise-zero-kelvin {0 K and below fail, just above passes} -body {
    set out {}
    foreach temp {-273.15 -274 -273.1} {
        lappend out [catch {figures::thermal_na 1000 $temp} message] $message
    }
    lset out 5 [format %.3f [lindex $out 5]]
    set out
} -result {1 {temperature must be above 0 K, got -273.15 C} 1 {temperature must be above 0 K, got -274 C} 0 0.694}

tcltest::test check_figures-noise-band {4.9 percent passes, 5.1 percent fails, either way} -body {
    set model [figures::thermal_na 2300 27]
    lmap k {1.049 0.951 1.051 0.949} {
        figures_verdict [figures::noise noise_rf_na [expr {$k * $model}] 2300 27]
    }
} -result {1 1 0 0}

# sqrt(30^2 + 40^2) = 50 nA, with the terms either way round.
tcltest::test check_figures-noise-floor {total at least the sink and Rf terms} -body {
    list [figures_verdict [figures::noise_floor 50.0 30 40]] \
        [figures_verdict [figures::noise_floor 50.0 40 30]] \
        [figures_verdict [figures::noise_floor 49.9 30 40]] \
        [figures_verdict [figures::noise_floor 49.9 40 30]] \
        [dict get [figures::noise_floor 60 40 30] model]
} -result {1 1 0 0 50.0}

# 324.733 x 3.135 / 1.41 + 2 x 138.946 = 999.90 Ohm a unit.
tcltest::test check_figures-resistor {sink from a res_high_po table} -body {
    set path [write_file [file join [scratch figures_resistor] res.tbl] \
        "w rsq rhead\n0.69 324.973 262.848\n1.41 324.733 138.946\n"]
    set table [gmid::load $path]
    list [format %.2f [figures::resistor $table {width 1p41 units 1 length 3.135}]] \
        [format %.2f [figures::resistor $table {width 1p41 units 2 length 3.135}]]
} -result {999.90 1999.81}

tcltest::test check_figures-resistor-width {a width the table lacks fails} -body {
    set path [write_file [file join [scratch figures_resistor_width] res.tbl] \
        "w rsq rhead\n1.41 324.733 138.946\n"]
    figures::resistor [gmid::load $path] {width 2p85 units 1 length 3.135}
} -returnCodes error -match glob -result {table */res.tbl has no rows with w = 2.85 (tabled w: 1.41)}

#------------------------------------------------------------------------------
#------------------------------------------------------------------------------
# supply current
#------------------------------------------------------------------------------

# 4.5 + 2 x 12.5 uA + 2 x (1.3 - 1.0) V / 1500 Ohm = 4.5 + 0.025 + 0.4 mA.
tcltest::test check_figures-supply-exact {branch sum, Rf and stage-2 RF currents} -body {
    list [format %.4f [dict get [figures::supply 4.9 4.5 12.5 1.0 1.3 1500] model]] \
        [format %.4f [dict get [figures::supply 4.9 4.5 -25 1.0 1.3 1500] model]] \
        [format %.4f [dict get [figures::supply 4.9 4.5 12.5 1.3 1.0 1500] model]]
} -result {4.9250 4.8500 4.1250}

tcltest::test check_figures-supply-band {0.9 percent passes, 1.1 percent fails, either way} -body {
    lmap k {1.009 0.991 1.011 0.989} {
        figures_verdict [figures::supply [expr {$k * 4.925}] 4.5 12.5 1.0 1.3 1500]
    }
} -result {1 1 0 0}

tcltest::test check_figures-supply-rf2 {an RF2 of zero cannot be checked} -body {
    figures::supply 4.9 4.5 12.5 1.0 1.3 0
} -returnCodes error -result {ch2_rf must be above zero, got 0.0}

#------------------------------------------------------------------------------
# offset
#------------------------------------------------------------------------------

# 2 percent of 10 mV plus 0.05 mV is 0.25 mV.
tcltest::test check_figures-offset-band {0.24 mV passes, 0.26 mV fails, either way} -body {
    list {*}[lmap null {10.24 9.76 10.26 9.74} {figures_verdict [figures::offset 10 $null]}] \
        {*}[lmap null {-10.24 -9.76 -10.26 -9.74} {figures_verdict [figures::offset -10 $null]}] \
        [format %.3f [dict get [figures::offset -10 -10] tol]]
} -result {1 1 0 0 1 1 0 0 0.250}

tcltest::test check_figures-offset-zero {0.05 mV holds at zero offset} -body {
    lmap null {0.049 -0.049 0.051 -0.051} {figures_verdict [figures::offset 0 $null]}
} -result {1 1 0 0}

# The tolerance follows vos_mv, not the larger of the two.
tcltest::test check_figures-offset-order {the two values swapped} -body {
    list [figures_verdict [figures::offset 10 10.252]] [figures_verdict [figures::offset 10.252 10]]
} -result {0 1}

#------------------------------------------------------------------------------
# logs
#------------------------------------------------------------------------------

set figures_log {Circuit: * run at tt, 1.8 v, 27 c
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
tz_1mhz_ohm         =  3.123950e+03
rel_max             =  1.000000e+00 at=  1.000000e+05
v0                  =  3.279271e-14 from=  0.000000e+00 to=  9.028000e-11
peaking_db = 0.0000000000e+00
least_device = m_mt4
bad_value = 1.2e+03x
tail_text = 1.0 volts
twice = 1
twice = 2
dropped 3.5e+02
}

tcltest::test check_figures-log-read {padded measure lines and print lines} -body {
    set path [write_file [file join [scratch figures_log] run.log] $figures_log]
    figures::pick $path {tz_1mhz_ohm rel_max v0 peaking_db}
} -result {3123.95 1.0 3.279271e-14 0.0}

tcltest::test check_figures-log-errors {each unreadable figure names its line} -body {
    set path [write_file [file join [scratch figures_log_errors] run.log] $figures_log]
    lmap name {least_device bad_value tail_text twice dropped absent} {
        catch {figures::pick $path [list tz_1mhz_ohm $name]} message
        string map [list $path run.log] $message
    }
} -result {{run.log:7: least_device = "m_mt4" is not a number} {run.log:8: bad_value = "1.2e+03x" is not a number} {run.log:9: cannot read "tail_text = 1.0 volts"} {run.log:11: twice is printed twice (first at line 10)} {run.log:12: cannot read "dropped 3.5e+02"} {run.log has no figure absent}}

tcltest::test check_figures-log-missing {a missing log fails} -body {
    figures::pick [file join [scratch figures_log_missing] run.log] {t0}
} -returnCodes error -match glob -result {*/figures_log_missing/run.log is missing}

# a closed loop against the whole tia's (finding 10)
tcltest::test check_figures-split-band {a closed loop within 5 percent and 0.5 dB of the tia's passes, just past fails, either way} -body {
    list [figures_verdict [figures::closed_bw 419.9 400]] [figures_verdict [figures::closed_bw 420.1 400]] \
         [figures_verdict [figures::closed_bw 380.1 400]] [figures_verdict [figures::closed_bw 379.9 400]] \
         [figures_verdict [figures::closed_peaking 0.49 0]] [figures_verdict [figures::closed_peaking 0.51 0]] \
         [figures_verdict [figures::closed_peaking 0.2 0.69]] [figures_verdict [figures::closed_peaking 0.2 0.71]]
} -result {1 0 1 0 1 0 1 0}

tcltest::test check_figures-split-garbled {a garbled or zero bandwidth fails} -body {
    lmap args {{abc 400} {400 0} {0.1x 0.2}} proc {closed_bw closed_bw closed_peaking} {
        catch {figures::$proc {*}$args} message
        set message
    }
} -result {{bw_3db_mhz = "abc" is not a number} {bw_3db_mhz must be above zero, got 0.0} {peaking_db = "0.1x" is not a number}}

#------------------------------------------------------------------------------
# command line
#------------------------------------------------------------------------------

tcltest::test check_figures-cli-pass {the case folder passes every check} -body {
    lassign [figures_case_run [figures_copy clean]] status output
    set lines [split $output \n]
    list $status [lindex $lines end] \
        [llength [lsearch -all -regexp $lines {^(step|tz|noise|loop|split|supply) +(tt|ss_125c|ff_m40c) .* pass$}]] \
        [llength [lsearch -all -regexp $lines {^offset +tt .* pass$}]] \
        [llength [lsearch -all -regexp $lines {^  (tt|ss_125c|ff_m40c) +noise_rd_na [0-9.]+, noise_cg_na }]]
} -result {0 {31 of 31 checks passed, 0 failed} 30 1 3}

tcltest::test check_figures-cli-figure {a missing figure fails its check} -body {
    set dir [figures_copy no_figure]
    figures_edit [file join $dir run step ss_125c run.log] {^rise_ps = .*\n} {}
    lassign [figures_case_run $dir] status output
    list $status [figures_failures $output $dir] [lindex [split $output \n] end]
} -result {1 {{step ss_125c rise_ps - - - - FAIL run/step/ss_125c/run.log has no figure rise_ps}} {30 of 31 checks passed, 1 failed}}

tcltest::test check_figures-cli-garbled {a garbled line fails its check} -body {
    set dir [figures_copy garbled]
    figures_edit [file join $dir run ac tt run.log] {^tz_1mhz_ohm .*$} {tz_1mhz_ohm         =  3.12395O+03}
    lassign [figures_case_run $dir] status output
    list $status [figures_failures $output $dir] [lindex [split $output \n] end]
} -result {1 {{tz tt tz_1mhz_ohm - - - - FAIL run/ac/tt/run.log:4: tz_1mhz_ohm = "3.12395O+03" is not a number}} {30 of 31 checks passed, 1 failed}}

tcltest::test check_figures-cli-log {a missing run.log fails every check that reads it} -body {
    set dir [figures_copy no_log]
    file delete [file join $dir run loopgain ff_m40c run.log]
    lassign [figures_case_run $dir] status output
    list $status [figures_failures $output $dir] [lindex [split $output \n] end]
} -result {1 {{tz ff_m40c tz_1mhz_ohm - - - - FAIL run/loopgain/ff_m40c/run.log is missing} {loop ff_m40c bw_3db_mhz - - - - FAIL run/loopgain/ff_m40c/run.log is missing} {loop ff_m40c peaking_db - - - - FAIL run/loopgain/ff_m40c/run.log is missing}} {28 of 31 checks passed, 3 failed}}

tcltest::test check_figures-cli-split {a missing ac_cells log fails both split checks of its corner} -body {
    set dir [figures_copy no_cells]
    file delete [file join $dir run ac_cells tt run.log]
    lassign [figures_case_run $dir] status output
    list $status [figures_failures $output $dir] [lindex [split $output \n] end]
} -result {1 {{split tt bw_3db_mhz - - - - FAIL run/ac_cells/tt/run.log is missing} {split tt peaking_db - - - - FAIL run/ac_cells/tt/run.log is missing}} {29 of 31 checks passed, 2 failed}}

tcltest::test check_figures-cli-model {a missing AC curve of the model bench fails the step check of its corner} -body {
    set dir [figures_copy no_model]
    file delete [file join $dir run model tt tz_extracted.txt]
    lassign [figures_case_run $dir] status output
    list $status [figures_failures $output $dir] [lindex [split $output \n] end]
} -result {1 {{step tt rise_ps - - - - FAIL fit_model: run/model/tt/tz_extracted.txt cannot be read}} {30 of 31 checks passed, 1 failed}}

tcltest::test check_figures-cli-null {a missing offset_null run fails the offset check} -body {
    set dir [figures_copy no_null]
    file delete -force [file join $dir run offset_null tt]
    lassign [figures_case_run $dir] status output
    list $status [figures_failures $output $dir] [lindex [split $output \n] end]
} -result {1 {{offset tt vos_mv - - - - FAIL run/offset_null/tt/run.log is missing}} {30 of 31 checks passed, 1 failed}}

tcltest::test check_figures-cli-term {a missing noise term fails though it is not checked} -body {
    set dir [figures_copy no_term]
    figures_edit [file join $dir levels terms tt post.log] {^noise_cg_na = .*\n} {}
    lassign [figures_case_run $dir] status output
    list $status [figures_failures $output $dir] [lindex [split $output \n] end]
} -result {1 {{terms tt noise_terms - - - - FAIL levels/terms/tt/post.log has no figure noise_cg_na}} {31 of 32 checks passed, 1 failed}}

# Rf for its noise term and the branch sum come from the levels run, Tz's
# Rf from the sign-off run's op bench.
tcltest::test check_figures-cli-levels {a missing levels run fails the checks that read it} -body {
    set dir [figures_copy no_levels]
    file delete [file join $dir levels levels ss_125c run.log]
    lassign [figures_case_run $dir] status output
    list $status [figures_failures $output $dir] [lindex [split $output \n] end]
} -result {1 {{noise ss_125c noise_rf_na - - - - FAIL levels/levels/ss_125c/run.log is missing} {supply ss_125c idd_ma - - - - FAIL levels/levels/ss_125c/run.log is missing}} {29 of 31 checks passed, 2 failed}}

tcltest::test check_figures-cli-table {a missing resistor table fails the checks that need it} -body {
    set dir [figures_copy no_table]
    file delete [file join $dir tables res_high_po_ss_125c.tbl]
    lassign [figures_case_run $dir] status output
    list $status [figures_failures $output $dir] [lindex [split $output \n] end]
} -result {1 {{noise ss_125c noise_sink_na - - - - FAIL table tables/res_high_po_ss_125c.tbl cannot be read} {supply ss_125c idd_ma - - - - FAIL table tables/res_high_po_ss_125c.tbl cannot be read}} {29 of 31 checks passed, 2 failed}}

tcltest::test check_figures-cli-option {an unknown option fails with the usage} -body {
    figures_tool -corner tt
} -result {1 {check_figures: unknown option "-corner"
usage: tclsh tools/check_figures.tcl [-run DIR] [-levels DIR] [-tables DIR] [-limits FILE]}}
