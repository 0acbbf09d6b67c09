#------------------------------------------------------------------------------
# size_design.tcl    Level chain and loop search of the amplifier
#------------------------------------------------------------------------------

namespace eval size::design {
    variable corner_names {tt ss_125c ff_m40c}
    variable margin_min   0.05
    variable tz_min       2000.0
    # least loop gain at every corner, so that the loop crosses unity and
    # its phase margin is a figure
    variable t0_min       1.5
    variable noise_max    250e-9
    variable idd_max      10e-3
    variable pm_min       45.0
    variable peak_max     1.0
    # bandwidth target of the search, 14 percent over the 350 MHz row
    variable bw_min       400e6
    variable pole_ratio   2.5
    variable rf_dc_max    30e-6
    variable eval_limit   400
    variable vsb_grid     {0 0.3 0.6 0.9}
    variable kboltz       1.380649e-23
    # drain or source junction per um of W, an estimate the tables lack
    variable cj_per_um    1.0e-15
    variable f_low        1e6
    variable f_high       350e6

    # device roles per side: type, L, gm/ID at tt, body effect, current
    variable roles {
        cg  {type nfet_01v8 l 0.15 gmid 11 body 1 current icg}
        m1  {type nfet_01v8 l 0.15 gmid 15 body 1 current i1}
        t1  {type nfet_01v8 l 0.5  gmid 12 body 0 current i1 scale 2}
        m2  {type nfet_01v8 l 0.15 gmid 15 body 1 current i1}
        t2  {type nfet_01v8 l 0.5  gmid 12 body 0 current i1 scale 2}
        f1  {type nfet_01v8 l 0.15 gmid 12 body 1 current if1}
        k1  {type nfet_01v8 l 0.5  gmid 12 body 0 current if1}
        m3  {type pfet_01v8 l 0.15 gmid 14 body 0 current i2}
        t3  {type pfet_01v8 l 0.5  gmid 12 body 0 current i2 scale 2}
        m4  {type nfet_01v8 l 0.15 gmid 15 body 1 current i2}
        t4  {type nfet_01v8 l 0.5  gmid 12 body 0 current i2 scale 2}
        f2  {type nfet_01v8 l 0.15 gmid 12 body 1 current if2}
        k2  {type nfet_01v8 l 0.5  gmid 12 body 0 current if2}
    }

    # grid, outer to inner; currents in A per side, resistors in ohm at tt,
    # capacitors in F at tt
    variable grid {
        icg  {0.4e-3 0.5e-3 0.6e-3}
        vin  {0.5 0.55 0.6}
        rd   {1000 1200 1400 1600}
        i1   {0.3e-3 0.4e-3 0.5e-3}
        r1   {1000 1500 2000 2500}
        r2   {800 1000 1200 1500 2000}
        rf1  {600 900 1200 1500}
        if1  {0.2e-3 0.3e-3}
        i2   {0.3e-3 0.4e-3 0.5e-3}
        r3   {2000 2500 3000 3500 4000}
        r4   {800 1000 1200 1500 2000}
        rf2  {600 900 1200 1500}
        if2  {0.2e-3 0.3e-3}
        rf   {1500 1700 1900 2100 2300}
        cdom {0 0.4e-12 0.8e-12}
        cf   {0 30e-15 60e-15 90e-15}
    }

    # bias branches outside the signal path: replica at 1/8 of the CG
    # current per side, the 50 uA reference and its diode branches
    variable replica_ratio 8
    variable bias_fixed    0.25e-3
}

#------------------------------------------------------------------------------
# tables
#------------------------------------------------------------------------------

proc size::design::load_corner {dir corner} {
    set name [dict get $corner name]
    set result [dict create corner $corner]
    foreach kind {nfet_01v8 pfet_01v8 nfet_01v8_body res_high_po cap_mim_m3_1} {
        set path [file join $dir ${kind}_$name.tbl]
        if {![file isfile $path]} {
            error "size: design: table $path is missing (run make tables)"
        }
        dict set result $kind [gmid::load $path]
    }
    return $result
}

# Bias of one role at one current and corner, for a W set at tt by the
# role's gm/ID. Body-effect roles carry Vgs and Vdsat at each VSB of the
# body table, so the loops interpolate arithmetic only.
proc size::design::device {tables role spec current} {
    variable vsb_grid
    set type [dict get $spec type]
    set l [dict get $spec l]
    set tt [dict get $tables tt $type]
    set idw_tt [gmid::lookup $tt id_w [dict get $spec gmid] -in gm_id -l $l -vds 0.9]
    set w [expr {$current / $idw_tt}]
    set result [dict create w $w l $l type $type current $current]
    foreach name [dict keys $tables] {
        set main [dict get $tables $name $type]
        set vgs [gmid::lookup $main vgs $idw_tt -in id_w -l $l -vds 0.9]
        set at [list $vgs -l $l -vds 0.9]
        set gm_id [gmid::lookup $main gm_id {*}$at]
        set entry [dict create \
            vgs   $vgs \
            vdsat [gmid::lookup $main vdsat {*}$at] \
            gm    [expr {$gm_id * $current}] \
            gds   [expr {[gmid::lookup $main gds_id {*}$at] * $current}] \
            gmb   0.0 \
            cgs   [expr {([gmid::lookup $main cgg_w {*}$at] - [gmid::lookup $main cgd_w {*}$at]) * $w}] \
            cgd   [expr {[gmid::lookup $main cgd_w {*}$at] * $w}] \
            sw    [expr {[gmid::lookup $main sid_white_w {*}$at] * $w}] \
            s1m   [expr {[gmid::lookup $main sid_1m_w {*}$at] * $w}]]
        if {[dict get $spec body]} {
            set body [dict get $tables $name nfet_01v8_body]
            set vgs_list {}
            set vdsat_list {}
            foreach vsb $vsb_grid {
                set v [gmid::lookup $body vgs $idw_tt -in id_w -vsb $vsb -vds 0.9]
                lappend vgs_list $v
                lappend vdsat_list [gmid::lookup $body vdsat $v -vsb $vsb -vds 0.9]
            }
            dict set entry vgs_vsb $vgs_list
            dict set entry vdsat_vsb $vdsat_list
            dict set entry gmb [expr {[gmid::lookup $body gmb_id [lindex $vgs_list 0] -vsb 0 -vds 0.9] * $current}]
        }
        dict set result $name $entry
    }
    return $result
}

