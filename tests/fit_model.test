#------------------------------------------------------------------------------
# fit_model.test    Two-pole fit, its error, the compiled model and bench
#------------------------------------------------------------------------------

source [file join $::divmag_root tests helpers.tcl]
source [file join $::divmag_root tools fit_model.tcl]

set fm_cases [file join $::divmag_root tests cases model]
set fm_tool  [file join $::divmag_root tools fit_model.tcl]
set fm_bench [file join $::divmag_root benches tia model_bench.tcl]
set fm_known {tz0 3150.0 f0 480e6 q 0.62 fz 1.7e9}

# Runs a deck in its own folder with one thread.
proc fm_ngspice {dir deck} {
    write_file [file join $dir .spiceinit] "set num_threads=1\nset ngbehavior=hsa\n"
    set here [pwd]
    cd $dir
    set failed [catch {exec ngspice -b $deck 2>@1} output]
    cd $here
    if {$failed} {error "ngspice failed on $deck: $output"}
    return $output
}

# The known case's bench curve, from ideal elements, once per run.
proc fm_known_curve {} {
    if {![info exists ::fm_known_path]} {
        set dir [scratch fm_known]
        fm_ngspice $dir [file join $::fm_cases two_pole_rhp.sp]
        set ::fm_known_path [file join $dir tz_curve.txt]
    }
    return $::fm_known_path
}

# The model compiled by OpenVAF, once per run. A missing openvaf fails.
proc fm_osdi {} {
    if {![info exists ::fm_osdi_path]} {
        set dir [scratch fm_osdi]
        set path [file join $dir tia_2pole.osdi]
        if {[catch {exec openvaf --target_cpu generic -o $path \
                        [file join $::divmag_root models tia_2pole.va] 2>@1} output]} {
            error "openvaf failed: $output"
        }
        set ::fm_osdi_path $path
    }
    return $::fm_osdi_path
}

# 19 points from 1 MHz to 700 MHz, one short of what a band needs
proc fm_sparse {} {
    return [lmap k {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18} {expr {1e6 * 700 ** ($k / 18.0)}}]
}

proc fm_frequencies {from to {per_decade 50}} {
    set out {}
    set steps [expr {round(log10($to / $from) * $per_decade)}]
    for {set k 0} {$k <= $steps} {incr k} {
        lappend out [expr {$from * 10 ** (double($k) / $per_decade)}]
    }
    return $out
}

proc fm_rows {params frequencies} {
    return [lmap f $frequencies {list $f {*}[tzfit::response $params $f]}]
}

proc fm_write_rows {path rows} {
    return [write_file $path "[join [lmap row $rows {format "%.10e %.10e %.10e" {*}$row}] \n]\n"]
}

# The row at frequency f turned by gain (dB) and phase (deg).
proc fm_disturb {rows f gain phase} {
    set turn [expr {$phase * acos(-1) / 180}]
    set scale [expr {10 ** ($gain / 20.0)}]
    return [lmap row $rows {
        lassign $row rf re im
        if {abs($rf - $f) < 1e-6 * $f} {
            set row [list $rf [expr {$scale * ($re * cos($turn) - $im * sin($turn))}] \
                         [expr {$scale * ($re * sin($turn) + $im * cos($turn))}]]
        }
        set row
    }]
}

# Each error with its frequency, or a dash where the error is only rounding.
proc fm_round {errs} {
    set out {}
    foreach {error at} {gain_err_db gain_at_hz phase_err_deg phase_at_hz} {
        set value [dict get $errs $error]
        set where -
        if {$value > 1e-9} {set where [format %.4g [dict get $errs $at]]}
        lappend out [format %.4f $value] $where
    }
    return $out
}

#------------------------------------------------------------------------------
# curve tables
#------------------------------------------------------------------------------

