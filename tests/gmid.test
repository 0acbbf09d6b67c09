#------------------------------------------------------------------------------
# gmid.test    Device tables, lookup and corner reader
#------------------------------------------------------------------------------

source [file join $::divmag_root tests helpers.tcl]
source [file join $::divmag_root tools gmid.tcl]

set gmid_tool   [file join $::divmag_root tools gmid.tcl]
set gmid_limits [file join $::divmag_root signoff tia.limits.toml]
set gmid_pi     [expr {acos(-1)}]

proc gmid_tool {args} {
    set status [catch {exec [info nameofexecutable] $::gmid_tool {*}$args 2>@1} output]
    return [list $status $output]
}

# Relative difference of a figure from its reference.
proc gmid_err {value reference} {
    return [expr {abs($value / double($reference) - 1)}]
}

# Names every figure whose error is above the tolerance, with both values,
# and prints the largest error for the record.
proc gmid_misses {what pairs tolerance} {
    set misses {}
    set worst_name ""
    set worst -1
    foreach {name value reference} $pairs {
        if {[gmid_err $value $reference] > $worst} {
            set worst [gmid_err $value $reference]
            set worst_name $name
        }
        if {!([gmid_err $value $reference] <= $tolerance)} {
            lappend misses [format "%s %.5g against %.5g (%.2f%%)" $name \
                $value $reference [expr {100 * [gmid_err $value $reference]}]]
        }
    }
    puts [format "gmid: %s, largest difference %.2f%% (%s)" $what [expr {100 * $worst}] $worst_name]
    return $misses
}

# Writes a limits file into a scratch folder and reads it back.
proc gmid_corners_from {name text} {
    set path [write_file [file join [scratch gmid_limits] $name.toml] $text]
    return [corners::read $path]
}

# Runs one deck in its own folder with the sign-off .spiceinit; a non-zero
# exit or any log line that a clean run does not print is an error.
proc gmid_run {name text} {
    set dir [scratch gmid_check/$name]
    write_file [file join $dir .spiceinit] [corners::spiceinit]
    write_file [file join $dir deck.sp] $text
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b deck.sp 2>@1} output]
    cd $here
    if {$status} {
        error "ngspice failed on $name: $output"
    }
    foreach line [split $output \n] {
        if {![gmid::clean_line $line]} {
            error "ngspice on $name printed: $line"
        }
    }
    return $dir
}

# Tables for the three corners at L 0.15 um, built once for the file.
proc gmid_tables {} {
    if {![info exists ::gmid_built]} {
        set dir [file join $::divmag_scratch gmid_tables]
        set started [clock milliseconds]
        set ::gmid_built [gmid_tool $dir --corners tt,ss_125c,ff_m40c --lengths 0.15]
        set ::gmid_build_seconds [expr {([clock milliseconds] - $started) / 1000.0}]
        lappend ::gmid_built $dir
    }
    lassign $::gmid_built status output dir
    if {$status} {
        error "tools/gmid.tcl failed: $output"
    }
    return $dir
}

proc gmid_table {name} {
    return [gmid::load [file join [gmid_tables] $name.tbl]]
}

#------------------------------------------------------------------------------
# corner reader
#------------------------------------------------------------------------------

tcltest::test gmid-corners-1 {the limits file gives its three corners} -body {
    lmap corner [corners::read $gmid_limits] {
        dict with corner {}
        list $name $process $vdd $temp $res $cap $params
    }
} -result {{tt tt 1.8 27 typical typical {cpd 2p cload 100f}} {ss_125c ss 1.8 125 high high {cpd 2p cload 100f}} {ff_m40c ff 1.8 -40 low low {cpd 2p cload 100f}}}

tcltest::test gmid-corners-2 {a missing limits file fails} -body {
    corners::read [file join [scratch gmid_limits] absent.toml]
} -returnCodes error -match glob -result {limits file */absent.toml cannot be read}

