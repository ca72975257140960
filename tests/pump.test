source [file join [file dirname [file normalize [info script]]] common.tcl]

proc built {kitName} {
    set folder [file join $::project build $kitName dll500]
    return [dict create kit [tulkin::kit::load $kitName] sizing [tulkin::size::load [file join $folder sizing.tcl]] folder $folder]
}

set sky [built sky130]
set skyKit [dict get $sky kit]
set skySizing [dict get $sky sizing]
set skyNetlist [file join [dict get $sky folder] spice dll500_pump.spice]

# One pump current at VCN, with up on or dn on, from an operating point
proc pump_current {kit netlist vcn side folder} {
    set vdd [dict get $kit vdd]
    set up [expr {$side eq "up" ? $vdd : 0}]
    set dn [expr {$side eq "dn" ? $vdd : 0}]
    set values [run_deck $kit tt [list $netlist] [join [list \
        "xdut up dn vcn vdd vss dll500_pump" "Vvdd vdd 0 {vdd}" "Vvss vss 0 0" "Vvcn vcn vss $vcn" \
        "Vup up vss $up" "Vdn dn vss $dn" ".control" "set num_threads=1" "op" "let current = abs(i(vvcn))" "print current" ".endc"] \n] $folder]
    return [dict get $values current]
}

# PUMP CURRENT
test pump-1 {the sizer's I_CP against the schematic's up and down currents at the typical lock, within 10 %} -body {
    set vcn [dict get $skySizing bench pump_locks tt]
    set up [pump_current $skyKit $skyNetlist $vcn up [scratch_folder pump-up]]
    set down [pump_current $skyKit $skyNetlist $vcn dn [scratch_folder pump-dn]]
    set predicted [expr {[dict get $skySizing predict pump_ua] * 1e-6}]
    list [expr {abs($up / $predicted - 1) <= 0.1}] [expr {abs($down / $predicted - 1) <= 0.1}]
} -result {1 1}

test pump-2 {the bench's mismatch at the lock against two operating points of a second simulation, within 0.1 % points} -body {
    set vcn [dict get $skySizing bench pump_locks tt]
    set up [pump_current $skyKit $skyNetlist $vcn up [scratch_folder pump-up2]]
    set down [pump_current $skyKit $skyNetlist $vcn dn [scratch_folder pump-dn2]]
    set values [run_bench $skyKit tt [file join [dict get $sky folder] benches pump.spice] [list $skyNetlist] [scratch_folder pump-bench]]
    set second [expr {200 * ($up - $down) / ($up + $down)}]
    expr {abs([dict get $values lock_difference_pct] - $second) <= 0.1}
} -result 1

# LOOP GAIN
# At tt and 500 MHz: I_CP from the tables, K_DL as the secant of eight stage
# delays between the two stored k_d points that bracket the lock, and the
# drawn capacitor at tt
test pump-3 {G at tt and 500 MHz against a hand calculation from the k_d table, within 25 %} -body {
    set rows [tulkin::kd::read [file join [dict get $sky folder] kd_tt.tsv]]
    set lock [dict get $skySizing bench pump_locks tt]
    foreach low [lrange $rows 0 end-1] high [lrange $rows 1 end] {
        if {[dict get $low vcn] <= $lock && [dict get $high vcn] > $lock} break
    }
    set slope [expr {8e-12 * ([dict get $low td_ps] - [dict get $high td_ps]) / ([dict get $high vcn] - [dict get $low vcn])}]
    set current [expr {[dict get $skySizing predict pump_ua] * 1e-6}]
    set capacitance [expr {[dict get $skySizing predict loopcap_pf] * 1e-12}]
    set hand [expr {$current * $slope / $capacitance}]
    expr {abs($hand / 0.15 - 1) <= 0.25}
} -result 1