tcltest::test fit_model-curve-1 {a wrdata table is read with or without its header line} -body {
    set dir [scratch fm_curve]
    set body " 1.0e6  -3.1e3  2.4e1 \n\n 2.0e6 -3.0e3 4.8e1\n"
    set plain [tzfit::read_curve [write_file [file join $dir plain.txt] $body]]
    set named [tzfit::read_curve [write_file [file join $dir named.txt] \
                                      " frequency  tzc  tzc\n$body"]]
    list [expr {$plain eq $named}] $plain
} -result {1 {{1000000.0 -3100.0 24.0} {2000000.0 -3000.0 48.0}}}

tcltest::test fit_model-curve-2 {garbled lines fail with their line number} -body {
    set dir [scratch fm_curve]
    set out {}
    foreach line {
        {2e6 -3e3}
        {2e6 -3e3 4e1 0}
        {2e6 abc 4e1}
        {2e6 nan 4e1}
        {2e6 -3e3 1e400}
        {0.5e6 -3e3 4e1}
        {frequency tzc tzc}
    } {
        set path [write_file [file join $dir garbled.txt] "1e6 -3e3 2e1\n$line\n3e6 -3e3 6e1\n"]
        catch {tzfit::read_curve $path} message
        lappend out [string map [list $path PATH] $message]
    }
    join $out \n
} -result {fit_model: PATH line 2 is not frequency, real, imaginary: "2e6 -3e3"
fit_model: PATH line 2 is not frequency, real, imaginary: "2e6 -3e3 4e1 0"
fit_model: PATH line 2 is not frequency, real, imaginary: "2e6 abc 4e1"
fit_model: PATH line 2 is not frequency, real, imaginary: "2e6 nan 4e1"
fit_model: PATH line 2 is not frequency, real, imaginary: "2e6 -3e3 1e400"
fit_model: PATH line 2: frequency 0.5e6 does not rise above the line before
fit_model: PATH line 2 is not frequency, real, imaginary: "frequency tzc tzc"}

tcltest::test fit_model-curve-3 {a missing or empty table fails} -body {
    set dir [scratch fm_curve]
    set out {}
    foreach path [list [file join $dir absent.txt] [write_file [file join $dir empty.txt] "\n\n"]] {
        catch {tzfit::read_curve $path} message
        lappend out [string map [list $dir DIR] $message]
    }
    join $out \n
} -result {fit_model: DIR/absent.txt cannot be read
fit_model: DIR/empty.txt holds no rows}

#------------------------------------------------------------------------------
# error against a response
#------------------------------------------------------------------------------

tcltest::test fit_model-errors-1 {the worst gain point is found whichever order two unequal errors come in} -body {
    set rows [fm_rows $fm_known [fm_frequencies 1e5 1e10]]
    set low  [lindex [fm_frequencies 1e5 1e10] 80]
    set high [lindex [fm_frequencies 1e5 1e10] 180]
    set first  [fm_disturb [fm_disturb $rows $low 0.5 0] $high -0.8 0]
    set second [fm_disturb [fm_disturb $rows $low -0.8 0] $high 0.5 0]
    list [fm_round [tzfit::errors $first $rows]] [fm_round [tzfit::errors $second $rows]]
} -result {{0.8000 3.981e+08 0.0000 -} {0.8000 3.981e+06 0.0000 -}}

tcltest::test fit_model-errors-2 {the worst phase point is found whichever order two unequal errors come in} -body {
    set rows [fm_rows $fm_known [fm_frequencies 1e5 1e10]]
    set low  [lindex [fm_frequencies 1e5 1e10] 80]
    set high [lindex [fm_frequencies 1e5 1e10] 170]
    set first  [fm_disturb [fm_disturb $rows $low 0 3] $high 0 -7]
    set second [fm_disturb [fm_disturb $rows $low 0 -7] $high 0 3]
    list [fm_round [tzfit::errors $first $rows]] [fm_round [tzfit::errors $second $rows]]
} -result {{0.0000 - 7.0000 2.512e+08} {0.0000 - 7.0000 3.981e+06}}

