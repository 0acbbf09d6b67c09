#------------------------------------------------------------------------------
# guard_check.test    Flood fill, geometry file and cases of guard_check
#------------------------------------------------------------------------------

source [file join $::divmag_root tests helpers.tcl]
source [file join $::divmag_root tools guard_check.tcl]

set guard_tool  [file join $::divmag_root tools guard_check.tcl]
set guard_cases [file join $::divmag_root tests cases guard]

# a 10 x 10 ring of width 1 in a 20 x 20 domain, seed in the middle
set guard_domain {-5 -5 15 15}
set guard_seed   {3 3 7 7}
set guard_ring   {{0 0 10 1} {0 9 10 10} {0 1 1 9} {9 1 10 9}}

proc guard_result {walls} {
    return [dict get [guard::fill $::guard_domain $::guard_seed $walls] result]
}

# Runs the check and returns {exit code, printed lines}.
proc guard_run {args} {
    set code 0
    if {[catch {exec tclsh $::guard_tool {*}$args 2>@1} output options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error $output
        }
        set code [lindex $status 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $code [split [string trimright $output \n] \n]]
}

# A stand-in for Magic, for the ways a run can break.
proc guard_fake_magic {name body} {
    set path [write_file [file join [scratch guard_fake] $name.sh] "#!/bin/sh\n$body\n"]
    file attributes $path -permissions 0755
    return $path
}

proc guard_with_magic {magic args} {
    set ::env(DIVMAG_GUARD_MAGIC) $magic
    try {
        return [guard_run {*}$args]
    } finally {
        unset ::env(DIVMAG_GUARD_MAGIC)
    }
}

#------------------------------------------------------------------------------
# flood fill
#------------------------------------------------------------------------------

tcltest::test guard-fill-1 {a closed square ring holds the fill} -body {
    guard_result $::guard_ring
} -result closed

tcltest::test guard-fill-2 {a gap of one unit in the right side lets the fill out} -body {
    set walls {{0 0 10 1} {0 9 10 10} {0 1 1 9} {9 1 10 4} {9 5 10 9}}
    set fill [guard::fill $::guard_domain $::guard_seed $walls]
    list [dict get $fill result] [lindex [dict get $fill escape] 1]
} -result {open 4.5}

# The top bar stops one unit short, so the right bar meets it only at the
# corner point (9, 9). The fill steps diagonally and leaks there.
tcltest::test guard-fill-3 {two sides touching only at a corner point leak} -body {
    guard_result {{0 0 10 1} {0 9 9 10} {0 1 1 9} {9 1 10 9}}
} -result open

tcltest::test guard-fill-4 {an empty wall list leaks} -body {
    guard_result {}
} -result open

tcltest::test guard-fill-5 {garbled rectangles stop the fill} -body {
    set out {}
    foreach walls [list {{0 0 10}} {{0 0 a 1}} {{10 0 0 1}} {{0 0 10 0}} "\{0 0"] {
        lappend out [catch {guard_result $walls}]
    }
    foreach seed [list {3 3 7} {30 30 40 40}] {
        lappend out [catch {guard::fill $::guard_domain $seed $::guard_ring}]
    }
    return $out
} -result {1 1 1 1 1 1 1}

tcltest::test guard-fill-6 {a seed under the wall has nothing to fill} -body {
    guard::fill $::guard_domain {0 0 1 1} $::guard_ring
} -returnCodes error -result {the seed box "0 0 1 1" has no open area, it lies under the wall}

tcltest::test guard-fill-7 {a seed box that crosses the ring leaks} -body {
    dict get [guard::fill $::guard_domain {3 3 12 7} $::guard_ring] result
} -result open

tcltest::test guard-fill-8 {a ring that touches the domain edge still holds} -body {
    dict get [guard::fill {0 0 10 10} $::guard_seed $::guard_ring] result
} -result closed

tcltest::test guard-merge-1 {a band of contact tiles and diffusion merges to one rectangle} -body {
    set tiles {}
    for {set x 0} {$x < 10} {incr x 2} {
        lappend tiles [list $x 0 [expr {$x + 1}] 1] [list [expr {$x + 1}] 0 [expr {$x + 2}] 1]
    }
    guard::merge $tiles
} -result {{0 0 10 1}}

tcltest::test guard-cover-1 {cover of a rectangle by abutting and by gapped pieces} -body {
    list [guard::covered {0 0 10 10} {{0 0 5 10} {5 0 10 10}}] \
         [guard::covered {0 0 10 10} {{0 0 5 10} {6 0 10 10}}] \
         [guard::covered {0 0 10 10} {}]
} -result {1 0 0}

#------------------------------------------------------------------------------
# cell files and the geometry file
#------------------------------------------------------------------------------

tcltest::test guard-mag-1 {magscale, use transform and array steps of a cell file} -body {
    set text "magic\ntech sky130A\nmagscale 1 2\n<< psubdiff >>\nrect 0 0 200 20\nuse unit  u_0\narray 0 1 300 0 0 0\ntimestamp 0\ntransform 0 1 0 -1 0 200\nbox 0 0 100 50\n<< end >>\n"
    set parsed [guard::mag_parse $text]
    set factor [guard::nm_per_unit $parsed 100]
    list $factor [guard::to_nm [lindex [dict get $parsed paint psubdiff] 0] $factor] \
        [guard::use_steps [lindex [dict get $parsed uses] 0] $factor]
} -result {5.0 {0 0 1000 100} {{0 1 0 -1 0 1000} {0 1 0 -1 0 -500}}}

tcltest::test guard-mag-2 {a rect line of letters in a cell file} -body {
    guard::mag_parse "magic\n<< nwell >>\nrect 0 0 x y\n" top
} -returnCodes error -result {top.mag:3: "x" is not an integer in "rect 0 0 x y"}

proc guard_dump_text {lines} {
    return [write_file [file join [scratch guard_dump] geometry.txt] [join $lines \n]\n]
}

tcltest::test guard-dump-1 {garbled, short and unterminated geometry files} -body {
    set out {}
    foreach lines {
        {{guard_dump 1} {cell t} {top 0 0 10} end}
        {{guard_dump 1} {cell t} {top 0 0 a 10} end}
        {{guard_dump 1} {cell t} {tap r q 0 0 1 1} end}
        {{guard_dump 1} {cell t} {shape 0 0 1 1} end}
        {{guard_dump 1} {cell t} {top 0 0 10 10}}
        {{guard_dump 1} end {cell t}}
    } {
        catch {guard::read_dump [guard_dump_text $lines]} message
        lappend out [regexp {cannot be parsed|incomplete|follows the end} $message]
    }
    return $out
} -result {1 1 1 1 1 1}

# A 20 x 20 cell, the protected box in the middle and a 10 x 10 ring.
proc guard_geometry {taps wells} {
    set lines {{guard_dump 1} {cell t} {top -5 -5 15 15} {instance p pcell 3 3 7 7}
               {instance r rcell 0 0 10 10}}
    foreach tap $taps {lappend lines "tap r $tap"}
    foreach well $wells {lappend lines "well r $well"}
    lappend lines end
    return [guard::read_dump [guard_dump_text $lines]]
}

tcltest::test guard-judge-1 {tap type against the well} -body {
    set p [lmap r $::guard_ring {string cat "p " $r}]
    set n [lmap r $::guard_ring {string cat "n " $r}]
    set out {}
    lappend out [lindex [guard::judge [guard_geometry $p {}] p r] 0]
    lappend out [lindex [guard::judge [guard_geometry $p {{8 8 12 12}}] p r] 0]
    lappend out [lindex [guard::judge [guard_geometry $n {{-1 -1 11 11}}] p r] 0]
    lappend out [lindex [guard::judge [guard_geometry $n {{-1 -1 11 5}}] p r] 0]
} -result {PASS FAIL PASS FAIL}

tcltest::test guard-judge-2 {missing instances and a ring with no tap} -body {
    list [guard::judge [guard_geometry {} {}] p r] [guard::judge [guard_geometry {} {}] q s]
} -match glob -result {{FAIL {ring instance r (cell rcell) draws no tap of its own; fill from p reaches the boundary of t at (*) um}} {FAIL {protected instance q is not in cell t; ring instance s is not in cell t}}}

#------------------------------------------------------------------------------
# runs that cannot be judged
#------------------------------------------------------------------------------

tcltest::test guard-run-1 {a missing layout fails without running Magic} -body {
    guard_run [file join [scratch guard_run] none.gds] top a:a_ring b:b_ring
} -match glob -result {1 {{FAIL  a:a_ring * cannot be read, no such readable file} {FAIL  b:b_ring * cannot be read, no such readable file}}}

tcltest::test guard-run-2 {a layout that is neither GDS nor .mag, and a bad pair} -body {
    set path [write_file [file join [scratch guard_run] top.txt] "top\n"]
    list [guard_run $path top a:a_ring] [guard_run $path.gds top a_ring]
} -match glob -result {{1 {{FAIL  a:a_ring * neither .gds nor .mag}}} {1 {{FAIL  a_ring * is not PROTECTED:RING}}}}

tcltest::test guard-run-3 {too few arguments} -body {
    lindex [guard_run top.gds top] 0
} -result 2

tcltest::test guard-run-4 {a Magic crash, a time-out and a garbled geometry file} -body {
    set layout [write_file [file join [scratch guard_run] top.gds] "not read\n"]
    set crash [guard_fake_magic crash {exit 139}]
    set slow  [guard_fake_magic slow {sleep 20}]
    set bad   [guard_fake_magic bad {printf 'guard_dump 1\ncell top\ntop 0 0 1 one\nend\n' > "$DIVMAG_GUARD_DUMP"}]
    set none  [guard_fake_magic none {exit 0}]
    list [guard_with_magic $crash $layout top a:a_ring] \
         [guard_with_magic $slow -timeout 1 $layout top a:a_ring] \
         [guard_with_magic $bad $layout top a:a_ring] \
         [guard_with_magic $none $layout top a:a_ring]
} -match glob -result {{1 {{FAIL  a:a_ring * Magic exited with status 139 *}}} {1 {{FAIL  a:a_ring * Magic timed out after 1 s *}}} {1 {{FAIL  a:a_ring * geometry file line 3 cannot be parsed: "top 0 0 1 one"}}} {1 {{FAIL  a:a_ring * Magic wrote no geometry file}}}}

#------------------------------------------------------------------------------
# cases
#------------------------------------------------------------------------------

proc guard_build {} {
    if {![info exists ::guard_built]} {
        set out [scratch guard_cases]
        set magic [file join $::divmag_root tools magic.sh]
        if {[catch {exec $magic [file join $::guard_cases make_cases.tcl] $out 2>@1} output]} {
            error "make_cases.tcl failed: $output"
        }
        set ::guard_built $out
    }
    return $::guard_built
}

proc guard_table {} {
    set fh [open [file join $::guard_cases expected.txt] r]
    set text [read $fh]
    close $fh
    set rows {}
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {continue}
        set fields [lmap field [split $line |] {string trim $field}]
        if {[llength $fields] != 5} {
            error "expected.txt: expected five columns, got \"$line\""
        }
        lappend rows $fields
    }
    return $rows
}