tcltest::test gmid-corners-3 {a line without = fails with its number} -body {
    gmid_corners_from no_equals "kind = \"analog\"\n\n\[\[corner\]\]\nname = \"tt\"\nprocess \"tt\"\n"
} -returnCodes error -match glob -result {*no_equals.toml:5: cannot read line "process \"tt\""}

tcltest::test gmid-corners-4 {an unterminated string fails} -body {
    gmid_corners_from open_string "\[\[corner\]\]\nname = \"tt\nprocess = \"tt\"\nvdd = 1.8\ntemp = 27\n"
} -returnCodes error -match glob -result {*open_string.toml:2: unterminated value for "name"}

tcltest::test gmid-corners-5 {a corner without temp fails} -body {
    gmid_corners_from no_temp "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.8\n"
} -returnCodes error -match glob -result {*no_temp.toml:1: corner has no "temp"}

tcltest::test gmid-corners-6 {a non-numeric vdd fails} -body {
    gmid_corners_from text_vdd "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = \"1.8\"\ntemp = 27\n"
} -returnCodes error -match glob -result {*text_vdd.toml:4: corner vdd must be a number}

tcltest::test gmid-corners-7 {an unknown process fails} -body {
    gmid_corners_from bad_process "\[\[corner\]\]\nname = \"x\"\nprocess = \"tx\"\nvdd = 1.8\ntemp = 27\n"
} -returnCodes error -match glob -result {*corner x: process "tx" is not one of tt ss ff sf fs}

tcltest::test gmid-corners-8 {res without cap fails} -body {
    gmid_corners_from res_only "\[\[corner\]\]\nname = \"x\"\nprocess = \"ss\"\nvdd = 1.8\ntemp = 27\nres = \"high\"\n"
} -returnCodes error -match glob -result {*res and cap must both be given or both left out}

tcltest::test gmid-corners-9 {an unknown corner key fails} -body {
    gmid_corners_from extra_key "\[\[corner\]\]\nname = \"x\"\nprocess = \"ss\"\nvdd = 1.8\ntemp = 27\nvoltage = 1\n"
} -returnCodes error -match glob -result {*extra_key.toml:6: unknown corner key "voltage"}

tcltest::test gmid-corners-10 {a file without corners fails} -body {
    gmid_corners_from no_corner "kind = \"analog\"\n\[\[spec\]\]\nname = \"x\"\n"
} -returnCodes error -match glob -result {limits file *no_corner.toml holds no \[\[corner\]\] table}

tcltest::test gmid-corners-11 {an unclosed inline table fails} -body {
    gmid_corners_from open_table "\[\[corner\]\]\nname = \"x\"\nprocess = \"ss\"\nvdd = 1.8\ntemp = 27\nparams = \{cpd = \"2p\"\n"
} -returnCodes error -match glob -result {*open_table.toml:6: unterminated value for "params"}

tcltest::test gmid-corners-12 {an unknown corner name fails} -body {
    corners::pick [corners::read $gmid_limits] {tt ss}
} -returnCodes error -result {no corner "ss" (known: tt, ss_125c, ff_m40c)}

# The sign-off header for ss, 1.8 V, 125 C, res high, cap high, as a
# sign-off run printed it.
tcltest::test gmid-corners-13 {the ss_125c header matches sign-off's} -body {
    set corner [lindex [corners::pick [corners::read $gmid_limits] ss_125c] 0]
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set expected [list \
        ".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" ".param corner_factor=1" \
        ".param process_mc_factor=1" ".param mismatch_factor=1"]
    foreach name {
        continuous/parameters_fet_ss.spice continuous/parameters_res_high.spice
        continuous/parameters_cap_high.spice continuous/models_global.spice
        continuous/models_fet.spice continuous/models_bjt.spice
        continuous/models_diodes.spice continuous/models_resistors.spice
        continuous/models_capacitors.spice corners/ss.spice
        corners/ss/specialized_cells.spice rescap/res_high__cap_high.spice
        rescap/res_high__cap_high__lin.spice
    } {
        lappend expected ".include [file join $kit $name]"
    }
    lappend expected ".option seed=1" ".temp 125" ".param vdd=1.8" ".param cpd=2p" ".param cload=100f"
    set lines [split [string trim [corners::header $corner]] \n]
    expr {$lines eq $expected ? "same" : [join $lines \n]}
} -result same