tcltest::test fit_model-errors-3 {a point just past either limit is past, just inside is within} -body {
    set rows [fm_rows $fm_known [fm_frequencies 1e5 1e10]]
    set f [lindex [fm_frequencies 1e5 1e10] 150]
    lmap case {{0.999 9.99} {1.001 0} {0 10.01} {-1.001 -10.01}} {
        lassign $case gain phase
        tzfit::verdicts [tzfit::errors [fm_disturb $rows $f $gain $phase] $rows]
    }
} -result {{within within} {PAST within} {within PAST} {PAST PAST}}

tcltest::test fit_model-errors-4 {phase is wrapped, and points outside a band do not count} -body {
    set rows [fm_rows $fm_known [fm_frequencies 1e5 1e10]]
    set past_band [lindex [fm_frequencies 1e5 1e10] 200]
    set in_band   [lindex [fm_frequencies 1e5 1e10] 100]
    set turned [fm_disturb [fm_disturb $rows $past_band 6 90] $in_band 0 358]
    fm_round [tzfit::errors $turned $rows]
} -result {0.0000 - 2.0000 1e+07}

tcltest::test fit_model-errors-5 {too few points in a band and unequal frequencies fail} -body {
    set out {}
    set sparse [fm_rows $fm_known [fm_sparse]]
    catch {tzfit::errors $sparse $sparse} message
    lappend out $message
    set rows [fm_rows $fm_known [fm_frequencies 1e5 1e10]]
    set moved [lreplace $rows 3 3 [list 1.2e5 {*}[lrange [lindex $rows 3] 1 2]]]
    catch {tzfit::errors $moved $rows} message
    lappend out $message
    catch {tzfit::errors [lrange $rows 1 end] $rows} message
    lappend out $message
    join $out \n
} -result {fit_model: 19 points from 1 MHz to 700 MHz, at least 20 needed
fit_model: model frequency 1.2e5 does not match response frequency 114815.36214968828
fit_model: the model has 250 rows and the response 251}

#------------------------------------------------------------------------------
# fit
#------------------------------------------------------------------------------

tcltest::test fit_model-fit-1 {a known two-pole response with a right-half-plane zero is recovered} -body {
    set fitted [tzfit::fit [tzfit::read_curve [fm_known_curve]]]
    set out {}
    foreach key {tz0 f0 q fz} {
        set truth [dict get $fm_known $key]
        set off [expr {abs([dict get $fitted $key] / $truth - 1)}]
        lappend out $key [expr {$off < 1e-5 ? "ok" : "off by $off"}]
    }
    lappend out [expr {[dict get $fitted gain_err_db] < 1e-4}] [expr {[dict get $fitted phase_err_deg] < 1e-3}]
} -result {tz0 ok f0 ok q ok fz ok 1 1}

# The derivatives that the descent follows, against central differences of
# the residuals, at least squares and at powers 4 and 8 away from the
# optimum, where each residual r becomes (r/scale)^(power/2) with its sign.
tcltest::test fit_model-fit-slope {each residual's slope matches a finite difference at every power} -body {
    set rows [fm_rows $fm_known [fm_frequencies 1e6 1e9]]
    set p [list [expr {log(2900.0)}] [expr {log(520e6)}] [expr {log(0.7)}] 0.2]
    set h 1e-6
    set out {}
    foreach power {2 4 8} scale {1.0 0.4 2.5} {
        lassign [tzfit::residuals $rows $p $power $scale] r jacobian
        set worst 0.0
        for {set j 0} {$j < 4} {incr j} {
            set up $p
            set down $p
            lset up $j [expr {[lindex $p $j] + $h}]
            lset down $j [expr {[lindex $p $j] - $h}]
            set r_up   [lindex [tzfit::residuals $rows $up $power $scale] 0]
            set r_down [lindex [tzfit::residuals $rows $down $power $scale] 0]
            foreach row $jacobian a $r_up b $r_down {
                set numeric [expr {($a - $b) / (2 * $h)}]
                set analytic [lindex $row $j]
                set off [expr {abs($analytic - $numeric) / max(abs($numeric), 1e-3)}]
                set worst [expr {max($worst, $off)}]
            }
        }
        lappend out $power [expr {$worst < 1e-4 ? "ok" : "off by $worst"}]
    }
    set out
} -result {2 ok 4 ok 8 ok}

