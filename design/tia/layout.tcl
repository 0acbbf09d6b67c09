#------------------------------------------------------------------------------
# layout.tcl    Layout of the amplifier cells from the primitives
#------------------------------------------------------------------------------

# Run in batch Magic (tools/magic.sh design/tia/layout.tcl). DIVMAG_OUT
# names the output folder (build/tia by default) and DIVMAG_CELLS the
# cells to draw (every drawn cell by default). Each cell is written as
# CELL.gds with its subcells, and CELL.info holds its box and area.

namespace eval layout {
    variable here [file dirname [file normalize [info script]]]
    variable root [file normalize [file join $here .. ..]]
    variable cells {tia_fb tia_amp tia}
    # cells drawn in this session, and what tia reads from them
    variable drawn {}
    variable fb_pads  {}
    variable amp_pads {}

    # tia_fb spacing, um
    variable fb_gap       1.5   ;# Rf array to Cf array
    variable fb_drop      2.5   ;# Cf top-plate via below the plate's stub
    variable fb_wire      0.5   ;# signal wires on metal2 to metal4
    variable fb_clearance 0.6   ;# guard ring from the feedback network
    variable fb_ring      0.44  ;# ring band width
    variable fb_port      1.0   ;# port pads outside the ring
    # The vss pad of tia_fb lies this far outside a, on the side away from
    # b; tia_amp's vss feed meets it there in tia.
    variable fb_vss_offset 7.06

    # tia_amp wiring, um
    variable amp_wire     0.5   ;# signal wires on metal2 and metal3, a via pad wide
    variable amp_strap    1.0   ;# vdd and vss straps on metal4
    variable amp_gap      1.2   ;# row to row in the column
    variable amp_pitch    0.9   ;# channel links and risers
    variable amp_low_slots {outp outn bp bn s1 s2 s3 s4 vgcg pbias nbias}

    # Outputs of the nfet mirror in track order, net and role. Each signal
    # net's tracks lie between those of bias or tail nets, so that no
    # track of one half runs beside a track of the other.
    variable amp_nmirror_outputs {
        pbias bias_nfet  bp buf_sink  s1 ch1_tail  bn buf_sink
        s2 ch1_tfb  outp out_sink  s4 ch2_tfb  outn out_sink
    }

    # Spine x of each net, um. A p-half net runs at -x and its n-half
    # twin at +x; the shared nets take the x given, with its sign. The
    # output ports stand outside the input ports by the spacing of tia_fb's
    # a and b pads, which layout::tia_amp sets from the drawn tia_fb.
    variable amp_spines {
        inp   3.0   d1    1.5   x1    3.0   y1    1.5
        b     3.0   x2    1.5   y2    3.0   out   1.5
        s1    6.0   s2   -6.0   vgcg  7.0   s3   -8.0   s4   9.0
        bout 12.0   vss  14.0   vdd  16.0   d1cap 38.5
        port_in 43.0   port_out {}     nbias_in -52.5   vgcg_in -53.4
        vss_link -47.0
    }
}
source [file join $layout::root lib divmag.tcl]
source [file join $layout::here circuit.tcl]

#------------------------------------------------------------------------------
# cells
#------------------------------------------------------------------------------

# Opens a new edit cell with the selection cleared, since unit_cell and
# place_named read `cellname list self`, which names the selection.
proc layout::open_cell {name} {
    select clear
    load $name -silent
    select clear
}

proc layout::cell_bbox {} {
    select top cell
    set box [divmag::box_um]
    select clear
    return $box
}

# Draws one primitive into a cell of its own and returns its result, with
# the edit cell put back.
proc layout::primitive {cell procedure params} {
    select clear
    set top [cellname list self]
    open_cell $cell
    set result [divmag::$procedure [dict merge [dict create procedure $procedure] $params]]
    open_cell $top
    return $result
}

#------------------------------------------------------------------------------
# tia_fb: one Rf parallel Cf branch inside its guard ring
#------------------------------------------------------------------------------

# Rf through res_array with a dummy each side, its units in series in one
# column run; Cf as one cap_mim_m3_1 square through cap_array.
proc layout::fb_parts {} {
    set res [dict get $tia::params resistor rf]
    set side [dict get $tia::params capacitor cf side]
    set rf [primitive tia_fb_rf res_array [dict create \
        width [dict get $res width] length [dict get $res length] \
        units [dict get $res units] count 1 dummies 1]]
    set cf [primitive tia_fb_cf cap_array [dict create \
        unit_w $side unit_l $side units 1 count 1 dummies 0]]
    return [list $rf $cf]
}

# The feedback network: Rf on the left, Cf to its right with their tops
# level, Rf's a1 track and Cf's top plate joined as node a, Rf's b1 track
# and Cf's bottom plate as node b. Both nodes leave downwards on metal2 at
# the x returned, below the network's box.
proc layout::fb_network {rf cf} {
    variable fb_gap
    variable fb_drop
    variable fb_wire
    open_cell tia_fb_network
    lassign [dict get $rf bbox] rx0 ry0 rx1 ry1
    lassign [dict get $cf bbox] cx0 cy0 cx1 cy1
    divmag::place tia_fb_rf 0 0
    set dx [expr {$rx1 + $fb_gap - $cx0}]
    set dy [expr {$ry1 - $cy1}]
    divmag::place tia_fb_cf $dx $dy
    set half [expr {$fb_wire / 2.0}]

    # node a: Cf top plate down on metal4, to metal2, down past Rf's a1 track
    lassign [divmag::port_of $cf t1 $dx $dy] layer t1
    lassign [divmag::box_centre $t1] xa ya
    set yv [expr {$ya - $fb_drop}]
    divmag::path metal4 [list $xa $ya $xa $yv] $fb_wire
    divmag::via_at m2 m4 $xa $yv
    lassign [divmag::port_of $rf a1] layer a1
    lassign [divmag::box_centre $a1] xr yr
    set ybottom [expr {$ry0 - 1.0}]
    divmag::path metal2 [list $xa $yv $xa $ybottom] $fb_wire
    divmag::path metal2 [list [lindex $a1 2] $yr $xa $yr] [expr {[lindex $a1 3] - [lindex $a1 1]}]

    # node b: Rf's b1 track over the top to the right of Cf, Cf's bottom plate to it
    lassign [divmag::port_of $rf b1] layer b1
    set track_w [expr {[lindex $b1 3] - [lindex $b1 1]}]
    lassign [divmag::box_centre $b1] xr yb
    set xb [expr {$dx + $cx1 + $fb_gap}]
    divmag::path metal2 [list [lindex $b1 2] $yb $xb $yb $xb $ybottom] $track_w
    lassign [divmag::port_of $cf b1 $dx $dy] layer cb
    lassign [divmag::box_centre $cb] xc yc
    divmag::via_at m2 m3 $xc $yc
    divmag::path metal2 [list $xc $yc $xb $yc] $fb_wire

    set bbox [cell_bbox]
    return [dict create bbox $bbox a [list $xa $ybottom] b [list $xb $ybottom] \
                body [lindex [divmag::port_of $rf body] 1]]
}

