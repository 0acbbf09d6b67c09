#------------------------------------------------------------------------------
# bias_study.test    Spread, least ratio, rows and inputs of the bias study
#------------------------------------------------------------------------------

source [file join $::divmag_root tests helpers.tcl]
source [file join $::divmag_root tools bias_study.tcl]

# A sample folder of the bias bench with the given bandwidths, each run
# also printing i_iref_ua; `garble` puts a bad value in sample 2.
proc bs_folder {name bws {garble 0}} {
    set dir [scratch bs_$name]
    file delete -force $dir
    set k 0
    foreach bw $bws {
        incr k
        set value [expr {$garble && $k == 2 ? "4.9e+01x" : 49.0 + $k}]
        write_file [file join $dir tt_sample_$k run.log] \
            "Circuit: * run at tt\ni_iref_ua = $value\nbw_3db_mhz = $bw\n"
    }
    return $dir
}

#------------------------------------------------------------------------------
# figures
#------------------------------------------------------------------------------

# mean 2, sigma 1 with n - 1
tcltest::test bias_study-spread-1 {sigma over mean of a known set, in either order} -body {
    list [study::spread {1 2 3}] [study::spread {3 1 2}] [format %.6f [lindex [study::spread {10 10 10 14}] 1]]
} -result {{2.0 0.5} {2.0 0.5} 0.181818}

tcltest::test bias_study-spread-2 {one sample, a word and a zero mean fail} -body {
    lmap values {{5} {1 abc} {1 -1}} {
        catch {study::spread $values} message
        set message
    }
} -result {{bias_study: a spread needs at least two samples, got 1} {bias_study: "abc" is not a number} {bias_study: the mean is zero}}

tcltest::test bias_study-least-1 {the least of two unequal samples whichever comes first} -body {
    list [format %.4f [study::least_ratio {210 200} 220]] [format %.4f [study::least_ratio {200 210} 220]]
} -result {0.9091 0.9091}

tcltest::test bias_study-least-2 {a nominal of zero and no samples fail} -body {
    list [catch {study::least_ratio {200} 0} a] $a [catch {study::least_ratio {} 220} b] $b
} -result {1 {bias_study: the nominal value must be above zero, got 0} 1 {bias_study: no sample to take the least of}}

tcltest::test bias_study-verdict-1 {a row at its limit is met and just past it missed, either sense} -body {
    list [study::verdict 0.05 0.05 max] [study::verdict 0.0501 0.05 max] \
        [study::verdict 0.93 0.93 min] [study::verdict 0.9299 0.93 min] \
        [catch {study::verdict 1 1 most} message] $message
} -result {met missed met missed 1 {bias_study: sense "most" is not max or min}}

#------------------------------------------------------------------------------
# sample runs
#------------------------------------------------------------------------------

tcltest::test bias_study-samples-1 {every sample's figures are read in order} -body {
    set dir [bs_folder read {221.5 200.0 215.0}]
    set values [study::samples $dir tt 3 {i_iref_ua bw_3db_mhz}]
    list [dict get $values i_iref_ua] [dict get $values bw_3db_mhz] \
        [format %.4f [study::least_ratio [dict get $values bw_3db_mhz] 221.5]]
} -result {{50.0 51.0 52.0} {221.5 200.0 215.0} 0.9029}

tcltest::test bias_study-samples-2 {a missing sample fails} -body {
    set dir [bs_folder missing {221.5 200.0}]
    study::samples $dir tt 3 {bw_3db_mhz}
} -returnCodes error -match glob -result {*tt_sample_3/run.log is missing}

tcltest::test bias_study-samples-3 {a garbled figure fails with its line} -body {
    set dir [bs_folder garbled {221.5 200.0 215.0} 1]
    study::samples $dir tt 3 {i_iref_ua bw_3db_mhz}
} -returnCodes error -match glob -result {*tt_sample_2/run.log:2: i_iref_ua = "4.9e+01x" is not a number}

#------------------------------------------------------------------------------
# second check
#------------------------------------------------------------------------------

tcltest::test bias_study-printed-1 {signoff sim's sigma of one figure among others} -body {
    set path [write_file [file join [scratch bs_printed] sim.log] \
        "bias tt mismatch: i_iptat_ua=18.3..19.0(sigma 0.371), i_iref_ua=46.3..47.8(sigma 1.63), bw_3db_mhz=275..276(sigma 0.3)\n"]
    list [study::printed_sigma $path i_iref_ua] [study::printed_sigma $path i_iptat_ua]
} -result {1.63 0.371}

