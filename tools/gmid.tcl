#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# gmid.tcl    Device tables of the kit at each corner
#------------------------------------------------------------------------------

namespace eval gmid {
    variable tools [file dirname [file normalize [info script]]]
}
source [file join $gmid::tools corners.tcl]
source [file join $gmid::tools lookup.tcl]

namespace eval gmid {
    variable root        [file dirname $tools]
    variable limits      [file join $root signoff tia.limits.toml]
    variable lengths     {0.15 0.3 0.5 1}
    variable vds_grid    {0.1 0.2 0.4 0.9 1.5}
    variable vgs_step    0.025
    variable vsb_grid    {0.3 0.6 0.9}
    variable width       10
    variable res_widths  {0p35 0p69 1p41 2p85 5p73}
    variable res_lengths {10 40}
    variable cap_sizes   {10 30}
    variable jobs        2
    variable mos {
        nfet_01v8 {prefix n model sky130_fd_pr__nfet_01v8}
        pfet_01v8 {prefix p model sky130_fd_pr__pfet_01v8}
    }
    variable mos_params  {id gm gds gmbs vgs vds vdsat cgg cgd cgso cgdo cgbo}
    variable mos_columns {l vds vgs id_w gm_id gds_id vdsat cgg_w cgd_w ft sid_1m_w sid_100m_w sid_white_w}
    variable noise_parts {"" .id .rd .rs}
}

#------------------------------------------------------------------------------
# deck
#------------------------------------------------------------------------------

# Drain and source area and perimeter as the kit's schematic symbols give
# them for one finger, 0.29 um of diffusion each side.
proc gmid::mos_line {name pins model w l} {
    set ad [format %.6g [expr {$w * 0.29}]]
    set pd [format %.6g [expr {2 * ($w + 0.29)}]]
    set nr [format %.6g [expr {0.29 / $w}]]
    return "$name [join $pins { }] $model w=$w l=$l nf=1 ad=$ad as=$ad pd=$pd ps=$pd nrd=$nr nrs=$nr sa=0 sb=0 sd=0 mult=1"
}

proc gmid::instance {type index} {
    variable mos
    set prefix [dict get $mos $type prefix]
    return "m.x$prefix$index.m[dict get $mos $type model]"
}

proc gmid::body_instance {index} {
    return "m.xb$index.msky130_fd_pr__nfet_01v8"
}

proc gmid::res_width {name} {
    return [string map {p .} $name]
}

# Points of the VGS sweep from 0 to vdd; vdd must be a whole number of steps.
proc gmid::vgs_count {vdd} {
    variable vgs_step
    set steps [expr {round($vdd / $vgs_step)}]
    if {abs($steps * $vgs_step - $vdd) > 1e-9} {
        error "vdd $vdd is not a whole number of $vgs_step V steps"
    }
    return [expr {$steps + 1}]
}