# Linear interpolation on the VSB grid, extrapolated past its ends.
proc size::design::on_vsb {values vsb} {
    variable vsb_grid
    set n [llength $vsb_grid]
    set i 1
    while {$i < $n - 1 && $vsb > [lindex $vsb_grid $i]} {incr i}
    set x0 [lindex $vsb_grid [expr {$i - 1}]]
    set x1 [lindex $vsb_grid $i]
    set y0 [lindex $values [expr {$i - 1}]]
    set y1 [lindex $values $i]
    return [expr {$y0 + ($y1 - $y0) * ($vsb - $x0) / ($x1 - $x0)}]
}

# Source of a body-effect device whose gate sits at vg: vs = vg - Vgs(vs).
proc size::design::source_of {entry vg} {
    set vgs_list [dict get $entry vgs_vsb]
    set vs [expr {$vg - [lindex $vgs_list 0]}]
    for {set k 0} {$k < 4} {incr k} {
        set vs [expr {$vg - [on_vsb $vgs_list [expr {max($vs, 0.0)}]]}]
    }
    return $vs
}

proc size::design::vdsat_at {entry vsb} {
    if {[dict exists $entry vdsat_vsb]} {
        return [on_vsb [dict get $entry vdsat_vsb] [expr {max($vsb, 0.0)}]]
    }
    return [dict get $entry vdsat]
}

#------------------------------------------------------------------------------
# resistors and capacitors
#------------------------------------------------------------------------------

# A resistor that res_array draws: the widest width from 1p41 up whose one
# unit stays at least 1 um long, units in series to keep each unit at most
# 40 um, and the length on the 0.005 um grid. Values at each corner follow
# from the tables, heads included.
proc size::design::resistor {tables target} {
    set tt [dict get $tables tt res_high_po]
    set pick ""
    foreach {name w} {1p41 1.41 2p85 2.85 5p73 5.73} {
        set rsq [gmid::lookup $tt rsq $w -in w]
        set rhead [gmid::lookup $tt rhead $w -in w]
        for {set units 1} {$units <= 8} {incr units} {
            set l [expr {($target / $units - 2 * $rhead) * $w / $rsq}]
            if {$l <= 40} {break}
        }
        if {$l >= 1.0 && $l <= 40} {
            set pick [list $name $w $units [expr {round($l / 0.005) * 0.005}]]
            break
        }
    }
    if {$pick eq ""} {
        error "size: design: res_array cannot draw $target ohm"
    }
    lassign $pick name w units l
    set result [dict create width $name units $units length $l target $target]
    foreach corner [dict keys $tables] {
        set table [dict get $tables $corner res_high_po]
        set rsq [gmid::lookup $table rsq $w -in w]
        set rhead [gmid::lookup $table rhead $w -in w]
        dict set result $corner [expr {$units * ($rsq * $l / $w + 2 * $rhead)}]
    }
    return $result
}

# A square cap_mim_m3_1 of the target value at tt, side on the grid.
proc size::design::capacitor {tables target} {
    set result [dict create target $target side 0.0]
    if {$target <= 0} {
        foreach corner [dict keys $tables] {dict set result $corner 0.0}
        return $result
    }
    lassign [lindex [dict get [dict get $tables tt cap_mim_m3_1] rows] 0] ca cp
    set side [expr {(-4 * $cp + sqrt(16 * $cp * $cp + 4 * $ca * $target)) / (2 * $ca)}]
    set side [expr {round($side / 0.005) * 0.005}]
    dict set result side $side
    foreach corner [dict keys $tables] {
        lassign [lindex [dict get [dict get $tables $corner cap_mim_m3_1] rows] 0] ca cp
        dict set result $corner [expr {$ca * $side * $side + 4 * $cp * $side}]
    }
    return $result
}

#------------------------------------------------------------------------------
# stages
#------------------------------------------------------------------------------

# Node voltages of a Cherry-Hooper stage whose first device sinks ia from
# node x and second device sinks ib from node y, with RF from y to x. The
# x load goes to vdd (nfet input) or to ground (pfet input, whose device
# sources ia into x).
proc size::design::ch_levels {vdd ia ib ra rb rf pfet} {
    # x: (vdd - x)/ra + (y - x)/rf = ia    or    ia + (y - x)/rf = x/ra
    # y: (vdd - y)/rb = ib + (y - x)/rf
    set a11 [expr {1.0 / $ra + 1.0 / $rf}]
    set a12 [expr {-1.0 / $rf}]
    set b1  [expr {$pfet ? $ia : $vdd / $ra - $ia}]
    set a21 [expr {-1.0 / $rf}]
    set a22 [expr {1.0 / $rb + 1.0 / $rf}]
    set b2  [expr {$vdd / $rb - $ib}]
    set det [expr {$a11 * $a22 - $a12 * $a21}]
    set x [expr {($b1 * $a22 - $a12 * $b2) / $det}]
    set y [expr {($a11 * $b2 - $a21 * $b1) / $det}]
    return [list $x $y]
}

# Levels of a Cherry-Hooper stage with ia = ib = i, and the lesser
# Vds - Vdsat of its shunt pair and that pair's tail.
proc size::design::ch_option {vdd i ra rb rf pfet pair tail} {
    lassign [ch_levels $vdd $i $i $ra $rb $rf $pfet] x y
    set s [source_of $pair $x]
    return [list $x $y [min_of [expr {$s - [dict get $tail vdsat]}] \
                               [expr {$y - $s - [vdsat_at $pair $s]}]]]
}

# Gain of a Cherry-Hooper stage, y over the input, and its two poles in Hz
# from the 2 x 2 nodal matrix. A complex pair is given as two poles at its
# natural frequency.
proc size::design::ch_small {gm1 gm2 ra rb rf cx cy} {
    set g11 [expr {1.0 / $ra + 1.0 / $rf}]
    set g12 [expr {-1.0 / $rf}]
    set g21 [expr {$gm2 - 1.0 / $rf}]
    set g22 [expr {1.0 / $rb + 1.0 / $rf}]
    set det [expr {$g11 * $g22 - $g12 * $g21}]
    set gain [expr {$gm1 * $g21 / $det}]
    set tr [expr {$g11 / $cx + $g22 / $cy}]
    set dc [expr {$det / ($cx * $cy)}]
    set disc [expr {$tr * $tr - 4 * $dc}]
    set twopi [expr {2 * acos(-1)}]
    if {$disc >= 0} {
        set p1 [expr {($tr - sqrt($disc)) / 2 / $twopi}]
        set p2 [expr {($tr + sqrt($disc)) / 2 / $twopi}]
    } else {
        set p1 [expr {sqrt($dc) / $twopi}]
        set p2 $p1
    }
    return [list $gain $p1 $p2]
}

