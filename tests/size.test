source [file join [file dirname [file normalize [info script]]] common.tcl]

set kit [tulkin::kit::load sky130]

# DELAY EQUATION
test size-1 {the stage delay against a hand calculation} -body {
    format %.1f [expr {[tulkin::cells::stage::delay 0.5 20e-15 1.8 40e-6] * 1e12}]
} -result 450.0

test size-2 {twice the tail current halves the delay} -body {
    expr {[tulkin::cells::stage::delay 0.5 20e-15 1.8 40e-6] / [tulkin::cells::stage::delay 0.5 20e-15 1.8 80e-6]}
} -result 2.0

# At an SG13G2 point near its typical lock, k_d 0.62 with 19.9 fF at 1.2 V
# and 59.1 uA gives 0.62 * 19.9e-15 * 1.2 / 59.1e-6 = 250.5 ps.
test size-2b {the stage delay at an SG13G2 point against a hand calculation} -body {
    set sg13g2 [tulkin::kit::load sg13g2]
    format %.1f [expr {[tulkin::cells::stage::delay 0.62 19.9e-15 [dict get $sg13g2 vdd] 59.1e-6] * 1e12}]
} -result 250.5

# FINGERS AND REPLICA
test size-3 {a wide device gets an even count of fingers on the grid} -body {
    tulkin::devices::fingers $kit nmos 17 2.0
} -result {type nmos w 4.250 l 2.0 nf 4}

test size-4 {a narrow device keeps one finger} -body {
    tulkin::devices::fingers $kit pmos 1.5 0.15
} -result {type pmos w 1.500 l 0.15 nf 1}

test size-5 {a replica scale of 2 takes twice the fingers of the tail and the head} -body {
    set scaled $kit
    dict set scaled sizing replica_scale 2
    set devices [tulkin::cells::line::replicas $scaled {tail {type nmos w 1 l 2 nf 4} head {type pmos w 2 l 2 nf 8}}]
    list [dict get $devices replica_n nf] [dict get $devices replica_p nf] [dict get $devices replica_p w]
} -result {8 16 2}

test size-6 {a kit without a replica scale fails} -body {
    set broken $kit
    dict unset broken sizing replica_scale
    tulkin::cells::line::replicas $broken {tail {type nmos w 1 l 2 nf 1} head {type pmos w 2 l 2 nf 8}}
} -returnCodes error -match glob -result {key "replica_scale" not known in dictionary}

# TAP-4 BUDGET
# One stage at 1 % of 250 ps gives sqrt(8)/2 * 2.5 = 3.536 ps at tap 4. With
# 2.1 and 1.9 ps beside it the sigma is 4.530 ps, and three sigma of a 2 ns
# period is 3 * 4.530 * 360 / 2000 = 2.446 deg.
test size-7 {the tap-4 budget against a hand calculation} -body {
    set budget [tulkin::cells::line::tap4_budget {stage 0.01} 250e-12 2e-9 8]
    list [format %.3f [dict get $budget line_ps]] [format %.3f [dict get $budget sigma_ps]] \
        [format %.3f [dict get $budget three_sigma_deg]]
} -result {3.536 4.530 2.446}

# Sixteen stages at 1 % of 125 ps: sqrt(16)/2 * 1.25 = 2.5 ps, 3 * 2.5 *
# 360 / 2000 = 1.35 deg for the open line
test size-7b {the open line's share counts sqrt(N)/2 stages} -body {
    format %.3f [dict get [tulkin::cells::line::tap4_budget {stage 0.01} 125e-12 2e-9 16] line_three_sigma_deg]
} -result 1.350

# The front stage's two outputs carry 7 fF each: 1.1 * 14 fF * 1.8 V^2 *
# 500 MHz = 24.95 uW
test size-7c {the front stage's tap load in the power table against a hand calculation} -body {
    format %.2f [expr {1e6 * [tulkin::cells::line::front_power $kit tt 500e6]}]
} -result 24.95

# Power is specified at the nominal supply at every corner, so SG13G2's
# front stage at ff draws 1.1 * 14 fF * (1.2 V)^2 * 500 MHz = 11.09 uW, where
# its corner supply of 1.32 V would give 13.42 uW
test size-7d {SG13G2's front-stage power at ff against a hand calculation at the nominal supply} -body {
    set sg13g2 [tulkin::kit::load sg13g2]
    format %.2f [expr {1e6 * [tulkin::cells::line::front_power $sg13g2 ff 500e6]}]
} -result 11.09