tcltest::test fit_model-fit-2 {the command writes a view that says how it was made and reads back} -body {
    set dir [scratch fm_command]
    set view [file join $dir view.txt]
    set code [catch {exec tclsh $fm_tool -out $view tt=[fm_known_curve] ss_125c=[fm_known_curve]} output]
    set fh [open $view r]
    set head [lrange [split [read $fh] \n] 0 3]
    close $fh
    set params [tzfit::read_view $view]
    list $code [regexp -line {^tt\s+3150\.00\s+480\.00\s+0\.6200\s+1700\.0\s+0\.0000 within\s+0\.000 within\s*$} $output] \
        [string match "# Generated by tools/fit_model.tcl*" [lindex $head 0]] \
        [expr {[lindex $head 1] eq "# command: tclsh tools/fit_model.tcl -out $view tt=[fm_known_curve] ss_125c=[fm_known_curve]"}] \
        [regexp "^# run: tt [fm_known_curve], 251 rows, crc32 \[0-9a-f\]{8}$" [lindex $head 2]] \
        [dict keys $params] [lmap key {tz0 f0 q fz} {dict get $params ss_125c $key}]
} -result {0 1 1 1 1 {tt ss_125c} {3150.0 480000000.0 0.62 1700000000.0}}

tcltest::test fit_model-fit-3 {too few points fail and write no view} -body {
    set dir [scratch fm_command]
    set view [file join $dir few.txt]
    set path [fm_write_rows [file join $dir few_curve.txt] \
                  [fm_rows $fm_known [fm_sparse]]]
    set code [catch {exec tclsh $fm_tool -out $view tt=$path} output options]
    list [lindex [dict get $options -errorcode] 2] [file exists $view] [string map [list $path PATH] $output]
} -result {2 0 {fit_model: 19 points from 1 MHz to 700 MHz, at least 20 needed (corner tt)}}

tcltest::test fit_model-fit-4 {a garbled table and a missing file fail the command} -body {
    set dir [scratch fm_command]
    set view [file join $dir garbled_view.txt]
    set rows [fm_rows $fm_known [fm_frequencies 1e5 1e10]]
    set text [string map {e+06 e+0x6} [join [lmap row [lrange $rows 0 120] {format "%.10e %.10e %.10e" {*}$row}] \n]]
    set garbled [write_file [file join $dir garbled.txt] $text\n]
    set code_garbled [catch {exec tclsh $fm_tool -out $view ff_m40c=$garbled} out_garbled options]
    set exit_garbled [lindex [dict get $options -errorcode] 2]
    set code_missing [catch {exec tclsh $fm_tool -out $view tt=[fm_known_curve] ss_125c=[file join $dir absent.txt]} \
                          out_missing options]
    list $exit_garbled [string match {*garbled.txt line 51 is not frequency, real, imaginary:*(corner ff_m40c)} $out_garbled] \
        [lindex [dict get $options -errorcode] 2] [string match {*absent.txt cannot be read (corner ss_125c)} $out_missing] \
        [file exists $view]
} -result {2 1 2 1 0}

tcltest::test fit_model-fit-5 {a fit that does not settle fails} -body {
    set saved $tzfit::iterations
    set tzfit::iterations 1
    set code [catch {tzfit::fit [tzfit::read_curve [fm_known_curve]]} message]
    set tzfit::iterations $saved
    list $code $message
} -result {1 {fit_model: the fit did not converge in 1 iterations (power 2)}}

tcltest::test fit_model-fit-6 {a reversed curve fails} -body {
    set rows [fm_rows $fm_known [fm_frequencies 1e5 1e10]]
    tzfit::fit [lmap row $rows {list [lindex $row 0] [expr {-[lindex $row 1]}] [expr {-[lindex $row 2]}]}]
} -returnCodes error -result {fit_model: the response at 1e+06 Hz has no negative real part, and a bench curve holds -Tz: the source or the outputs are reversed}