# One deck measures every table of a corner. The nfet rows share gate and
# drain sources; the pfet rows follow them through E sources from vdd, so
# one sweep serves both. Each drain has its own 0 V sense source, and the
# H sources in series add every drain current into the last one's node, so
# that one noise analysis gives each device's own contribution.
proc gmid::deck {corner lengths} {
    variable mos
    variable vds_grid
    variable vgs_step
    variable width
    variable res_widths
    variable res_lengths
    variable cap_sizes
    variable mos_params
    variable noise_parts
    variable vsb_grid

    set vdd [dict get $corner vdd]
    set points [vgs_count $vdd]
    set lines {}
    lappend lines "* divmag device tables at [dict get $corner name]"
    lappend lines [string trimright [corners::header $corner] \n]
    lappend lines ""

    # bias
    lappend lines "vg   g   0 0 ac 1"
    lappend lines "vd   d   0 [lindex $vds_grid 0]"
    lappend lines "vdd  vdd 0 $vdd"
    lappend lines "epg  vdd pg g 0 1"
    lappend lines "epd  vdd pd d 0 1"
    lappend lines ""

    # transistors
    set previous 0
    set saves {}
    set noise_vectors {}
    foreach type [dict keys $mos] {
        set prefix [dict get $mos $type prefix]
        set model [dict get $mos $type model]
        set index 0
        foreach l $lengths {
            incr index
            set name x$prefix$index
            if {$prefix eq "n"} {
                set drain d
                set pins [list dn$index g 0 0]
            } else {
                set drain pd
                set pins [list dp$index pg vdd vdd]
            }
            lappend lines "v$prefix$index $drain [lindex $pins 0] 0"
            lappend lines [mos_line $name $pins $model $width $l]
            set sum s$prefix$index
            lappend lines "h$prefix$index $sum $previous v$prefix$index 1"
            set previous $sum
            set path [instance $type $index]
            foreach param $mos_params {
                lappend saves "@$path\[$param\]"
            }
            foreach part $noise_parts {
                lappend noise_vectors "onoise.$path$part"
            }
        }
    }
    set output $previous
    lappend lines ""

    # body effect: nfet of the first length with its bulk below the source
    set index 0
    foreach vsb $vsb_grid {
        incr index
        lappend lines "vb$index vb$index 0 -$vsb"
        lappend lines [mos_line xb$index [list d g 0 vb$index] [dict get $mos nfet_01v8 model] $width [lindex $lengths 0]]
        foreach param $mos_params {
            lappend saves "@[body_instance $index]\[$param\]"
        }
    }
    lappend lines ""

    # res_high_po
    set index 0
    foreach name $res_widths {
        foreach l $res_lengths {
            incr index
            lappend lines "vr$index r$index 0 0.1"
            lappend lines "xr$index r$index 0 0 sky130_fd_pr__res_high_po_$name l=$l"
            lappend saves "vr$index#branch"
        }
    }
    set res_count $index
    lappend lines ""

    # cap_mim_m3_1
    set index 0
    foreach size $cap_sizes {
        incr index
        lappend lines "vc$index c$index 0 dc 0 ac 0"
        lappend lines "xc$index c$index 0 sky130_fd_pr__cap_mim_m3_1 w=$size l=$size"
        lappend saves "vc$index#branch"
    }
    set cap_count $index
    lappend lines ""

    # control: DC sweeps, then one noise analysis per bias point
    set vgs_end [format %.6g [expr {($points - 1) * $vgs_step}]]
    lappend lines ".control"
    lappend lines "set wr_singlescale"
    lappend lines "set wr_vecnames"
    lappend lines "set appendwrite"
    lappend lines "save v(d) [join $saves { }]"
    lappend lines "foreach vds $vds_grid"
    lappend lines "  alter vd dc = \$vds"
    lappend lines "  dc vg 0 $vgs_end $vgs_step"
    lappend lines "  wrdata dc.txt v(d) [join [lmap s $saves {if {[string match @* $s]} {set s} else continue}] { }]"
    lappend lines "end"
    lappend lines "destroy all"
    lappend lines "delete all"
    lappend lines "foreach vds $vds_grid"
    lappend lines "  alter vd dc = \$vds"
    lappend lines "  let k = 0"
    lappend lines "  while k < $points"
    lappend lines "    let vgs = k * $vgs_step"
    lappend lines "    alter vg dc = \$&vgs"
    lappend lines "    noise v($output) vg dec 1 1e6 1e8 1"
    lappend lines "    setplot noise1"
    lappend lines "    let vgs_set = frequency * 0 + vgs"
    lappend lines "    let vds_set = frequency * 0 + \$vds"
    lappend lines "    wrdata noise.txt vgs_set vds_set [join $noise_vectors { }]"
    lappend lines "    destroy all"
    lappend lines "    let k = k + 1"
    lappend lines "  end"
    lappend lines "end"

    # control: passive devices
    lappend lines "alter vg dc = 0"
    lappend lines "op"
    lappend lines "wrdata res.txt [join [lmap i [range 1 $res_count] {string cat vr$i#branch}] { }]"
    lappend lines "alter vg ac = 0"
    foreach i [range 1 $cap_count] {
        lappend lines "alter vc$i ac = 1"
    }
    lappend lines "ac lin 1 1e6 1e6"
    foreach i [range 1 $cap_count] {
        lappend lines "let cap$i = -imag(vc$i#branch) / (2 * pi * 1e6)"
    }
    lappend lines "wrdata cap.txt [join [lmap i [range 1 $cap_count] {string cat cap$i}] { }]"
    lappend lines ".endc"
    lappend lines ".end"
    return "[join $lines \n]\n"
}

