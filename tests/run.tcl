#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# run.tcl    Runs every test file and prints the totals
#------------------------------------------------------------------------------

package require tcltest 2.5

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set ::divmag_root $root
# Each run has a scratch folder of its own, so that runs side by side never
# delete each other's files.
set ::divmag_scratch [file join $root build tests [pid]]
file delete -force $::divmag_scratch
file mkdir $::divmag_scratch

tcltest::configure -verbose {body error} -singleproc 1
set files [lsort [glob -nocomplain -directory [file join $root tests] *.test]]
if {[llength $argv] > 0} {
    set files [lmap name $argv {file join $root tests $name.test}]
}
if {[llength $files] == 0} {
    puts "no test files found"
    puts "0 passed, 1 failed"
    exit 1
}

# A file that fails to load counts as one failure.
set load_failures 0
foreach test_file $files {
    puts "== [file tail $test_file]"
    if {[catch {uplevel #0 [list source $test_file]} message]} {
        puts "LOAD FAILED [file tail $test_file]: $message"
        incr load_failures
    }
}

# A skipped test counts as failed, so that a missing tool never passes.
set passed  $tcltest::numTests(Passed)
set skipped $tcltest::numTests(Skipped)
set failed  [expr {$tcltest::numTests(Failed) + $skipped + $load_failures}]
if {$skipped > 0} {
    puts "skipped tests counted as failed: [array get tcltest::skippedBecause]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
