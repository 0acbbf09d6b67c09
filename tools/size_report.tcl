# Reproduces the grid search of "EE214 Design Project: Wideband Transimpedance
# Amplifier Design", Part 2 section 1.2.4 and appendix "Matlab optimization code".
#------------------------------------------------------------------------------
# size_report.tcl    The report's Cherry-Hooper grid search
#------------------------------------------------------------------------------

namespace eval ::size::report {
    variable keys {ix Rx r1 r2 i2 i1 Rf}

    # filter names, as printed and as named by a failed search
    variable names {
        points  {grid points}
        window  {Va window 0.9 <= ix Rx <= 1.6 (visits)}
        h1      {(1) Va < 1.7 - i2 r1 - i1 Rf}
        h2      {(2) i2 r2 - i1 Rf < 1.5}
        h3      {(3) i2 (r1 + r2) <= 1.45}
        h4      {(4) i1 Rf + i2 r1 < 0.1}
        h5      {(5) Va + i2 (r1 + r2) >= 1}
        h6      {(6) i1 + i2 < 2.5 mA}
        gain    {gain Avtot > 1.2e4}
        taud    {tau_dominant < 150 ps}
        taub    {taub < 100 ps}
        tauA    {tauA < 30 ps}
        tauC    {tauC < 100 ps}
    }

    # The search applies the filters in this order. Those that need the
    # fewest loop variables come first, so most points are dropped before
    # the inner loops.
    variable search_order {points window h6 h3 h4 h2 h5 h1 gain taud taub tauA tauC}
    variable point_order  {window h1 h2 h3 h4 h5 h6 gain taud taub tauA tauC}

    # the report's published point and its two Rf neighbours on the grid
    variable published {ix 2.3e-3 Rx 400 r1 10 r2 635 i2 0.9e-3 i1 0.5e-3 Rf 125}
    variable neighbours {110 135}

    # table model bias
    variable table_l     0.15
    variable table_vds   0.9
    variable table_gm_id 10
    variable table_file  nfet_01v8_tt.tbl
}

#------------------------------------------------------------------------------
# grid
#------------------------------------------------------------------------------

proc ::size::report::report_grid {} {
    set current [size::steps 0.1e-3 0.2e-3 13]
    return [dict create \
        ix $current \
        Rx [size::steps 100 50 39] \
        r1 [size::steps 10 20 5] \
        r2 [size::steps 10 25 28] \
        i2 $current \
        i1 $current \
        Rf [size::steps 10 25 20]]
}

proc ::size::report::check_grid {grid} {
    variable keys
    dict for {key values} $grid {
        if {$key ni $keys} {
            error "size: report: unknown grid list \"$key\" (known: [join $keys {, }])"
        }
    }
    set result {}
    foreach key $keys {
        if {![dict exists $grid $key]} {
            error "size: report: grid list \"$key\" is missing"
        }
        set values [lmap value [dict get $grid $key] {size::number "grid $key value" $value}]
        foreach value $values {
            if {$value <= 0} {
                error "size: report: grid $key holds $value, every value must be above zero"
            }
        }
        if {[llength [lsort -unique -real $values]] != [llength $values]} {
            error "size: report: grid $key holds a value twice"
        }
        dict set result $key $values
    }
    return $result
}

# Rank of each value in its ascending list. The pick compares ranks, not
# list positions, so a grid list given in another order picks the same point.
proc ::size::report::ranks {values} {
    set rank [lrepeat [llength $values] 0]
    set k 0
    foreach position [lsort -real -indices $values] {
        lset rank $position $k
        incr k
    }
    return $rank
}

#------------------------------------------------------------------------------
# device models
#------------------------------------------------------------------------------

proc ::size::report::model {name {tables ""}} {
    variable table_l
    variable table_vds
    variable table_gm_id
    variable table_file
    switch -- $name {
        report {
            return [dict create name report \
                label "report (gm = 10 I, Cgs = 100 fF per 2 mA, Cgd = 0.24 Cgs)"]
        }
        tables {
            if {$tables eq ""} {
                set tables [file join $size::root build tables]
            }
            set path [file join $tables $table_file]
            if {![file isfile $path]} {
                error "size: report: table $path not found; build the tables with make tables"
            }
            set model [dict create name tables path $path \
                l $table_l vds $table_vds gm_id $table_gm_id]
            if {[catch {dict set model table [gmid::load $path]} message]} {
                error "size: report: tables model: $message"
            }

            # one probe, so a table that cannot serve the lookups fails here
            set per_ma [device $model 1e-3]
            dict set model label [format \
                "tables (nfet_01v8 tt, L %g um, VDS %g V, gm/ID %g; per mA: W %.2f um, Cgs %.2f fF, Cgd %.2f fF)" \
                $table_l $table_vds $table_gm_id [dict get $per_ma w] \
                [expr {[dict get $per_ma cgs] * 1e15}] [expr {[dict get $per_ma cgd] * 1e15}]]
            return $model
        }
        default {
            error "size: report: unknown model \"$name\" (known: report, tables, both)"
        }
    }
}