proc layout::tia_fb {} {
    variable fb_clearance
    variable fb_ring
    variable fb_wire
    variable fb_port
    lassign [fb_parts] rf cf
    set net [fb_network $rf $cf]

    # ring around the network
    set ring [primitive tia_fb_ring guard_ring [dict create \
        tap p net vss inner [dict get $net bbox] clearance $fb_clearance \
        width $fb_ring metal m1]]

    open_cell tia_fb
    divmag::place_named tia_fb_network 0 0 feedback
    divmag::place_named tia_fb_ring 0 0 feedback_ring
    lassign [dict get $ring bbox] gx0 gy0 gx1 gy1
    set inner_left [expr {[lindex [dict get $net bbox] 0] - $fb_clearance}]

    # Rf's body tap to the ring on metal1
    lassign [dict get $net body] bx0 by0 bx1 by1
    divmag::rect metal1 [expr {$inner_left - $fb_ring / 2.0}] $by0 $bx1 $by1

    # a and b across the ring to pads below it
    set ypad [expr {$gy0 - $fb_port}]
    set ports [dict create]
    foreach name {a b} {
        lassign [dict get $net $name] x y
        divmag::path metal2 [list $x $y $x $ypad] $fb_wire
        set half [expr {$fb_wire / 2.0}]
        dict set ports $name [list metal2 [expr {$x - $half}] [expr {$ypad - $half}] \
                                  [expr {$x + $half}] [expr {$ypad + $half}]]
    }
    lassign [divmag::port_of $ring vss] layer vss_box
    dict set ports vss [list $layer {*}$vss_box]

    # the ring's bottom side down to a metal1 pad at the bottom edge, which
    # tia_amp's vss feed meets in tia
    variable fb_vss_offset
    variable fb_pads
    set xv [divmag::ongrid [expr {[lindex [dict get $net a] 0] - $fb_vss_offset}]]
    set pad [list metal1 [expr {$xv - 0.25}] [expr {$ypad - 0.25}] [expr {$xv + 0.25}] [expr {$ypad + 0.25}]]
    divmag::rect metal1 [expr {$xv - 0.25}] [expr {$ypad - 0.25}] [expr {$xv + 0.25}] [expr {$gy0 + $fb_ring / 2.0}]
    divmag::add_ports $ports [dict get $tia::ports tia_fb]
    set bbox [cell_bbox]
    set fb_pads [dict merge $ports [dict create vss_pad $pad bbox $bbox]]
    return $bbox
}

#------------------------------------------------------------------------------
# tia_amp: the forward amplifier with its bias, from the primitives
#------------------------------------------------------------------------------

# Finger W and finger count of a transistor role; the finger W must lie on
# the 0.01 um grid that the primitives need.
proc layout::finger {role} {
    set dev [dict get $tia::params device $role]
    set nf [dict get $dev nf]
    set w [expr {double([dict get $dev w]) / $nf}]
    if {abs($w * 100 - round($w * 100)) > 1e-6} {
        error "layout: $role finger W [dict get $dev w]/$nf = $w um is off the 0.01 um grid"
    }
    return [list [expr {round($w * 100) / 100.0}] $nf [dict get $dev l]]
}

# Units of a mirror device on the unit of its group.
proc layout::units {role unit} {
    lassign [finger $role] w nf
    if {abs($w - $unit) > 1e-6} {
        error "layout: $role finger $w um differs from the mirror unit $unit um"
    }
    return $nf
}

# A matched pair through diff_pair, one side for each half, nf fingers a
# side.
proc layout::pair {cell role args} {
    set dev [dict get $tia::params device $role]
    lassign [finger $role] w nf l
    set type [expr {[dict get $dev type] eq "pfet_01v8" ? "pfet" : "nfet"}]
    return [primitive $cell diff_pair [dict merge [dict create \
        type $type w $w l $l fingers $nf] $args]]
}

# One device through diff_pair: both sides in parallel (nf/2 fingers a
# side), or side A alone with side B tied to the body as a dummy.
proc layout::single {cell role how args} {
    set dev [dict get $tia::params device $role]
    lassign [finger $role] w nf l
    set type [expr {[dict get $dev type] eq "pfet_01v8" ? "pfet" : "nfet"}]
    set fingers [expr {$how eq "both" ? $nf / 2 : $nf}]
    return [primitive $cell diff_pair [dict merge [dict create \
        type $type w $w l $l fingers $fingers] $args]]
}

# A two-row common-centroid tile for n fingers a side: ABBA/BAAB where n
# is a multiple of four, else one row of ABBA groups ending AB over its
# mirror image, which leaves each side's centroid on the array centre.
proc layout::two_rows {n} {
    if {$n % 4 == 0} {return ABBA/BAAB}
    set groups [expr {($n - 2) / 4}]
    return [string repeat ABBA $groups]AB/[string repeat BAAB $groups]BA
}

proc layout::resistor {cell role count args} {
    set res [dict get $tia::params resistor $role]
    return [primitive $cell res_array [dict merge [dict create \
        width [dict get $res width] length [dict get $res length] \
        units [dict get $res units] count $count dummies 1] $args]]
}

proc layout::amp_parts {} {
    variable amp
    set amp [dict create]

    # signal path, side A the p half and side B the n half
    dict set amp cg    [pair tia_amp_cg cg pattern [two_rows [lindex [finger cg] 1]] \
                            source separate dummies 2]
    dict set amp ch1in [pair tia_amp_ch1in ch1_in]
    dict set amp ch1fb [pair tia_amp_ch1fb ch1_fb]
    dict set amp buf   [pair tia_amp_buf buffer source separate]
    dict set amp ch2in [pair tia_amp_ch2in ch2_in pattern [two_rows [lindex [finger ch2_in] 1]]]
    dict set amp ch2fb [pair tia_amp_ch2fb ch2_fb pattern [two_rows [lindex [finger ch2_fb] 1]]]
    dict set amp out   [pair tia_amp_out output source separate]

    # resistor pairs and the Cdom pair
    foreach {key role} {rs sink rd rd ra ch1_load rb ch1_out rf1 ch1_rf
                        rc ch2_load re ch2_out rf2 ch2_rf} {
        dict set amp $key [resistor tia_amp_$key $role 2]
    }
    set cdom [dict get $tia::params capacitor cdom]
    dict set amp cdom [primitive tia_amp_cdom cap_array [dict create \
        unit_w [dict get $cdom side] unit_l [dict get $cdom side] \
        units [dict get $cdom units] count 2 placement centroid]]

    # bias trees
    set unit [lindex [finger bias_ref] 0]
    set ratio [units bias_ref $unit]
    foreach {net role} $::layout::amp_nmirror_outputs {append ratio :[units $role $unit]}
    dict set amp nmirror [primitive tia_amp_nmirror current_mirror [dict create \
        type nfet_01v8 w $unit l [lindex [finger bias_ref] 2] ratio $ratio taps ring]]
    set unit [lindex [finger bias_pdiode] 0]
    set tail [units ch2_tail $unit]
    set ratio [join [list [units bias_pdiode $unit] [expr {$tail / 2}] [expr {$tail / 2}] \
        [units rep_source $unit]] :]
    dict set amp pmirror [primitive tia_amp_pmirror current_mirror [dict create \
        type pfet_01v8 w $unit l [lindex [finger bias_pdiode] 2] ratio $ratio taps ring]]

    # PTAT reference: the unit pnp in the centre of a 3 x 3 array
    set unit [dict get $tia::params bipolar ref_unit]
    set ratio [dict get $tia::params bipolar ref_ratio]
    if {[dict get $unit m] != 1 || [dict get $ratio m] != 8} {
        error "layout: the pnp array draws 1:8, params.tcl gives\
               [dict get $unit m]:[dict get $ratio m]"
    }
    set pnp [dict get $unit type]
    dict set amp pnp [primitive tia_amp_pnp pnp_array [dict create \
        device [string range $pnp [string first W $pnp] end] rows 3 columns 3]]
    dict set amp rsh   [resistor tia_amp_rsh ref_shift 2]
    dict set amp rptat [resistor tia_amp_rptat ref_ptat 1]
    dict set amp mpab  [pair tia_amp_mpab ref_source pattern [two_rows [lindex [finger ref_source] 1]]]
    # Mrout, the mirror of Mpa and Mpb at half their L, in two rows: ten
    # fingers on side A, side B a dummy
    dict set amp mrout [single tia_amp_mrout ref_out alone \
        pattern [two_rows [lindex [finger ref_out] 1]]]
    # the error amplifier's pair in eight rows of one finger a side, so
    # that its row of the reference block stays within its width
    dict set amp meab  [pair tia_amp_meab ref_pair pattern AB/BA rows 8]
    lassign [finger ref_load] w nf l
    dict set amp mlab [primitive tia_amp_mlab current_mirror [dict create \
        type pfet_01v8 w $w l $l ratio $nf:$nf]]
    dict set amp mtail [single tia_amp_mtail ref_tail alone]

    # startup
    dict set amp msi [single tia_amp_msi start_sense alone]
    # Msu on side A alone, side B tied off; a switch, so no end dummies
    dict set amp msu [single tia_amp_msu start_pull alone pattern AB/BA dummies 0]
    dict set amp rst [resistor tia_amp_rst startup 1]

    # replica of the CG device and its sink
    dict set amp mrep [single tia_amp_mrep cg_replica both]
    set units [expr {[dict get $tia::params replica ratio] * \
                     [dict get $tia::params resistor sink units]}]
    dict set amp rrep [resistor tia_amp_rrep sink 1 units $units]
    return $amp
}