# Source node of the first Cherry-Hooper pair with its gate at vg, and the
# lesser Vds - Vdsat of its tail and of the pair with the drain at x.
proc size::design::input_pair {pair tail vg x} {
    set s [source_of $pair $vg]
    return [list $s [min_of [expr {$s - [dict get $tail vdsat]}] [expr {$x - $s - [vdsat_at $pair $s]}]]]
}

# Source of a follower with its gate at vg, and the lesser Vds - Vdsat of
# the follower and of its sink.
proc size::design::follower {device sink vdd vg} {
    set s [source_of $device $vg]
    return [list $s [min_of [expr {$s - [dict get $sink vdsat]}] [expr {$vdd - $s - [vdsat_at $device $s]}]]]
}

# Differential transimpedance of the closed loop, 2 Rf T0 / (1 + T0).
proc size::design::tz {rf t0} {
    return [expr {2.0 * $rf * $t0 / (1.0 + $t0)}]
}

#------------------------------------------------------------------------------
# precomputation
#------------------------------------------------------------------------------

# Everything that depends on one grid value alone, at every corner, so that
# the search loops do arithmetic only.
proc size::design::prepare {tables grid} {
    variable roles
    set prep [dict create]
    set currents [dict create icg {} i1 {} if1 {} i2 {} if2 {}]
    foreach role [dict keys $roles] {
        set spec [dict get $roles $role]
        set var [dict get $spec current]
        set scale [expr {[dict exists $spec scale] ? [dict get $spec scale] : 1}]
        foreach current [dict get $grid $var] {
            dict set prep dev $role $current [device $tables $role $spec [expr {$scale * $current}]]
        }
    }
    foreach var {rd r1 r2 rf1 r3 r4 rf2 rf} {
        foreach value [dict get $grid $var] {
            dict set prep res $var $value [resistor $tables $value]
        }
    }
    foreach var {cdom cf} {
        foreach value [dict get $grid $var] {
            dict set prep cap $var $value [capacitor $tables $value]
        }
    }
    # sink resistors: vin / icg at tt
    foreach icg [dict get $grid icg] {
        foreach vin [dict get $grid vin] {
            dict set prep res rs $icg,$vin [resistor $tables [expr {$vin / $icg}]]
        }
    }
    return $prep
}

proc size::design::grid_check {grid} {
    variable roles
    set names {icg vin rd i1 r1 r2 rf1 if1 i2 r3 r4 rf2 if2 rf cdom cf}
    foreach name $names {
        if {![dict exists $grid $name]} {
            error "size: design: the grid has no values for $name"
        }
        foreach value [dict get $grid $name] {
            size::number "grid value of $name" $value
            if {$value < 0 || ($value == 0 && $name ni {cf cdom})} {
                error "size: design: grid value $value of $name must be above zero"
            }
        }
    }
    foreach name [dict keys $grid] {
        if {$name ni $names} {
            error "size: design: unknown grid variable $name"
        }
    }
    return $names
}

#------------------------------------------------------------------------------
# noise
#------------------------------------------------------------------------------

# Integral over the band of (c0 + c2 f^2 + c4 f^4)(sw + s1m 1e6/f), where
# sw is white and s1m - sw the flicker part at 1 MHz.
proc size::design::band {c0 c2 c4 sw s1m} {
    variable f_low
    variable f_high
    set a $f_low
    set b $f_high
    set fl [expr {max($s1m - $sw, 0.0) * 1e6}]
    set white [expr {$sw * ($c0 * ($b - $a) + $c2 * ($b**3 - $a**3) / 3.0 + $c4 * ($b**5 - $a**5) / 5.0)}]
    set flicker [expr {$fl * ($c0 * log($b / $a) + $c2 * ($b**2 - $a**2) / 2.0 + $c4 * ($b**4 - $a**4) / 4.0)}]
    return [expr {$white + $flicker}]
}

# Input-referred noise power of one side over the band, term by term.
# The CG drain node current i reaches the input as i (G + jwC) / g, with G
# the input conductance besides the CG and C the input capacitance; the
# Cherry-Hooper input voltage reaches it through the CG transimpedance and
# the dominant pole.
proc size::design::noise_terms {temp rs rd rf g cin cd1 cg_sw cg_s1m m1_sw m1_s1m gm1} {
    variable kboltz
    set four_kt [expr {4 * $kboltz * ($temp + 273.15)}]
    set w [expr {2 * acos(-1)}]
    set go [expr {1.0 / $rs + 1.0 / $rf}]
    set gt [expr {$go + $g}]
    # |G + jwC|^2 = G^2 + (2 pi C)^2 f^2
    set c2 [expr {($w * $cin) ** 2}]
    set tau2 [expr {($w * $rd * $cd1) ** 2}]
    set terms [dict create]
    dict set terms sink [band 1.0 0 0 [expr {$four_kt / $rs}] [expr {$four_kt / $rs}]]
    dict set terms rf   [band 1.0 0 0 [expr {$four_kt / $rf}] [expr {$four_kt / $rf}]]
    set k [expr {1.0 / ($g * $g)}]
    dict set terms rd [band [expr {$k * $gt * $gt}] [expr {$k * $c2}] 0 [expr {$four_kt / $rd}] [expr {$four_kt / $rd}]]
    dict set terms cg [band [expr {$k * $go * $go}] [expr {$k * $c2}] 0 $cg_sw $cg_s1m]
    # Cherry-Hooper input: e^2 (G_t^2 + c2 f^2)(1 + tau2 f^2) / (g RD)^2
    set k1 [expr {1.0 / ($g * $rd) ** 2 / ($gm1 * $gm1)}]
    dict set terms ch1 [band [expr {$k1 * $gt * $gt}] [expr {$k1 * ($c2 + $gt * $gt * $tau2)}] \
                            [expr {$k1 * $c2 * $tau2}] $m1_sw $m1_s1m]
    return $terms
}

#------------------------------------------------------------------------------
# search
#------------------------------------------------------------------------------

proc size::design::spice_value {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?$} [string trim $text] -> mantissa suffix]
            || ![string is double -strict $mantissa]} {
        error "size: design: \"$text\" is not a number"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scale [string tolower $suffix]]}]
    }
    return $value
}

proc size::design::min_of {args} {
    return [tcl::mathfunc::min {*}$args]
}

