#!/usr/bin/env tclsh
#------------------------------------------------------------------------------
# plan_cases.tcl    Pole-list figures for the second plan review
#------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] polelist.tcl]

proc steps {start step count} {
    set out {}
    for {set k 0} {$k < $count} {incr k} {
        lappend out [expr {$start + $k * $step}]
    }
    return $out
}

proc show {label fig} {
    puts [format "%-34s peaking %.2f dB  bw %.0f MHz  crossover %.0f MHz  margin %.1f deg" \
              $label [dict get $fig peaking_db] [expr {[dict get $fig bw_hz] / 1e6}] \
              [expr {[dict get $fig crossover_hz] / 1e6}] [dict get $fig pm_deg]]
}

# plan pole list
set t0     3.5
set zero   1e9
set poles  {0.13e9 0.5e9 2.5e9 3.5e9 4e9 5e9}

# case 2: a floating diode doubles the input capacitance
show "plan, input pole 0.5 GHz" [polelist::figures $t0 $poles $zero]
show "diode across inputs, 0.28 GHz" \
    [polelist::figures $t0 [lreplace $poles 1 1 0.28e9] $zero]

# case 3: two-pole model against the model rows
foreach f {350e6 700e6} {
    lassign [polelist::relative $t0 $poles $zero $f] gain phase
    puts [format "response at %3.0f MHz %+.2f dB %+.1f deg" [expr {$f / 1e6}] $gain $phase]
}
set fit [polelist::two_pole_fit $t0 $poles $zero [steps 300e6 10e6 121] \
             [steps 0.3 0.01 121] 700e6 350e6 10]
puts [format "two poles:            gain error %.2f dB, phase error %.1f deg, f0 %.0f MHz, Q %.2f" \
          [dict get $fit gain_err_db] [dict get $fit phase_err_deg] \
          [expr {[dict get $fit f0_hz] / 1e6}] [dict get $fit q]]
set fit [polelist::two_pole_fit $t0 $poles $zero [steps 300e6 20e6 46] \
             [steps 0.4 0.02 51] 700e6 350e6 10 [steps 1e9 0.5e9 19]]
puts [format "two poles, RHP zero:  gain error %.2f dB, phase error %.1f deg, f0 %.0f MHz, Q %.2f, zero %.1f GHz" \
          [dict get $fit gain_err_db] [dict get $fit phase_err_deg] \
          [expr {[dict get $fit f0_hz] / 1e6}] [dict get $fit q] [expr {[dict get $fit zero_hz] / 1e9}]]