# gm, Cgs and Cgd of one device at current I; the tables model looks up
# id_w, cgg_w and cgd_w, three lookups per call.
proc ::size::report::device {model current} {
    switch -- [dict get $model name] {
        report {
            set gm  [expr {10 * $current}]
            set cgs [expr {100e-15 * $current / 2e-3}]
            set cgd [expr {0.24 * $cgs}]
            return [dict create gm $gm cgs $cgs cgd $cgd]
        }
        tables {
            set table [dict get $model table]
            set at [list -in gm_id -l [dict get $model l] -vds [dict get $model vds]]
            set gm_id [dict get $model gm_id]
            if {[catch {
                set id_w  [gmid::lookup $table id_w  $gm_id {*}$at]
                set cgg_w [gmid::lookup $table cgg_w $gm_id {*}$at]
                set cgd_w [gmid::lookup $table cgd_w $gm_id {*}$at]
            } message]} {
                error "size: report: tables model: $message"
            }
            if {!($id_w > 0) || !($cgg_w > $cgd_w) || !($cgd_w > 0)} {
                error "size: report: tables model: [dict get $model path] gives id_w $id_w,\
                    cgg_w $cgg_w, cgd_w $cgd_w at gm/ID $gm_id"
            }
            set w [expr {$current / $id_w}]
            return [dict create gm [expr {$gm_id * $current}] \
                cgs [expr {($cgg_w - $cgd_w) * $w}] cgd [expr {$cgd_w * $w}] w $w]
        }
    }
}

proc ::size::report::terms {device} {
    return [list [dict get $device gm] [dict get $device cgs] [dict get $device cgd]]
}

# Devices of every distinct grid current, looked up once before the loops,
# as {gm Cgs Cgd} lists in the order of each current list.
proc ::size::report::devices {model grid} {
    set cache {}
    set result {}
    foreach key {ix i1 i2} {
        set list {}
        foreach current [dict get $grid $key] {
            if {![dict exists $cache $current]} {
                dict set cache $current [terms [device $model $current]]
            }
            lappend list [dict get $cache $current]
        }
        dict set result $key $list
    }
    return $result
}

#------------------------------------------------------------------------------
# one point
#------------------------------------------------------------------------------

# Every verdict, the gain and the time constants of one point. The
# expressions are those of the search, written in the same order, so that a
# point gets the same verdicts here as in the loops.
proc ::size::report::evaluate {point model} {
    variable keys
    variable names
    variable point_order
    foreach key $keys {
        if {![dict exists $point $key]} {
            error "size: report: point has no \"$key\""
        }
        set $key [size::number "point $key" [dict get $point $key]]
    }
    lassign [terms [device $model $ix]] gmx Cgsx Cgdx
    lassign [terms [device $model $i1]] gm5 Cgs1 Cgd1
    lassign [terms [device $model $i2]] gm3 Cgs3 Cgd3

    set Va [expr {$ix * $Rx}]
    set part1 [expr {$gm5 * ($Rf + 1 / $gm5)}]
    set part2 [expr {$gm3 * ($r1 + $r2)}]
    set Av_ch [expr {($r1 + $r2) * (1 + $gm5 * $Rf) / (1 / $gm3 + $r1)}]
    set a [expr {0.5 * ($Av_ch * $Av_ch)}]
    set Avtot [expr {$a * $Rx * $gmx * $Rf / (1 + $gmx * $Rf)}]
    set taub [expr {(20e-15 * (1 + 1 / $part1) + 20e-15 * (1 + $part2) + 50e-15) * ($Rf + 1 / $gm5)}]
    set tauC [expr {($Cgd3 * (1 + 1 / $part2) + $Cgs1 + $Cgd1 * (1 + $part1)) * ($r1 + $r2)}]
    set tauA [expr {($Cgdx + $Cgs1 + $Cgd1 * (1 + $part1)) * $Rx}]
    set taud [expr {($Cgsx + 2e-12 + 2 * $Cgdx) / $gmx}]

    set pass [dict create \
        window [expr {$Va >= 0.9 && $Va <= 1.6}] \
        h1     [expr {$Va < 1.7 - $i2 * $r1 - $i1 * $Rf}] \
        h2     [expr {$i2 * $r2 - $i1 * $Rf < 1.5}] \
        h3     [expr {$i2 * ($r1 + $r2) <= 1.45}] \
        h4     [expr {$i1 * $Rf + $i2 * $r1 < 0.1}] \
        h5     [expr {$Va + $i2 * ($r1 + $r2) >= 1}] \
        h6     [expr {$i1 + $i2 < 2.5e-3}] \
        gain   [expr {$Avtot > 1.2e4}] \
        taud   [expr {$taud < 1.5e-10}] \
        taub   [expr {$taub < 1e-10}] \
        tauA   [expr {$tauA < 3e-11}] \
        tauC   [expr {$tauC < 1e-10}]]

    set verdicts {}
    set fails {}
    foreach id $point_order {
        set ok [dict get $pass $id]
        lappend verdicts [list [dict get $names $id] [expr {$ok ? "pass" : "fail"}]]
        if {!$ok} {
            lappend fails [dict get $names $id]
        }
    }
    return [dict create verdicts $verdicts fails $fails Va $Va Av_ch $Av_ch Avtot $Avtot \
        tau_dominant $taud taub $taub tauA $tauA tauC $tauC]
}