# A fourth-order Butterworth response at 400 MHz, which no two-pole model
# follows within the limits.
tcltest::test fit_model-fit-7 {a fit past a limit exits 1, says PAST and still writes its view} -body {
    set dir [scratch fm_command]
    set view [file join $dir past.txt]
    set rows {}
    foreach f [fm_frequencies 1e5 1e10] {
        set d {1.0 0.0}
        foreach k {1 3} {
            set zeta [expr {cos($k * acos(-1) / 8)}]
            set u [expr {$f / 400e6}]
            set d [polelist::mul $d [list [expr {1 - $u * $u}] [expr {2 * $zeta * $u}]]]
        }
        lappend rows [list $f {*}[polelist::div {-3000.0 0.0} $d]]
    }
    set path [fm_write_rows [file join $dir butterworth.txt] $rows]
    set code [catch {exec tclsh $fm_tool -out $view tt=$path} output options]
    list [lindex [dict get $options -errorcode] 2] [regexp -line {^tt .* PAST\s*$} $output] \
        [regexp -line {^1 corner\(s\) past a limit$} $output] [dict keys [tzfit::read_view $view]]
} -result {1 1 1 tt}

tcltest::test fit_model-view-1 {a garbled view line, a bad value and a repeated corner fail} -body {
    set dir [scratch fm_view]
    set out {}
    foreach line {
        {tt 3150 4.8e8 0.62 1.7e9 0.1}
        {tt 3150 4.8e8 0.62 1.7e9 0.1 x}
        {tt 3150 4.8e8 0 1.7e9 0.1 1}
        {t-t 3150 4.8e8 0.62 1.7e9 0.1 1}
        {tt 3150 4.8e8 0.62 1.7e9 0.1 1}
    } {
        set path [write_file [file join $dir view.txt] "# view\ntt 3000 5e8 0.7 0 0 0\n$line\n"]
        catch {tzfit::read_view $path} message
        lappend out [string map [list $path PATH] $message]
    }
    join $out \n
} -result {fit_model: PATH line 3 is not CORNER tz0 f0 q fz gain_err_db phase_err_deg: "tt 3150 4.8e8 0.62 1.7e9 0.1"
fit_model: PATH line 3 is not CORNER tz0 f0 q fz gain_err_db phase_err_deg: "tt 3150 4.8e8 0.62 1.7e9 0.1 x"
fit_model: PATH line 3: tz0, f0 and q must be above 0 and fz at least 0
fit_model: PATH line 3 is not CORNER tz0 f0 q fz gain_err_db phase_err_deg: "t-t 3150 4.8e8 0.62 1.7e9 0.1 1"
fit_model: PATH line 3: corner tt again}

#------------------------------------------------------------------------------
# compiled model
#------------------------------------------------------------------------------

# Two instances, one with the right-half-plane zero and one without.
tcltest::test fit_model-va-1 {the compiled model's AC matches the formula, with and without a zero} -body {
    set dir [scratch fm_va]
    set osdi [fm_osdi]
    set deck [write_file [file join $dir alone.sp] [join [list \
        "* tia_2pole alone" \
        ".model fit_a tia_2pole tz0=3150 f0=480e6 q=0.62 fz=1.7e9" \
        ".model fit_b tia_2pole tz0=2000 f0=300e6 q=1.3 vocm=0.8" \
        "Na inpa inna outpa outna fit_a" \
        "Ia inpa inna dc 0 ac 1" \
        "Nb inpb innb outpb outnb fit_b" \
        "Ib inpb innb dc 0 ac 1" \
        ".control" \
        "pre_osdi '$osdi'" \
        "ac dec 50 1e5 1e10" \
        "let tza = v(outpa) - v(outna)" \
        "let tzb = v(outpb) - v(outnb)" \
        "wrdata tza.txt tza" \
        "wrdata tzb.txt tzb" \
        "op" \
        "print v(outpa) v(outnb) v(inpb)" \
        ".endc" \
        ".end"] \n]\n]
    set log [fm_ngspice $dir $deck]
    set out {}
    foreach name {tza tzb} params [list $fm_known {tz0 2000.0 f0 300e6 q 1.3 fz 0}] {
        set rows [tzfit::read_curve [file join $dir $name.txt]]
        set worst 0.0
        foreach row $rows {
            lassign $row f re im
            set formula [tzfit::response $params $f]
            set off [expr {[polelist::abs [list [expr {$re - [lindex $formula 0]}] [expr {$im - [lindex $formula 1]}]]]
                           / [polelist::abs $formula]}]
            set worst [expr {max($worst, $off)}]
        }
        lappend out $name [llength $rows] [expr {$worst < 1e-6 ? "matches" : "off by $worst"}]
    }
    lappend out [regexp -all -line {^v\(outpa\) = 5\.5\d*e-01$|^v\(outnb\) = 8\.0\d*e-01$|^v\(inpb\) = 5\.5\d*e-01$} $log]
} -result {tza 251 matches tzb 251 matches 3}