# Levels of every stage of one point at one corner; returns the least
# Vds - Vdsat of each stage and the nodes. The CG option, the
# Cherry-Hooper options and the follower currents are separate so the
# search can stop at the first stage that fails.
proc size::design::search {tables grid {progress 1}} {
    variable margin_min
    variable tz_min
    variable t0_min
    variable noise_max
    variable idd_max
    variable rf_dc_max
    variable replica_ratio
    variable bias_fixed
    variable eval_limit
    set names [grid_check $grid]
    set corners [dict keys $tables]
    set prep [prepare $tables $grid]
    foreach name $names {
        set values($name) [dict get $grid $name]
        set size($name) [llength $values($name)]
    }
    # points below each level of the loops
    set below 1
    foreach name [lreverse $names] {
        set under($name) $below
        set below [expr {$below * $size($name)}]
    }
    set total $below
    foreach c $corners {
        set corner [dict get $tables $c corner]
        set vdd($c) [dict get $corner vdd]
        set temp($c) [dict get $corner temp]
        set params [dict get $corner params]
        foreach key {cpd cload} {
            if {![dict exists $params $key]} {
                error "size: design: corner $c has no $key"
            }
            set $key\($c) [spice_value [dict get $params $key]]
        }
    }
    set filters {
        "cg levels" "ch1 levels" "f1 levels" "ch2 levels" "f2 levels"
        "rf dc current" "levels with rf current" "supply current"
        "tz_1mhz and T0 at every corner" "noise at every corner"
    }
    foreach f $filters {set count($f) 0}

    # per-option values at every corner
    foreach c $corners {
        foreach icg $values(icg) {
            set cg [dict get $prep dev cg $icg $c]
            foreach vin $values(vin) {
                set rs [dict get $prep res rs $icg,$vin $c]
                set v [expr {$icg * $rs}]
                foreach rdv $values(rd) {
                    set rd [dict get $prep res rd $rdv $c]
                    set d1 [expr {$vdd($c) - $rd * $icg}]
                    set m [expr {$d1 - $v - [vdsat_at $cg $v]}]
                    set cgopt($c,$icg,$vin,$rdv) [list $v $d1 $m $rs $rd]
                }
            }
        }
        foreach i1 $values(i1) {
            set m2 [dict get $prep dev m2 $i1 $c]
            set t2 [dict get $prep dev t2 $i1 $c]
            foreach r1v $values(r1) {
                set r1 [dict get $prep res r1 $r1v $c]
                foreach r2v $values(r2) {
                    set r2 [dict get $prep res r2 $r2v $c]
                    foreach rf1v $values(rf1) {
                        set rf1 [dict get $prep res rf1 $rf1v $c]
                        lassign [ch_option $vdd($c) $i1 $r1 $r2 $rf1 0 $m2 $t2] x y m
                        set ch1opt($c,$i1,$r1v,$r2v,$rf1v) [list $x $y $m $r1 $r2 $rf1]
                    }
                }
            }
        }
        foreach i2 $values(i2) {
            set m4 [dict get $prep dev m4 $i2 $c]
            set t4 [dict get $prep dev t4 $i2 $c]
            foreach r3v $values(r3) {
                set r3 [dict get $prep res r3 $r3v $c]
                foreach r4v $values(r4) {
                    set r4 [dict get $prep res r4 $r4v $c]
                    foreach rf2v $values(rf2) {
                        set rf2 [dict get $prep res rf2 $rf2v $c]
                        lassign [ch_option $vdd($c) $i2 $r3 $r4 $rf2 1 $m4 $t4] x y m
                        set ch2opt($c,$i2,$r3v,$r4v,$rf2v) [list $x $y $m $r3 $r4 $rf2]
                    }
                }
            }
        }
    }

    set survivors {}
    set done 0
    foreach icg $values(icg) {
    foreach vin $values(vin) {
    foreach rdv $values(rd) {
        set cgk $icg,$vin,$rdv
        set least 1e9
        foreach c $corners {
            set least [expr {min($least, [lindex $cgopt($c,$cgk) 2])}]
        }
        if {$least < $margin_min} {continue}
        set least_cg $least
        incr count(cg\ levels) $under(rd)
        foreach i1 $values(i1) {
        foreach r1v $values(r1) {
        foreach r2v $values(r2) {
        foreach rf1v $values(rf1) {
            set ch1k $i1,$r1v,$r2v,$rf1v
            set least $least_cg
            foreach c $corners {
                lassign $cgopt($c,$cgk) v d1
                lassign $ch1opt($c,$ch1k) x y m
                lassign [input_pair [dict get $prep dev m1 $i1 $c] [dict get $prep dev t1 $i1 $c] $d1 $x] s1 margin
                set s1_at($c) $s1
                set least [min_of $least $m $margin]
            }
            if {$least < $margin_min} {continue}
            set least_ch1 $least
            incr count(ch1\ levels) $under(rf1)
            foreach if1 $values(if1) {
                set least $least_ch1
                foreach c $corners {
                    lassign [follower [dict get $prep dev f1 $if1 $c] [dict get $prep dev k1 $if1 $c] \
                                 $vdd($c) [lindex $ch1opt($c,$ch1k) 1]] b1_at($c) margin
                    set least [min_of $least $margin]
                }
                if {$least < $margin_min} {continue}
                set least_f1 $least
                incr count(f1\ levels) $under(if1)
                foreach i2 $values(i2) {
                foreach r3v $values(r3) {
                foreach r4v $values(r4) {
                foreach rf2v $values(rf2) {
                    set ch2k $i2,$r3v,$r4v,$rf2v
                    set least $least_f1
                    foreach c $corners {
                        lassign $ch2opt($c,$ch2k) x y m
                        set s3 [expr {$b1_at($c) + [dict get $prep dev m3 $i2 $c vgs]}]
                        set least [min_of $least $m \
                            [expr {$vdd($c) - $s3 - [dict get $prep dev t3 $i2 $c vdsat]}] \
                            [expr {$s3 - $x - [dict get $prep dev m3 $i2 $c vdsat]}]]
                    }
                    if {$least < $margin_min} {continue}
                    set least_ch2 $least
                    incr count(ch2\ levels) $under(rf2)
                    foreach if2 $values(if2) {
                        set least $least_ch2
                        foreach c $corners {
                            lassign [follower [dict get $prep dev f2 $if2 $c] [dict get $prep dev k2 $if2 $c] \
                                         $vdd($c) [lindex $ch2opt($c,$ch2k) 1]] out_at($c) margin
                            set least [min_of $least $margin]
                        }
                        if {$least < $margin_min} {continue}
                        set least_f2 $least
                        incr count(f2\ levels) $under(if2)
                        set idd [expr {2 * ($icg + 2 * $i1 + $if1 + 2 * $i2 + $if2)
                                       + 2 * $icg / $replica_ratio + $bias_fixed}]
                        foreach rfv $values(rf) {
                            set mult $under(rf)
                            # DC current in Rf at tt, then its shift of the CG current at each corner
                            set rf_tt [dict get $prep res rf $rfv tt]
                            if {abs($out_at(tt) - [lindex $cgopt(tt,$cgk) 0]) / $rf_tt > $rf_dc_max} {continue}
                            incr count(rf\ dc\ current) $mult
                            set least $least_f2
                            foreach c $corners {
                                lassign $cgopt($c,$cgk) v d1 mcg rs rd
                                set rf [dict get $prep res rf $rfv $c]
                                set cg [dict get $prep dev cg $icg $c]
                                set g [expr {[dict get $cg gm] + [dict get $cg gmb]}]
                                set irf [expr {($out_at($c) - $v) / $rf}]
                                set di [expr {-$irf * $g * $rs / (1 + $g * $rs)}]
                                set dd1 [expr {-$rd * $di}]
                                set dv [expr {$rs * ($di + $irf)}]
                                set least [min_of $least [expr {$mcg + $dd1 - $dv}] \
                                    [expr {$s1_at($c) + $dd1 - [dict get $prep dev t1 $i1 $c vdsat]}] \
                                    [expr {[lindex $ch1opt($c,$ch1k) 0] - $s1_at($c) - $dd1 - [vdsat_at [dict get $prep dev m1 $i1 $c] $s1_at($c)]}]]
                            }
                            if {$least < $margin_min} {continue}
                            incr count(levels\ with\ rf\ current) $mult
                            if {$idd > $idd_max} {continue}
                            incr count(supply\ current) $mult
                            set tz_ok 1
                            set tz_least 1e12
                            foreach c $corners {
                                set loop [loop_gain $prep $c $icg $cgk $i1 $ch1k $if1 $i2 $ch2k $if2 $rfv \
                                              cgopt ch1opt ch2opt $cload($c)]
                                set rf [dict get $prep res rf $rfv $c]
                                set t0 [dict get $loop t0]
                                set tz [tz $rf $t0]
                                set tz_least [expr {min($tz_least, $tz)}]
                                if {$tz < $tz_min || $t0 < $t0_min} {set tz_ok 0; break}
                            }
                            if {!$tz_ok} {continue}
                            incr count(tz_1mhz\ and\ T0\ at\ every\ corner) $mult
                            foreach cdomv $values(cdom) {
                                set worst 0.0
                                foreach c $corners {
                                    set irn [noise_total $prep $c $temp($c) $cpd($c) $icg $cgk $i1 $rfv $cdomv cgopt]
                                    set worst [expr {max($worst, $irn)}]
                                }
                                if {$worst > $noise_max} {continue}
                                incr count(noise\ at\ every\ corner) $under(cdom)
                                foreach cfv $values(cf) {
                                    set point [list $icg $vin $rdv $i1 $r1v $r2v $rf1v $if1 $i2 $r3v $r4v $rf2v $if2 $rfv $cdomv $cfv]
                                    # least relative margin of Tz, noise and levels, in steps of 0.02
                                    set merit [min_of [expr {$tz_least / $tz_min - 1}] \
                                                   [expr {$noise_max / $worst - 1}] \
                                                   [expr {$least / $margin_min - 1}] 9.99]
                                    set bin [expr {1000 - int(floor($merit / 0.02))}]
                                    # grid values last, fixed width, so the key sorts as text
                                    set key [format "%05d %012.3f %s" $bin [expr {$idd * 1e6}] \
                                                 [join [lmap value $point {format %032.3f [expr {$value * 1e18}]}] " "]]
                                    lappend survivors [list $key $point $least $idd]
                                }
                            }
                        }
                    }
                }}}}
            }
        }}}}
        incr done
        if {$progress} {
            puts stderr [format "size: design: CG option %d of %d, %d survivors" $done \
                             [expr {$size(icg) * $size(vin) * $size(rd)}] [llength $survivors]]
        }
    }}}

    set counts [list [list "points" $total]]
    foreach f $filters {lappend counts [list $f $count($f)]}
    return [dict create counts $counts survivors [lsort -index 0 $survivors] prep $prep names $names \
                cgopt [array get cgopt] ch1opt [array get ch1opt] ch2opt [array get ch2opt] \
                corners $corners cpd [array get cpd] cload [array get cload] temp [array get temp] \
                vdd [array get vdd]]
}