tcltest::test gmid-corners-14 {the tt header takes the nominal and typical files} -body {
    set corner [lindex [corners::pick [corners::read $gmid_limits] tt] 0]
    lmap line [split [corners::header $corner] \n] {
        if {![string match *.include* $line]} continue
        file tail $line
    }
} -result {parameters_fet_tt.spice parameters_res_nom.spice parameters_cap_nom.spice models_global.spice models_fet.spice models_bjt.spice models_diodes.spice models_resistors.spice models_capacitors.spice tt.spice specialized_cells.spice res_typical__cap_typical.spice res_typical__cap_typical__lin.spice}

#------------------------------------------------------------------------------
# lookup
#------------------------------------------------------------------------------

proc gmid_small {name text} {
    return [write_file [file join [scratch gmid_lookup] $name.tbl] $text]
}

set gmid_rising  [gmid_small rising  "# rising\nvgs id_w\n0.5 1e-6\n0.6 3e-6\n0.7 7e-6\n"]
set gmid_falling [gmid_small falling "vgs id_w\n0.7 7e-6\n0.6 3e-6\n0.5 1e-6\n"]

tcltest::test gmid-lookup-1 {rising rows interpolate between unequal neighbours} -body {
    format %.4g [gmid::lookup [gmid::load $gmid_rising] id_w 0.625]
} -result 4e-06

tcltest::test gmid-lookup-2 {falling rows interpolate the same} -body {
    format %.4g [gmid::lookup [gmid::load $gmid_falling] id_w 0.625]
} -result 4e-06

tcltest::test gmid-lookup-3 {interpolation in the other column, both orders} -body {
    list [format %.4g [gmid::lookup [gmid::load $gmid_rising] vgs 2e-6 -in id_w]] \
        [format %.4g [gmid::lookup [gmid::load $gmid_falling] vgs 2e-6 -in id_w]]
} -result {0.55 0.55}

tcltest::test gmid-lookup-4 {the end rows themselves are in range} -body {
    set table [gmid::load $gmid_falling]
    list [format %.4g [gmid::lookup $table id_w 0.5]] [format %.4g [gmid::lookup $table id_w 0.7]]
} -result {1e-06 7e-06}

tcltest::test gmid-lookup-5 {a point just below the first row fails} -body {
    gmid::lookup [gmid::load $gmid_rising] id_w 0.4999
} -returnCodes error -match glob -result {vgs = 0.4999 is outside the table range 0.5 to 0.7 of *rising.tbl}

tcltest::test gmid-lookup-6 {a point just above the last row fails} -body {
    gmid::lookup [gmid::load $gmid_falling] id_w 0.7001
} -returnCodes error -match glob -result {vgs = 0.7001 is outside the table range 0.5 to 0.7 of *falling.tbl}

tcltest::test gmid-lookup-7 {a missing table fails} -body {
    gmid::load [file join [scratch gmid_lookup] absent.tbl]
} -returnCodes error -match glob -result {table */absent.tbl cannot be read}

tcltest::test gmid-lookup-8 {a non-numeric field fails with its line} -body {
    gmid::load [gmid_small word "vgs id_w\n0.5 1e-6\n0.6 3e-6x\n"]
} -returnCodes error -match glob -result {*word.tbl:3: "3e-6x" is not a number}

tcltest::test gmid-lookup-9 {a short row fails with its line} -body {
    gmid::load [gmid_small short "vgs id_w\n0.5 1e-6\n0.6\n0.7 7e-6\n"]
} -returnCodes error -match glob -result {*short.tbl:3: expected 2 fields, found 1}

tcltest::test gmid-lookup-10 {nan is not a number} -body {
    gmid::load [gmid_small nan "vgs id_w\n0.5 nan\n"]
} -returnCodes error -match glob -result {*nan.tbl:2: "nan" is not a number}

