#------------------------------------------------------------------------------
# circuit.tcl    Device lists of tia_amp, tia_fb and tia
#------------------------------------------------------------------------------

namespace eval tia {
    variable here [file dirname [file normalize [info script]]]
    # ports in the order of the architecture's port table
    variable ports {
        tia     {inp inn outp outn vdd vss}
        tia_amp {inp inn outp outn vdd vss}
        tia_fb  {a b vss}
    }
    variable directions {
        inp in inn in outp out outn out vdd inout vss inout a inout b inout
    }
}
source [file join $tia::here params.tcl]

#------------------------------------------------------------------------------
# device records
#------------------------------------------------------------------------------

# A record is {name kind values pins}: kind nfet, pfet, res or cap, values
# the kit symbol's properties, pins a list of pin and net pairs.
proc tia::mos {name role nets} {
    variable params
    set dev [dict get $params device $role]
    set type [dict get $dev type]
    set kind [expr {$type eq "pfet_01v8" ? "pfet" : "nfet"}]
    lassign $nets d g s b
    return [list $name $kind [list W [dict get $dev w] L [dict get $dev l] nf [dict get $dev nf] model $type] \
                [list D $d G $g S $s B $b]]
}

# A res_high_po of `units` units in series, each its own instance.
proc tia::res {name role from to {units ""}} {
    variable params
    set res [dict get $params resistor $role]
    if {$units eq ""} {set units [dict get $res units]}
    set records {}
    set a $from
    for {set k 1} {$k <= $units} {incr k} {
        set b [expr {$k == $units ? $to : "${name}_$k"}]
        set suffix [expr {$units == 1 ? "" : "_$k"}]
        lappend records [list $name$suffix res \
            [list L [dict get $res length] model res_high_po_[dict get $res width] width [dict get $res width]] \
            [list P $a M $b B vss]]
        set a $b
    }
    return $records
}

# A substrate pnp_05v5, collector and base pins as the kit orders them.
proc tia::pnp {name role collector base emitter} {
    variable params
    set dev [dict get $params bipolar $role]
    return [list $name pnp [list model [dict get $dev type] m [dict get $dev m]] \
                [list C $collector B $base E $emitter]]
}

# A cap_mim_m3_1 of `units` equal squares in parallel, each its own
# instance.
proc tia::cap {name role top bottom} {
    variable params
    set cap [dict get $params capacitor $role]
    set side [dict get $cap side]
    set units [expr {[dict exists $cap units] ? [dict get $cap units] : 1}]
    set records {}
    for {set k 1} {$k <= $units} {incr k} {
        set suffix [expr {$units == 1 ? "" : "_$k"}]
        lappend records [list $name$suffix cap [list W $side L $side model cap_mim_m3_1] \
                             [list c0 $top c1 $bottom]]
    }
    return $records
}

#------------------------------------------------------------------------------
# cells
#------------------------------------------------------------------------------

# PTAT reference: the error amplifier holds the two pfet drains equal, so
# the unit pnp's Vbe equals the ratioed side's Vbe plus the drop on Rptat,
# and the current is Vt ln 8 / Rptat. The equal shift resistors lift the
# amplifier's nfet pair about 0.25 V above Vbe, which its tail needs at
# 125 C; they also turn any mismatch of Mpa and Mpb into offset, hence the
# large pfets.
proc tia::ptat_records {} {
    set r {}

    # core
    lappend r [mos Mpa ref_source {da pg vdd vdd}]
    lappend r [mos Mpb ref_source {db pg vdd vdd}]
    lappend r {*}[res Rsha ref_shift da ea]
    lappend r {*}[res Rshb ref_shift db xr]
    lappend r {*}[res Rptat ref_ptat xr eb]
    lappend r [pnp Qa ref_unit vss vss ea]
    lappend r [pnp Qb ref_ratio vss vss eb]

    # error amplifier
    lappend r [mos Mea ref_pair {pg da tail vss}]
    lappend r [mos Meb ref_pair {dl db tail vss}]
    lappend r [mos Mla ref_load {dl dl vdd vdd}]
    lappend r [mos Mlb ref_load {pg dl vdd vdd}]
    lappend r [mos Mtail ref_tail {tail nbias vss vss}]

    # output into the bias diode
    lappend r [mos Mrout ref_out {nbias pg vdd vdd}]

    # Startup: while no bias runs, the CG gate vgcg is low, Msi holds st
    # high and Msu pulls the pfet gates low. Running, vgcg is above 1.1 V,
    # Msi is off and Rst holds Msu off.
    lappend r [mos Msi start_sense {st vgcg vdd vdd}]
    lappend r {*}[res Rst startup st vss]
    lappend r [mos Msu start_pull {pg st vss vss}]
    return $r
}

