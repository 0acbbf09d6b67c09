#------------------------------------------------------------------------------
# check_levels.test    Device levels, noise terms and reference startup
#------------------------------------------------------------------------------

source [file join $::divmag_root tests helpers.tcl]
source [file join $::divmag_root tools check_levels.tcl]

set levels_tool [file join $::divmag_root tools check_levels.tcl]
set levels_case [file join $::divmag_root tests cases levels]

proc levels_tool {args} {
    set status [catch {exec [info nameofexecutable] $::levels_tool {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

# A copy of the case folder laid out as a levels run, with each run.txt and
# post.txt named run.log and post.log.
proc levels_copy {name} {
    set dir [file join [scratch levels_$name] case]
    file delete -force $dir
    file copy $::levels_case $dir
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
    return $dir
}

proc levels_case_run {dir} {
    levels_tool -simulate no -out $dir -config [file join $dir levels.toml]
}

proc levels_edit {path from to} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set count [regsub -line -- $from $text $to text]
    if {$count != 1} {
        error "$path: \"$from\" matched $count lines"
    }
    write_file $path $text
}

# Failure lines, without the folder part of their messages.
proc levels_failures {output dir} {
    set lines {}
    foreach line [split $output \n] {
        if {[string match "FAIL *" $line]} {
            lappend lines [regsub -all {\s+} [string map [list $dir/ {}] $line] { }]
        }
    }
    return $lines
}

proc levels_text {path} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

#------------------------------------------------------------------------------
# verdicts
#------------------------------------------------------------------------------

tcltest::test check_levels-margin-limit {50 mV passes, 49.9 mV fails and is named} -body {
    set pass [levels::margin {Ma 300 Mb 50.0}]
    set fail [levels::margin {Ma 300 Mb 49.9}]
    list [dict get $pass pass] [dict get $fail pass] [dict get $fail message]
} -result {1 0 {Vds - Vdsat below 50.0 mV: Mb 49.9 mV}}

tcltest::test check_levels-margin-least {the least of unequal margins, in either order} -body {
    lmap pairs {{Ma 80 Mb 60.5 Mc 70} {Mc 70 Mb 60.5 Ma 80} {Mb 60.5 Ma 80} {Ma 80 Mb 60.5}} {
        set result [levels::margin $pairs]
        list [dict get $result device] [dict get $result value]
    }
} -result {{Mb 60.5} {Mb 60.5} {Mb 60.5} {Mb 60.5}}

tcltest::test check_levels-margin-every {each device below the limit is named} -body {
    dict get [levels::margin {Ma 49 Mb 80 Mc -3.5}] message
} -result {Vds - Vdsat below 50.0 mV: Ma 49.0 mV, Mc -3.5 mV}

tcltest::test check_levels-startup-limit {2.0 percent passes, 2.01 fails, either way} -body {
    lmap err {2.0 -2.0 2.01 -2.01} {dict get [levels::startup $err] pass}
} -result {1 1 0 0}

# Terms of 60 and 80 nA add up to 100 nA; one term 0.19 percent off the
# total passes and 0.21 percent fails, either way.
tcltest::test check_levels-terms-sum {group terms against the total} -body {
    list [dict get [levels::terms 100 {60 80}] pass] \
        {*}[lmap term {100.19 99.81 100.21 99.79} {dict get [levels::terms 100 [list $term]] pass}] \
        [dict get [levels::terms 100 {60 81}] message]
} -result {1 1 1 0 0 {group terms add up to 100.8 nA against irn_na 100 nA}}

tcltest::test check_levels-devices {every transistor of tia_amp has a figure name} -body {
    set devices [levels::transistors]
    list [dict get $devices m_mt4] [dict get $devices m_mrout] [expr {[dict size $devices] > 30}] \
        [expr {[dict exists $devices m_qa] || [dict exists $devices m_rsp]}]
} -result {Mt4 Mrout 1 0}

#------------------------------------------------------------------------------
# command line
#------------------------------------------------------------------------------

tcltest::test check_levels-cli-pass {the case folder passes every check} -body {
    lassign [levels_case_run [levels_copy clean]] status output
    set lines [split $output \n]
    list $status [lindex $lines end] \
        [llength [lsearch -all -regexp $lines {^(tt|ss_125c|ff_m40c) +[0-9.]+ +M[a-z0-9]+ +[-+][0-9.]+ +[-+][0-9.]+% +pass$}]] \
        [lsearch -inline -regexp $lines {^ff_m40c }]
} -result {0 {9 of 9 checks passed, 0 failed} 3 {ff_m40c                      78.8  Mea              -0.0000       +0.001%  pass}}

tcltest::test check_levels-cli-margin {a device below 50 mV fails with its corner and value} -body {
    set dir [levels_copy low]
    levels_edit [file join $dir spec levels ss_125c run.log] {^m_mt4 = .*$} {m_mt4 = 4.9900000000e+01}
    lassign [levels_case_run $dir] status output
    list $status [levels_failures $output $dir] [lindex [split $output \n] end]
} -result {1 {{FAIL margin ss_125c Vds - Vdsat below 50.0 mV: Mt4 49.9 mV}} {8 of 9 checks passed, 1 failed}}

tcltest::test check_levels-cli-corner {a missing corner fails every check there} -body {
    set dir [levels_copy no_corner]
    foreach bench {levels terms startup_ref} {
        file delete -force [file join $dir spec $bench ff_m40c]
    }
    lassign [levels_case_run $dir] status output
    list $status [levels_failures $output $dir] [lindex [split $output \n] end]
} -result {1 {{FAIL margin ff_m40c spec/levels/ff_m40c/run.log is missing} {FAIL terms ff_m40c spec/terms/ff_m40c/post.log is missing} {FAIL startup ff_m40c spec/startup_ref/ff_m40c/run.log is missing}} {6 of 9 checks passed, 3 failed}}

tcltest::test check_levels-cli-garbled {a garbled figure fails} -body {
    set dir [levels_copy garbled]
    levels_edit [file join $dir spec levels tt run.log] {^m_m3p = .*$} {m_m3p = 4.6134O+02}
    lassign [levels_case_run $dir] status output
    list $status [levels_failures $output $dir] [lindex [split $output \n] end]
} -match glob -result {1 {{FAIL margin tt spec/levels/tt/run.log:*: m_m3p = "4.6134O+02" is not a number}} {8 of 9 checks passed, 1 failed}}

tcltest::test check_levels-cli-file {a missing file fails} -body {
    set dir [levels_copy no_file]
    file delete [file join $dir spec terms ss_125c post.log]
    lassign [levels_case_run $dir] status output
    list $status [levels_failures $output $dir] [lindex [split $output \n] end]
} -result {1 {{FAIL terms ss_125c spec/terms/ss_125c/post.log is missing}} {8 of 9 checks passed, 1 failed}}

tcltest::test check_levels-cli-device {a device without its figure fails} -body {
    set dir [levels_copy no_device]
    levels_edit [file join $dir spec levels tt run.log] {^m_msu = .*\n} {}
    lassign [levels_case_run $dir] status output
    levels_failures $output $dir
} -result {{FAIL margin tt spec/levels/tt/run.log has no figure m_msu}}

tcltest::test check_levels-cli-startup {a reference current 2.01 percent off fails, 2.0 passes} -body {
    set dir [levels_copy startup]
    levels_edit [file join $dir spec startup_ref tt run.log] {^iref_err_pct = .*$} {iref_err_pct = 2.0}
    levels_edit [file join $dir spec startup_ref ss_125c run.log] {^iref_err_pct = .*$} {iref_err_pct = -2.01}
    lassign [levels_case_run $dir] status output
    list $status [levels_failures $output $dir] [lsearch -inline -regexp [split $output \n] {^tt }]
} -result {1 {{FAIL startup ss_125c reference current at 5 us -2.010 % from its operating point, more than 2 %}} {tt                          137.2  Mt4              +2.0000       +0.011%  pass}}

# The post script prints what it has and then its error, which signoff
# keeps in the same log.
tcltest::test check_levels-cli-post {the noise script's error fails the corner} -body {
    set dir [levels_copy post]
    set path [file join $dir spec terms tt post.log]
    write_file $path "noise_sink_na = 53.59\nnoise_terms: device terms add up to 1.9e-07 A against inoise_total 1.77e-07 A\n"
    lassign [levels_case_run $dir] status output
    levels_failures $output $dir
} -result {{FAIL terms tt spec/terms/tt/post.log:2: noise_terms: device terms add up to 1.9e-07 A against inoise_total 1.77e-07 A}}

tcltest::test check_levels-cli-sum {group terms that miss the total fail} -body {
    set dir [levels_copy sum]
    levels_edit [file join $dir spec terms ff_m40c post.log] {^noise_cg_na = .*$} {noise_cg_na = 115}
    lassign [levels_case_run $dir] status output
    levels_failures $output $dir
} -result {{FAIL terms ff_m40c group terms add up to 175.1 nA against irn_na 171.2 nA}}

tcltest::test check_levels-cli-error {an ngspice error in a run fails it} -body {
    set dir [levels_copy error]
    set path [file join $dir spec startup_ref ff_m40c run.log]
    write_file $path "Error: no such vector iref\n[levels_text $path]"
    lassign [levels_case_run $dir] status output
    levels_failures $output $dir
} -result {{FAIL startup ff_m40c spec/startup_ref/ff_m40c/run.log:1: Error: no such vector iref}}

tcltest::test check_levels-cli-option {an unknown option fails with the usage} -body {
    levels_tool -corner tt
} -result {1 {check_levels: unknown option "-corner"
usage: tclsh tools/check_levels.tcl [-config FILE] [-out DIR] [-jobs N] [-simulate yes|no]}}

#------------------------------------------------------------------------------
# configurations
#------------------------------------------------------------------------------

# The specification's corners, then each crossing corner that the
# specification does not name, every field equal, and the two cold corners
# at the low supply of the fifth review's case 33, which only the levels
# rule holds.
tcltest::test check_levels-corners {levels.toml holds the specification and crossing corners and the two cold low-supply corners} -body {
    set want {}
    foreach file {tia.limits.toml crossing.toml} {
        foreach corner [corners::read [file join $::divmag_root signoff $file]] {
            if {![dict exists $want [dict get $corner name]]} {
                dict set want [dict get $corner name] $corner
            }
        }
    }
    foreach name {ss_m40c ff_m40c} {
        set corner [dict get $want $name]
        dict set corner name ${name}_171
        dict set corner vdd 1.71
        dict set want ${name}_171 $corner
    }
    set got {}
    foreach corner [corners::read [file join $::divmag_root signoff levels.toml]] {
        dict set got [dict get $corner name] $corner
    }
    set wrong {}
    foreach name [lsort -unique [concat [dict keys $want] [dict keys $got]]] {
        if {![dict exists $got $name] || ![dict exists $want $name]
                || [lsort -stride 2 [dict get $got $name]] ne [lsort -stride 2 [dict get $want $name]]} {
            lappend wrong $name
        }
    }
    list [dict size $got] $wrong
} -result {11 {}}

# Benches of a configuration whose control block probes a device or writes
# every noise vector, or that run a post script.
proc levels_probing {config} {
    set out {}
    set name ""
    set text [levels_text $config]
    foreach record [corners::toml_records $config $text] {
        lassign $record section number key parsed
        if {$section ne "\[\[bench\]\]"} {continue}
        switch -- $key {
            name {set name [lindex $parsed 1]}
            deck {
                set sch [file join $::divmag_root benches tia [file rootname [file tail [lindex $parsed 1]]].sch]
                set control ""
                regexp {value="[^"]*?(\.control.*?\.endc)} [levels_text $sch] -> control
                if {$control eq ""} {error "bench $name: no control block in $sch"}
                if {[string first @ $control] >= 0 || [string match "*print all*" $control]} {
                    lappend out $name
                }
            }
            post {lappend out $name:post}
        }
    }
    return $out
}

# No bench of signoff/tia.toml probes a device, since every one runs on the
# extracted tia; a bench that probes fails here.
tcltest::test check_levels-split {sign-off benches print port quantities, the levels benches probe} -body {
    list [levels_probing [file join $::divmag_root signoff tia.toml]] \
        [levels_probing [file join $::divmag_root signoff levels.toml]]
} -result {{} {levels terms terms:post startup_ref}}