#------------------------------------------------------------------------------
# search
#------------------------------------------------------------------------------

# Model-independent part of the search: the window pairs and, per triple
# (i2, r1, r2) that passes (3), the (i1, Rf) points that pass (6), (4) and
# (2). Counts up to (2) are products, exact per point.
proc ::size::report::frame {grid} {
    set grid [check_grid $grid]
    dict with grid {}

    # window pairs
    set pairs {}
    set k 0
    foreach ixv $ix {
        set m 0
        foreach Rxv $Rx {
            set Va [expr {$ixv * $Rxv}]
            if {$Va >= 0.9 && $Va <= 1.6} {
                lappend pairs $k $m $Va
            }
            incr m
        }
        incr k
    }
    set npairs [expr {[llength $pairs] / 3}]
    set inner [expr {[llength $r1] * [llength $r2] * [llength $i2] * [llength $i1] * [llength $Rf]}]

    # (6) per current pair
    set ok6 {}
    set n6 {}
    foreach i2v $i2 {
        set row {}
        foreach i1v $i1 {
            lappend row [expr {$i1v + $i2v < 2.5e-3}]
        }
        lappend ok6 $row
        lappend n6 [expr {[tcl::mathop::+ 0 {*}$row] * [llength $Rf]}]
    }

    # triples, then (i1, Rf)
    set c6 0; set c3 0; set c4 0; set c2 0
    set triples {}
    set a 0
    foreach r1v $r1 {
        set b 0
        foreach r2v $r2 {
            set c 0
            foreach i2v $i2 {
                set pass6 [lindex $n6 $c]
                incr c6 $pass6
                if {!($i2v * ($r1v + $r2v) <= 1.45)} {
                    incr c
                    continue
                }
                incr c3 $pass6
                set row [lindex $ok6 $c]
                set subs {}
                set d 0
                foreach i1v $i1 ok $row {
                    if {$ok} {
                        set e 0
                        foreach Rfv $Rf {
                            if {$i1v * $Rfv + $i2v * $r1v < 0.1} {
                                incr c4
                                if {$i2v * $r2v - $i1v * $Rfv < 1.5} {
                                    incr c2
                                    lappend subs $d $e [expr {1.7 - $i2v * $r1v - $i1v * $Rfv}]
                                }
                            }
                            incr e
                        }
                    }
                    incr d
                }
                if {[llength $subs]} {
                    lappend triples $a $b $c [expr {$i2v * ($r1v + $r2v)}] $subs
                }
                incr c
            }
            incr b
        }
        incr a
    }

    set points 1
    foreach key {ix Rx r1 r2 i2 i1 Rf} {
        set points [expr {$points * [llength [dict get $grid $key]]}]
    }
    set counts [dict create points $points window [expr {$npairs * $inner}] \
        h6 [expr {$npairs * $c6}] h3 [expr {$npairs * $c3}] \
        h4 [expr {$npairs * $c4}] h2 [expr {$npairs * $c2}]]
    return [dict create grid $grid pairs $pairs triples $triples counts $counts]
}