#------------------------------------------------------------------------------
# bench
#------------------------------------------------------------------------------

# Runs the bench as signoff would, on the stand-in tia of the cases.
proc fm_run_bench {corner {netlist ""} {unset ""}} {
    set dir [scratch fm_bench_$corner]
    set init [scratch fm_bench_init]
    write_file [file join $init .spiceinit] "set num_threads=1\nset ngbehavior=hsa\n"
    if {$netlist eq ""} {set netlist [file join $::fm_cases standin.spice]}
    set settings [list SPICE_USERINIT_DIR=$init SIGNOFF_CORNER=$corner SIGNOFF_DIR=$dir \
                      SIGNOFF_HEADER=[file join $::fm_cases header.spice] SIGNOFF_NETLIST=$netlist]
    set clear {}
    if {$unset ne ""} {
        set settings [lsearch -all -inline -not -glob $settings $unset=*]
        set clear [list -u $unset]
    }
    set code [catch {exec env {*}$clear {*}$settings tclsh $::fm_bench -osdi [fm_osdi] \
                         -params [file join $::fm_cases standin_params.txt]} output]
    return [list $code $output]
}

tcltest::test fit_model-bench-1 {the bench gives no error for the stand-in's own parameters} -body {
    lassign [fm_run_bench tt] code output
    list $code [regexp -all -line {^gain_err_db = 0\.0000$|^phase_err_deg = 0\.000$} $output]
} -result {0 2}

tcltest::test fit_model-bench-2 {the bench's errors are the formula's for other parameters} -body {
    lassign [fm_run_bench ss_125c] code output
    set rows [fm_rows $fm_known [fm_frequencies 1e5 1e10]]
    set expected [tzfit::errors [fm_rows {tz0 3000.0 f0 5e8 q 0.7 fz 0} [fm_frequencies 1e5 1e10]] $rows]
    list $code [expr {$output eq [format "gain_err_db = %.4f\ngain_err_mhz = %.2f\nphase_err_deg = %.3f\nphase_err_mhz = %.2f" \
                                      [dict get $expected gain_err_db] [expr {[dict get $expected gain_at_hz] / 1e6}] \
                                      [dict get $expected phase_err_deg] [expr {[dict get $expected phase_at_hz] / 1e6}]]}]
} -result {0 1}

tcltest::test fit_model-bench-3 {an unfitted corner, a failed simulation and a missing setting exit 1} -body {
    set broken [write_file [file join [scratch fm_bench_broken] broken.spice] \
                    ".subckt tia inp inn outp outn vdd vss\nNfit inp inn outp outn nomodel\n.ends tia\n"]
    lassign [fm_run_bench ff_m40c] code_corner out_corner
    lassign [fm_run_bench tt $broken] code_broken out_broken
    lassign [fm_run_bench tt "" SIGNOFF_DIR] code_unset out_unset
    list $code_corner [string match "*standin_params.txt holds no fit for corner ff_m40c (it has tt, ss_125c)*" $out_corner] \
        $code_broken [string match "model_bench: ngspice failed at tt: *model.log*" $out_broken] \
        $code_unset [string match "model_bench: SIGNOFF_DIR is not set*" $out_unset]
} -result {1 1 1 1 1 1}