#------------------------------------------------------------------------------
# loop
#------------------------------------------------------------------------------

# Gain of every stage and T0 at one corner, with the Cherry-Hooper poles.
proc size::design::loop_gain {prep c icg cgk i1 ch1k if1 i2 ch2k if2 rfv cgname ch1name ch2name cload} {
    variable cj_per_um
    upvar 1 $cgname cgopt $ch1name ch1opt $ch2name ch2opt
    lassign $cgopt($c,$cgk) v d1 mcg rs rd
    lassign $ch1opt($c,$ch1k) x1 y1 m r1 r2 rf1
    lassign $ch2opt($c,$ch2k) x2 y2 m r3 r4 rf2
    set rf [dict get $prep res rf $rfv $c]
    foreach role {cg m1 m2 f1 m3 m4 f2 k1 k2 t3} var {icg i1 i1 if1 i2 i2 if2 if1 if2 i2} {
        set d($role) [dict get $prep dev $role [set $var] $c]
        dict set d($role) w [dict get $prep dev $role [set $var] w]
    }
    foreach role [array names d] {
        foreach key {gm gmb gds cgs cgd} {
            set $key\($role) [dict get $d($role) $key]
        }
    }
    # CG seen from its source with RD at the drain, and its transimpedance
    set g [expr {($gm(cg) + $gmb(cg) + $gds(cg)) / (1 + $gds(cg) * $rd)}]
    set k [expr {$g / ($g + 1.0 / $rs + 1.0 / $rf)}]
    set rd_eff [expr {$rd / (1 + $gds(cg) * $rd) * ($gm(cg) + $gmb(cg) + $gds(cg)) / $g}]
    set af1 [expr {$gm(f1) / ($gm(f1) + $gmb(f1) + $gds(f1) + $gds(k1))}]
    set af2 [expr {$gm(f2) / ($gm(f2) + $gmb(f2) + $gds(f2) + $gds(k2) + 1.0 / $rf)}]
    set par2 [expr {1.0 / (1.0 / $r2 + 1.0 / $rf1)}]
    set par4 [expr {1.0 / (1.0 / $r4 + 1.0 / $rf2)}]
    foreach role {m1 m2 m3 m4 f1 f2 k1 k2} {
        set cj($role) [expr {$cj_per_um * [dict get $d($role) w]}]
    }
    set cx1 [expr {$cgs(m2) + $cgd(m1) + $cgd(m2) * (1 + $gm(m2) * $par2) + $cj(m1)}]
    set cy1 [expr {$cgd(m2) + $cgd(f1) + $cgs(f1) * (1 - $af1) + $cj(m2)}]
    set cx2 [expr {$cgs(m4) + $cgd(m3) + $cgd(m4) * (1 + $gm(m4) * $par4) + $cj(m3)}]
    set cy2 [expr {$cgd(m4) + $cgd(f2) + $cgs(f2) * (1 - $af2) + $cj(m4)}]
    # output conductances load each Cherry-Hooper node
    set r1 [expr {1.0 / (1.0 / $r1 + $gds(m1))}]
    set r2 [expr {1.0 / (1.0 / $r2 + $gds(m2))}]
    set r3 [expr {1.0 / (1.0 / $r3 + $gds(m3))}]
    set r4 [expr {1.0 / (1.0 / $r4 + $gds(m4))}]
    lassign [ch_small $gm(m1) $gm(m2) $r1 $r2 $rf1 $cx1 $cy1] a1 p11 p12
    lassign [ch_small $gm(m3) $gm(m4) $r3 $r4 $rf2 $cx2 $cy2] a2 p21 p22
    set a [expr {$k * $rd_eff * $a1 * $af1 * $a2 * $af2}]
    set twopi [expr {2 * acos(-1)}]
    # follower outputs: the pfet pair's gate, and the load with Rf
    set par3 [expr {1.0 / (1.0 / $r3 + 1.0 / $rf2)}]
    set cb1 [expr {$cgs(m3) + $cgd(m3) * (1 + $gm(m3) * $par3) + $cgd(k1) + $cj(f1) + $cj(k1)}]
    set pb1 [expr {($gm(f1) + $gmb(f1)) / ($twopi * $cb1)}]
    set cout [expr {$cload + $cgd(k2) + $cj(f2) + $cj(k2)}]
    set pout [expr {($gm(f2) + $gmb(f2) + 1.0 / $rf) / ($twopi * $cout)}]
    set par1 [expr {1.0 / (1.0 / $r1 + 1.0 / $rf1)}]
    return [dict create t0 [expr {$a / $rf}] a $a k $k a1 $a1 a2 $a2 af1 $af1 af2 $af2 g $g \
                rs $rs rd $rd rf $rf \
                cd1_dev [expr {$cgd(cg) + $cgs(m1) + $cgd(m1) * (1 + $gm(m1) * $par1)}] \
                cin_dev $cgs(cg) stage_poles [list $p11 $p12 $pb1 $p21 $p22 $pout] \
                nodes [dict create cx1 $cx1 cy1 $cy1 cx2 $cx2 cy2 $cy2 cb1 $cb1 cout $cout]]
}