proc tia::amp_records {} {
    variable params
    set replica [dict get $params replica ratio]
    set r {}

    # reference and its startup
    lappend r {*}[ptat_records]

    # bias: reference diode, pfet diode, replica of the CG device and its sink
    lappend r [mos Mref   bias_ref   {nbias nbias vss vss}]
    lappend r [mos Mpref  bias_nfet  {pbias nbias vss vss}]
    lappend r [mos Mpdio  bias_pdiode {pbias pbias vdd vdd}]
    lappend r [mos Mrsrc  rep_source {vgcg pbias vdd vdd}]
    lappend r [mos Mrep   cg_replica {vgcg vgcg reps vss}]
    lappend r {*}[res Rrep sink reps vss [expr {$replica * [dict get $params resistor sink units]}]]

    foreach side {p n} {
        # common-gate input
        lappend r [mos Mcg$side cg [list d1$side vgcg in$side vss]]
        lappend r {*}[res Rs$side sink in$side vss]
        lappend r {*}[res Rd$side rd vdd d1$side]
        lappend r {*}[cap Cd$side cdom d1$side vss]

        # Cherry-Hooper stage 1
        lappend r [mos M1$side ch1_in [list x1$side d1$side s1 vss]]
        lappend r [mos M2$side ch1_fb [list y1$side x1$side s2 vss]]
        lappend r {*}[res Ra$side ch1_load vdd x1$side]
        lappend r {*}[res Rb$side ch1_out vdd y1$side]
        lappend r {*}[res Rf1$side ch1_rf y1$side x1$side]

        # isolating buffer
        lappend r [mos Mb$side buffer [list vdd y1$side b$side vss]]
        lappend r [mos Mbs$side buf_sink [list b$side nbias vss vss]]

        # Cherry-Hooper stage 2, pfet pair in its own well at its source
        lappend r [mos M3$side ch2_in [list x2$side b$side s3 s3]]
        lappend r [mos M4$side ch2_fb [list y2$side x2$side s4 vss]]
        lappend r {*}[res Rc$side ch2_load x2$side vss]
        lappend r {*}[res Re$side ch2_out vdd y2$side]
        lappend r {*}[res Rf2$side ch2_rf y2$side x2$side]

        # output follower
        lappend r [mos Mo$side output [list vdd y2$side out$side vss]]
        lappend r [mos Mos$side out_sink [list out$side nbias vss vss]]
    }

    # tails
    lappend r [mos Mt1 ch1_tail {s1 nbias vss vss}]
    lappend r [mos Mt2 ch1_tfb  {s2 nbias vss vss}]
    lappend r [mos Mt3 ch2_tail {s3 pbias vdd vdd}]
    lappend r [mos Mt4 ch2_tfb  {s4 nbias vss vss}]
    return $r
}

proc tia::fb_records {} {
    set r {}
    lappend r {*}[res Rf rf a b]
    lappend r {*}[cap Cf cf a b]
    return $r
}

#------------------------------------------------------------------------------
# SPICE
#------------------------------------------------------------------------------

proc tia::spice_line {record} {
    lassign $record name kind values pins
    set nets [lmap {pin net} $pins {set net}]
    switch -- $kind {
        nfet - pfet {
            set w [dict get $values W]
            set nf [dict get $values nf]
            set wf [expr {$w / $nf}]
            set ad [format %.6g [expr {int(($nf + 1) / 2) * $wf * 0.29}]]
            set as [format %.6g [expr {int(($nf + 2) / 2) * $wf * 0.29}]]
            set pd [format %.6g [expr {2 * int(($nf + 1) / 2) * ($wf + 0.29)}]]
            set ps [format %.6g [expr {2 * int(($nf + 2) / 2) * ($wf + 0.29)}]]
            set nr [format %.6g [expr {0.29 / $w}]]
            return "X$name [join $nets] sky130_fd_pr__[dict get $values model] L=[dict get $values L] W=$w nf=$nf ad=$ad as=$as pd=$pd ps=$ps nrd=$nr nrs=$nr sa=0 sb=0 sd=0 mult=1 m=1"
        }
        res {
            return "X$name [join $nets] sky130_fd_pr__[dict get $values model] L=[dict get $values L] mult=1 m=1"
        }
        pnp {
            set m [dict get $values m]
            return "X$name [join $nets] sky130_fd_pr__[dict get $values model] m=$m mult=$m"
        }
        cap {
            return "X$name [join $nets] sky130_fd_pr__[dict get $values model] W=[dict get $values W] L=[dict get $values L] MF=1 m=1"
        }
    }
    error "tia: unknown device kind $kind"
}

proc tia::spice_subckt {cell records} {
    variable ports
    set lines [list ".subckt $cell [dict get $ports $cell]"]
    foreach record $records {
        lappend lines [spice_line $record]
    }
    lappend lines ".ends $cell"
    return [join $lines \n]
}

proc tia::spice_top {} {
    variable ports
    set lines [list [spice_subckt tia_amp [amp_records]] [spice_subckt tia_fb [fb_records]]]
    lappend lines ".subckt tia [dict get $ports tia]"
    lappend lines "xamp inp inn outp outn vdd vss tia_amp"
    lappend lines "xfbp outn inp vss tia_fb"
    lappend lines "xfbn outp inn vss tia_fb"
    lappend lines ".ends tia"
    return "[join $lines \n]\n"
}
