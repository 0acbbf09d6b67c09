#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# bias_study.tcl    Spread of the bias chain's branch currents against area
#------------------------------------------------------------------------------

# Each variant is design/tia with some devices of the bias chain resized.
# Its schematic netlist (tia::spice_top of the edited params) is run by
# signoff sim --schematic on the bias bench: fixed-seed mismatch samples at
# tt and ss_m40c and the nominal run at each. `study` tabulates, for each
# variant, each branch current's sigma over mean and the least sample's
# bandwidth over the nominal at ss_m40c (make bias-study); `rows` judges
# the project's stretch rows of the bias chain on the committed sizes and
# checks each spread against signoff sim's own sigma (make bias-rows).
# A variant with another count of instances can draw other mismatch values
# for the devices after them in the netlist, so two variants can differ by
# more than their change alone.

source [file join [file dirname [file normalize [info script]]] check_figures.tcl]

namespace eval study {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable usage {usage: tclsh tools/bias_study.tcl study|rows [-out DIR] [-jobs N] [-variants NAME,NAME]}

    # corner and samples of each spread; the bandwidth ratio is judged at
    # the cold corner
    variable runs {tt 40 ss_m40c 20}
    variable cold ss_m40c

    # The project's stretch rows of the bias chain, on the schematic:
    # name, figure, corner, limit, sense, about. The spreads are sigma over
    # mean; the ratio is the least sample's bandwidth over the nominal.
    variable limits {
        reference_spread iref      tt      0.05 max "current delivered by the reference through Mrout"
        cg_spread        cgp       tt      0.05 max "current of the CG device of the p half"
        bw_ratio_cold    bw_ratio  ss_m40c 0.93 min "least of 20 samples' bandwidth over the nominal"
    }
    # signoff sim's own sigma of a figure against the study's, n - 1 either
    # way round
    variable sigma_tol 0.03

    # branch currents of the bias bench, in the table's order
    variable branches {iptat iref pref rsrc rep cgp cgn t1 t2 t3 t4 bsp bsn osp osn}

    # Each group's sizes before the study, one edit each: {device|resistor|
    # replica ROLE SPEC}, which replaces that entry of params.tcl whole.
    variable earlier {
        ref_source  {device   ref_source  {type pfet_01v8 w 40     l 4    nf 4}}
        ref_out     {device   ref_out     {type pfet_01v8 w 100    l 4    nf 10}}
        ref_pair    {device   ref_pair    {type nfet_01v8 w 16     l 4    nf 2}}
        ref_ptat    {resistor ref_ptat    {width 1p41 units 1 length 10.785}}
        ref_shift   {resistor ref_shift   {width 1p41 units 3 length 13.500}}
        cg_replica  {device   cg_replica  {type nfet_01v8 w 3.56   l 0.15 nf 4}}
        rep_source  {device   rep_source  {type pfet_01v8 w 94.2   l 0.5  nf 20}}
        ratio       {replica  ratio 8}
        ch1_tail    {device   ch1_tail    {type nfet_01v8 w 201.6  l 0.5  nf 48}}
        ch1_tfb     {device   ch1_tfb     {type nfet_01v8 w 201.6  l 0.5  nf 48}}
        ch2_tfb     {device   ch2_tfb     {type nfet_01v8 w 201.6  l 0.5  nf 48}}
        buf_sink    {device   buf_sink    {type nfet_01v8 w 100.8  l 0.5  nf 24}}
        out_sink    {device   out_sink    {type nfet_01v8 w 100.8  l 0.5  nf 24}}
        bias_ref    {device   bias_ref    {type nfet_01v8 w 16.8   l 0.5  nf 4}}
        bias_nfet   {device   bias_nfet   {type nfet_01v8 w 16.8   l 0.5  nf 4}}
        start_pull  {device   start_pull  {type nfet_01v8 w 4.2    l 0.5  nf 4}}
    }