proc size::design::noise_total {prep c temp cpd icg cgk i1 rfv cdomv cgname {terms_name ""}} {
    upvar 1 $cgname cgopt
    lassign $cgopt($c,$cgk) v d1 mcg rs rd
    set rf [dict get $prep res rf $rfv $c]
    set cg [dict get $prep dev cg $icg $c]
    set m1 [dict get $prep dev m1 $i1 $c]
    set g [expr {[dict get $cg gm] + [dict get $cg gmb]}]
    set cin [expr {$cpd + [dict get $cg cgs]}]
    set cd1 [expr {[dict get $prep cap cdom $cdomv $c] + [dict get $cg cgd] + [dict get $m1 cgs]}]
    set terms [noise_terms $temp $rs $rd $rf $g $cin $cd1 [dict get $cg sw] [dict get $cg s1m] \
                   [dict get $m1 sw] [dict get $m1 s1m] [dict get $m1 gm]]
    set sum 0.0
    dict for {name power} $terms {set sum [expr {$sum + $power}]}
    if {$terms_name ne ""} {
        upvar 1 $terms_name out
        set out $terms
    }
    # one side's power, then the differential figure
    return [expr {sqrt($sum) / sqrt(2.0)}]
}

# Pole list of one point at one corner: the dominant pole at the CG
# drain, the input pole, the stage poles, and the phantom zero of Cf.
proc size::design::pole_list {prep c loop cpd cdomv cfv} {
    set twopi [expr {2 * acos(-1)}]
    set cdom [dict get $prep cap cdom $cdomv $c]
    set cf [dict get $prep cap cf $cfv $c]
    set rf [dict get $loop rf]
    set pd1 [expr {1.0 / ($twopi * [dict get $loop rd] * ($cdom + [dict get $loop cd1_dev]))}]
    set gin [expr {[dict get $loop g] + 1.0 / [dict get $loop rs] + 1.0 / $rf}]
    set pin [expr {$gin / ($twopi * ($cpd + [dict get $loop cin_dev] + $cf))}]
    set zero [expr {$cf > 0 ? 1.0 / ($twopi * $rf * $cf) : 0.0}]
    return [list [concat $pd1 $pin [dict get $loop stage_poles]] $zero]
}

#------------------------------------------------------------------------------
# figures of one point
#------------------------------------------------------------------------------