#------------------------------------------------------------------------------
# tia_amp wiring helpers
#------------------------------------------------------------------------------

# Bounding box of a part before placement, and the layer of a port.
proc layout::part_bbox {part} {
    variable amp
    return [dict get $amp $part bbox]
}

proc layout::port_layer {part name} {
    variable amp
    return [lindex [divmag::port_of [dict get $amp $part] $name] 0]
}

proc layout::spine {key} {
    variable amp_spines
    return [dict get $amp_spines $key]
}

# port box and track centre of a placed part
proc layout::port {part name} {
    variable amp
    variable amp_at
    lassign [dict get $amp_at $part] dx dy
    return [lindex [divmag::port_of [dict get $amp $part] $name $dx $dy] 1]
}

proc layout::track_y {part name} {
    lassign [port $part $name] - y0 - y1
    return [expr {($y0 + $y1) / 2.0}]
}

proc layout::bbox {part} {
    variable amp
    variable amp_at
    lassign [dict get $amp_at $part] dx dy
    return [divmag::shift_box [dict get $amp $part bbox] $dx $dy]
}

proc layout::put {part dx dy} {
    variable amp_at
    dict set amp_at $part [list $dx $dy]
    divmag::place tia_amp_$part $dx $dy
}

# A via from a track of a part up to metal3 at x; returns the track's y.
# A track that ends short of x, as those of a narrower pair may, is run
# out to it on metal2 first.
proc layout::land {part name x} {
    set y [track_y $part $name]
    lassign [track $part $name] x0 y0 x1 y1
    if {$x > $x1} {
        divmag::rect metal2 [expr {$x1 - 0.3}] $y0 [expr {$x + 0.3}] $y1
    } elseif {$x < $x0} {
        divmag::rect metal2 [expr {$x - 0.3}] $y0 [expr {$x0 + 0.3}] $y1
    }
    divmag::via_at m2 m3 $x $y
    return $y
}

proc layout::vwire {x y0 y1} {
    variable amp_wire
    divmag::path metal3 [list $x $y0 $x $y1] $amp_wire
}

proc layout::hwire {y x0 x1} {
    variable amp_wire
    divmag::path metal2 [list $x0 $y $x1 $y] $amp_wire
}

#------------------------------------------------------------------------------
# tia_amp placement
#------------------------------------------------------------------------------

# Column rows bottom-up, each part centred on the axis x = 0.
proc layout::amp_column {y} {
    variable amp_gap
    variable amp_pitch
    set order {out re ch2fb rf2 rc ch2in buf rb ch1fb rf1 ra ch1in rd rs}
    foreach part $order {
        lassign [part_bbox $part] x0 y0 x1 y1
        # channel below ch2in for the links of b
        if {$part eq "ch2in"} {set y [expr {$y + 2 * $amp_pitch}]}
        put $part [divmag::ongrid [expr {-($x0 + $x1) / 2.0}]] [divmag::ongrid [expr {$y - $y0}]]
        set y [expr {$y + $y1 - $y0 + $amp_gap}]
    }
    return $y
}

# The CG pair inside its ring, the ring's band tied to the pair's body row.
proc layout::amp_input {y} {
    variable amp
    variable amp_at
    set clearance 0.6
    set band 0.6
    lassign [dict get $amp cg bbox] x0 y0 x1 y1
    set dx [divmag::ongrid [expr {-($x0 + $x1) / 2.0}]]
    set dy [divmag::ongrid [expr {$y + $clearance + $band + 0.3 - $y0}]]
    dict set amp_at cg [list $dx $dy]
    set inner [divmag::grow [bbox cg] 0.3]
    dict set amp ring [primitive tia_amp_ring guard_ring [dict create \
        tap p net vss inner $inner clearance $clearance width $band metal m1]]
    dict set amp_at ring {0 0}
    divmag::place_named tia_amp_cg $dx $dy input_pair
    divmag::place_named tia_amp_ring 0 0 input_pair_ring

    # body row to the ring on both sides
    lassign [port cg body] bx0 by0 bx1 by1
    lassign [bbox ring] rx0 - rx1 -
    divmag::rect metal1 [expr {$rx0 + $band / 2.0}] $by0 $bx0 $by1
    divmag::rect metal1 $bx1 $by0 [expr {$rx1 - $band / 2.0}] $by1
    return [lindex [bbox ring] 3]
}

# Full extent of a metal2 track; a diff_pair port box marks only the
# middle of a track that runs the pair's whole width.
proc layout::track {part name} {
    variable amp_pairs
    lassign [port $part $name] x0 y0 x1 y1
    if {[dict exists $amp_pairs $part] && $name ne "body"} {
        # the units reach past the track ends of a pair without end links
        lassign [bbox $part] x0 - x1 -
        set x0 [expr {$x0 + 0.6}]
        set x1 [expr {$x1 - 0.6}]
    }
    return [list $x0 $y0 $x1 $y1]
}

# A track run out sideways to the strap at x on its own layer, then a via
# stack up to the metal4 strap.
proc layout::strap_tie {part name x {from m2}} {
    lassign [track $part $name] x0 y0 x1 y1
    set layer [expr {$from eq "m1" ? "metal1" : "metal2"}]
    if {$x < $x0} {
        divmag::rect $layer $x $y0 [expr {$x0 + 0.3}] $y1
    } elseif {$x > $x1} {
        divmag::rect $layer [expr {$x1 - 0.3}] $y0 $x $y1
    }
    divmag::via_at $from m4 $x [expr {($y0 + $y1) / 2.0}]
}

# spine registry: net -> x -> list of y
proc layout::mark {net x y} {
    variable amp_marks
    dict lappend amp_marks [list $net $x] $y
}