    # Variants in the order of the table, each {about BACK EDITS}: the
    # groups of `earlier` taken back (all for *), then further edits. Each
    # no_ variant takes one group of the committed sizes back to its size
    # before the study, keeping what the others rely on; the last two try
    # more.
    variable variants {
        committed {"params.tcl as committed" {} {}}
        before    {"every group at its size before the study" * {}}
        no_core   {"the core sources Mpa and Mpb at half the width, and Mrout back at L 4 um"
                   {ref_source ref_out} {}}
        no_amp    {"the error amplifier's pair Mea and Meb back at a quarter of the gate area"
                   {ref_pair} {}}
        no_res    {"Rptat and Rsh back on the 1p41 body at the same resistance"
                   {ref_ptat} {{resistor ref_shift {width 1p41 units 2 length 13.500}}}}
        no_rep    {"the replica back at an eighth of the CG current, Mrep and Mrsrc at half the width"
                   {cg_replica rep_source ratio} {}}
        no_unit   {"the nfet mirror unit back at W 4.2 um, the currents kept"
                   {ch1_tail ch1_tfb buf_sink out_sink bias_ref bias_nfet}
                   {{device ch2_tfb {type nfet_01v8 w 176.4 l 0.5 nf 42}}}}
        pbias2    {"Mpref and the pfet diode Mpdio at twice the units, so the pbias branch carries twice the current"
                   {} {{device bias_nfet {type nfet_01v8 w 50.4 l 0.5 nf 8}}
                       {device bias_pdiode {type pfet_01v8 w 150.72 l 0.5 nf 32}}}}
        core_x2   {"Mpa, Mpb and Mrout at twice the committed gate area"
                   {} {{device ref_source {type pfet_01v8 w 160 l 4 nf 16}}
                       {device ref_out {type pfet_01v8 w 180 l 2 nf 20}}}}
    }
}

# The edits of one variant: its groups taken back to `earlier`, then its
# own edits. A group that `earlier` lacks fails.
proc study::edits {name} {
    variable variants
    variable earlier
    if {![dict exists $variants $name]} {error "bias_study: no variant \"$name\""}
    lassign [dict get $variants $name] about back more
    if {$back eq "*"} {set back [dict keys $earlier]}
    set out {}
    foreach group $back {
        if {![dict exists $earlier $group]} {
            error "bias_study: variant $name takes back $group, which has no earlier size"
        }
        lappend out [dict get $earlier $group]
    }
    return [concat $out $more]
}

#------------------------------------------------------------------------------
# variants
#------------------------------------------------------------------------------

# Gate area of the MOS devices and body area of the resistors of one
# device list, in um2.
proc study::area {records} {
    set total 0.0
    foreach record $records {
        lassign $record name kind values
        switch -- $kind {
            nfet - pfet {
                set total [expr {$total + [dict get $values W] * [dict get $values L]}]
            }
            res {
                set width [string map {p .} [dict get $values width]]
                set total [expr {$total + $width * [dict get $values L]}]
            }
        }
    }
    return $total
}

# The device list and netlist of design/tia with the edits applied, from
# an interpreter of its own. An edit of an entry that params.tcl lacks, or
# of an unknown kind, fails.
proc study::design {edits} {
    variable root
    set child [interp create]
    try {
        $child eval [list source [file join $root design tia circuit.tcl]]
        foreach edit $edits {
            if {[llength $edit] != 3} {
                error "bias_study: edit \"$edit\" is not KIND ROLE SPEC"
            }
            lassign $edit kind role spec
            if {$kind ni {device resistor replica}} {
                error "bias_study: edit kind \"$kind\" is not device, resistor or replica"
            }
            if {![dict exists [$child eval {set tia::params}] $kind $role]} {
                error "bias_study: params.tcl has no $kind $role"
            }
            $child eval [list dict set tia::params $kind $role $spec]
        }
        return [dict create records [$child eval tia::amp_records] netlist [$child eval tia::spice_top]]
    } finally {
        interp delete $child
    }
}

# A configuration for signoff sim: signoff/levels.toml up to its benches,
# with the schematic taken from `schematic`, and the bias bench.
proc study::config {path schematic} {
    variable root
    set fh [open [file join $root signoff levels.toml] r]
    set text [read $fh]
    close $fh
    set cut [string first "\[\[bench\]\]" $text]
    if {$cut < 0} {error "bias_study: signoff/levels.toml has no bench"}
    set head [string range $text 0 [expr {$cut - 1}]]
    if {![regsub -line {^schematic\s*=\s*"[^"]*"} $head "schematic = \"$schematic/{cell}.spice\"" head]} {
        error "bias_study: signoff/levels.toml has no schematic line"
    }
    append head "\[\[bench\]\]\nname = \"bias\"\ndeck = \"build/benches/tia/bias.spice\"\n"
    set fh [open $path w]
    puts -nonewline $fh $head
    close $fh
    return $path
}

# Runs the bias bench at one corner, with samples or nominal, and keeps
# what signoff sim printed in sim.log of the folder.
proc study::simulate {config out corner samples jobs} {
    set command [list signoff sim $config bias --schematic --corner $corner -j $jobs --out $out]
    if {$samples > 0} {lappend command --samples $samples}
    set failed [catch {exec {*}$command 2>@1} output]
    file mkdir $out
    set fh [open [file join $out sim.log] w]
    puts $fh $output
    close $fh
    if {$failed} {
        error "bias_study: signoff sim failed at $corner: [lindex [split $output \n] end]"
    }
}