# Every figure of one surviving point at every corner: levels, gains, T0,
# Tz, noise terms, the pole list and the closed-loop figures.
proc size::design::figures {result point} {
    set prep [dict get $result prep]
    array set cgopt [dict get $result cgopt]
    array set ch1opt [dict get $result ch1opt]
    array set ch2opt [dict get $result ch2opt]
    array set cpd [dict get $result cpd]
    array set cload [dict get $result cload]
    array set temp [dict get $result temp]
    array set vdd [dict get $result vdd]
    lassign $point icg vin rdv i1 r1v r2v rf1v if1 i2 r3v r4v rf2v if2 rfv cdomv cfv
    set cgk $icg,$vin,$rdv
    set ch1k $i1,$r1v,$r2v,$rf1v
    set ch2k $i2,$r3v,$r4v,$rf2v
    set out [dict create]
    foreach c [dict get $result corners] {
        set loop [loop_gain $prep $c $icg $cgk $i1 $ch1k $if1 $i2 $ch2k $if2 $rfv cgopt ch1opt ch2opt $cload($c)]
        set t0 [dict get $loop t0]
        set rf [dict get $loop rf]
        lassign [pole_list $prep $c $loop $cpd($c) $cdomv $cfv] poles zero
        set irn [noise_total $prep $c $temp($c) $cpd($c) $icg $cgk $i1 $rfv $cdomv cgopt terms]
        set fig [loop_figures $t0 $poles $zero]

        # levels
        lassign $cgopt($c,$cgk) v d1
        lassign $ch1opt($c,$ch1k) x1 y1
        lassign $ch2opt($c,$ch2k) x2 y2
        set s1 [source_of [dict get $prep dev m1 $i1 $c] $d1]
        set s2 [source_of [dict get $prep dev m2 $i1 $c] $x1]
        set b1 [source_of [dict get $prep dev f1 $if1 $c] $y1]
        set s3 [expr {$b1 + [dict get $prep dev m3 $i2 $c vgs]}]
        set s4 [source_of [dict get $prep dev m4 $i2 $c] $x2]
        set vo [source_of [dict get $prep dev f2 $if2 $c] $y2]
        set vg [expr {$v + [on_vsb [dict get $prep dev cg $icg $c vgs_vsb] $v]}]
        set levels [dict create in $v cg_gate $vg d1 $d1 s1 $s1 x1 $x1 y1 $y1 s2 $s2 b1 $b1 \
                        s3 $s3 x2 $x2 y2 $y2 s4 $s4 out $vo]
        set dev [dict get $prep dev]
        set vd $vdd($c)
        set margins [dict create \
            cg [expr {$d1 - $v - [vdsat_at [dict get $dev cg $icg $c] $v]}] \
            m1 [expr {$x1 - $s1 - [vdsat_at [dict get $dev m1 $i1 $c] $s1]}] \
            t1 [expr {$s1 - [dict get $dev t1 $i1 $c vdsat]}] \
            m2 [expr {$y1 - $s2 - [vdsat_at [dict get $dev m2 $i1 $c] $s2]}] \
            t2 [expr {$s2 - [dict get $dev t2 $i1 $c vdsat]}] \
            f1 [expr {$vd - $b1 - [vdsat_at [dict get $dev f1 $if1 $c] $b1]}] \
            k1 [expr {$b1 - [dict get $dev k1 $if1 $c vdsat]}] \
            m3 [expr {$s3 - $x2 - [dict get $dev m3 $i2 $c vdsat]}] \
            t3 [expr {$vd - $s3 - [dict get $dev t3 $i2 $c vdsat]}] \
            m4 [expr {$y2 - $s4 - [vdsat_at [dict get $dev m4 $i2 $c] $s4]}] \
            t4 [expr {$s4 - [dict get $dev t4 $i2 $c vdsat]}] \
            f2 [expr {$vd - $vo - [vdsat_at [dict get $dev f2 $if2 $c] $vo]}] \
            k2 [expr {$vo - [dict get $dev k2 $if2 $c vdsat]}]]
        dict set out $c [dict create loop $loop t0 $t0 tz [tz $rf $t0] \
            poles $poles zero $zero irn $irn noise_terms $terms figures $fig \
            irf [expr {($vo - $v) / $rf}] levels $levels margins $margins]
    }
    return $out
}

# Closed-loop figures of a pole list. A loop whose gain stays below unity
# has no crossover and cannot encircle -1, so its phase margin is reported
# as 180 degrees with the crossover at 0; peaking and bandwidth are then
# taken on the same grid as polelist::figures.
proc size::design::loop_figures {t0 poles zero} {
    if {![catch {polelist::figures $t0 $poles $zero} fig]} {
        return $fig
    }
    if {![string match "*does not cross unity*" $fig] || $t0 >= 1} {
        return [dict create error $fig]
    }
    set peak -1e9
    set bw ""
    set last_db 0.0
    set last_f 1e6
    foreach f [polelist::grid 1e6 1e11 200] {
        set gain [lindex [polelist::relative $t0 $poles $zero $f] 0]
        set peak [expr {max($peak, $gain)}]
        if {$bw eq "" && $gain < -3.0} {
            set bw [expr {$last_f * pow($f / $last_f, (-3.0 - $last_db) / ($gain - $last_db))}]
        }
        set last_db $gain
        set last_f $f
    }
    if {$bw eq ""} {
        return [dict create error "polelist: the response does not fall 3 dB below 100 GHz"]
    }
    return [dict create peaking_db [expr {max($peak, 0.0)}] bw_hz $bw crossover_hz 0.0 pm_deg 180.0]
}

# Pole-list bounds of one point: phase margin, peaking and bandwidth at
# every corner, and every pole past the first two above pole_ratio times
# the crossover. Returns "" when all hold, else the first that fails.
proc size::design::loop_verdict {figs} {
    variable pm_min
    variable peak_max
    variable bw_min
    variable pole_ratio
    dict for {c f} $figs {
        set fig [dict get $f figures]
        if {[dict exists $fig error]} {
            return "$c: [dict get $fig error]"
        }
        if {[dict get $fig pm_deg] < $pm_min} {return "$c: phase margin"}
        if {[dict get $fig peaking_db] > $peak_max} {return "$c: peaking"}
        if {[dict get $fig bw_hz] < $bw_min} {return "$c: bandwidth"}
        set rest [lrange [lsort -real [dict get $f poles]] 2 end]
        if {[tcl::mathfunc::min {*}$rest] < $pole_ratio * [dict get $fig crossover_hz]} {
            return "$c: third pole below $pole_ratio x crossover"
        }
    }
    return ""
}