# One landing on the track of each half: side A at -x for the p net and
# side B at +x for the n net.
proc layout::land_pair {part port_a port_b net x} {
    mark ${net}p [expr {-$x}] [land $part $port_a [expr {-$x}]]
    mark ${net}n $x [land $part $port_b $x]
}

proc layout::amp_route_column {} {
    set vss [spine vss]
    set vdd [spine vdd]

    # diff pairs: gates, drains, sources, body
    foreach {part gate drain source} {
        cg    {}  d1 inp
        ch1in d1  x1 {}
        ch1fb x1  y1 {}
        buf   y1  {} b
        ch2in b   x2 {}
        ch2fb x2  y2 {}
        out   y2  {} {}
    } {
        if {$gate ne ""}   {land_pair $part ga gb $gate [spine $gate]}
        if {$drain ne ""}  {land_pair $part da db $drain [spine $drain]}
        if {$source ne ""} {land_pair $part sa sb $source [spine $source]}
    }
    # the output followers feed the far side, so each source is taken on
    # the other half's side of the track
    mark outp [spine out] [land out sa [spine out]]
    mark outn [expr {-[spine out]}] [land out sb [expr {-[spine out]}]]
    foreach part {buf out} {
        strap_tie $part da [expr {-$vdd}]
        strap_tie $part db $vdd
    }

    # common sources and the CG gates on shared spines
    foreach {part net} {ch1in s1 ch1fb s2 ch2fb s4} {
        mark $net [spine $net] [land $part s [spine $net]]
    }
    mark s3 [spine s3] [land ch2in s [spine s3]]
    lassign [track ch2in body] - by0 - by1
    divmag::via_at m1 m3 [spine s3] [expr {($by0 + $by1) / 2.0}]
    mark s3 [spine s3] [expr {($by0 + $by1) / 2.0}]
    mark vgcg [spine vgcg] [land cg ga [spine vgcg]]
    mark vgcg [spine vgcg] [land cg gb [spine vgcg]]

    # nfet pair bodies to the vss straps
    foreach part {ch1in ch1fb buf ch2fb out} {
        strap_tie $part body [expr {-$vss}] m1
        strap_tie $part body $vss m1
    }

    # resistor pairs: terminal a and b of each half
    foreach {part a b} {
        rs  vss inp
        rd  vdd d1
        ra  vdd x1
        rf1 y1  x1
        rb  vdd y1
        rc  vss x2
        rf2 y2  x2
        re  vdd y2
    } {
        foreach end {a b} net [list $a $b] {
            if {$net in {vdd vss}} {
                strap_tie $part ${end}1 [expr {-[spine $net]}]
                strap_tie $part ${end}2 [spine $net]
            } else {
                land_pair $part ${end}1 ${end}2 $net [spine $net]
            }
        }
    }
}

# metal3 spines through every mark of their net
proc layout::draw_spines {} {
    variable amp_marks
    dict for {key ys} $amp_marks {
        lassign $key net x
        set ys [lsort -real $ys]
        if {[llength $ys] > 1} {
            vwire $x [lindex $ys 0] [lindex $ys end]
        }
    }
}

#------------------------------------------------------------------------------
# tia_amp bias trees and the low channel
#------------------------------------------------------------------------------

# A mirror track run out past the right end of its mirror to x, with a via
# up to metal3 there; returns the track's y.
proc layout::mirror_exit {part name x net} {
    lassign [track $part $name] x0 y0 x1 y1
    divmag::rect metal2 $x1 $y0 [expr {$x + 0.2}] $y1
    set y [land $part $name $x]
    mark $net $x $y
    return $y
}

# Both mirrors below the column with their right ends beside the axis, so
# that their outputs leave on risers just right of it.
proc layout::amp_mirrors {ytop} {
    variable amp_pitch
    variable amp_nmirror_outputs
    variable amp_links
    foreach part {pmirror nmirror} right {17.0 21.0} {
        lassign [part_bbox $part] x0 y0 x1 y1
        put $part [divmag::ongrid [expr {$right - $x1}]] [divmag::ongrid [expr {$ytop - $y1}]]
        set ytop [expr {$ytop - ($y1 - $y0) - 3.0}]
    }

    # risers, in the order of the mirror's tracks
    set x [expr {[lindex [bbox pmirror] 2] + 0.8}]
    foreach name {out1 out2 out3 ref} net {s3 s3 vgcg pbias} {
        mirror_exit pmirror $name $x $net
        dict lappend amp_links $net $x
        set x [expr {$x + $amp_pitch}]
    }
    set x [expr {[lindex [bbox nmirror] 2] + 0.8}]
    set k 0
    foreach {net role} $amp_nmirror_outputs {
        mirror_exit nmirror out[incr k] $x $net
        dict lappend amp_links $net $x
        set x [expr {$x + $amp_pitch}]
    }

    # nbias rises with the outputs and runs left to the reference
    mirror_exit nmirror ref $x nbias
    dict lappend amp_links nbias $x
    return $ytop
}

# Links of the low channel between the column and the mirrors, one metal2
# run a net, with a via at every spine or riser it meets.
proc layout::amp_low_channel {ytop} {
    variable amp_pitch
    variable amp_links
    variable amp_low_slots
    dict lappend amp_links outp [spine out] [spine port_out]
    dict lappend amp_links outn [expr {-[spine out]}] [expr {-[spine port_out]}]
    dict lappend amp_links bp [expr {-[spine bout]}]
    dict lappend amp_links bn [spine bout]
    foreach net {s1 s2 s3 s4 vgcg} {dict lappend amp_links $net [spine $net]}
    dict lappend amp_links vgcg [spine vgcg_in]
    dict lappend amp_links nbias [spine nbias_in]
    set y $ytop
    foreach net $amp_low_slots {
        set xs [lsort -real [dict get $amp_links $net]]
        hwire $y [lindex $xs 0] [lindex $xs end]
        foreach x $xs {
            divmag::via_at m2 m3 $x $y
            mark $net $x $y
        }
        set y [expr {$y - $amp_pitch}]
    }
    return $y
}

# The b links below ch2in, from the inner spines to the outer ones.
proc layout::amp_b_links {} {
    variable amp_pitch
    set y [expr {[lindex [bbox ch2in] 1] - $amp_pitch}]
    foreach side {p n} sign {-1 1} {
        set inner [expr {$sign * [spine b]}]
        set outer [expr {$sign * [spine bout]}]
        hwire $y $inner $outer
        foreach x [list $inner $outer] {
            divmag::via_at m2 m3 $x $y
            mark b$side $x $y
        }
    }
}

#------------------------------------------------------------------------------
# tia_amp reference, startup and replica
#------------------------------------------------------------------------------

# A block left of the column, above the low channel. From the top: a vdd
# run, the upper row of pfets, channel 1, the first lower row, a vss run,
# channel 2 and the second lower row over a second vss run. The upper row
# connects down into channel 1, the lower rows up into the channel above
# them. Each connection is a metal3 vertical from the part's track into its
# channel; supply ties leave on metal4 to the runs, and the vdd ties of the
# first lower row pass the upper row where it has no tie of its own.
# Channel 2's da and db reach channel 1 on verticals left of the rows, and
# nbias and vgcg enter from the low channel right of them.
namespace eval layout {
    variable ref_upper  {mrout mpab}
    variable ref_lower1 {mlab msi meab mtail msu rst}
    # With the pnp array first or second in its row, Magic's resistance
    # extraction left a unit's collector off the vss network and pex
    # failed, so the array stands third.
    variable ref_lower2 {rsh rptat pnp rrep mrep}
    variable ref_slots1 {nbias vgcg pg dl da db st tail}
    variable ref_slots2 {vgcg da db ea xr eb reps}