# Per-triple records of one model: the (i1, Rf) terms of the gain and time
# constants, computed once, for the loop body to combine with ix and Rx.
proc ::size::report::records {frame devices} {
    dict with frame grid {}
    set result {}
    foreach {a b c x subs} [dict get $frame triples] {
        set r1v [lindex $r1 $a]
        set r2v [lindex $r2 $b]
        lassign [lindex [dict get $devices i2] $c] gm3 Cgs3 Cgd3
        set part2 [expr {$gm3 * ($r1v + $r2v)}]
        set recs {}
        foreach {d e h1} $subs {
            set Rfv [lindex $Rf $e]
            lassign [lindex [dict get $devices i1] $d] gm5 Cgs1 Cgd1
            set part1 [expr {$gm5 * ($Rfv + 1 / $gm5)}]
            set Av_ch [expr {($r1v + $r2v) * (1 + $gm5 * $Rfv) / (1 / $gm3 + $r1v)}]
            set q [expr {$Cgd1 * (1 + $part1)}]
            lappend recs $h1 [expr {0.5 * ($Av_ch * $Av_ch)}] $Rfv \
                [expr {(20e-15 * (1 + 1 / $part1) + 20e-15 * (1 + $part2) + 50e-15) * ($Rfv + 1 / $gm5)}] \
                [expr {($Cgd3 * (1 + 1 / $part2) + $Cgs1 + $q) * ($r1v + $r2v)}] \
                $Cgs1 $q $d $e
        }
        lappend result $a $b $c $x $recs
    }
    return $result
}

# One model over a frame. Returns counts (a list of {name count} in the
# order applied), the feasible count and the pick, empty when none.
proc ::size::report::pass {frame model {progress ""}} {
    variable names
    variable search_order
    set grid [dict get $frame grid]
    dict with grid {}
    set devices [devices $model $grid]
    set records [records $frame $devices]
    foreach key {ix Rx r1 r2 i2 i1 Rf} {
        set rank($key) [ranks [dict get $grid $key]]
    }

    set n5 0; set n1 0; set ng 0; set ntd 0; set ntb 0; set nta 0; set nf 0
    set best {}
    set best_tau Inf
    set pick {}
    set last_ix -1
    set npairs [expr {[llength [dict get $frame pairs]] / 3}]
    set done 0
    foreach {k m Va} [dict get $frame pairs] {
        set ixv [lindex $ix $k]
        set Rxv [lindex $Rx $m]
        if {$k != $last_ix} {
            lassign [lindex [dict get $devices ix] $k] gmx Cgsx Cgdx
            set taud [expr {($Cgsx + 2e-12 + 2 * $Cgdx) / $gmx}]
            set taud_ok [expr {$taud < 1.5e-10}]
            if {$progress ne "" && $last_ix >= 0} {
                {*}$progress "ix [format %.4g [expr {[lindex $ix $last_ix] * 1e3}]] mA done,\
                    $done of $npairs window pairs"
            }
            set last_ix $k
        }
        incr done

        foreach {a b c x recs} $records {
            if {!($Va + $x >= 1)} {
                continue
            }
            incr n5 [expr {[llength $recs] / 9}]
            foreach {h1 ga Rfv taub tauC Cgs1 q d e} $recs {
                if {!($Va < $h1)} continue
                incr n1
                if {!($ga * $Rxv * $gmx * $Rfv / (1 + $gmx * $Rfv) > 1.2e4)} continue
                incr ng
                if {!$taud_ok} continue
                incr ntd
                if {!($taub < 1e-10)} continue
                incr ntb
                set tauA [expr {($Cgdx + $Cgs1 + $q) * $Rxv}]
                if {!($tauA < 3e-11)} continue
                incr nta
                if {!($tauC < 1e-10)} continue
                incr nf

                # pick
                set tau [expr {max($tauA, $taub, $tauC)}]
                if {$tau > $best_tau} continue
                set i1v [lindex $i1 $d]
                set i2v [lindex $i2 $c]
                # The current sum is rounded to nine digits, so that equal
                # totals reached by different additions compare equal and
                # the grid ranks decide between them.
                set key [list $tau [expr {double([format %.9g [expr {$ixv + $i1v + $i2v}]])}] \
                    [lindex $rank(ix) $k] [lindex $rank(Rx) $m] [lindex $rank(r1) $a] \
                    [lindex $rank(r2) $b] [lindex $rank(i2) $c] [lindex $rank(i1) $d] \
                    [lindex $rank(Rf) $e]]
                if {$best eq "" || [size::better $key $best]} {
                    set best $key
                    set best_tau $tau
                    set pick [dict create ix $ixv Rx $Rxv r1 [lindex $r1 $a] \
                        r2 [lindex $r2 $b] i2 $i2v i1 $i1v Rf $Rfv]
                }
            }
        }
    }
    if {$progress ne "" && $last_ix >= 0} {
        {*}$progress "ix [format %.4g [expr {[lindex $ix $last_ix] * 1e3}]] mA done,\
            $done of $npairs window pairs"
    }

    set counts [dict merge [dict get $frame counts] [dict create h5 $n5 h1 $n1 \
        gain $ng taud $ntd taub $ntb tauA $nta tauC $nf]]
    set list {}
    foreach id $search_order {
        lappend list [list [dict get $names $id] [dict get $counts $id]]
    }
    return [dict create model [dict get $model name] counts $list feasible $nf \
        pick $pick key $best]
}