#------------------------------------------------------------------------------
# figures
#------------------------------------------------------------------------------

# Mean and sigma over mean (sigma with n - 1) of at least two numbers.
proc study::spread {values} {
    set n [llength $values]
    if {$n < 2} {error "bias_study: a spread needs at least two samples, got $n"}
    foreach value $values {
        if {![string is double -strict $value]} {error "bias_study: \"$value\" is not a number"}
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($n)}]
    if {$mean == 0} {error "bias_study: the mean is zero"}
    set sum 0.0
    foreach value $values {set sum [expr {$sum + ($value - $mean) ** 2}]}
    return [list $mean [expr {sqrt($sum / ($n - 1)) / abs($mean)}]]
}

# The figures of every sample run of one bench folder, {name values}.
# Every sample from 1 to count must be there and print every name.
proc study::samples {folder corner count names} {
    set values [dict create]
    foreach name $names {dict set values $name {}}
    for {set k 1} {$k <= $count} {incr k} {
        set row [figures::pick [file join $folder ${corner}_sample_$k run.log] $names]
        foreach name $names value $row {dict lappend values $name $value}
    }
    return $values
}

# Least sample over the nominal value.
proc study::least_ratio {values nominal} {
    if {$nominal <= 0} {error "bias_study: the nominal value must be above zero, got $nominal"}
    if {[llength $values] == 0} {error "bias_study: no sample to take the least of"}
    return [expr {double([tcl::mathfunc::min {*}$values]) / $nominal}]
}

# The sigma that signoff sim printed for one figure in its summary line,
# "NAME=LOW..HIGH(sigma S)".
proc study::printed_sigma {path name} {
    if {![file isfile $path]} {error "bias_study: $path is missing"}
    set fh [open $path r]
    set text [read $fh]
    close $fh
    if {![regexp "(?:^|\[ ,:\])$name=\\S+?\\(sigma (\[^)\]+)\\)" $text - sigma]
            || ![string is double -strict $sigma]} {
        error "bias_study: $path prints no sigma of $name"
    }
    return $sigma
}

# Second check of a spread: signoff sim's sigma of the same samples
# against the study's, within sigma_tol either way.
proc study::sigma_check {mean ratio printed} {
    variable sigma_tol
    set own [expr {$mean * $ratio}]
    if {$printed <= 0 || $own <= 0} {error "bias_study: a sigma of zero cannot be compared"}
    set off [expr {$own / $printed - 1}]
    return [dict create own $own printed $printed off $off pass [expr {abs($off) <= $sigma_tol}]]
}

# One variant's figures: each branch's mean and sigma/mean at each corner
# and the least bandwidth over the nominal.
proc study::measure {folder} {
    variable runs
    variable branches
    set names [lmap branch $branches {set branch i_${branch}_ua}]
    set row [dict create]
    foreach {corner count} $runs {
        set values [samples [file join $folder $corner spec bias] $corner $count [list {*}$names bw_3db_mhz]]
        foreach branch $branches name $names {
            dict set row $corner $branch [spread [dict get $values $name]]
        }
        lassign [figures::pick [file join $folder ${corner}_nominal spec bias $corner run.log] bw_3db_mhz] bw
        dict set row $corner bw_nominal $bw
        dict set row $corner bw_least [tcl::mathfunc::min {*}[dict get $values bw_3db_mhz]]
        dict set row $corner bw_ratio [least_ratio [dict get $values bw_3db_mhz] $bw]
    }
    return $row
}

# A row's verdict: met at the limit, missed just past it.
proc study::verdict {value limit sense} {
    switch -- $sense {
        max {return [expr {$value <= $limit ? "met" : "missed"}]}
        min {return [expr {$value >= $limit ? "met" : "missed"}]}
    }
    error "bias_study: sense \"$sense\" is not max or min"
}

# The figure of a row from a measured variant.
proc study::row_value {row figure corner} {
    if {$figure eq "bw_ratio"} {return [dict get $row $corner bw_ratio]}
    return [lindex [dict get $row $corner $figure] 1]
}

#------------------------------------------------------------------------------
# tables
#------------------------------------------------------------------------------