# Survivors in pick order until the first that meets the pole-list
# bounds, at most eval_limit of them.
proc size::design::pick {result {progress 1}} {
    variable eval_limit
    set counts [dict get $result counts]
    set survivors [dict get $result survivors]
    set tried 0
    set failures [dict create]
    foreach entry $survivors {
        if {$tried >= $eval_limit} {break}
        incr tried
        lassign $entry key point least idd
        set figs [figures $result $point]
        set verdict [loop_verdict $figs]
        if {$verdict eq ""} {
            lappend counts [list "pole-list bounds (in pick order)" 1]
            return [dict create counts $counts point $point key $key least $least idd $idd \
                        figures $figs tried $tried failures $failures]
        }
        dict incr failures [lindex [split $verdict :] 1]
        if {$progress && $tried % 50 == 0} {
            puts stderr "size: design: $tried survivors tried against the pole-list bounds"
        }
    }
    lappend counts [list "pole-list bounds (in pick order)" 0]
    set detail [join [lmap {k n} $failures {string cat [string trim $k] " " $n}] ", "]
    if {[llength $survivors] == 0} {
        size::no_point design $counts
    }
    if {$tried < [llength $survivors]} {
        return -code error -errorcode {SIZE LIMIT} \
            "size: design: none of the first $tried of [llength $survivors] survivors meets the pole-list bounds ($detail); the evaluation limit of $eval_limit was reached, so the search is undecided"
    }
    return -code error -errorcode {SIZE INFEASIBLE} \
        "size: design: no feasible point; \"pole-list bounds\" removed the last points ($detail)"
}

#------------------------------------------------------------------------------
# proposal
#------------------------------------------------------------------------------

proc size::design::proposal_text {result picked} {
    variable roles
    set prep [dict get $result prep]
    lassign [dict get $picked point] icg vin rdv i1 r1v r2v rf1v if1 i2 r3v r4v rf2v if2 rfv cdomv cfv
    set current [dict create icg $icg i1 $i1 if1 $if1 i2 $i2 if2 $if2]
    set lines {}
    lappend lines "# build/sizing/proposal.tcl, written by tools/size_tia.tcl design"
    lappend lines "# [clock format [clock seconds] -format %Y-%m-%d]; grid point [dict get $picked point]"
    lappend lines "# per side; currents in A, W and L in um, R in ohm at tt, C in F at tt"
    lappend lines ""
    lappend lines "set proposal \[dict create\]"
    foreach var {icg i1 if1 i2 if2} {
        lappend lines [format "dict set proposal current %-4s %.6g" $var [dict get $current $var]]
    }
    foreach role [dict keys $roles] {
        set spec [dict get $roles $role]
        set value [dict get $current [dict get $spec current]]
        set dev [dict get $prep dev $role $value]
        lappend lines [format "dict set proposal device %-3s {type %s w %.3f l %s gmid %s drain_a %.6g}" \
            $role [dict get $spec type] [dict get $dev w] [dict get $spec l] [dict get $spec gmid] [dict get $dev current]]
    }
    set rs [dict get $prep res rs $icg,$vin]
    foreach {name res} [list rs $rs rd [dict get $prep res rd $rdv] r1 [dict get $prep res r1 $r1v] \
            r2 [dict get $prep res r2 $r2v] rf1 [dict get $prep res rf1 $rf1v] r3 [dict get $prep res r3 $r3v] \
            r4 [dict get $prep res r4 $r4v] rf2 [dict get $prep res rf2 $rf2v] rf [dict get $prep res rf $rfv]] {
        lappend lines [format "dict set proposal resistor %-3s {width %s units %d length %.3f ohm_tt %.1f}" \
            $name [dict get $res width] [dict get $res units] [dict get $res length] [dict get $res tt]]
    }
    foreach {name var value} [list cdom cdom $cdomv cf cf $cfv] {
        set cap [dict get $prep cap $var $value]
        lappend lines [format "dict set proposal capacitor %-4s {side %.3f farad_tt %.4g}" \
            $name [dict get $cap side] [dict get $cap tt]]
    }
    return "[join $lines \n]\n"
}

proc size::design::report_text {result picked} {
    set lines {}
    lappend lines [size::count_text "design search, survivors of each inequality in turn:" [dict get $picked counts]]
    lappend lines "pick: [dict get $picked point] (tried [dict get $picked tried] in pick order)"
    lappend lines [format "least Vds - Vdsat %.0f mV, supply current %.2f mA" \
        [expr {[dict get $picked least] * 1e3}] [expr {[dict get $picked idd] * 1e3}]]
    dict for {c f} [dict get $picked figures] {
        set fig [dict get $f figures]
        lappend lines [format "%-8s T0 %.2f  Tz %.0f ohm  irn %.1f nA  Irf %.1f uA  PM %.1f deg  fc %.0f MHz  BW %.0f MHz  peak %.2f dB" \
            $c [dict get $f t0] [dict get $f tz] [expr {[dict get $f irn] * 1e9}] [expr {[dict get $f irf] * 1e6}] \
            [dict get $fig pm_deg] [expr {[dict get $fig crossover_hz] / 1e6}] \
            [expr {[dict get $fig bw_hz] / 1e6}] [dict get $fig peaking_db]]
        lappend lines "         poles (MHz) [join [lmap p [dict get $f poles] {format %.0f [expr {$p / 1e6}]}] { }], zero [format %.0f [expr {[dict get $f zero] / 1e6}]] MHz"
        lappend lines "         levels (V) [join [lmap {k v} [dict get $f levels] {format %s=%.3f $k $v}] { }]"
        lappend lines "         Vds - Vdsat (mV) [join [lmap {k v} [dict get $f margins] {format %s=%.0f $k [expr {$v * 1e3}]}] { }]"
        lappend lines "         noise (nA per side) [join [lmap {k v} [dict get $f noise_terms] {format %s=%.1f $k [expr {sqrt($v) * 1e9}]}] { }]"
    }
    return [join $lines \n]
}

proc size::design::main {argv} {
    variable corner_names
    variable grid
    set opts [size::options $argv {tables limits out}]
    set dir [expr {[dict exists $opts tables] ? [dict get $opts tables] : [file join $size::root build tables]}]
    set limits [expr {[dict exists $opts limits] ? [dict get $opts limits] : [file join $size::root signoff tia.limits.toml]}]
    set outdir [expr {[dict exists $opts out] ? [dict get $opts out] : [file join $size::root build sizing]}]
    set proposal [file join $outdir proposal.tcl]
    file delete $proposal
    set corners [corners::pick [corners::read $limits] $corner_names]
    set tables [dict create]
    foreach corner $corners {
        dict set tables [dict get $corner name] [load_corner $dir $corner]
    }
    set started [clock milliseconds]
    set result [search $tables $grid]
    if {[catch {pick $result} picked options]} {
        puts [size::count_text "design search, survivors of each inequality in turn:" \
                  [concat [dict get $result counts] [list [list "pole-list bounds (in pick order)" 0]]]]
        return -options $options $picked
    }
    puts [report_text $result $picked]
    puts [format "design search took %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
    size::write_file $proposal [proposal_text $result $picked]
    puts "wrote $proposal"
}