proc gmid::range {from to} {
    set result {}
    for {set i $from} {$i <= $to} {incr i} {
        lappend result $i
    }
    return $result
}

#------------------------------------------------------------------------------
# runs
#------------------------------------------------------------------------------

# Lines that ngspice prints in a clean run. Any other line fails the run.
proc gmid::clean_line {line} {
    foreach pattern {
        {^\s*$}
        {^Note: Compatibility modes selected}
        {^Circuit: }
        {^option SCALE: Scale is set to}
        {^Doing analysis at TEMP}
        {^Using SPARSE 1\.3 as Direct Linear Solver}
        {^Using KLU as Direct Linear Solver}
        {^No\. of Data Rows : [0-9]+$}
        {^Note: Simulation executed from \.control section}
    } {
        if {[regexp $pattern $line]} {
            return 1
        }
    }
    return 0
}

proc gmid::write_file {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

proc gmid::pump {name chan log} {
    variable status
    puts -nonewline $log [read $chan]
    if {![eof $chan]} {
        return
    }
    fconfigure $chan -blocking 1
    set failed [catch {close $chan} message]
    close $log
    set status($name) [list $failed $message]
}

# Runs one deck per corner in its own folder, at most jobs at a time.
# Returns a dict of corner name and error text ("" for a clean run).
proc gmid::run_all {decks} {
    variable jobs
    variable status
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on the PATH"
    }
    array unset status
    set pending [dict keys $decks]
    set running 0
    set result [dict create]
    while {[llength $pending] > 0 || $running > 0} {
        while {$running < $jobs && [llength $pending] > 0} {
            set name [lindex $pending 0]
            set pending [lrange $pending 1 end]
            set dir [dict get $decks $name]
            set here [pwd]
            cd $dir
            try {
                set chan [open [list |ngspice -b deck.sp 2>@1] r]
            } finally {
                cd $here
            }
            set log [open [file join $dir run.log] w]
            fconfigure $chan -blocking 0
            fileevent $chan readable [list gmid::pump $name $chan $log]
            incr running
        }
        vwait gmid::status
        foreach name [array names status] {
            if {[dict exists $result $name]} {
                continue
            }
            incr running -1
            lassign $status($name) failed message
            set dir [dict get $decks $name]
            set problem ""
            set fh [open [file join $dir run.log] r]
            set number 0
            foreach line [split [read $fh] \n] {
                incr number
                if {![clean_line $line]} {
                    set problem "run.log:$number: $line"
                    break
                }
            }
            close $fh
            if {$failed} {
                set problem [string trimright "ngspice failed ([string trim $message]); $problem" "; "]
            }
            dict set result $name $problem
        }
    }
    return $result
}

#------------------------------------------------------------------------------
# wrdata output
#------------------------------------------------------------------------------

