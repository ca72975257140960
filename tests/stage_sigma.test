source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $project studies line_offsets.tcl]

set kit [tulkin::kit::load sky130]
set folder [file join $project build sky130 dll500]
set path [file join $folder sizing.tcl]
if {![file exists $path]} {
    error "no sizing $path: run make first"
}
set sizing [tulkin::size::load $path]
set offsets [tulkin::offsets::read [tulkin::offsets::path $kit dll500]]
set taps [dict get $sizing taps]

# SCHEMATIC LINE
# The head's term is its weight times gm/ID at lock, per volt of the stage
# delay. Stage 3 of the schematic line runs at the predicted VCN with its head
# gate 2 mV off either way. Its slower edge also slows stage 4 and speeds
# later stages, so the change is taken where the budget uses it, at tap 4.
# A stage that is slower by a fraction e of its delay moves tap 4 by
# 360 e / 16 deg.
proc head_sensitivity {kit sizing} {
    set devices [dict get $sizing devices]
    set vcn [dict get $sizing predict vcn_v]
    set period [expr {1.0 / [dict get $sizing fref]}]
    set points [list $vcn {mh 0.002} $vcn {mh -0.002}]
    set output [tulkin::util::ngspice [scratch_folder sigma] [deck $kit tt $devices $points 20 $period [dict get $sizing taps]]]
    lassign [lmap times [crossings $output $period [dict get $sizing taps]] {tap_deviation $times}] slow fast
    set simulated [expr {($slow - $fast) * 16 / 360.0 / 0.004}]
    set predicted [expr {[dict get $sizing mismatch mh form] * [dict get $kit sizing mismatch_weights mh]}]
    return [list $simulated $predicted]
}

# A listed miss: the schematic line has no wiring, and its head moves tap 4
# about half as much as on the extracted line, whose runs set the weight
test stage-sigma-1 {a head offset moves the stage delay as the sizer's mismatch model says, within 30 %} -body {
    lassign [head_sensitivity $kit $sizing] simulated predicted
    set ratio [expr {$simulated / $predicted}]
    expr {$ratio > 0.7 && $ratio < 1.3 ? "ok" : [format "simulated %.2f /V against %.2f /V predicted" $simulated $predicted]}
} -result ok

# EXTRACTED LINE
# Each device's term in the sizing against the offset run it came from. A
# run moves tap N/2 by deg_per_mv for each mV, and a stage delay by a
# fraction e moves it by 180 e / N deg.
proc measured_term {offsets name taps} {
    set row [dict get $offsets $name]
    return [expr {abs([dict get $row deg_per_mv]) * [dict get $row sigma_mv] * $taps / 180.0}]
}

proc term_against_run {sizing offsets name} {
    set measured [measured_term $offsets $name [dict get $sizing taps]]
    set predicted [dict get $sizing mismatch $name term]
    set ratio [expr {$predicted / $measured}]
    expr {$ratio > 0.7 && $ratio < 1.3 ? "ok" : [format "predicted %.4f %% against %.4f %% measured" [expr {100 * $predicted}] [expr {100 * $measured}]]}
}

foreach {name role drain gate source bulk} $tulkin::cells::stage::topology {
    test stage-sigma-$name "the sizer's term of $name against its offset run on the extracted line, within 30 %" -body {
        term_against_run $sizing $offsets $name
    } -result ok
}

# The open line's sigma at tap N/2 is 180 / sqrt(N) deg per unit of the
# stage's sigma, which is the root sum of squares of the terms
proc line_sigma_ratio {sizing} {
    set sum 0.0
    dict for {name values} [dict get $sizing mismatch] {
        set sum [expr {$sum + [dict get $values term] ** 2}]
    }
    set hand [expr {180.0 / sqrt([dict get $sizing taps]) * sqrt($sum)}]
    format %.3f [expr {[dict get $sizing predict line_sigma_deg] / $hand}]
}

# The same sum over the offset runs, against the sizer's
proc runs_against_sizer {sizing offsets} {
    set taps [dict get $sizing taps]
    set sum 0.0
    foreach name [dict keys $offsets] {
        set sum [expr {$sum + [measured_term $offsets $name $taps] ** 2}]
    }
    set runs [expr {180.0 / sqrt($taps) * sqrt($sum)}]
    set ratio [expr {[dict get $sizing predict line_sigma_deg] / $runs}]
    expr {$ratio > 0.7 && $ratio < 1.3 ? "ok" : [format "sizer %.3f deg against %.3f deg from the runs" [dict get $sizing predict line_sigma_deg] $runs]}
}

test stage-sigma-sum {the sizing's open-line sigma against a sum of its terms} -body {
    line_sigma_ratio $sizing
} -result 1.000

test stage-sigma-runs {the open-line sigma that the offset runs give, against the sizer's, within 30 %} -body {
    runs_against_sizer $sizing $offsets
} -result ok

# SG13G2
# The tail's term against its own offset run, and the sums
set sg13g2 [tulkin::kit::load sg13g2]
set sg13g2_sizing [tulkin::size::load [tulkin::size::path dll500 sg13g2]]
set sg13g2_offsets [tulkin::offsets::read [tulkin::offsets::path $sg13g2 dll500]]

test stage-sigma-sg13g2-mt {SG13G2's term of the tail against its offset run on the extracted line, within 30 %} -body {
    term_against_run $sg13g2_sizing $sg13g2_offsets mt
} -result ok

test stage-sigma-sg13g2-sum {SG13G2's open-line sigma against a sum of its terms} -body {
    line_sigma_ratio $sg13g2_sizing
} -result 1.000

test stage-sigma-sg13g2-runs {SG13G2's open-line sigma from the offset runs, against the sizer's, within 30 %} -body {
    runs_against_sizer $sg13g2_sizing $sg13g2_offsets
} -result ok

file delete -force {*}$scratch
cleanupTests
