#------------------------------------------------------------------------------
# build_primitive.tcl    Draws one primitive size in Magic
#------------------------------------------------------------------------------

# Run in batch Magic with DIVMAG_PARAMS naming a parameter file and
# DIVMAG_OUT the output folder. Writes CELL.gds, CELL.spice and CELL.info,
# where CELL is the parameter file's name without its extension.

proc build_fail {message} {
    puts stderr "build_primitive: $message"
    exit 1
}

if {[catch {
    source [file join [file dirname [file normalize [info script]]] .. lib divmag.tcl]
    set params_path $env(DIVMAG_PARAMS)
    set out $env(DIVMAG_OUT)
    set cell [file rootname [file tail $params_path]]
    set params [divmag::read_params $params_path]
    set procedure [divmag::need $cell $params procedure]
    if {$procedure ni $divmag_procedures || [info commands ::divmag::$procedure] eq ""} {
        error "$cell: unknown procedure \"$procedure\""
    }

    # draw
    file mkdir $out
    load $cell -silent
    set result [divmag::$procedure $params]
    select top cell
    set bbox [divmag::box_um]

    # views
    gds write [file join $out $cell.gds]
    set source "tools/build_primitive.tcl from [file tail $params_path]"
    divmag::netlist_write [file join $out $cell.spice] $cell \
        [dict get $result port_order] [dict get $result devices] $source

    lassign $bbox x0 y0 x1 y1
    set fh [open [file join $out $cell.info] w]
    puts $fh "cell     $cell"
    puts $fh "bbox     {[divmag::fmt $bbox]}"
    puts $fh "area_um2 [format %.3f [expr {($x1 - $x0) * ($y1 - $y0)}]]"
    puts $fh "devices  [llength [dict get $result devices]]"
    puts $fh "ports    {[dict get $result port_order]}"
    close $fh
} message]} {
    build_fail "$message\n$::errorInfo"
}
quit -noprompt