tcltest::test bias_study-printed-2 {a missing file, figure or garbled sigma fails} -body {
    set dir [scratch bs_printed]
    set path [write_file [file join $dir bad.log] "bias tt mismatch: i_iref_ua=46.3..47.8(sigma 1.6x3)\n"]
    list [catch {study::printed_sigma [file join $dir absent.log] i_iref_ua} a] [string match *absent.log* $a] \
        [catch {study::printed_sigma $path i_cgp_ua} b] [string match {*prints no sigma of i_cgp_ua} $b] \
        [catch {study::printed_sigma $path i_iref_ua} c] [string match {*prints no sigma of i_iref_ua} $c]
} -result {1 1 1 1 1 1}

# own sigma = mean x ratio: 50 x 0.03085 = 1.5425 against 1.5 is 2.83 %,
# 50 x 0.03095 = 1.5475 is 3.17 %
tcltest::test bias_study-sigma-1 {within 3 percent passes and just past fails, either way round} -body {
    lmap {mean ratio printed} {50 0.03085 1.5  50 0.02915 1.5  50 0.03095 1.5  50 0.02905 1.5} {
        dict get [study::sigma_check $mean $ratio $printed] pass
    }
} -result {1 1 0 0}

tcltest::test bias_study-sigma-2 {a zero sigma fails} -body {
    study::sigma_check 50 0.0 1.5
} -returnCodes error -result {bias_study: a sigma of zero cannot be compared}

#------------------------------------------------------------------------------
# variants
#------------------------------------------------------------------------------

# The pair back at 16 um by 4 um from 64 um by 4 um takes 2 x 48 x 4 um2,
# and four more Rrep units of 1.41 um by 3.135 um add 17.7 um2.
tcltest::test bias_study-design-1 {an edit reaches the netlist and the area} -body {
    set base [study::design {}]
    set spec [dict get [study::design {}] records]
    set edited [study::design {{device ref_pair {type nfet_01v8 w 16 l 4 nf 2}} {replica ratio 8}}]
    set rrep [regexp -all -line {^XRrep_[0-9]+ } [dict get $edited netlist]]
    list [format %.1f [expr {[study::area [dict get $edited records]] - [study::area $spec]}]] $rrep \
        [regexp -all -line {^XRrep_[0-9]+ } [dict get $base netlist]]
} -result {-366.3 8 4}

tcltest::test bias_study-design-2 {an unknown role, kind or malformed edit fails} -body {
    lmap edits {{{device nothing {type nfet_01v8 w 1 l 1 nf 1}}} {{transistor cg {}}} {{device cg}}} {
        catch {study::design $edits} message
        set message
    }
} -result {{bias_study: params.tcl has no device nothing} {bias_study: edit kind "transistor" is not device, resistor or replica} {bias_study: edit "device cg" is not KIND ROLE SPEC}}

tcltest::test bias_study-main-1 {an unknown mode, variant or option fails} -body {
    lmap arguments {{} {survey} {study -variants nothing} {rows -variants committed} {rows -jobs 0}} {
        catch {study::main $arguments} message
        lindex [split $message \n] 0
    }
} -result {{usage: tclsh tools/bias_study.tcl study|rows [-out DIR] [-jobs N] [-variants NAME,NAME]} {usage: tclsh tools/bias_study.tcl study|rows [-out DIR] [-jobs N] [-variants NAME,NAME]} {bias_study: no variant "nothing"} {bias_study: -variants is for the study} {bias_study: -jobs must be a whole number above zero}}

tcltest::test bias_study-edits-1 {before takes every group back, a no_ variant its own and its further edits} -body {
    list [llength [study::edits before]] [llength [dict keys $study::earlier]] \
        [lmap edit [study::edits no_res] {lrange $edit 0 1}] [study::edits committed]
} -result {16 16 {{resistor ref_ptat} {resistor ref_shift}} {}}

tcltest::test bias_study-edits-2 {a variant that takes back an unknown group, or no variant, fails} -body {
    set saved $study::variants
    dict set study::variants broken {"takes back a group with no earlier size" {ref_nothing} {}}
    set code [catch {study::edits broken} message]
    set study::variants $saved
    list $code $message [catch {study::edits nothing} other] $other
} -result {1 {bias_study: variant broken takes back ref_nothing, which has no earlier size} 1 {bias_study: no variant "nothing"}}