tcltest::test gmid-lookup-11 {a table without rows fails} -body {
    gmid::load [gmid_small empty "# nothing\nvgs id_w\n"]
} -returnCodes error -match glob -result {table *empty.tbl has no rows}

tcltest::test gmid-lookup-12 {rows are chosen by the other columns} -body {
    set table [gmid::load [gmid_small keyed "l vds vgs gm_id\n0.15 0.9 0.5 20\n0.15 0.9 0.6 10\n0.3 0.9 0.5 22\n0.3 0.9 0.6 12\n"]]
    list [format %.6g [gmid::lookup $table gm_id 0.55 -l 0.3 -vds 0.9]] \
        [format %.6g [gmid::lookup $table gm_id 0.55 -l 0.15 -vds 0.9]]
} -result {17 15}

tcltest::test gmid-lookup-13 {a length that is not tabled fails} -body {
    set table [gmid::load [file join [scratch gmid_lookup] keyed.tbl]]
    gmid::lookup $table gm_id 0.55 -l 0.2 -vds 0.9
} -returnCodes error -match glob -result {table *keyed.tbl has no rows with l = 0.2, vds = 0.9 (tabled l: 0.15 0.3; vds: 0.9)}

tcltest::test gmid-lookup-14 {an unknown column fails} -body {
    gmid::lookup [gmid::load $gmid_rising] gds_id 0.6
} -returnCodes error -match glob -result {table *rising.tbl has no column "gds_id" (columns: vgs id_w)}

# gm/ID rises to a hump and then falls: only the falling branch at the end
# of the rows is used, so 19 lies on it and 25 is out of range.
tcltest::test gmid-lookup-15 {a hump in gm/ID is left out} -body {
    set table [gmid::load [gmid_small hump "vgs gm_id id_w\n0.2 18 1\n0.3 24 2\n0.4 20 3\n0.5 22 4\n0.6 18 5\n0.7 10 6\n"]]
    list [gmid::lookup $table id_w 19 -in gm_id] \
        [catch {gmid::lookup $table id_w 25 -in gm_id} message] $message
} -match glob -result {4.75 1 {gm_id = 25 is outside the table range 10 to 22 of *hump.tbl}}

#------------------------------------------------------------------------------
# the tool
#------------------------------------------------------------------------------

tcltest::test gmid-tool-1 {tables of three corners at one length are written} -body {
    set dir [gmid_tables]
    lsort [lmap path [glob -directory $dir *.tbl] {file tail $path}]
} -result {cap_mim_m3_1_ff_m40c.tbl cap_mim_m3_1_ss_125c.tbl cap_mim_m3_1_tt.tbl nfet_01v8_body_ff_m40c.tbl nfet_01v8_body_ss_125c.tbl nfet_01v8_body_tt.tbl nfet_01v8_ff_m40c.tbl nfet_01v8_ss_125c.tbl nfet_01v8_tt.tbl pfet_01v8_ff_m40c.tbl pfet_01v8_ss_125c.tbl pfet_01v8_tt.tbl res_high_po_ff_m40c.tbl res_high_po_ss_125c.tbl res_high_po_tt.tbl}

tcltest::test gmid-tool-2 {every transistor table holds the whole grid} -body {
    set counts {}
    foreach type {nfet_01v8 pfet_01v8} {
        set table [gmid_table ${type}_tt]
        lappend counts [llength [dict get $table rows]] [gmid::values $table l] [gmid::values $table vds]
    }
    set counts
} -result {365 0.15 {0.1 0.2 0.4 0.9 1.5} 365 0.15 {0.1 0.2 0.4 0.9 1.5}}

tcltest::test gmid-tool-3 {an unknown corner fails before any run} -body {
    gmid_tool [file join $::divmag_scratch gmid_none] --corners tt,sf
} -match glob -result {1 {gmid: no corner "sf"*}}

