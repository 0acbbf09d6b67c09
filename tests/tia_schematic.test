#------------------------------------------------------------------------------
# tia_schematic.test    Generated schematics, netlists and noise terms
#------------------------------------------------------------------------------

source [file join $::divmag_root tests helpers.tcl]
source [file join $::divmag_root design tia circuit.tcl]
source [file join $::divmag_root benches tia noise_terms.tcl]

proc read_text {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# Files that differ between two folders, of the given names.
proc differing {dir_a dir_b names} {
    set out {}
    foreach name $names {
        if {[read_text [file join $dir_a $name]] ne [read_text [file join $dir_b $name]]} {
            lappend out $name
        }
    }
    return $out
}

proc xschem_netlist {sch outdir {subckt 1}} {
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
    # xschem keeps only the last --tcl option
    set tcl "append XSCHEM_LIBRARY_PATH :[file join $::divmag_root design tia]"
    if {$subckt} {append tcl "; set top_is_subckt 1"}
    exec xschem --rcfile $rc -q -x -n -s --tcl $tcl -o $outdir $sch 2>@1
    return [file join $outdir [file rootname [file tail $sch]].spice]
}

# Device lines of a netlist as {name nets values}, continuation lines
# joined and quoted expressions dropped.
proc device_lines {text} {
    set text [regsub -all {\n\+} $text " "]
    set out {}
    foreach line [split $text \n] {
        if {![regexp {^X(\S+)\s+(.*)$} $line -> name rest]} {continue}
        regsub -all {'[^']*'} $rest {} rest
        set words [regexp -all -inline {\S+} $rest]
        set model [lsearch -inline -glob $words sky130_fd_pr__*]
        if {$model eq ""} {continue}
        set at [lsearch -exact $words $model]
        set values [dict create model $model]
        foreach word [lrange $words [expr {$at + 1}] end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {dict set values [string tolower $key] $value}
        }
        lappend out [list $name [lrange $words 0 [expr {$at - 1}]] $values]
    }
    return $out
}

#------------------------------------------------------------------------------
# generated files
#------------------------------------------------------------------------------

tcltest::test tia-sch-1 {the committed schematics and symbols are those params.tcl generates} -body {
    set dir [scratch tia_sch_regen]
    exec tclsh [file join $::divmag_root design tia make_schematics.tcl] $dir
    differing $dir [file join $::divmag_root design tia] \
        {tia.sch tia_amp.sch tia_fb.sch tia.sym tia_amp.sym tia_fb.sym}
} -result {}

# Every file the script writes is compared, so that no bench is left out
# of a list: the generated and the committed sets of benches are the same.
tcltest::test tia-sch-2 {the committed testbenches are those the bench script generates} -body {
    set dir [scratch tia_bench_regen]
    file delete -force {*}[glob -nocomplain -directory $dir *.sch]
    exec tclsh [file join $::divmag_root benches tia make_benches.tcl] $dir
    set made [lsort [lmap path [glob -nocomplain -directory $dir *.sch] {file tail $path}]]
    set committed [lsort [lmap path [glob -nocomplain -directory [file join $::divmag_root benches tia] *.sch] {
        file tail $path
    }]]
    list [expr {[llength $made] >= 14}] [expr {$made eq $committed}] \
        [differing $dir [file join $::divmag_root benches tia] $made]
} -result {1 1 {}}

# A changed W in params.tcl shows as a difference: the check is not
# blind to the values it compares.
tcltest::test tia-sch-3 {a changed device size makes the schematics differ} -body {
    set dir [scratch tia_sch_changed]
    file copy -force {*}[glob [file join $::divmag_root design tia *]] $dir
    set params [file join $dir params.tcl]
    set text [read_text $params]
    set text [string map {"cg          \{type nfet_01v8 w 28.4 " "cg          \{type nfet_01v8 w 14.2 "} $text]
    write_file $params $text
    exec tclsh [file join $dir make_schematics.tcl] $dir
    differing $dir [file join $::divmag_root design tia] {tia_amp.sch tia_fb.sch}
} -result {tia_amp.sch}

#------------------------------------------------------------------------------
# netlists
#------------------------------------------------------------------------------

tcltest::test tia-net-1 {every .subckt has the port order of the port table} -body {
    set out [scratch tia_net]
    set text [read_text [xschem_netlist [file join $::divmag_root design tia tia.sch] $out]]
    lmap line [regexp -all -inline -line {^\.subckt .*$} $text] {string trim $line}
} -result {{.subckt tia inp inn outp outn vdd vss} {.subckt tia_amp inp inn outp outn vdd vss} {.subckt tia_fb a b vss}}

# xschem's netlist of tia_amp holds exactly the devices of circuit.tcl, on
# the same nets, with the W, L and fingers of params.tcl.
tcltest::test tia-net-2 {the xschem netlist matches the device list device by device} -body {
    set out [scratch tia_net_amp]
    set text [read_text [xschem_netlist [file join $::divmag_root design tia tia_amp.sch] $out]]
    set netlist [dict create]
    foreach entry [device_lines $text] {
        lassign $entry name nets values
        dict set netlist $name [list $nets $values]
    }
    set misses {}
    set records [tia::amp_records]
    foreach record $records {
        lassign $record name kind values pins
        if {![dict exists $netlist $name]} {lappend misses "$name missing"; continue}
        lassign [dict get $netlist $name] nets got
        set want_nets [lmap {pin net} $pins {set net}]
        if {$kind eq "res"} {
            # xschem lists the resistor's M pin first
            set want_nets [list [lindex $want_nets 1] [lindex $want_nets 0] [lindex $want_nets 2]]
        }
        if {$nets ne $want_nets} {lappend misses "$name nets $nets, want $want_nets"}
        foreach key [dict keys $values] {
            if {$key in {model width}} {continue}
            set k [string tolower $key]
            if {![dict exists $got $k] || [dict get $got $k] != [dict get $values $key]} {
                lappend misses "$name $key"
            }
        }
        if {[dict get $got model] ne "sky130_fd_pr__[dict get $values model]"} {lappend misses "$name model"}
    }
    if {[dict size $netlist] != [llength $records]} {
        lappend misses "[dict size $netlist] devices in the netlist, [llength $records] in circuit.tcl"
    }
    set misses
} -result {}

# No ideal element: every device line of the cells is a kit device.
tcltest::test tia-net-3 {the cells hold no ideal element} -body {
    set out [scratch tia_net_ideal]
    set text [read_text [xschem_netlist [file join $::divmag_root design tia tia.sch] $out]]
    set bad {}
    foreach line [split $text \n] {
        if {[regexp {^[RCLVIEGFHBDQ]} $line]} {lappend bad $line}
    }
    set bad
} -result {}

#------------------------------------------------------------------------------
# noise terms
#------------------------------------------------------------------------------

proc terms_case {name lines} {
    set path [file join [scratch terms_$name] terms.txt]
    write_file $path "[join $lines \n]\n"
    return $path
}

# Two devices of 3 nA and 4 nA add up to the 5 nA total.
tcltest::test tia-terms-1 {the command line prints every group} -body {
    set path [terms_case good {
        "inoise_total = 5e-09"
        "inoise_total.m.xdut.xamp.xmcgp.msky130_fd_pr__nfet_01v8 = 3e-09"
        "inoise_total.m.xdut.xamp.xmcgp.msky130_fd_pr__nfet_01v8.id = 2e-09"
        "inoise_total_r.xdut.xamp.xrsp.x0.rbody = 4e-09"
        "inoise_total_r.xdut.xamp.xrsp.x0.rbody_thermal = 4e-09"
    }]
    set out [exec env SIGNOFF_DIR=[file dirname $path] tclsh [file join $::divmag_root benches tia noise_terms.tcl]]
    list [regexp -line {^noise_cg_na = 3$} $out] [regexp -line {^noise_sink_na = 4$} $out] \
         [regexp -line {^noise_rf_na = 0$} $out]
} -result {1 1 1}

tcltest::test tia-terms-2 {group figures of a small case} -body {
    set path [terms_case good2 {
        "inoise_total = 5e-09"
        "inoise_total.m.xdut.xamp.xmcgp.msky130_fd_pr__nfet_01v8 = 3e-09"
        "inoise_total.m.xdut.xamp.xmcgp.msky130_fd_pr__nfet_01v8.id = 2e-09"
        "inoise_total_r.xdut.xamp.xrsp.x0.rbody = 4e-09"
        "inoise_total_r.xdut.xamp.xrsp.x0.rbody_thermal = 4e-09"
    }]
    set values [terms::read_file $path]
    set power [dict create]
    foreach {instance p} [terms::devices $values] {
        dict lappend power [terms::group_of $instance] [format %.3g [expr {sqrt($p) * 1e9}]]
    }
    set power
} -result {cg 3 sink 4}

# A pnp's total counts once; its component lines do not.
tcltest::test tia-terms-7 {a pnp of the reference counts in its group} -body {
    set path [terms_case pnp {
        "inoise_total = 5e-09"
        "inoise_total.m.xdut.xamp.xmcgp.msky130_fd_pr__nfet_01v8 = 3e-09"
        "inoise_total_q.xdut.xamp.xqa.qsky130_fd_pr__pnp_05v5_w3p40l3p40 = 4e-09"
        "inoise_total_q.xdut.xamp.xqa.qsky130_fd_pr__pnp_05v5_w3p40l3p40_ic = 4e-09"
    }]
    set values [terms::read_file $path]
    set power [dict create]
    foreach {instance p} [terms::devices $values] {
        dict lappend power [terms::group_of $instance] [format %.3g [expr {sqrt($p) * 1e9}]]
    }
    set power
} -result {cg 3 reference 4}

tcltest::test tia-terms-3 {terms that do not add up to the total fail} -body {
    set path [terms_case short {
        "inoise_total = 6e-09"
        "inoise_total.m.xdut.xamp.xmcgp.msky130_fd_pr__nfet_01v8 = 3e-09"
        "inoise_total_r.xdut.xamp.xrsp.x0.rbody = 4e-09"
    }]
    terms::main $path
} -returnCodes error -match glob -result {noise_terms: device terms add up to 5e-*9 A against inoise_total 6e-09 A}

tcltest::test tia-terms-4 {a garbled line fails} -body {
    set path [terms_case garbled {"inoise_total = 5e-09" "inoise_total.m.x = 3x-09"}]
    terms::main $path
} -returnCodes error -match glob -result {noise_terms: terms.txt:2: cannot read "inoise_total.m.x = 3x-09"}

tcltest::test tia-terms-5 {a missing file fails} -body {
    terms::main [file join [scratch terms_none] terms.txt]
} -returnCodes error -match glob -result {noise_terms: * was not written}

tcltest::test tia-terms-6 {a file without the total fails} -body {
    terms::main [terms_case no_total {"onoise_total = 1e-3"}]
} -returnCodes error -result {noise_terms: terms.txt holds no inoise_total}

# Every transistor and resistor of the cells, as the noise bench names it,
# lies in the group written out here for it.
tcltest::test tia-terms-7 {each device of the cells lies in its own group} -body {
    set expected {
        sink      {xrsp xrsn}
        rd        {xrdp xrdn}
        cg        {xmcgp xmcgn}
        ch1       {xm1p xm2p xm1n xm2n xmt1 xmt2 xrap xrbp xrf1p xran xrbn xrf1n}
        ch2       {xm3p xm4p xm3n xm4n xmt3 xmt4 xrcp xrep xrf2p xrcn xren xrf2n}
        followers {xmbp xmbsp xmop xmosp xmbn xmbsn xmon xmosn}
        bias      {xmref xmpref xmpdio xmrsrc xmrep xrrep}
        reference {xmpa xmpb xmea xmeb xmla xmlb xmtail xmrout xmsi xmsu xrsha xrshb xrptat xrst xqa xqb}
    }
    set wrong {}
    set seen [dict create]
    set paths {}
    foreach record [tia::amp_records] {
        lassign $record name kind
        if {$kind ne "cap"} {lappend paths xamp.x[string tolower $name]}
    }
    foreach side {p n} {
        foreach record [tia::fb_records] {
            lassign $record name kind
            if {$kind ne "cap"} {lappend paths xfb$side.x[string tolower $name]}
        }
    }
    foreach path $paths {
        set group [terms::group_of $path]
        regexp {^x(?:amp|fb[pn])\.([^_]+)} $path -> base
        dict set seen $group 1
        if {[string match xfb* $path]} {
            if {$group ne "rf"} {lappend wrong "$path in $group"}
        } elseif {$base ni [dict get $expected $group]} {
            lappend wrong "$path in $group"
        }
    }
    list [lsort [dict keys $seen]] $wrong
} -result {{bias cg ch1 ch2 followers rd reference rf sink} {}}

tcltest::test tia-terms-8 {a device that no group names fails and is named} -body {
    terms::main [terms_case stray {
        "inoise_total = 5e-09"
        "inoise_total.m.xdut.xamp.xmcgp.msky130_fd_pr__nfet_01v8 = 3e-09"
        "inoise_total.m.xdut.xamp.xmnew.msky130_fd_pr__nfet_01v8 = 4e-09"
    }]
} -returnCodes error -result {noise_terms: device xamp.xmnew belongs to no group}

#------------------------------------------------------------------------------
# loop-gain probe
#------------------------------------------------------------------------------

# The loopgain bench's Tian formula on a loop whose gain is known in closed
# form (tests/cases/tia/tian_loop.sp): T0 = 4.2857 with a positive real
# value for negative feedback, and |T| down 3 dB at the input pole,
# 371.4 kHz. A formula with a sign swapped gives 0.59 to 0.95.
tcltest::test tia-tian-1 {the bench's Tian formula gives a known loop gain} -body {
    set line [lindex [regexp -inline -line {^let tian = .*$} [read_text [file join $::divmag_root benches tia make_benches.tcl]]] 0]
    set deck [string map [list TIAN_LINE $line] [read_text [file join $::divmag_root tests cases tia tian_loop.sp]]]
    set dir [scratch tia_tian]
    write_file [file join $dir deck.sp] $deck
    write_file [file join $dir .spiceinit] "set num_threads=1\n"
    set out [exec sh -c "cd $dir && ngspice -b deck.sp 2>&1"]
    foreach name {t0 f3 ph0} {
        if {![regexp -line "^$name\\s+=\\s+(\\S+)" $out -> $name]} {error "no $name in: $out"}
    }
    list [expr {abs($t0 / 4.2857 - 1) < 0.005}] [expr {abs($f3 / 371.4e3 - 1) < 0.02}] \
         [expr {abs($ph0) < 5}]
} -result {1 1 1}

#------------------------------------------------------------------------------
# bench arithmetic
#------------------------------------------------------------------------------

# The psrr bench's control block on a supply that reaches outp with a known
# gain: 0.01 V/V is 40 dB and 0.1 V/V is 20 dB, so a larger figure means
# better rejection; with no coupling the figure is held at 240 dB.
proc psrr_figure {gain} {
    set text [read_text [file join $::divmag_root benches tia make_benches.tcl]]
    if {![regexp {write psrr [^\{]*\{(\.control.*?\.endc)} $text -> control]} {
        error "no psrr control block in make_benches.tcl"
    }
    set deck "* divmag psrr arithmetic check\nvvdd vdd 0 dc 1.8 ac 1\neoutp outp 0 vdd 0 $gain\nroutn outn 0 1k\n$control\n.end\n"
    set dir [scratch tia_psrr_$gain]
    write_file [file join $dir deck.sp] $deck
    write_file [file join $dir .spiceinit] "set num_threads=1\n"
    set out [exec sh -c "cd $dir && ngspice -b deck.sp 2>&1"]
    if {![regexp -line {^psrr_10mhz_db\s+=\s+(\S+)} $out -> value]} {error "no psrr figure in: $out"}
    return [format %.3f $value]
}

tcltest::test tia-psrr-1 {the psrr figure is larger for better rejection} -body {
    list [psrr_figure 0.01] [psrr_figure 0.1] [psrr_figure 0]
} -result {40.000 20.000 240.000}

# tools/cf_tia.tcl writes its own loop-gain deck; its Tian line must be the
# bench's, which tia-tian-1 checks on a known loop.
tcltest::test tia-tian-2 {the Cf study's loop-gain deck uses the bench's Tian formula} -body {
    set line [lindex [regexp -inline -line {^let tian = .*$} [read_text [file join $::divmag_root benches tia make_benches.tcl]]] 0]
    expr {[string first "\"$line\"" [read_text [file join $::divmag_root tools cf_tia.tcl]]] >= 0}
} -result 1
