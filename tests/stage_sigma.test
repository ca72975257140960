source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $project studies line_offsets.tcl]

set kit [tulkin::kit::load sky130]
set path [file join $project build sky130 dll500 sizing.tcl]
if {![file exists $path]} {
    error "no sizing $path: run make first"
}
set sizing [tulkin::size::load $path]

# The sizer counts half of the head's current sigma against the stage delay,
# so a head offset dV moves the stage delay by gm/ID * dV / 2. Stage 3 of the
# schematic line runs at the predicted VCN with its head gate 2 mV off either
# way. Its slower edge also slows stage 4 and speeds later stages, so the
# change is taken where the budget uses it, at tap 4. A stage that is slower
# by a fraction e of its delay moves tap 4 by 360 e / 16 deg.
proc head_sensitivity {kit sizing} {
    set devices [dict get $sizing devices]
    set vcn [dict get $sizing predict vcn_v]
    set period [expr {1.0 / [dict get $sizing fref]}]
    set points [list $vcn {mh 0.002} $vcn {mh -0.002}]
    set output [tulkin::util::ngspice [scratch_folder sigma] [deck $kit tt $devices $points 20 $period [dict get $sizing taps]]]
    lassign [lmap times [crossings $output $period [dict get $sizing taps]] {tap_deviation $times}] slow fast
    set simulated [expr {($slow - $fast) * 16 / 360.0 / 0.004}]

    # gm/ID of the head at lock, as the sizer's own current sigma holds it
    set head [dict get $devices head]
    set vdd [dict get $sizing vdd]
    set density [expr {[dict get $sizing predict it_ua] * 1e-6 / [tulkin::devices::width $head]}]
    set vsg [tulkin::lookup::vgs_for [tulkin::devices::table $kit tt pmos] id_w $density l [dict get $head l] vds [expr {$vdd / 2}]]
    set gmid [expr {[tulkin::devices::current_sigma $kit tt $head $vsg] / [tulkin::devices::threshold_sigma $kit $head]}]
    return [list $simulated [expr {$gmid / 2}]]
}

# A listed miss: on the wider head of the k_d passes the rising edge follows
# the head's current less than the model assumes
test stage-sigma-1 {a head offset moves the stage delay as the sizer's mismatch model says, within 30 %} -body {
    lassign [head_sensitivity $kit $sizing] simulated predicted
    set ratio [expr {$simulated / $predicted}]
    expr {$ratio > 0.7 && $ratio < 1.3 ? "ok" : [format "simulated %.2f /V against %.2f /V predicted" $simulated $predicted]}
} -result ok

file delete -force {*}$scratch
cleanupTests