tcltest::test guard-gds-1 {Magic keeps instance ids in GDS property 61 of each SREF} -body {
    set fh [open [file join [guard_build] guard_a.gds] rb]
    set data [read $fh]
    close $fh
    set ids {}
    set attribute 0
    set at 0
    while {$at + 4 <= [string length $data]} {
        binary scan $data @${at}Sucu length type
        if {$length < 4} {break}
        set body [string range $data [expr {$at + 4}] [expr {$at + $length - 1}]]
        if {$type == 0x2B} {binary scan $body S attribute}
        if {$type == 0x2C && $attribute == 61} {lappend ids [string trimright $body \x00]}
        incr at $length
    }
    lsort [lsearch -all -inline -glob $ids feedback*]
} -result {feedback feedback_ring}

tcltest::test guard-array-1 {array elements of a turned use against Magic's flatten} -body {
    set dir [scratch guard_array]
    set script [write_file [file join $dir array.tcl] [string map [list @TOOL@ $::guard_tool @DIR@ $dir] {
        source @TOOL@
        cd @DIR@
        load guard_unit -silent
        box values 0 0 2um 1um
        paint nwell
        load guard_array -silent
        box values 0 0 0 0
        getcell guard_unit 90
        array 3 2
        save guard_array
        units lambda
        box values 0 0 1um 1um
        set lambda [lindex [box values] 2]
        set walked {}
        guard::magic_wells guard_array {1 0 0 0 1 0} $lambda walked
        load guard_array
        flatten guard_flat
        load guard_flat
        save guard_flat
        set parsed [guard::mag_parse [guard::read_file guard_flat.mag]]
        set factor [guard::nm_per_unit $parsed $lambda]
        set flat [lmap r [dict get $parsed paint nwell] {guard::to_nm $r $factor}]
        puts "walked [list [guard::merge $walked]] flat [list [guard::merge $flat]]"
        quit -noprompt
    }]]
    set output [run_magic $script {}]
    regexp -line {^walked .*} $output line
    return $line
} -result {walked {{0 0 3000 4000}} flat {{0 0 3000 4000}}}

