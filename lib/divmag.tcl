#------------------------------------------------------------------------------
# divmag.tcl    Loads the primitive library
#------------------------------------------------------------------------------

set divmag_procedures {res_array cap_array diff_pair current_mirror guard_ring pnp_array}
set divmag_lib [file dirname [file normalize [info script]]]
foreach part {params netlist draw route res_array cap_array diff_pair current_mirror guard_ring pnp_array} {
    if {[file exists [file join $divmag_lib $part.tcl]]} {
        source [file join $divmag_lib $part.tcl]
    }
}