# Reads a wrdata file written with appendwrite into a list of blocks, each
# a dict of column name and list of values.
proc gmid::read_blocks {path} {
    if {![file isfile $path]} {
        error "[file tail $path] was not written"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set blocks {}
    set names {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {![string is double -strict [lindex $fields 0]]} {
            if {[llength $names] > 0} {
                lappend blocks $block
            }
            set names $fields
            set block [dict create]
            foreach name $names {
                dict set block $name {}
            }
            continue
        }
        if {[llength $names] == 0 || [llength $fields] != [llength $names]} {
            error "[file tail $path]:$number: cannot read line \"$line\""
        }
        foreach name $names value $fields {
            if {![regexp $gmid::number_re $value]} {
                error "[file tail $path]:$number: \"$value\" is not a number"
            }
            dict lappend block $name $value
        }
    }
    if {[llength $names] > 0} {
        lappend blocks $block
    }
    return $blocks
}

proc gmid::column {block name where} {
    if {![dict exists $block $name]} {
        error "$where: no column $name"
    }
    return [dict get $block $name]
}

#------------------------------------------------------------------------------
# tables
#------------------------------------------------------------------------------

proc gmid::format_row {values} {
    return [join [lmap value $values {format %-13.6g $value}] " "]
}

# A table is plain text: comment lines start with #, the first other line
# names the columns, and every further line holds one number per column,
# separated by white space.
proc gmid::table_text {comments columns rows} {
    set lines [lmap comment $comments {string cat "# " $comment}]
    lappend lines [join [lmap name $columns {format %-13s $name}] " "]
    foreach row $rows {
        lappend lines [format_row $row]
    }
    return "[join [lmap line $lines {string trimright $line}] \n]\n"
}

# Terminal values of one instance over one VGS sweep, as a list of dicts
# with vgs, id, gm, gds, gmb, vdsat, cgg and cgd. gm, gds and gmb are taken
# at the terminals: the instance values are referred through the kit's
# source and drain resistances (rsh times nrs and nrd), which the instance
# reports only as the drop between its terminal and internal voltages.
proc gmid::terminal {at path block vds points} {
    variable vgs_step
    set sweep [column $block v-sweep dc.txt]
    set drain [column $block v(d) dc.txt]
    if {[llength $sweep] != $points} {
        error "$at: dc.txt holds [llength $sweep] points, expected $points"
    }
    foreach param {id gm gds gmbs vgs vds vdsat cgg cgd cgso cgdo cgbo} {
        set inst($param) [column $block "@$path\[$param\]" dc.txt]
    }

    # series resistances at the highest current of the sweep
    set top [expr {$points - 1}]
    set id_top [lindex $inst(id) $top]
    if {!($id_top > 0)} {
        error "$at: drain current $id_top at full VGS"
    }
    set vgs_top [expr {$top * $vgs_step}]
    set rs [expr {($vgs_top - abs([lindex $inst(vgs) $top])) / $id_top}]
    set rd [expr {($vds - abs([lindex $inst(vds) $top])) / $id_top - $rs}]
    if {$rs < 0 || $rd < 0} {
        error "$at: series resistance out of range (rs $rs, rd $rd)"
    }

    set result {}
    for {set k 0} {$k < $points} {incr k} {
        set vgs [expr {$k * $vgs_step}]
        if {abs([lindex $sweep $k] - $vgs) > 1e-6 || abs([lindex $drain $k] - $vds) > 1e-6} {
            error "$at: dc.txt point $k is at VGS [lindex $sweep $k], VD [lindex $drain $k]"
        }
        foreach param [array names inst] {
            set p($param) [lindex $inst($param) $k]
        }
        if {!($p(id) > 0)} {
            error "$at VGS $vgs: drain current $p(id) is not positive"
        }
        set factor [expr {1 + ($p(gm) + $p(gmbs)) * $rs + $p(gds) * ($rs + $rd)}]
        lappend result [dict create vgs $vgs id $p(id) \
            gm [expr {$p(gm) / $factor}] gds [expr {$p(gds) / $factor}] \
            gmb [expr {$p(gmbs) / $factor}] vdsat [expr {abs($p(vdsat))}] \
            cgg [expr {$p(cgg) + $p(cgso) + $p(cgdo) + $p(cgbo)}] \
            cgd [expr {$p(cgdo) - $p(cgd)}]]
    }
    return $result
}

# Builds the rows of one transistor table from the run's DC and noise
# files.
proc gmid::mos_rows {type corner lengths dc_blocks noise_blocks} {
    variable vds_grid
    variable width
    variable noise_parts
    set pi [expr {acos(-1)}]
    set points [vgs_count [dict get $corner vdd]]
    set where "[dict get $corner name] $type"

    # noise by bias point
    array set noise {}
    foreach block $noise_blocks {
        set vgs [lindex [column $block vgs_set noise.txt] 0]
        set vds [lindex [column $block vds_set noise.txt] 0]
        set freqs [column $block frequency noise.txt]
        if {[llength $freqs] != 3 || abs([lindex $freqs 0] - 1e6) > 1 || abs([lindex $freqs 2] - 1e8) > 100} {
            error "$where: noise.txt holds frequencies $freqs, expected 1e6 1e7 1e8"
        }
        set key [format %.4f/%.4f $vds $vgs]
        if {[info exists noise($key)]} {
            error "$where: noise.txt holds VDS $vds, VGS $vgs twice"
        }
        set noise($key) $block
    }

    set rows {}
    set index 0
    foreach l $lengths {
        incr index
        set path [instance $type $index]
        foreach vds $vds_grid block $dc_blocks {
            set at "$where L $l VDS $vds"
            foreach point [terminal $at $path $block $vds $points] {
                dict with point {}
                set key [format %.4f/%.4f $vds $vgs]
                if {![info exists noise($key)]} {
                    error "$at VGS $vgs: no noise point"
                }
                set values {}
                foreach part $noise_parts {
                    lappend values [column $noise($key) "onoise.$path$part" noise.txt]
                }
                lassign $values total channel drain_r source_r
                set sid_1m [expr {[lindex $total 0] ** 2 / $width}]
                set sid_100m [expr {[lindex $total 2] ** 2 / $width}]
                set sid_white [expr {([lindex $channel 2] ** 2 + [lindex $drain_r 2] ** 2 + [lindex $source_r 2] ** 2) / $width}]

                lappend rows [list $l $vds [format %.4f $vgs] \
                    [expr {$id / $width}] [expr {$gm / $id}] [expr {$gds / $id}] \
                    $vdsat [expr {$cgg / $width}] [expr {$cgd / $width}] \
                    [expr {$gm / (2 * $pi * $cgg)}] $sid_1m $sid_100m $sid_white]
            }
        }
    }
    return $rows
}

# Rows of the body-effect table: the nfet of the first length at each
# source-to-bulk voltage, the row at 0 V from the main sweep.
proc gmid::body_rows {corner lengths dc_blocks} {
    variable vds_grid
    variable vsb_grid
    variable width
    set points [vgs_count [dict get $corner vdd]]
    set where "[dict get $corner name] nfet_01v8"
    set rows {}
    set paths [list 0 [instance nfet_01v8 1]]
    set index 0
    foreach vsb $vsb_grid {
        incr index
        lappend paths $vsb [body_instance $index]
    }
    foreach {vsb path} $paths {
        foreach vds $vds_grid block $dc_blocks {
            set at "$where L [lindex $lengths 0] VSB $vsb VDS $vds"
            foreach point [terminal $at $path $block $vds $points] {
                dict with point {}
                lappend rows [list $vsb $vds [format %.4f $vgs] [expr {$id / $width}] \
                    [expr {$gm / $id}] [expr {$gmb / $id}] $vdsat]
            }
        }
    }
    return $rows
}

# Sheet and head resistance of res_high_po from two lengths per width.
# A resistor of drawn width W and length L is rsq * L / W + 2 * rhead.
proc gmid::res_rows {corner res_block} {
    variable res_widths
    variable res_lengths
    set rows {}
    set index 0
    lassign $res_lengths l1 l2
    foreach name $res_widths {
        set w [res_width $name]
        set r {}
        foreach l $res_lengths {
            incr index
            set current [lindex [column $res_block vr$index#branch res.txt] 0]
            if {!(abs($current) > 0)} {
                error "[dict get $corner name] res_high_po_$name L $l: no current"
            }
            lappend r [expr {0.1 / abs($current)}]
        }
        lassign $r r1 r2
        set slope [expr {($r2 - $r1) / ($l2 - $l1)}]
        set rsq [expr {$slope * $w}]
        set rhead [expr {($r1 - $slope * $l1) / 2}]
        lappend rows [list $w $rsq $rhead]
    }
    return $rows
}

# MIM capacitance per area and per perimeter from two square sizes.
proc gmid::cap_rows {corner cap_block} {
    variable cap_sizes
    lassign $cap_sizes s1 s2
    set c1 [lindex [column $cap_block cap1 cap.txt] 0]
    set c2 [lindex [column $cap_block cap2 cap.txt] 0]
    if {!($c1 > 0 && $c2 > $c1)} {
        error "[dict get $corner name] cap_mim_m3_1: capacitances $c1, $c2"
    }
    # C = ca * A + cp * P with A = s^2 and P = 4 s
    set a1 [expr {$s1 * $s1}]
    set a2 [expr {$s2 * $s2}]
    set p1 [expr {4.0 * $s1}]
    set p2 [expr {4.0 * $s2}]
    set det [expr {$a1 * $p2 - $a2 * $p1}]
    set ca [expr {($c1 * $p2 - $c2 * $p1) / $det}]
    set cp [expr {($a1 * $c2 - $a2 * $c1) / $det}]
    return [list [list $ca $cp]]
}

# Reads one corner's run folder and writes its tables to outdir.
proc gmid::write_tables {corner lengths dir outdir stamp} {
    variable mos
    variable width
    variable vds_grid
    variable mos_columns
    variable res_lengths
    variable cap_sizes
    set name [dict get $corner name]
    set about "[corners::describe $corner]; $stamp"

    set dc_blocks [read_blocks [file join $dir dc.txt]]
    if {[llength $dc_blocks] != [llength $vds_grid]} {
        error "$name: dc.txt holds [llength $dc_blocks] sweeps, expected [llength $vds_grid]"
    }
    set noise_blocks [read_blocks [file join $dir noise.txt]]
    set expected [expr {[llength $vds_grid] * [vgs_count [dict get $corner vdd]]}]
    if {[llength $noise_blocks] != $expected} {
        error "$name: noise.txt holds [llength $noise_blocks] points, expected $expected"
    }
    set res_blocks [read_blocks [file join $dir res.txt]]
    set cap_blocks [read_blocks [file join $dir cap.txt]]
    if {[llength $res_blocks] != 1 || [llength $cap_blocks] != 1} {
        error "$name: res.txt or cap.txt does not hold exactly one operating point"
    }

    set tables {}
    foreach type [dict keys $mos] {
        set rows [mos_rows $type $corner $lengths $dc_blocks $noise_blocks]
        set comments [list \
            "$type at $name ($about)" \
            "W $width um, nf 1; magnitudes, source and bulk at 0 (nfet) or vdd (pfet)" \
            "units: um, V, A/um, 1/V, F/um, Hz; sid_* in A^2/Hz per um of W"]
        lappend tables ${type}_$name.tbl [table_text $comments $mos_columns $rows]
    }
    set comments [list \
        "nfet_01v8 body effect at $name ($about)" \
        "W $width um, L [lindex $lengths 0] um, nf 1; bulk vsb below the source; vgs and vds from the source" \
        "units: V, A/um, 1/V"]
    lappend tables nfet_01v8_body_$name.tbl \
        [table_text $comments {vsb vds vgs id_w gm_id gmb_id vdsat} [body_rows $corner $lengths $dc_blocks]]
    set comments [list \
        "res_high_po at $name ($about)" \
        "from L [join $res_lengths { and }] um; R = rsq * L / W + 2 * rhead; units: um, ohm"]
    lappend tables res_high_po_$name.tbl [table_text $comments {w rsq rhead} [res_rows $corner [lindex $res_blocks 0]]]
    set comments [list \
        "cap_mim_m3_1 at $name ($about)" \
        "from squares of [join $cap_sizes { and }] um; C = ca * area + cp * perimeter; units: F/um^2, F/um"]
    lappend tables cap_mim_m3_1_$name.tbl [table_text $comments {ca cp} [cap_rows $corner [lindex $cap_blocks 0]]]

    foreach {file text} $tables {
        write_file [file join $outdir $file.new] $text
    }
    foreach {file text} $tables {
        file rename -force [file join $outdir $file.new] [file join $outdir $file]
    }
    return [dict keys $tables]
}

#------------------------------------------------------------------------------
# summary
#------------------------------------------------------------------------------

proc gmid::summary {outdir names} {
    variable res_widths
    set lines {}
    foreach name $names {
        set cap [gmid::load [file join $outdir cap_mim_m3_1_$name.tbl]]
        set row [lindex [dict get $cap rows] 0]
        lappend lines [format "%-8s cap_mim_m3_1 ca %.4g fF/um2, cp %.4g fF/um" $name \
            [expr {[lindex $row 0] * 1e15}] [expr {[lindex $row 1] * 1e15}]]
    }
    if {"tt" in $names} {
        set typical [gmid::load [file join $outdir res_high_po_tt.tbl]]
    }
    foreach name $names {
        set table [gmid::load [file join $outdir res_high_po_$name.tbl]]
        foreach width $res_widths {
            set w [res_width $width]
            set rsq [gmid::lookup $table rsq $w -in w]
            set line [format "%-8s res_high_po_%s rsq %.1f ohm" $name $width $rsq]
            if {[info exists typical]} {
                append line [format ", ratio to tt %.3f" [expr {$rsq / [gmid::lookup $typical rsq $w -in w]}]]
            }
            lappend lines $line
        }
    }
    return [join $lines \n]
}

#------------------------------------------------------------------------------
# command line
#------------------------------------------------------------------------------

proc gmid::usage {} {
    return "usage: tclsh tools/gmid.tcl OUTDIR ?--corners NAME,...? ?--lengths L,...?"
}

proc gmid::main {argv} {
    variable limits
    variable lengths
    if {[llength $argv] < 1 || [string match -* [lindex $argv 0]]} {
        error [usage]
    }
    set outdir [file normalize [lindex $argv 0]]
    set all [corners::read $limits]
    set chosen $all
    set chosen_lengths $lengths
    foreach {option value} [lrange $argv 1 end] {
        if {$value eq ""} {
            error "option $option needs a value\n[usage]"
        }
        switch -- $option {
            --corners {
                set chosen [corners::pick $all [split $value ,]]
            }
            --lengths {
                set chosen_lengths [split $value ,]
                foreach l $chosen_lengths {
                    if {![regexp $gmid::number_re $l] || $l < 0.15 || $l > 20} {
                        error "length \"$l\" must be a number from 0.15 to 20 um"
                    }
                }
                if {[llength [lsort -unique -real $chosen_lengths]] != [llength $chosen_lengths]} {
                    error "lengths \"$value\" name one length twice"
                }
            }
            default {
                error "unknown option $option\n[usage]"
            }
        }
    }

    # fresh run folders
    file mkdir $outdir
    foreach old [glob -nocomplain -directory $outdir *.tbl *.tbl.new summary.txt] {
        file delete $old
    }
    set stamp "tools/gmid.tcl, [clock format [clock seconds] -format %Y-%m-%d]"
    set decks [dict create]
    foreach corner $chosen {
        set name [dict get $corner name]
        set dir [file join $outdir run $name]
        file delete -force $dir
        file mkdir $dir
        write_file [file join $dir .spiceinit] [corners::spiceinit]
        write_file [file join $dir deck.sp] [deck $corner $chosen_lengths]
        dict set decks $name $dir
    }

    set started [clock milliseconds]
    set results [run_all $decks]
    set failures {}
    set written {}
    foreach corner $chosen {
        set name [dict get $corner name]
        set dir [dict get $decks $name]
        set problem [dict get $results $name]
        if {$problem eq ""} {
            if {[catch {write_tables $corner $chosen_lengths $dir $outdir $stamp} files]} {
                set problem $files
            } else {
                lappend written {*}$files
            }
        }
        if {$problem ne ""} {
            lappend failures "$name ([file join $dir run.log]): $problem"
        }
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    if {[llength $failures] > 0} {
        error "tables failed at [llength $failures] corner(s):\n[join $failures \n]"
    }

    set names [lmap corner $chosen {dict get $corner name}]
    set text [summary $outdir $names]
    write_file [file join $outdir summary.txt] "# $stamp\n$text\n"
    puts $text
    puts [format "gmid: %d tables for %s in %.1f s" [llength $written] [join $names {, }] $seconds]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {gmid::main $argv} message]} {
        puts stderr "gmid: $message"
        exit 1
    }
    exit 0
}