# Search of one model on a grid (a dict of lists keyed ix Rx r1 r2 i2 i1
# Rf). Fails through size::no_point when no point is feasible.
proc ::size::report::search {grid model {progress ""}} {
    set result [pass [frame $grid] $model $progress]
    if {[dict get $result pick] eq ""} {
        size::no_point "report grid, model [dict get $model name]" [dict get $result counts]
    }
    return $result
}

#------------------------------------------------------------------------------
# printing
#------------------------------------------------------------------------------

proc ::size::report::point_text {point} {
    return [format "ix %.4g mA, Rx %g, r1 %g, r2 %g, i2 %.4g mA, i1 %.4g mA, Rf %g Ohm" \
        [expr {[dict get $point ix] * 1e3}] [dict get $point Rx] [dict get $point r1] \
        [dict get $point r2] [expr {[dict get $point i2] * 1e3}] \
        [expr {[dict get $point i1] * 1e3}] [dict get $point Rf]]
}

proc ::size::report::figures_text {figures} {
    return [format "Avtot %.1f, tau_dominant %.2f ps, taub %.2f ps, tauA %.2f ps, tauC %.2f ps" \
        [dict get $figures Avtot] [expr {[dict get $figures tau_dominant] * 1e12}] \
        [expr {[dict get $figures taub] * 1e12}] [expr {[dict get $figures tauA] * 1e12}] \
        [expr {[dict get $figures tauC] * 1e12}]]
}

proc ::size::report::result_text {result model} {
    set lines [list [size::count_text "report grid, model [dict get $model label]" \
        [dict get $result counts]]]
    set pick [dict get $result pick]
    if {$pick eq ""} {
        lappend lines "  no feasible point"
        return [join $lines \n]
    }
    set key [dict get $result key]
    lappend lines "  pick: [point_text $pick]"
    lappend lines [format "  key: max tau %.3f ps, current %.4g mA, ranks %s" \
        [expr {[lindex $key 0] * 1e12}] [expr {[lindex $key 1] * 1e3}] [lrange $key 2 end]]
    lappend lines "  [figures_text [evaluate $pick $model]]"
    return [join $lines \n]
}

proc ::size::report::published_text {model} {
    variable published
    variable neighbours
    set lines [list "published point and its Rf neighbours, model [dict get $model name]"]
    foreach Rf [list [dict get $published Rf] {*}$neighbours] {
        set point [dict replace $published Rf $Rf]
        set figures [evaluate $point $model]
        set fails [dict get $figures fails]
        lappend lines "  Rf $Rf: [figures_text $figures]"
        if {[llength $fails]} {
            lappend lines "    fails [join $fails {; }]"
        } else {
            lappend lines "    passes every inequality and bound"
        }
    }
    return [join $lines \n]
}

#------------------------------------------------------------------------------
# runs
#------------------------------------------------------------------------------

proc ::size::report::progress_line {text} {
    puts stderr "report: $text"
}

# Searches the grid with each model on one shared frame, prints each run,
# then writes the picks to out if every model has one.
proc ::size::report::run {grid models {out ""} {progress ""}} {
    set frame [frame $grid]
    set failed {}
    set picks {}
    foreach model $models {
        set result [pass $frame $model $progress]
        puts [result_text $result $model]
        puts [published_text $model]
        puts ""
        if {[dict get $result pick] eq "" && $failed eq ""} {
            set failed $result
            set failed_model $model
        }
        dict set picks [dict get $model name] [dict get $result pick]
    }
    if {$failed ne ""} {
        size::no_point "report grid, model [dict get $failed_model name]" [dict get $failed counts]
    }
    if {$out ne ""} {
        set text ""
        dict for {name pick} $picks {
            set values [dict map {key value} $pick {format %.12g $value}]
            append text "set report_pick($name) [list $values]\n"
        }
        size::write_file $out $text
    }
    return $picks
}