    # part: port net pairs; vdd and vss go to the runs
    variable ref_pins {
        msi   {da st ga vgcg db vdd gb vdd s vdd body vdd}
        mlab  {ref dl out1 pg s vdd body vdd}
        mrout {da nbias ga pg db vdd gb vdd s vdd body vdd}
        mpab  {da da db db ga pg gb pg s vdd body vdd}
        pnp   {e_ref ea e_out eb b vss c vss}
        rptat {a1 xr b1 eb body vss}
        rsh   {a1 da a2 db b1 ea b2 xr body vss}
        meab  {da pg db dl ga da gb db s tail body vss}
        mtail {da tail ga nbias db vss gb vss s vss body vss}
        msu   {da pg db vss ga st gb vss s vss body vss}
        rst   {a1 st b1 vss body vss}
        rrep  {a1 reps b1 vss body vss}
        mrep  {da vgcg db vgcg ga vgcg gb vgcg s reps body vss}
    }
}

# Places one row of parts from x, aligned at their tops and the given gap
# apart; returns the right end of the row.
proc layout::ref_row {parts x ytop gap} {
    foreach part $parts {
        lassign [part_bbox $part] x0 y0 x1 y1
        put $part [divmag::ongrid [expr {$x - $x0}]] [divmag::ongrid [expr {$ytop - $y1}]]
        set x [expr {$x + $x1 - $x0 + $gap}]
    }
    return [expr {$x - $gap}]
}

# Connections of one part. Every signal net takes its own x on the part,
# landing on each of its tracks; a column port is taken at its end nearest
# the channel. Supply ties leave on metal4 towards the run.
proc layout::ref_connect {part runs ychannel} {
    variable ref_links
    variable ref_ties
    variable amp_pitch
    variable amp_strap
    variable ref_pins
    lassign [bbox $part] px0 - px1 -
    set x [expr {$px0 + 1.9}]
    set at [dict create]
    set ties [dict create]
    foreach {name net} [dict get $ref_pins $part] {
        set layer [port_layer $part $name]
        set from [dict get {metal1 m1 metal2 m2 metal3 m3} $layer]
        lassign [track $part $name] tx0 ty0 tx1 ty1
        set cx [expr {($tx0 + $tx1) / 2.0}]
        set cy [expr {($ty0 + $ty1) / 2.0}]
        if {$ty1 - $ty0 > $tx1 - $tx0} {
            # a column port, taken at its end nearest the channel
            set xv $cx
            set yv [expr {$ychannel > $cy ? $ty1 - 0.16 : $ty0 + 0.16}]
        } elseif {$tx1 - $tx0 < 1.0} {
            # a short track, taken a little towards the channel so that
            # the via keeps clear of a mirror's source plane
            set xv $cx
            set yv [expr {$ychannel > $cy ? $cy + 0.3 : $cy - 0.3}]
            divmag::rect metal2 $tx0 [expr {min($yv, $cy)}] $tx1 [expr {max($yv, $cy)}]
        } elseif {$name eq "body" && $px1 - $px0 > 12.0} {
            # clear of the wide metal1 of long-channel dummies at the ends
            set xv [divmag::ongrid $cx]
            set yv $cy
        } else {
            if {![dict exists $at $net]} {
                if {$name eq "body" || $layer eq "metal3"} {
                    dict set at $net [expr {$tx0 + 0.3}]
                } else {
                    dict set at $net $x
                    set x [expr {$x + $amp_pitch}]
                }
            }
            set xv [dict get $at $net]
            set yv $cy
        }
        if {$net in {vdd vss}} {
            divmag::via_at $from m4 $xv $yv
            divmag::path metal4 [list $xv $yv $xv [dict get $runs $net]] $amp_strap
            dict lappend ties $xv $yv
            lappend ref_ties [list $part $net $xv]
        } else {
            divmag::via_at $from m3 $xv $yv
            mark $net $xv $yv
            dict lappend ref_links $net $xv
        }
    }

    # ties on one column share their metal3
    dict for {xv ys} $ties {
        if {[llength $ys] < 2} {continue}
        set ys [lsort -real $ys]
        divmag::path metal3 [list $xv [lindex $ys 0] $xv [lindex $ys end]] 0.5
    }
}

# Lowest bottom of a row's parts.
proc layout::row_bottom {parts} {
    return [tcl::mathfunc::min {*}[lmap part $parts {lindex [bbox $part] 1}]]
}

proc layout::row_height {parts} {
    return [tcl::mathfunc::max {*}[lmap part $parts {
        lassign [part_bbox $part] - y0 - y1
        expr {$y1 - $y0}
    }]]
}

# One channel of metal2 links at slot pitch from y downwards, a via at
# every vertical that meets its net.
proc layout::ref_channel {slots y} {
    variable amp_pitch
    variable ref_links
    foreach net $slots {
        set xs [lsort -real -unique [dict get $ref_links $net]]
        hwire $y [lindex $xs 0] [lindex $xs end]
        foreach x $xs {
            divmag::via_at m2 m3 $x $y
            mark $net $x $y
        }
        set y [expr {$y - $amp_pitch}]
    }
}

