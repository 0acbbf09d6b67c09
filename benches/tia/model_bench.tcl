#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# model_bench.tcl    Two-pole model against the extracted tia
#------------------------------------------------------------------------------

# The extracted tia and the compiled model share one AC run, each with its
# own source, photodiode and load capacitors. The extracted curve is kept
# as tz_extracted.txt in the run folder, which tools/fit_model.tcl reads.

source [file join [file dirname [file normalize [info script]]] .. .. tools fit_model.tcl]

namespace eval modelbench {
    variable root   [file normalize [file join [file dirname [info script]] .. ..]]
    variable osdi   build/models/tia_2pole.osdi
    variable params models/tia_2pole_params.txt
    variable usage  {usage: tclsh benches/tia/model_bench.tcl [-osdi OSDI] [-params VIEW]}

    # ngspice log lines that void a run
    variable failures {(?i)^\s*(error\M(?!\s*=)|fatal\M)|simulation\(s\) aborted|interrupted due to error|timestep too small|no such command|is not a valid .* line, ignored|^undefined parameter|unable to open|unable to find definition|unknown model type|too (few|many) parameters for subcircuit}
}

proc modelbench::fail {message} {
    error "model_bench: $message"
}

proc modelbench::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set; the bench runs under signoff"
    }
    return $::env($name)
}

# The deck at one corner. Without fitted parameters it holds the extracted
# tia alone, so that its curve can still be fitted.
proc modelbench::deck {header netlist osdi fitted} {
    set lines [list \
        "* divmag tia two-pole model against the extracted tia" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        "" \
        "* extracted amplifier" \
        "xdut  inp  inn  outp  outn  vdd 0 tia" \
        "Vvdd  vdd  0    {vdd}" \
        "Cpdp  inp  0    {cpd}" \
        "Cpdn  inn  0    {cpd}" \
        "Clp   outp 0    {cload}" \
        "Cln   outn 0    {cload}" \
        "Iin   inp  inn  dc 0 ac 1"]
    set control [list \
        "pre_osdi '$osdi'" \
        "ac dec 50 1e5 1e10" \
        "let tz_extracted = v(outp) - v(outn)" \
        "wrdata tz_extracted.txt tz_extracted"]

    if {[dict size $fitted] > 0} {
        dict with fitted {}
        lappend lines \
            "" \
            "* two-pole model" \
            [format ".model tia_fit tia_2pole tz0=%.9g f0=%.9g q=%.9g fz=%.9g" $tz0 $f0 $q $fz] \
            "Nmod  minp minn moutp moutn tia_fit" \
            "Cmpdp minp 0    {cpd}" \
            "Cmpdn minn 0    {cpd}" \
            "Cmlp  moutp 0   {cload}" \
            "Cmln  moutn 0   {cload}" \
            "Imod  minp minn dc 0 ac 1"
        lappend control \
            "let tz_model = v(moutp) - v(moutn)" \
            "wrdata tz_model.txt tz_model"
    }
    return [join [list {*}$lines "" ".control" {*}$control ".endc" ".end"] \n]\n
}

proc modelbench::run {argv} {
    variable root
    variable osdi
    variable params
    variable usage
    variable failures

    foreach {option value} $argv {
        switch -- $option {
            -osdi   {set osdi $value}
            -params {set params $value}
            default {fail $usage}
        }
    }
    if {[llength $argv] % 2} {fail $usage}

    set corner  [setting SIGNOFF_CORNER]
    set dir     [setting SIGNOFF_DIR]
    set header  [file normalize [setting SIGNOFF_HEADER]]
    set netlist [file normalize [setting SIGNOFF_NETLIST]]
    set osdi    [file normalize [file join $root $osdi]]
    set params  [file normalize [file join $root $params]]
    if {![file isfile $osdi]} {
        fail "$osdi is missing; make build/models/tia_2pole.osdi compiles it"
    }

    set view [tzfit::read_view $params]
    set fitted [dict create]
    if {[dict exists $view $corner]} {
        set fitted [dict get $view $corner]
    }

    # signoff's start-up file is found through SPICE_USERINIT_DIR, and a
    # .spiceinit in the run folder would take its place
    file mkdir $dir
    set fh [open [file join $dir model.sp] w]
    puts -nonewline $fh [deck $header $netlist $osdi $fitted]
    close $fh
    foreach name {tz_extracted.txt tz_model.txt} {
        file delete -force [file join $dir $name]
    }

    set here [pwd]
    cd $dir
    set code [catch {exec ngspice -b model.sp >& model.log} message]
    cd $here
    set fh [open [file join $dir model.log] r]
    set log [read $fh]
    close $fh
    set bad [lsearch -all -inline -regexp [split $log \n] $failures]
    if {$code} {lappend bad $message}
    if {[llength $bad] > 0} {
        fail "ngspice failed at $corner: [join [lrange $bad 0 2] {; }]; see [file join $dir model.log]"
    }

    set extracted [tzfit::read_curve [file join $dir tz_extracted.txt]]
    if {[dict size $fitted] == 0} {
        fail "$params holds no fit for corner $corner (it has [join [dict keys $view] {, }]); the extracted curve is in [file join $dir tz_extracted.txt]"
    }
    set model [tzfit::read_curve [file join $dir tz_model.txt]]
    return [tzfit::errors $model $extracted]
}

proc modelbench::main {argv} {
    if {[catch {run $argv} errs]} {
        puts stderr $errs
        return 1
    }
    dict with errs {
        puts [format "gain_err_db = %.4f" $gain_err_db]
        puts [format "gain_err_mhz = %.2f" [expr {$gain_at_hz / 1e6}]]
        puts [format "phase_err_deg = %.3f" $phase_err_deg]
        puts [format "phase_err_mhz = %.2f" [expr {$phase_at_hz / 1e6}]]
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [modelbench::main $::argv]
}