tcltest::test gmid-tool-4 {a missing kit fails} -body {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $::divmag_scratch no_pdk]
    set result [gmid_tool [file join $::divmag_scratch gmid_nokit] --corners tt --lengths 0.15]
    set ::env(PDK_ROOT) $saved
    set result
} -match glob -result {1 {gmid: corner tt: kit file */no_pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice is missing*}}

tcltest::test gmid-tool-5 {a run that prints an ngspice warning fails} -body {
    set dir [scratch gmid_bad_run]
    write_file [file join $dir .spiceinit] [corners::spiceinit]
    write_file [file join $dir deck.sp] "* no AC source\nv1 a 0 1\nr1 a 0 1k\n.control\nnoise v(a) v1 dec 1 1e6 1e8\n.endc\n.end\n"
    gmid::run_all [dict create bad $dir]
} -match glob -result {bad {ngspice failed (child process exited abnormally); run.log:*:*}}

tcltest::test gmid-tool-6 {a missing ngspice fails} -body {
    set saved $::env(PATH)
    set ::env(PATH) [file join $::divmag_scratch no_bin]
    auto_reset
    set status [catch {gmid::run_all [dict create none [scratch gmid_no_ngspice]]} message]
    set ::env(PATH) $saved
    auto_reset
    list $status $message
} -result {1 {ngspice is not on the PATH}}

tcltest::test gmid-tool-7 {a run folder without its noise output fails} -body {
    set dir [scratch gmid_no_noise]
    file copy -force [file join [gmid_tables] run tt dc.txt] $dir
    set corner [lindex [corners::pick [corners::read $gmid_limits] tt] 0]
    gmid::write_tables $corner 0.15 $dir [scratch gmid_no_noise_out] test
} -returnCodes error -result {noise.txt was not written}

#------------------------------------------------------------------------------
# tables against separate runs
#------------------------------------------------------------------------------