proc layout::amp_reference {ybase} {
    variable amp_pitch
    variable amp_strap
    variable ref_upper
    variable ref_lower1
    variable ref_lower2
    variable ref_slots1
    variable ref_slots2
    variable ref_links
    variable ref_ties
    set left [expr {[lindex [bbox nmirror] 0] + 1.0}]
    set margin [expr {$left + 2.5}]
    set limit [expr {[spine vgcg_in] - 1.0}]

    # heights from the top down, laid out from ybase upwards
    set h1 [expr {[llength $ref_slots1] * $amp_pitch}]
    set h2 [expr {[llength $ref_slots2] * $amp_pitch}]
    set stack [list $amp_strap 1.5 [row_height $ref_upper] 1.2 $h1 0.6 \
                   [row_height $ref_lower1] 1.5 $amp_strap 1.2 $h2 0.6 \
                   [row_height $ref_lower2] 1.5 $amp_strap]
    set y [expr {$ybase + [tcl::mathop::+ {*}$stack]}]
    set yvdd   [expr {$y - $amp_strap / 2.0}]
    set top_u  [expr {$y - $amp_strap - 1.5}]
    set y      [expr {$top_u - [row_height $ref_upper] - 1.2}]
    set yslot1 $y
    set top_1  [expr {$y - $h1 - 0.6}]
    set y      [expr {$top_1 - [row_height $ref_lower1] - 1.5}]
    set yvss1  [expr {$y - $amp_strap / 2.0}]
    set y      [expr {$y - $amp_strap - 1.2}]
    set yslot2 $y
    set top_2  [expr {$y - $h2 - 0.6}]
    set yvss2  [expr {$ybase + $amp_strap / 2.0}]

    # The upper row's wider gap keeps the verticals of mpab, which come
    # down into channel 1, clear of those of mtail, which rise into it.
    # With the second lower row's parts 2.0 to 2.4 um apart, Magic's
    # resistance extraction again left a pnp unit's collector off the vss
    # network (pex of the sign-off run of 2026-12-24); 2.8 um passes.
    foreach parts [list $ref_upper $ref_lower1 $ref_lower2] ytop [list $top_u $top_1 $top_2] \
            gap {5.0 2.6 2.8} {
        set right [ref_row $parts $margin $ytop $gap]
        if {$right > $limit} {
            error "layout: the reference row $parts reaches x = $right um, past $limit um"
        }
    }

    # connections: the upper and first lower rows into channel 1
    set ref_ties {}
    set ref_links [dict create]
    foreach part $ref_upper {ref_connect $part [dict create vdd $yvdd] $yslot1}
    foreach part $ref_lower1 {ref_connect $part [dict create vdd $yvdd vss $yvss1] $yslot1}
    set link_x [dict create da [expr {$left + 0.6}] db [expr {$left + 1.5}]]
    dict for {net x} $link_x {dict lappend ref_links $net $x}
    dict lappend ref_links nbias [spine nbias_in]
    dict lappend ref_links vgcg [spine vgcg_in]
    ref_channel $ref_slots1 $yslot1

    # the second lower row into channel 2
    set ref_links [dict create]
    foreach part $ref_lower2 {ref_connect $part [dict create vss $yvss2] $yslot2}
    dict for {net x} $link_x {dict lappend ref_links $net $x}
    dict lappend ref_links vgcg [spine vgcg_in]
    ref_channel $ref_slots2 $yslot2

    # signal verticals of the block that would run too close
    variable amp_marks
    set verticals {}
    dict for {key ys} $amp_marks {
        lassign $key net x
        if {$x > $limit + 1.5} continue
        lappend verticals [list $net $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
    }
    foreach a $verticals {
        lassign $a na xa ya0 ya1
        foreach b $verticals {
            lassign $b nb xb yb0 yb1
            if {$na eq $nb || $xa >= $xb || $xb - $xa > 0.8 - 1e-6} continue
            if {$ya0 < $yb1 + 0.6 && $yb0 < $ya1 + 0.6} {
                error "layout: the verticals of $na at x = $xa um and $nb at x = $xb um are too close"
            }
        }
    }

    # The first lower row's vdd ties cross the upper row, so none may meet
    # a tie of the upper row's own.
    set upper_x [lmap tie $ref_ties {
        lassign $tie part net x
        if {$part ni $ref_upper} continue
        set x
    }]
    foreach tie $ref_ties {
        lassign $tie part net x
        if {$part ni $ref_lower1 || $net ne "vdd"} continue
        foreach ux $upper_x {
            if {abs($x - $ux) < $amp_strap + 0.5} {
                error "layout: the vdd tie of $part at x = $x um meets an upper-row tie at $ux um"
            }
        }
    }

    # runs: vdd to its strap; the two vss runs joined left of the rows and
    # taken to the vss strap under the vdd strap on metal3
    divmag::path metal4 [list [expr {$left - 1.0}] $yvdd [expr {-[spine vdd]}] $yvdd] $amp_strap
    set xl [expr {$left - 0.5}]
    divmag::path metal4 [list [expr {$limit + 1.0 - 2.0}] $yvss2 $xl $yvss2 $xl $yvss1 [spine vss_link] $yvss1] $amp_strap
    set ylink [expr {([lindex [bbox ch2fb] 1] + [lindex [bbox ch2fb] 3]) / 2.0}]
    divmag::path metal4 [list [spine vss_link] $yvss1 [spine vss_link] $ylink] $amp_strap
    divmag::via_at m3 m4 [spine vss_link] $ylink
    divmag::path metal3 [list [spine vss_link] $ylink [expr {-[spine vss]}] $ylink] $amp_strap
    divmag::via_at m3 m4 [expr {-[spine vss]}] $ylink
}

#------------------------------------------------------------------------------
# tia_amp top: Cdom, the input links and the ports
#------------------------------------------------------------------------------

# Top channel above the input ring: the d1 and input links, then the vss
# run on metal4 that takes Cdom's bottom plates; Cdom above it.
proc layout::amp_top {ybottom} {
    variable amp_pitch
    variable amp_strap
    variable amp_yvss
    set yd1  [expr {$ybottom + 1.2}]
    set yin  [expr {$yd1 + $amp_pitch}]
    set yvss [expr {$yin + $amp_pitch + $amp_strap}]
    set amp_yvss $yvss
    foreach side {p n} sign {-1 1} {
        foreach {net y far} [list d1 $yd1 d1cap inp $yin port_in] {
            set near [expr {$sign * [spine $net]}]
            set x [expr {$sign * [spine $far]}]
            hwire $y $near $x
            foreach at [list $near $x] {
                divmag::via_at m2 m3 $at $y
                mark $net$side $at $y
            }
        }
    }
    divmag::path metal4 [list [expr {-[spine vss]}] $yvss [spine vss] $yvss] $amp_strap

    # Cdom: top plate 1 leaves left on metal4, top plate 2 right
    lassign [part_bbox cdom] x0 y0 x1 y1
    put cdom [divmag::ongrid [expr {-($x0 + $x1) / 2.0}]] \
        [divmag::ongrid [expr {$yvss + $amp_strap + 2.0 - $y0}]]
    foreach name {t1 t2} side {p n} sign {-1 1} {
        lassign [port cdom $name] tx0 ty0 tx1 ty1
        set x [expr {$sign * [spine d1cap]}]
        set yc [expr {($ty0 + $ty1) / 2.0}]
        if {$sign < 0} {
            divmag::rect metal4 [expr {$x - 0.25}] $ty0 $tx0 $ty1
        } else {
            divmag::rect metal4 $tx1 $ty0 [expr {$x + 0.25}] $ty1
        }
        divmag::via_at m3 m4 $x $yc
        mark d1$side $x $yc
    }

    # Cdom bottom plates to the vss run: b1 from its end clear of t1, b2
    # along the top edge to the left
    lassign [port cdom b1] bx0 by0 bx1 by1
    set xb [expr {$bx1 - 2.0}]
    divmag::via_at m3 m4 $xb [expr {($by0 + $by1) / 2.0}]
    divmag::path metal4 [list $xb [expr {($by0 + $by1) / 2.0}] $xb $yvss] $amp_strap
    divmag::path metal4 [list [spine vss] $yvss $xb $yvss] $amp_strap
    lassign [port cdom b2] bx0 by0 bx1 by1
    set xb [expr {-[spine vss] - 26.5}]
    divmag::rect metal3 [expr {$xb - 0.25}] $by0 $bx0 $by1
    divmag::via_at m3 m4 $xb [expr {($by0 + $by1) / 2.0}]
    divmag::path metal4 [list $xb [expr {($by0 + $by1) / 2.0}] $xb $yvss [expr {-[spine vss]}] $yvss] $amp_strap
    return [expr {[lindex [bbox cdom] 3] + 1.0}]
}

# Supply straps down the column and over the mirrors, tied to the mirror
# planes and rings and to the input ring.
proc layout::amp_supplies {ybottom} {
    variable amp_strap
    variable amp_yvss
    set vss [spine vss]
    set vdd [spine vdd]
    lassign [bbox ring] - - - ring_top
    foreach sign {-1 1} {
        divmag::path metal4 [list [expr {$sign * $vss}] $ybottom [expr {$sign * $vss}] $amp_yvss] $amp_strap
        divmag::path metal4 [list [expr {$sign * $vdd}] $ybottom [expr {$sign * $vdd}] $ring_top] $amp_strap
    }

    # the two vdd straps joined below the mirrors on metal3
    set y [expr {$ybottom + 0.5}]
    divmag::path metal3 [list [expr {-$vdd}] $y $vdd $y] $amp_strap
    foreach sign {-1 1} {divmag::via_at m3 m4 [expr {$sign * $vdd}] $y}

    # mirror planes and rings
    foreach part {nmirror pmirror} x [list [expr {-$vss}] [expr {-$vdd}]] well {0 0.2} {
        lassign [port $part s] - py0 - py1
        for {set y [expr {$py0 + 1.0}]} {$y < $py1 - 0.5} {set y [expr {$y + 2.0}]} {
            divmag::via_at m3 m4 $x $y
        }
        lassign [bbox $part] - - - y1
        divmag::via_at m1 m4 $x [expr {$y1 - $well - 0.205}]
    }

    # input ring band, both sides
    lassign [bbox ring] rx0 ry0 rx1 ry1
    set ym [expr {($ry0 + $ry1) / 2.0}]
    divmag::rect metal1 [expr {-$vss}] [expr {$ym - 0.15}] [expr {$rx0 + 0.3}] [expr {$ym + 0.15}]
    divmag::rect metal1 [expr {$rx1 - 0.3}] [expr {$ym - 0.15}] $vss [expr {$ym + 0.15}]
    divmag::via_at m1 m4 [expr {-$vss}] $ym
    divmag::via_at m1 m4 $vss $ym
}

# Signal ports on metal2 pads at the top edge, where tia_fb's a and b
# pads meet them; vdd and vss on their straps.
proc layout::amp_ports {ytop ybottom} {
    set ports [dict create]
    foreach net {inp inn outn outp} key {port_in port_in port_out port_out} sign {-1 1 -1 1} {
        set x [expr {$sign * [spine $key]}]
        set side [expr {$sign < 0 ? "p" : "n"}]
        set mnet [expr {$key eq "port_in" ? "inp$side" : $net}]
        set y [expr {$ytop - 0.25}]
        mark $mnet $x $y
        divmag::via_at m2 m3 $x $y
        dict set ports $net [list metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]]
    }
    foreach net {vss vdd} {
        set x [expr {-[spine $net]}]
        dict set ports $net [list metal4 [expr {$x - 0.5}] $ybottom [expr {$x + 0.5}] [expr {$ybottom + 1.0}]]
    }

    # vss feeds of the two tia_fb rings: the top vss strap run out past the
    # output ports and up to a via stack just under the top edge, whose
    # metal1 pad meets tia_fb's ring pad in tia
    variable amp_strap
    variable amp_yvss
    variable amp_pads
    variable fb_vss_offset
    set yfeed [expr {$ytop - 0.4}]
    set feeds {}
    foreach sign {-1 1} {
        set x [divmag::ongrid [expr {$sign * ([spine port_out] + $fb_vss_offset)}]]
        divmag::path metal4 [list [expr {$sign * [spine vss]}] $amp_yvss $x $amp_yvss $x \
            [expr {$yfeed - $amp_strap / 2.0}]] $amp_strap
        divmag::via_at m1 m4 $x $yfeed
        set half [expr {[divmag::area_side m1] / 2.0}]
        dict set feeds [expr {$sign < 0 ? "vss_feed_p" : "vss_feed_n"}] [list metal1 \
            [expr {$x - $half}] [expr {$yfeed - $half}] [expr {$x + $half}] [expr {$yfeed + $half}]]
    }
    set amp_pads [dict merge $ports $feeds]
    divmag::add_ports $ports [dict get $tia::ports tia_amp]
}

