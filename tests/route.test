#------------------------------------------------------------------------------
# route.test    Placement offsets, port lookup and wires
#------------------------------------------------------------------------------

source [file join $::divmag_root tests helpers.tcl]
source [file join $::divmag_root lib divmag.tcl]

set route_result {ports {{a1 metal2 {0 0 4 0.5}} {b1 metal2 {0 10 4 10.5}} {body metal1 {-1 1 -0.5 9}}}}

#------------------------------------------------------------------------------
# boxes and ports
#------------------------------------------------------------------------------

tcltest::test route-port-1 {a port is moved by the placement offset} -body {
    divmag::port_of $::route_result b1 2 -3
} -result {metal2 {2 7 6 7.5}}

tcltest::test route-port-2 {a port that the primitive lacks fails and lists the ports} -body {
    divmag::port_of $::route_result t1
} -returnCodes error -result {port_of: no port "t1" among "a1 b1 body"}

tcltest::test route-port-3 {a garbled box fails} -body {
    divmag::shift_box {0 0 1} 1 1
} -returnCodes error -result {shift_box: a box needs four numbers, got "0 0 1"}

#------------------------------------------------------------------------------
# wires
#------------------------------------------------------------------------------

tcltest::test route-wire-1 {a wire runs past both ends by half its width, in either direction} -body {
    list [divmag::wire_box 0 0 5 0 0.5] [divmag::wire_box 5 0 0 0 0.5] \
         [divmag::wire_box 1 4 1 -2 0.3]
} -result {{-0.25 -0.25 5.25 0.25} {-0.25 -0.25 5.25 0.25} {0.85 -2.15 1.15 4.15}}

tcltest::test route-wire-2 {a diagonal wire fails} -body {
    divmag::wire_box 0 0 1 0.005 0.5
} -returnCodes error -result {wire: 0 0 to 1 0.005 is neither horizontal nor vertical}

tcltest::test route-wire-3 {a wire of no width fails} -body {
    divmag::wire_box 0 0 1 0 0
} -returnCodes error -result {wire: width must be above zero, got 0}

tcltest::test route-path-1 {a path gives one box a run, overlapping at the corner} -body {
    divmag::path_boxes {0 0 4 0 4 -3} 0.5
} -result {{-0.25 -0.25 4.25 0.25} {3.75 -3.25 4.25 0.25}}

tcltest::test route-path-2 {a path of one point or an odd count fails} -body {
    list [catch {divmag::path_boxes {0 0} 0.5} a] $a [catch {divmag::path_boxes {0 0 1} 0.5} b] $b
} -result {1 {path: needs two or more x y points, got "0 0"} 1 {path: needs two or more x y points, got "0 0 1"}}

# 0.24 um^2 needs a side of 0.4899 um, which rounds up to 0.49 on the grid;
# metal2's 0.0676 um^2 is exactly 0.26 um square.
tcltest::test route-area-1 {the minimum-area square rounds up to the grid} -body {
    list [divmag::area_side m3] [divmag::area_side m2] \
         [expr {[divmag::area_side m3] ** 2 >= 0.24}] [expr {([divmag::area_side m3] - 0.005) ** 2 < 0.24}]
} -result {0.49 0.26 1 1}

#------------------------------------------------------------------------------
# via stacks, drawn in Magic
#------------------------------------------------------------------------------

# A metal2 to metal4 stack on its own leaves metal3 only where the stack
# reaches it, which met3.6 would flag without the area pad; one stack is
# asked for half a grid step off. Magic's DRC counts the errors of the cell.
tcltest::test route-via-1 {a via stack alone is clean in Magic's rules} -body {
    set out [scratch route_via]
    set script [write_file [file join $out via.tcl] [join {
        {source [file join $env(RT_ROOT) lib divmag.tcl]}
        {load route_via -silent}
        {divmag::via_at m2 m4 0 0}
        {divmag::via_at m1 m3 5 0}
        {divmag::via_at m1 m2 10.0025 0.0025}
        {select top cell}
        {drc check}
        {drc catchup}
        {puts "route_via errors [drc list count total]"}
        {quit -noprompt}
    } \n]]
    set log [run_magic $script [list RT_ROOT $::divmag_root]]
    if {![regexp {route_via errors (\S+)} $log -> count]} {error "no DRC count in: $log"}
    set count
} -result 0

tcltest::test route-via-2 {a stack downwards fails} -body {
    divmag::via_at m3 m2 0 0
} -returnCodes error -result {no via stack from m3 to m2}