test pump-4 {G against a simulation of the schematic line at the typical lock plus and minus 10 mV, within 30 %} -body {
    set folder [dict get $sky folder]
    set vcn [dict get $skySizing bench pump_locks tt]
    set delays {}
    foreach shift {-0.01 0.01} {
        set body [join [list \
            "xdut inp inn vcn vdd vss fp fn [join [lmap k {0 1 2 3 4 5 6 7 8} {string cat tp$k " " tn$k}]] dll500_line" \
            "Vvdd vdd 0 {vdd}" "Vvss vss 0 0" "Vvcn vcn vss [expr {$vcn + $shift}]" \
            "Vinp inp vss pulse(0 {vdd} 0.1n 50p 50p 0.95n 2n)" "Vinn inn vss pulse({vdd} 0 0.1n 50p 50p 0.95n 2n)" \
            {*}[lmap net {fp fn tp0 tn0 tp1 tn1 tp2 tn2 tp3 tn3 tp4 tn4 tp5 tn5 tp6 tn6 tp7 tn7 tp8 tn8} {string cat "C$net $net vss 7f"}] \
            ".control" "set num_threads=1" "tran 10p 16n" \
            "let d0 = v(tp0) - v(tn0)" "let d8 = v(tp8) - v(tn8)" \
            "meas tran t0 when d0=0 rise=5" "meas tran t8 when d8=0 rise=5" "let line_delay = t8 - t0" "print line_delay" ".endc"] \n]
        set values [run_deck $skyKit tt [list [file join $folder spice dll500_stage.spice] [file join $folder spice dll500_line.spice]] $body [scratch_folder pump-line]]
        lappend delays [dict get $values line_delay]
    }
    lassign $delays slow fast
    set slope [expr {($slow - $fast) / 0.02}]
    set current [expr {[dict get $skySizing predict pump_ua] * 1e-6}]
    set capacitance [expr {[dict get $skySizing predict loopcap_pf] * 1e-12}]
    set simulated [expr {$current * $slope / $capacitance}]
    list [format %.3f $simulated] [expr {abs($simulated / 0.15 - 1) <= 0.3}]
} -match glob -result {* 1}

# LOOP CHECK
proc point {corner frequency gain damping} {
    return [dict create corner $corner frequency $frequency gain $gain damping $damping]
}

test pump-5 {G just inside both ends and damping just over 0.5 pass} -body {
    tulkin::cells::pump::loop_check [list [point tt 500e6 0.0501 0.9] [point ff 400e6 0.4999 0.5001]]
} -result {}

test pump-6 {G just under 0.05 is refused with its corner and frequency} -body {
    tulkin::cells::pump::loop_check [list [point tt 500e6 0.15 0.9] [point ss 600e6 0.0499 1.2]]
} -returnCodes error -result {loop gain G 0.050 at ss at 600 MHz is outside 0.05 to 0.50}

test pump-7 {G just over 0.5 is refused with its corner and frequency} -body {
    tulkin::cells::pump::loop_check [list [point ff 400e6 0.5001 0.7] [point tt 500e6 0.15 0.9]]
} -returnCodes error -result {loop gain G 0.500 at ff at 400 MHz is outside 0.05 to 0.50}

test pump-8 {a damping just under 0.5 is refused with its corner and frequency} -body {
    tulkin::cells::pump::loop_check [list [point tt 500e6 0.15 0.9] [point ff 600e6 0.3 0.499]]
} -returnCodes error -result {loop damping 0.50 at ff at 600 MHz is under 0.50}

test pump-9 {with all of the delay following VCN at once the loop is first order and damped at least critically} -body {
    expr {[tulkin::cells::pump::damping 0.3 1.0 0.8] >= 1.0}
} -result 1

test pump-10 {with most of the delay behind the pole, damping falls as G rises} -body {
    set low [tulkin::cells::pump::damping 0.1 0.2 0.85]
    set high [tulkin::cells::pump::damping 0.4 0.2 0.85]
    list [expr {$low > $high}] [expr {$high < 0.5}]
} -result {1 1}

test pump-11 {a loop gain of 2 at once overshoots every cycle and has no damping} -body {
    tulkin::cells::pump::damping 2.5 1.0 0.5
} -result 0.0

# SPAN
test pump-12 {the span runs from ff at 400 MHz to ss at 600 MHz, widened by 0.1 V, whichever order the points come in} -body {
    set points [list [dict create corner ss frequency 600e6 vcn 0.9] [dict create corner ff frequency 400e6 vcn 0.8] [dict create corner tt frequency 500e6 vcn 0.85]]
    list [tulkin::cells::pump::span $points 500e6] [tulkin::cells::pump::span [lreverse $points] 500e6]
} -result {{0.7000000000000001 1.0} {0.7000000000000001 1.0}}

test pump-13 {a span without the ss point at 600 MHz is refused} -body {
    tulkin::cells::pump::span [list [dict create corner ff frequency 400e6 vcn 0.8]] 500e6
} -returnCodes error -result {the loop points hold no lock at ff and 400 MHz or at ss and 600 MHz}

test pump-14 {the bench needs the lock points} -body {
    tulkin::cells::pump::benches {target dll500 bench {pump_span {0.7 1.0}} predict {reset_ps 86}} {fref 500e6} $skyKit [scratch_folder pump-missing]
} -returnCodes error -result {sizing has no bench.pump_locks}

test pump-15 {gate sensitivities that give the line no gain from VCN are refused} -body {
    set kit $skyKit
    dict set kit sizing gate_sensitivity {tail -0.1 head 0.01}
    tulkin::cells::pump::immediate_share $kit tt [dict get $skySizing devices] 59e-6
} -returnCodes error -match glob -result {the measured gate sensitivities give the line no gain from VCN*}

foreach folder $scratch {
    file delete -force $folder
}
cleanupTests