# One transistor of a width that is not tabled, measured by a separate deck:
# ID, Vdsat and the capacitances from the operating point, gm and gds from
# an AC run with the gate and then the drain driven (so at the terminals,
# through the kit's series resistances), and the drain noise from .noise.
# Returns the table's figures per um of W.
proc gmid_check_mos {type corner_name w l vgs vds} {
    set corner [lindex [corners::pick [corners::read $::gmid_limits] $corner_name] 0]
    set vdd [dict get $corner vdd]
    set model sky130_fd_pr__$type
    if {$type eq "nfet_01v8"} {
        set gate $vgs
        set drain $vds
        set rail 0
    } else {
        set gate [expr {$vdd - $vgs}]
        set drain [expr {$vdd - $vds}]
        set rail vdd
    }
    set ad [expr {0.29 * $w}]
    set pd [expr {2 * ($w + 0.29)}]
    set m "@m.x1.m$model"
    set deck "* divmag gm/ID check, one $type\n[corners::header $corner]
vg  g   0 $gate ac 1
vd  d   0 $drain
vdd vdd 0 $vdd
vs  d   dx 0
x1  dx g $rail $rail $model w=$w l=$l nf=1 ad=$ad as=$ad pd=$pd ps=$pd nrd=[expr {0.29 / $w}] nrs=[expr {0.29 / $w}] sa=0 sb=0 sd=0 mult=1
h1  out 0 vs 1
.control
set wr_singlescale
set wr_vecnames
op
wrdata op.txt $m\[id\] $m\[vdsat\] $m\[cgg\] $m\[cgd\] $m\[cgso\] $m\[cgdo\] $m\[cgbo\]
ac lin 1 1e3 1e3
let gm = abs(real(vs#branch))
wrdata gm.txt gm
alter vg ac = 0
alter vd ac = 1
ac lin 1 1e3 1e3
let gds = abs(real(vs#branch))
wrdata gds.txt gds
alter vd ac = 0
alter vg ac = 1
destroy all
noise v(out) vg dec 1 1e6 1e8 1
setplot noise1
wrdata noise.txt onoise_spectrum onoise.m.x1.m$model.id onoise.m.x1.m$model.rd onoise.m.x1.m$model.rs
.endc
.end
"
    set dir [gmid_run ${type}_$corner_name $deck]
    set op [lindex [gmid::read_blocks [file join $dir op.txt]] 0]
    foreach name {id vdsat cgg cgd cgso cgdo cgbo} {
        set $name [lindex [dict get $op "$m\[$name\]"] 0]
    }
    set gm [lindex [dict get [lindex [gmid::read_blocks [file join $dir gm.txt]] 0] gm] 0]
    set gds [lindex [dict get [lindex [gmid::read_blocks [file join $dir gds.txt]] 0] gds] 0]
    set noise [lindex [gmid::read_blocks [file join $dir noise.txt]] 0]
    set total [dict get $noise onoise_spectrum]
    set white 0
    foreach part {id rd rs} {
        set white [expr {$white + [lindex [dict get $noise onoise.m.x1.m$model.$part] 2] ** 2}]
    }
    set c_gg [expr {$cgg + $cgso + $cgdo + $cgbo}]
    return [dict create \
        id_w        [expr {$id / $w}] \
        gm_id       [expr {$gm / $id}] \
        gds_id      [expr {$gds / $id}] \
        vdsat       [expr {abs($vdsat)}] \
        cgg_w       [expr {$c_gg / $w}] \
        cgd_w       [expr {($cgdo - $cgd) / $w}] \
        ft          [expr {$gm / (2 * $::gmid_pi * $c_gg)}] \
        sid_1m_w    [expr {[lindex $total 0] ** 2 / $w}] \
        sid_100m_w  [expr {[lindex $total 2] ** 2 / $w}] \
        sid_white_w [expr {$white / $w}]]
}

proc gmid_compare_mos {type vgs vds} {
    set table [gmid_table ${type}_tt]
    set run [gmid_check_mos $type tt 13 0.15 $vgs $vds]
    set pairs {}
    dict for {name value} $run {
        lappend pairs $name [gmid::lookup $table $name $vgs -l 0.15 -vds $vds] $value
    }
    return [gmid_misses "$type against a separate run" $pairs 0.02]
}

tcltest::test gmid-check-1 {nfet table at tt against a 13 um device, every column within 2 percent} -body {
    gmid_compare_mos nfet_01v8 0.8 0.9
} -result {}

tcltest::test gmid-check-2 {pfet table at tt against a 13 um device, every column within 2 percent} -body {
    gmid_compare_mos pfet_01v8 0.9 0.4
} -result {}

# Body effect: a 13 um nfet with its source raised 0.6 V above the bulk,
# so the table's "bulk vsb below the source" is checked in the other form.
# gm from the gate driven, gmb from the bulk driven, both at the terminals.
tcltest::test gmid-check-body {body table at ss_125c against a raised-source 13 um device} -body {
    set corner [lindex [corners::pick [corners::read $gmid_limits] ss_125c] 0]
    set m "@m.x1.msky130_fd_pr__nfet_01v8"
    set dir [gmid_run body_ss_125c "* divmag body-effect check\n[corners::header $corner]
vg  g   0 1.4 ac 1
vd  d   0 1.5
vs  s   0 0.6
vb  b   0 0 ac 0
vx  d   dx 0
x1  dx g s b sky130_fd_pr__nfet_01v8 w=13 l=0.15 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58 nrd=0.0223 nrs=0.0223 sa=0 sb=0 sd=0 mult=1
.control
set wr_singlescale
set wr_vecnames
op
wrdata op.txt $m\[id\] $m\[vdsat\]
ac lin 1 1e3 1e3
let gm = abs(real(vx#branch))
wrdata gm.txt gm
alter vg ac = 0
alter vb ac = 1
ac lin 1 1e3 1e3
let gmb = abs(real(vx#branch))
wrdata gmb.txt gmb
.endc
.end
"]
    set op [lindex [gmid::read_blocks [file join $dir op.txt]] 0]
    set id [lindex [dict get $op "$m\[id\]"] 0]
    set vdsat [lindex [dict get $op "$m\[vdsat\]"] 0]
    set gm [lindex [dict get [lindex [gmid::read_blocks [file join $dir gm.txt]] 0] gm] 0]
    set gmb [lindex [dict get [lindex [gmid::read_blocks [file join $dir gmb.txt]] 0] gmb] 0]
    set table [gmid_table nfet_01v8_body_ss_125c]
    set pairs {}
    foreach {name value} [list id_w [expr {$id / 13}] gm_id [expr {$gm / $id}] \
            gmb_id [expr {$gmb / $id}] vdsat [expr {abs($vdsat)}]] {
        lappend pairs $name [gmid::lookup $table $name 0.8 -vsb 0.6 -vds 0.9] $value
    }
    gmid_misses "body table against a separate run" $pairs 0.02
} -result {}

tcltest::test gmid-check-3 {res_high_po 1p41 at ss_125c against a 23 um resistor, within 2 percent} -body {
    set corner [lindex [corners::pick [corners::read $gmid_limits] ss_125c] 0]
    set dir [gmid_run res_ss_125c "* divmag res_high_po check\n[corners::header $corner]
vr r 0 0.1
xr r 0 0 sky130_fd_pr__res_high_po_1p41 l=23
.control
set wr_singlescale
set wr_vecnames
op
wrdata res.txt vr#branch
.endc
.end
"]
    set current [lindex [dict get [lindex [gmid::read_blocks [file join $dir res.txt]] 0] vr#branch] 0]
    set table [gmid_table res_high_po_ss_125c]
    set rsq [gmid::lookup $table rsq 1.41 -in w]
    set rhead [gmid::lookup $table rhead 1.41 -in w]
    gmid_misses "res_high_po against a separate run" [list r_ohm [expr {$rsq * 23 / 1.41 + 2 * $rhead}] [expr {0.1 / abs($current)}]] 0.02
} -result {}

tcltest::test gmid-check-4 {cap_mim_m3_1 at ff_m40c against a 17 x 23 um capacitor, within 2 percent} -body {
    set corner [lindex [corners::pick [corners::read $gmid_limits] ff_m40c] 0]
    set dir [gmid_run cap_ff_m40c "* divmag cap_mim_m3_1 check\n[corners::header $corner]
vc c 0 dc 0 ac 1
xc c 0 sky130_fd_pr__cap_mim_m3_1 w=17 l=23
.control
set wr_singlescale
set wr_vecnames
ac lin 1 1e6 1e6
let cap = -imag(vc#branch) / (2 * pi * 1e6)
wrdata cap.txt cap
.endc
.end
"]
    set cap [lindex [dict get [lindex [gmid::read_blocks [file join $dir cap.txt]] 0] cap] 0]
    set row [lindex [dict get [gmid_table cap_mim_m3_1_ff_m40c] rows] 0]
    lassign $row ca cp
    gmid_misses "cap_mim_m3_1 against a separate run" [list c_f [expr {$ca * 17 * 23 + $cp * 2 * (17 + 23)}] $cap] 0.02
} -result {}

# Design review, finding 1: res_high_po is 0.84 of typical at ff_m40c and
# 1.19 at ss_125c. Every width is held to 3 percent.
tcltest::test gmid-check-5 {res_high_po ratio to typical matches the design review} -body {
    set typical [gmid_table res_high_po_tt]
    set misses {}
    foreach {corner review} {ff_m40c 0.84 ss_125c 1.19} {
        set table [gmid_table res_high_po_$corner]
        foreach w [gmid::values $typical w] {
            set ratio [expr {[gmid::lookup $table rsq $w -in w] / [gmid::lookup $typical rsq $w -in w]}]
            lappend misses {*}[gmid_misses "res_high_po ratio at $corner w $w is [format %.3f $ratio], review $review" \
                [list "$corner w $w ratio" $ratio $review] 0.03]
        }
    }
    set misses
} -result {}

if {[info exists gmid_build_seconds]} {
    puts [format "gmid: tables for the tests built in %.1f s" $gmid_build_seconds]
}
