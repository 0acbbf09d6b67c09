#------------------------------------------------------------------------------
# helpers.tcl    Shared procedures for the test files
#------------------------------------------------------------------------------

# Runs batch Magic on a script with extra environment, returns its output.
# A non-zero exit raises an error that holds the output.
proc run_magic {script env_pairs} {
    set assignments {}
    foreach {key value} $env_pairs {
        lappend assignments $key=$value
    }
    set magic [file join $::divmag_root tools magic.sh]
    if {[catch {exec env {*}$assignments $magic $script 2>@1} output]} {
        error $output
    }
    return $output
}

# Builds one primitive from a parameter file into a scratch folder.
proc build_case {params_path out} {
    run_magic [file join $::divmag_root tools build_primitive.tcl] \
        [list DIVMAG_PARAMS $params_path DIVMAG_OUT $out]
    return [file join $out [file rootname [file tail $params_path]]]
}

proc read_info {path} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set info [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {continue}
        dict set info [lindex $line 0] [lindex $line 1]
    }
    return $info
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

proc scratch {name} {
    set dir [file join $::divmag_scratch $name]
    file mkdir $dir
    return $dir
}

# Device tables of the three corners at L 0.15 and 0.5 um in the scratch
# folder, built once per test run.
proc kit_tables {} {
    if {![info exists ::kit_tables_dir]} {
        set dir [scratch kit_tables]
        if {[catch {exec tclsh [file join $::divmag_root tools gmid.tcl] $dir \
                        --lengths 0.15,0.5 2>@1} output]} {
            error "tools/gmid.tcl failed: $output"
        }
        set ::kit_tables_dir $dir
    }
    return $::kit_tables_dir
}