# LIMITS
test size-8 {a load just over the kit's most fails} -body {
    tulkin::cells::stage::limits $kit 20.01e-15
} -returnCodes error -result {C_L of 20.01 fF is over the kit's 20.0 fF}

test size-9 {a load just under the kit's most passes} -body {
    tulkin::cells::stage::limits $kit 19.99e-15
} -result {}

test size-10 {a stage sigma just over its budget is reported} -body {
    tulkin::cells::stage::shortfall 0.01301
} -result {stage delay sigma 1.301 % is over its 1.30 % budget}

test size-10b {a stage sigma just under its budget has no shortfall} -body {
    tulkin::cells::stage::shortfall 0.01299
} -result {}

test size-11 {a kit without a load limit fails} -body {
    set broken $kit
    dict unset broken sizing max_load_ff
    tulkin::cells::stage::limits $broken 15e-15
} -returnCodes error -match glob -result {key "max_load_ff" not known in dictionary}

# MISMATCH MODEL
# Terms of 0.3, 0.4, 0.2, 0.1, 0.2, 0.1 % and four keepers of 0.1 %: the
# switches sum to sqrt(0.04 + 0.01 + 0.04 + 0.01) = 0.316 %, the keepers to
# 0.2 %, and the stage to sqrt(0.09 + 0.16 + 0.10 + 0.04) = 0.6245 %.
test size-30 {the stage sigma against a hand sum of its terms} -body {
    set terms [tulkin::cells::stage::combine {mt 0.003 mh 0.004 mna 0.002 mpa 0.001 mnb 0.002 mpb 0.001 mnka 0.001 mpka 0.001 mnkb 0.001 mpkb 0.001}]
    lmap group {tail head switch keeper stage} {format %.4f [expr {100 * [dict get $terms $group]}]}
} -result {0.3000 0.4000 0.3162 0.2000 0.6245}

test size-31 {a device without its term fails} -body {
    tulkin::cells::stage::combine {mt 0.003 mh 0.004 mna 0.002 mpa 0.001 mnb 0.002 mpb 0.001 mnka 0.001 mpka 0.001 mnkb 0.001}
} -returnCodes error -result {no mismatch term for mpkb}

# A switch's or a keeper's form is one over slew times delay: 3 mV/ps is
# 3e9 V/s, and 1 / (3e9 * 250e-12) = 1.333 /V
set slewRows {
    {vcn 0.8 td_ps 250 it_ua 50 cl_ff 20 kd 0.4 slew_mv_ps 3.0}
    {vcn 0.9 td_ps 200 it_ua 70 cl_ff 20 kd 0.4 slew_mv_ps 3.0}
}
set formDevices {
    switch_n {type nmos w 1.5 l 0.15 nf 1}
    keeper_n {type nmos w 0.42 l 0.15 nf 1}
}
test size-32 {the switch and keeper forms against a hand calculation} -body {
    set lock {current 60e-6 delay 250e-12}
    list [format %.4f [tulkin::cells::stage::form $kit switch_n $formDevices $lock $slewRows]] \
        [format %.4f [tulkin::cells::stage::form $kit keeper_n $formDevices $lock $slewRows]]
} -result {1.3333 1.3333}

test size-32b {a role without a form fails} -body {
    tulkin::cells::stage::form $kit replica_n $formDevices {current 60e-6 delay 250e-12} $slewRows
} -returnCodes error -result {no mismatch form for role replica_n}

# The weight times the form times the threshold sigma: 0.5 * 1.3333 /V *
# 14.13 mV for a 1.5/0.15 nfet (3.356 / sqrt(0.225) * 1.4187 * 1.1283 *
# 1.2479 = 14.13 mV) is 0.942 %
test size-33 {a device's term against a hand calculation} -body {
    set weighted $kit
    dict set weighted sizing mismatch_weights mna 0.5
    set lock {current 60e-6 delay 250e-12}
    format %.3f [expr {100 * [tulkin::cells::stage::term $weighted mna switch_n $formDevices $lock $slewRows]}]
} -result 0.942

test size-34 {a kit without a device's weight fails} -body {
    set broken $kit
    dict unset broken sizing mismatch_weights mna
    tulkin::cells::stage::term $broken mna switch_n $formDevices {current 60e-6 delay 250e-12} $slewRows
} -returnCodes error -result {the kit has no mismatch weight for mna}

# THRESHOLD MISMATCH
# 3.356 / sqrt(0.42 * 0.15) * (0.992 + 0.064/0.15) * (0.965 + 0.245/0.42) *
# (0.999 + 0.056/0.063) = 13.37 * 1.4187 * 1.5483 * 1.8879 = 55.45 mV, and a
# pfet of the same size 5.856 / sqrt(0.063) = 23.33 mV
test size-35 {the kit's threshold sigma of a short narrow nfet and pfet against a hand calculation} -body {
    lmap type {nmos pmos} {format %.2f [expr {1e3 * [tulkin::devices::threshold_sigma $kit [dict create type $type w 0.42 l 0.15 nf 1]]}]}
} -result {55.45 23.33}

# 3.9 / sqrt(1.0 * 0.13) = 10.82 mV for sg13_lv_nmos and 2.2 / sqrt(0.13) =
# 6.10 mV for sg13_lv_pmos, with no factor for short or narrow fingers
test size-35b {SG13G2's threshold sigma against a hand calculation} -body {
    set sg13g2 [tulkin::kit::load sg13g2]
    lmap type {nmos pmos} {format %.2f [expr {1e3 * [tulkin::devices::threshold_sigma $sg13g2 [dict create type $type w 1.0 l 0.13 nf 1]]}]}
} -result {10.82 6.10}

# Each finger draws its own offset, so the factor takes the finger's width
test size-36 {fingers share the offset over the whole area, at the finger's factor} -body {
    set one [tulkin::devices::threshold_sigma $kit {type nmos w 1.0 l 0.5 nf 1}]
    set four [tulkin::devices::threshold_sigma $kit {type nmos w 1.0 l 0.5 nf 4}]
    format %.3f [expr {$one / $four}]
} -result 2.000

# HEAD AND TAIL NODES
# A stage that k_d was measured on
set measured {
    tail     {type nmos w 8.000 l 1.0 nf 1}
    head     {type pmos w 6.000 l 1.0 nf 4}
    switch_n {type nmos w 1.550 l 0.15 nf 1}
    switch_p {type pmos w 2.325 l 0.15 nf 1}
    keeper_n {type nmos w 0.42 l 0.15 nf 1}
    keeper_p {type pmos w 0.42 l 0.15 nf 1}
}

# The tail's width scaled so that ts moves by FRACTION of its capacitance
proc scaled {kit role node fraction} {
    set reference $::measured
    set caps [tulkin::cells::stage::node_caps $kit tt $reference]
    set own [tulkin::devices::drain_cap $kit tt [dict get $reference $role]]
    set factor [expr {1 + $fraction * [dict get $caps $node] / $own}]
    dict set reference $role w [expr {[dict get $reference $role w] * $factor}]
    return $reference
}

test size-12 {a tail that puts 10.5 % more on ts than the measured stage fails} -body {
    tulkin::cells::stage::reference_match $kit [scaled $kit tail ts 0.105] $measured
} -returnCodes error -match glob -result {ts of the sized stage carries * (+10.5 %, at most 10 %)}

test size-13 {a tail that puts 10.5 % less on ts than the measured stage fails} -body {
    tulkin::cells::stage::reference_match $kit [scaled $kit tail ts -0.105] $measured
} -returnCodes error -match glob -result {ts of the sized stage carries * (-10.5 %, at most 10 %)}

test size-14 {a head that puts 10.5 % more on hs fails on hs, with the tail as the measured stage's} -body {
    tulkin::cells::stage::reference_match $kit [scaled $kit head hs 0.105] $measured
} -returnCodes error -match glob -result {hs of the sized stage carries * (+10.5 %, at most 10 %)}

test size-15 {a head and a tail within 9.5 % of the measured stage pass} -body {
    set devices [scaled $kit head hs -0.095]
    dict set devices tail [dict get [scaled $kit tail ts 0.095] tail]
    tulkin::cells::stage::reference_match $kit $devices $measured
} -result {}

# The node capacitance adds the source's drain to twice the switch's and the
# keeper's, here summed term by term.
test size-16 {ts against its terms summed one by one} -body {
    set reference $measured
    set sum 0
    foreach {role count} {tail 1 switch_n 2 keeper_n 2} {
        set sum [expr {$sum + $count * [tulkin::devices::drain_cap $kit tt [dict get $reference $role]]}]
    }
    expr {abs([dict get [tulkin::cells::stage::node_caps $kit tt $reference] ts] - $sum) < 1e-20}
} -result 1

test size-17 {k_d just under its least at one lock point fails} -body {
    tulkin::cells::stage::kd_lock {tt-1.0 {kd 0.42} ff-0.8 {kd 0.349}}
} -returnCodes error -result {k_d at the ff-0.8 lock is 0.349, under its least 0.35: the stage current over half a period carries only 1.40 swings}

test size-18 {k_d at its least at every lock point passes} -body {
    tulkin::cells::stage::kd_lock {tt-1.0 {kd 0.35} ss-1.2 {kd 0.5} ff-0.8 {kd 0.35}}
} -result {}

test size-18b {the first lock point under its least is named, in either order} -body {
    tulkin::cells::stage::kd_lock {ss-1.2 {kd 0.30} tt-1.0 {kd 0.5}}
} -returnCodes error -match glob -result {k_d at the ss-1.2 lock is 0.300*}

test size-19 {current sources take only the lengths from source_lmin to source_lmax} -body {
    tulkin::cells::stage::source_lengths $kit
} -result {0.5 1.0}

test size-19b {a source_lmax just under a stored length leaves it out} -body {
    set short $kit
    dict set short sizing source_lmax 0.99
    tulkin::cells::stage::source_lengths $short
} -result 0.5

test size-20 {a source_lmin past every stored length fails} -body {
    set broken $kit
    dict set broken sizing source_lmin 5.0
    tulkin::cells::stage::source_lengths $broken
} -returnCodes error -result {no stored length lies between the kit's source_lmin of 5.0 um and source_lmax of 1.0 um}

test size-21 {a kit without source_lmin fails} -body {
    set broken $kit
    dict unset broken sizing source_lmin
    tulkin::cells::stage::source_lengths $broken
} -returnCodes error -match glob -result {key "source_lmin" not known in dictionary}

test size-21b {a kit without source_lmax fails} -body {
    set broken $kit
    dict unset broken sizing source_lmax
    tulkin::cells::stage::source_lengths $broken
} -returnCodes error -match glob -result {key "source_lmax" not known in dictionary}

cleanupTests