# The plug of guard_b_plugged closes the ring exactly, so counting its tap
# as wall would pass the case.
tcltest::test guard-plug-1 {the plug's tap counted as wall would close guard_b_plugged} -body {
    set work [scratch guard_plug]
    guard_run -work $work [file join [guard_build] guard_b_plugged.gds] guard_b_plugged \
        feedback:feedback_ring feedback:plug
    set dump [guard::read_dump [file join $work geometry.txt]]
    set taps [dict get $dump taps]
    dict set taps feedback_ring [concat [dict get $taps feedback_ring] [dict get $taps plug]]
    dict set dump taps $taps
    lindex [guard::judge $dump feedback feedback_ring] 0
} -result PASS

foreach row [guard_table] {
    lassign $row case arguments verdict reason pattern
    tcltest::test guard-case-$case "$reason" -body {
        set out [guard_build]
        set arguments [lassign $arguments layout]
        lassign [guard_run [file join $out $layout] {*}$arguments] code lines
        set pairs [llength [lrange $arguments 1 end]]
        set got [expr {$code == 0 ? "PASS" : $code == 1 ? "FAIL" : "ERROR $code"}]
        if {[llength $lines] != $pairs} {
            set got "ERROR [llength $lines] lines for $pairs pairs"
        }
        foreach line $lines {
            if {![string match $pattern $line]} {
                set got "$got, unexpected output \"$line\""
            }
        }
        if {$got ne $verdict} {
            puts "miss: $case expected $verdict, got $got"
        }
        return $got
    } -result $verdict
}