# One table a corner: each branch's sigma over mean in percent, and at the
# cold corner the least bandwidth over the nominal.
proc study::table {rows} {
    variable branches
    variable runs
    variable cold
    set lines {}
    foreach {corner count} $runs {
        lappend lines "Sigma over mean in percent at $corner, $count samples:" ""
        set head "| variant | added area (um2) | [join $branches { | }] |"
        set rule "|---|---|[string repeat ---| [llength $branches]]"
        if {$corner eq $cold} {
            append head " least / nominal BW |"
            append rule "---|"
        }
        lappend lines $head $rule
        foreach {name row} $rows {
            set line "| $name | [format %.0f [dict get $row added]] |"
            foreach branch $branches {
                append line [format " %.2f |" [expr {100 * [lindex [dict get $row $corner $branch] 1]}]]
            }
            if {$corner eq $cold} {
                append line [format " %.3f (%.1f / %.1f MHz) |" [dict get $row $cold bw_ratio] \
                                 [dict get $row $cold bw_least] [dict get $row $cold bw_nominal]]
            }
            lappend lines $line
        }
        lappend lines ""
    }
    return [join $lines \n]
}

#------------------------------------------------------------------------------
# command line
#------------------------------------------------------------------------------

# Builds, runs and measures one variant in its own folder.
proc study::run_variant {name out jobs base_area} {
    variable variants
    variable runs
    set about [lindex [dict get $variants $name] 0]
    set design [design [edits $name]]
    set folder [file join $out $name]
    file delete -force $folder
    file mkdir [file join $folder schematic]
    foreach cell {tia tia_amp tia_fb} {
        set fh [open [file join $folder schematic $cell.spice] w]
        puts -nonewline $fh [dict get $design netlist]
        close $fh
    }
    set config [config [file join $folder bias.toml] [file join $folder schematic]]
    foreach {corner count} $runs {
        simulate $config [file join $folder $corner] $corner $count $jobs
        simulate $config [file join $folder ${corner}_nominal] $corner 0 $jobs
    }
    set row [measure $folder]
    dict set row added [expr {[area [dict get $design records]] - $base_area}]
    dict set row about $about
    return $row
}

proc study::main {arguments} {
    variable root
    variable variants
    variable limits
    set mode [lindex $arguments 0]
    if {$mode ni {study rows}} {error $::study::usage}
    set out [file join $root build [expr {$mode eq "study" ? "bias_study" : "bias_rows"}]]
    set jobs 4
    set chosen [expr {$mode eq "study" ? [dict keys $variants] : "committed"}]
    set arguments [lrange $arguments 1 end]
    if {[llength $arguments] % 2} {error $::study::usage}
    foreach {key value} $arguments {
        switch -- $key {
            -out      {set out [file normalize $value]}
            -jobs     {
                if {![string is integer -strict $value] || $value < 1} {error "bias_study: -jobs must be a whole number above zero"}
                set jobs $value
            }
            -variants {
                if {$mode ne "study"} {error "bias_study: -variants is for the study"}
                set chosen [split $value ,]
            }
            default   {error "bias_study: unknown option \"$key\"\n$::study::usage"}
        }
    }
    foreach name $chosen {
        if {![dict exists $variants $name]} {error "bias_study: no variant \"$name\""}
    }
    file mkdir $out
    set base_area [area [dict get [design {}] records]]

    if {$mode eq "study"} {
        set rows {}
        foreach name $chosen {
            set row [run_variant $name $out $jobs $base_area]
            lappend rows $name $row
            puts "$name: [dict get $row about]"
        }
        set text [table $rows]
        set fh [open [file join $out table.md] w]
        puts $fh $text
        close $fh
        puts $text
        return 0
    }

    # the rows on the committed sizes, and the second check of each spread
    set row [run_variant committed $out $jobs $base_area]
    puts [format "%-17s %-8s %10s %8s  %-7s %s" row corner figure limit verdict about]
    foreach {name figure corner limit sense about} $limits {
        set value [row_value $row $figure $corner]
        puts [format "%-17s %-8s %10.4f %8s  %-7s %s" $name $corner $value \
                  "[expr {$sense eq "max" ? "<=" : ">="}] $limit" [verdict $value $limit $sense] $about]
    }
    puts ""
    set failed 0
    foreach {name figure corner limit sense about} $limits {
        if {$figure eq "bw_ratio"} continue
        lassign [dict get $row $corner $figure] mean ratio
        set check [sigma_check $mean $ratio \
                       [printed_sigma [file join $out committed $corner sim.log] i_${figure}_ua]]
        puts [format "second check %-17s sigma %.4g uA, signoff sim %.4g uA, %+.2f %% (%s)" $name \
                  [dict get $check own] [dict get $check printed] [expr {100 * [dict get $check off]}] \
                  [expr {[dict get $check pass] ? "pass" : "FAIL"}]]
        if {![dict get $check pass]} {incr failed}
    }
    return [expr {$failed ? 1 : 0}]
}

if {[info exists argv0]
        && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {study::main $argv} result]} {
        puts stderr $result
        exit 1
    }
    exit $result
}