#------------------------------------------------------------------------------
# benchmark
#------------------------------------------------------------------------------

# The report's loops with nine table lookups (three per device) in the body
# of each headroom survivor, stopped after count survivors. Returns the
# survivors reached and the wall time in microseconds.
proc ::size::report::slice {grid model count} {
    dict with grid {}
    set n 0
    set start [clock microseconds]
    foreach ixv $ix {
        foreach Rxv $Rx {
            set Va [expr {$ixv * $Rxv}]
            if {!($Va >= 0.9 && $Va <= 1.6)} continue
            foreach r1v $r1 {
                foreach r2v $r2 {
                    foreach i2v $i2 {
                        foreach i1v $i1 {
                            foreach Rfv $Rf {
                                if {!($Va < 1.7 - $i2v * $r1v - $i1v * $Rfv
                                        && $i2v * $r2v - $i1v * $Rfv < 1.5
                                        && $i2v * ($r1v + $r2v) <= 1.45
                                        && $i1v * $Rfv + $i2v * $r1v < 0.1
                                        && $Va + $i2v * ($r1v + $r2v) >= 1
                                        && $i1v + $i2v < 2.5e-3)} continue
                                evaluate [dict create ix $ixv Rx $Rxv r1 $r1v r2 $r2v \
                                    i2 $i2v i1 $i1v Rf $Rfv] $model
                                if {[incr n] >= $count} {
                                    return [list $n [expr {[clock microseconds] - $start}]]
                                }
                            }
                        }
                    }
                }
            }
        }
    }
    return [list $n [expr {[clock microseconds] - $start}]]
}

proc ::size::report::bench {count tables} {
    set grid [report_grid]
    set model [model report]
    set start [clock microseconds]
    set result [pass [frame $grid] $model]
    set hoisted [expr {[clock microseconds] - $start}]
    set counts [dict get $result counts]
    set visits [lindex $counts 1 1]
    set survivors [lindex $counts 7 1]
    set per_survivor [expr {$hoisted / double($survivors)}]
    puts [format "%-44s %s" "full grid, lookups before the loops" "model report"]
    puts [format "  %-42s %12d" "loop-body visits" $visits]
    puts [format "  %-42s %12d" "headroom survivors" $survivors]
    puts [format "  %-42s %12.2f" "wall time (s)" [expr {$hoisted / 1e6}]]
    puts [format "  %-42s %12.3f" "per survivor (us)" $per_survivor]

    set tables_model [model tables $tables]
    lassign [slice $grid $tables_model $count] reached time
    set per_lookup [expr {$time / double($reached)}]
    puts [format "%-44s %s" "slice, nine lookups per survivor" "model tables"]
    puts [format "  %-42s %12d" "survivors timed" $reached]
    puts [format "  %-42s %12.2f" "wall time (s)" [expr {$time / 1e6}]]
    puts [format "  %-42s %12.1f" "per survivor (us)" $per_lookup]
    puts [format "  %-42s %12.0f" "ratio to the hoisted search" [expr {$per_lookup / $per_survivor}]]
    puts [format "  %-42s %12.2f" "full grid at this rate (h)" \
        [expr {$per_lookup * $survivors / 3.6e9}]]
}

#------------------------------------------------------------------------------
# command line
#------------------------------------------------------------------------------

proc ::size::report::main {argv} {
    set options [size::options $argv {model tables out bench}]
    set tables [expr {[dict exists $options tables] ? [dict get $options tables] : ""}]

    if {[dict exists $options bench]} {
        set count [dict get $options bench]
        if {![string is integer -strict $count] || $count < 1} {
            error "size: report: -bench needs a survivor count of 1 or more, got \"$count\""
        }
        bench $count $tables
        return
    }

    set name [expr {[dict exists $options model] ? [dict get $options model] : "report"}]
    switch -- $name {
        both    {set models [list [model report] [model tables $tables]]}
        default {set models [list [model $name $tables]]}
    }
    set out [expr {[dict exists $options out] ? [dict get $options out] : ""}]
    run [report_grid] $models $out ::size::report::progress_line
}