proc layout::tia_amp {} {
    variable amp_pitch
    variable amp_low_slots
    variable amp_at
    variable amp_marks
    variable amp_links
    variable amp_pairs
    set amp_at [dict create]
    set amp_marks [dict create]
    set amp_links [dict create]
    # tia_fb first: the output ports take its pad spacing
    variable drawn
    variable fb_pads
    variable amp_spines
    if {"tia_fb" ni $drawn} {
        layout::tia_fb
        lappend drawn tia_fb
    }
    set xa [divmag::box_centre [lrange [dict get $fb_pads a] 1 end]]
    set xb [divmag::box_centre [lrange [dict get $fb_pads b] 1 end]]
    dict set amp_spines port_out [divmag::ongrid [expr {[spine port_in] + [lindex $xb 0] - [lindex $xa 0]}]]
    set amp_pairs [dict create cg nfet ch1in nfet ch1fb nfet buf nfet ch2in pfet \
                       ch2fb nfet out nfet mpab pfet mrout pfet meab nfet mtail nfet \
                       msi pfet msu nfet mrep nfet]
    amp_parts

    open_cell tia_amp
    set ycol 0.0
    set ytop [amp_column $ycol]
    set ytop [amp_input $ytop]
    amp_route_column
    amp_b_links
    set ychannel -1.5
    set ybottom [amp_mirrors [expr {$ychannel - [llength $amp_low_slots] * $amp_pitch - 0.6}]]
    amp_low_channel $ychannel
    set yedge [amp_top $ytop]
    amp_reference [expr {$ychannel + 1.0}]
    amp_supplies $ybottom
    amp_ports $yedge $ybottom
    draw_spines
    return [cell_bbox]
}

#------------------------------------------------------------------------------
# tia: one tia_amp and two tia_fb, abutted
#------------------------------------------------------------------------------

# Each tia_fb stands on tia_amp's top edge with its a and b pads on the
# output and input pads of its half, so that the two cells' pads coincide
# and tia draws no wire of its own: fbp unmirrored over the p half (a on
# outn, b on inp), fbn mirrored over the n half (a on outp, b on inn). Its
# ring's vss pad lands on tia_amp's vss feed the same way. The ports are
# labelled on the joined pads and on tia_amp's supply pads.
proc layout::tia {} {
    variable drawn
    variable fb_pads
    variable amp_pads
    foreach cell {tia_fb tia_amp} {
        if {$cell ni $drawn} {
            layout::$cell
            lappend drawn $cell
        }
    }
    open_cell tia

    # tia_amp where it was drawn
    divmag::place_named tia_amp 0 0 amp

    # each tia_fb by its a pad onto the output pad of its half; x of a pad
    # of tia_fb is its box centre, mirrored about x = 0 for fbn
    lassign [lrange [dict get $fb_pads a] 1 end] ax0 ay0 ax1 ay1
    set xa [expr {($ax0 + $ax1) / 2.0}]
    set ya [expr {($ay0 + $ay1) / 2.0}]
    set joins {}
    set edges {}
    foreach id {fbp fbn} out {outn outp} in {inp inn} mirror {0 1} {
        lassign [lrange [dict get $amp_pads $out] 1 end] ox0 oy0 ox1 oy1
        set xo [expr {($ox0 + $ox1) / 2.0}]
        set yo [expr {($oy0 + $oy1) / 2.0}]
        set dx [divmag::ongrid [expr {$mirror ? $xo + $xa : $xo - $xa}]]
        set dy [divmag::ongrid [expr {$yo - $ya}]]
        place_fb $id $dx $dy $mirror
        lassign [fb_box [dict get $fb_pads bbox] $dx $dy $mirror] bx0 - bx1 -
        dict set edges $in [expr {$mirror ? $bx0 : $bx1}]
        dict set joins $out [dict get $amp_pads $out]
        dict set joins $in  [dict get $amp_pads $in]
        # the fb pads must land on tia_amp's pads of the same nets
        set feed [expr {$mirror ? "vss_feed_n" : "vss_feed_p"}]
        foreach {pad net} [list a $out b $in vss_pad $feed] {
            set box [lrange [dict get $fb_pads $pad] 1 end]
            set moved [fb_box $box $dx $dy $mirror]
            set target [lrange [dict get $amp_pads $net] 1 end]
            if {![boxes_meet $moved $target]} {
                error "tia: tia_fb pad $pad of $id at [divmag::fmt $moved] misses                       tia_amp's $net pad at [divmag::fmt $target]"
            }
        }
    }
    foreach net {vdd vss} {dict set joins $net [dict get $amp_pads $net]}
    set ports [tia_pins $joins $edges]
    divmag::add_ports $ports [dict get $tia::ports tia]
    return [cell_bbox]
}

# The joined pads lie under the tia_fb cells, so each signal is brought to
# the top edge in the gap between them: the input on metal2 from its pad,
# the output on metal4 from a via on its pad, each a short run beside the
# inner edge of its tia_fb, which edges gives by input net. Returns the
# port boxes, the signal ports at the top edge.
proc layout::tia_pins {joins edges} {
    variable fb_wire
    lassign [cell_bbox] - - - ytop
    set ports [dict create vdd [dict get $joins vdd] vss [dict get $joins vss]]
    set half [expr {$fb_wire / 2.0}]
    foreach in {inp inn} out {outn outp} sign {-1 1} {
        lassign [lrange [dict get $joins $in] 1 end] x0 y0 x1 y1
        set yin [expr {($y0 + $y1) / 2.0}]
        set xin [expr {($x0 + $x1) / 2.0}]
        lassign [lrange [dict get $joins $out] 1 end] x0 y0 x1 y1
        set yout [expr {($y0 + $y1) / 2.0}]
        set xout [expr {($x0 + $x1) / 2.0}]
        # the output rises through the via into tia_fb's bottom margin, where
        # no metal4 of either cell lies, and runs in to the gap; the input
        # runs in on its pad's row
        set inner [dict get $edges $in]
        set xo [divmag::ongrid [expr {$inner - $sign * 0.5}]]
        set xi [divmag::ongrid [expr {$inner - $sign * 1.35}]]
        set yh [expr {$yout + 0.5}]
        divmag::via_at m2 m4 $xout $yout
        divmag::path metal4 [list $xout $yout $xout $yh $xo $yh $xo [expr {$ytop - $half}]] $fb_wire
        divmag::path metal2 [list $xin $yin $xi $yin $xi [expr {$ytop - $half}]] $fb_wire
        dict set ports $in  [list metal2 [expr {$xi - $half}] [expr {$ytop - 2 * $half}] \
                                 [expr {$xi + $half}] $ytop]
        dict set ports $out [list metal4 [expr {$xo - $half}] [expr {$ytop - 2 * $half}] \
                                 [expr {$xo + $half}] $ytop]
    }
    return $ports
}

# A box of tia_fb placed at dx dy, mirrored about x = 0 first when asked.
proc layout::fb_box {box dx dy mirror} {
    lassign $box x0 y0 x1 y1
    if {$mirror} {
        lassign [list [expr {-$x1}] [expr {-$x0}]] x0 x1
    }
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

proc layout::boxes_meet {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [expr {$ax0 < $bx1 - 1e-6 && $bx0 < $ax1 - 1e-6
                  && $ay0 < $by1 - 1e-6 && $by0 < $ay1 - 1e-6}]
}

# tia_fb as instance id, its origin at dx dy, mirrored about its own
# x = 0 when asked (getcell's h orientation).
proc layout::place_fb {id dx dy mirror} {
    select clear
    box values [divmag::um $dx] [divmag::um $dy] [divmag::um $dx] [divmag::um $dy]
    if {$mirror} {
        getcell tia_fb child 0 0 parent [divmag::um $dx] [divmag::um $dy] h
    } else {
        getcell tia_fb child 0 0 parent [divmag::um $dx] [divmag::um $dy]
    }
    identify $id
    if {[list $id tia_fb] ni [lindex [what -list] 2]} {
        error "tia: instance id $id of tia_fb is taken"
    }
    select clear
}

#------------------------------------------------------------------------------
# main
#------------------------------------------------------------------------------

proc layout::write_cell {cell out} {
    load $cell
    gds write [file join $out $cell.gds]
    set bbox [cell_bbox]
    lassign $bbox x0 y0 x1 y1
    set fh [open [file join $out $cell.info] w]
    puts $fh "cell     $cell"
    puts $fh "bbox     {[divmag::fmt $bbox]}"
    puts $fh "area_um2 [format %.3f [expr {($x1 - $x0) * ($y1 - $y0)}]]"
    close $fh
}

# The LEF abstract of the top cell, every layer but the pins hidden under
# obstructions, with a first line that names its generator; the copy in
# lef/ is committed and sign-off compares the two.
proc layout::write_lef {cell out} {
    set path [file join $out $cell.lef]
    lef write $path -hide
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set fh [open $path w]
    puts $fh "# Generated by make layout (design/tia/layout.tcl, Magic's lef write -hide); do not edit."
    puts -nonewline $fh $text
    close $fh
}

# Magic writes a cell's GDS right only once a session: a later gds write
# of a cell that holds it leaves the resistor marker of its res_high_po
# split (rpm.1a in drc, res_generic_po in lvs). So the drawing session
# saves every cell as .mag in OUT/mag, and each cell is written from there
# by a session of its own (DIVMAG_WRITE=CELL), tia's with its LEF.
proc layout::write_session {cell out} {
    set magdir [file join $out mag]
    addpath $magdir
    load $cell
    write_cell $cell $out
    if {$cell eq "tia"} {write_lef $cell $out}
}

proc layout::main {} {
    variable cells
    variable root
    variable here
    set out [file join $root build tia]
    if {[info exists ::env(DIVMAG_OUT)]} {set out $::env(DIVMAG_OUT)}
    set out [file normalize $out]
    if {[info exists ::env(DIVMAG_WRITE)]} {
        return [write_session $::env(DIVMAG_WRITE) $out]
    }
    set wanted $cells
    if {[info exists ::env(DIVMAG_CELLS)] && $::env(DIVMAG_CELLS) ne ""} {
        set wanted $::env(DIVMAG_CELLS)
    }
    foreach cell $wanted {
        if {$cell ni $cells} {error "layout: no layout procedure for cell \"$cell\""}
    }
    set magdir [file join $out mag]
    file delete -force $magdir
    file mkdir $magdir
    cd $magdir
    variable drawn
    foreach cell $wanted {
        if {$cell ni $drawn} {
            layout::$cell
            lappend drawn $cell
        }
    }
    writeall force
    foreach cell $cells {
        if {$cell ni $drawn} continue
        set log [file join $out write_$cell.log]
        # the command line of tools/magic.sh, which a copy of design/tia
        # drawn elsewhere may not have beside it
        if {[catch {exec env DIVMAG_WRITE=$cell DIVMAG_OUT=$out magic -dnull -noconsole \
                        -rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc] \
                        [file join $here layout.tcl] < /dev/null > $log 2>@1} message]} {
            error "writing $cell failed ($message); see $log"
        }
        if {![file exists [file join $out $cell.gds]]} {
            error "writing $cell left no GDS; see $log"
        }
    }
}

if {[catch {layout::main} message]} {
    puts stderr "layout: $message\n$::errorInfo"
    exit 1
}
quit -noprompt
