source [file join [file dirname [file normalize [info script]]] common.tcl]

# The stored tt point nearest 250 ps, and the stage that it was measured on
proc stored_point {kit} {
    set path [tulkin::kd::table_path $kit dll500 tt]
    if {![file exists $path]} {
        error "no k_d table $path: run make first"
    }
    set rows [tulkin::kd::read $path]
    set row [lindex [lsort -real -command {apply {{a b} {
        expr {abs([dict get $a td_ps] - 250) < abs([dict get $b td_ps] - 250) ? -1 : 1}
    }}} $rows] 0]
    return [list $row [dict get [tulkin::kd::measured $kit dll500] devices]]
}

# The second run sets VCN to the stored value with no search and runs at
# eight times the stored delay. With the bias buffered, as in the table, it
# takes the edge after ten periods. With the replica on vcp directly, as in
# the line, it takes the edge after sixty periods, when vcp has settled.
proc second_run {kit point buffered} {
    lassign $point row devices
    set vdd [dict get [tulkin::kit::corner $kit tt] vdd]
    set stage [tulkin::cells::line::replicas $kit $devices]
    set load [expr {[tulkin::cells::stage::node_load $kit] * 1e-15}]
    set cycle [expr {8 * [dict get $row td_ps] * 1e-12}]
    set deck [list "* stored k_d point run again at a fixed VCN" \
        [tulkin::netlist::model_library $kit tt] ".temp 27" \
        [tulkin::cells::stage::spice $kit kd_stage [tulkin::cells::stage::pick $stage]] \
        "vsupply vdd 0 $vdd" "vground vss 0 0" "vcontrol vcn 0 [dict get $row vcn]"]
    if {$buffered} {
        lappend deck [tulkin::cells::line::replica_spice $kit $stage replica] "ebias vcp 0 replica 0 1"
        set periods 10
    } else {
        lappend deck [tulkin::cells::line::replica_spice $kit $stage]
        set periods 60
    }
    lappend deck \
        "vinp inp 0 pulse(0 $vdd 0.5n 50p 50p [expr {$cycle / 2 - 50e-12}] $cycle)" \
        "vinn inn 0 pulse($vdd 0 0.5n 50p 50p [expr {$cycle / 2 - 50e-12}] $cycle)"
    set previous {inp inn}
    foreach name {a b c d} {
        lappend deck "x$name [join $previous] ${name}p ${name}n vcn vcp vdd vss kd_stage" \
            "c${name}p ${name}p vss $load" "c${name}n ${name}n vss $load"
        set previous [list ${name}p ${name}n]
    }
    set start [expr {0.5e-9 + $periods * $cycle}]
    lappend deck ".control" "set num_threads=1" "tran 2p [expr {$start + 1.25 * $cycle}]" \
        "let da = v(ap) - v(an)" "let db = v(bp) - v(bn)" \
        "meas tran ar when da=0 rise=1 td=$start" "meas tran br when db=0 rise=1 td=$start" \
        "meas tran af when da=0 fall=1 td=$start" "meas tran bf when db=0 fall=1 td=$start" \
        "let delay = (br - ar + bf - af) / 2" "echo delay \$&delay" ".endc" ".end"
    set output [tulkin::util::ngspice [scratch_folder kd] [join $deck \n] [tulkin::kit::spice_init $kit]]
    if {![regexp -line {^delay (\S+)$} $output -> delay] || ![string is double -strict $delay]} {
        error "the second run printed no delay"
    }
    return $delay
}

proc compare {kit point buffered} {
    set delay [expr {[second_run $kit $point $buffered] * 1e12}]
    set stored [dict get [lindex $point 0] td_ps]
    expr {abs($delay - $stored) / $stored < 0.03 ? "ok" : "stored $stored ps, second run $delay ps"}
}

set kit [tulkin::kit::load sky130]
set sg13g2 [tulkin::kit::load sg13g2]

test kd-simulation-1 {the stored delay near 250 ps at tt comes back within 3 % at its VCN} -body {
    compare $kit [stored_point $kit] 1
} -result ok

test kd-simulation-2 {the stored delay holds within 3 % once vcp has settled without its buffer} -body {
    compare $kit [stored_point $kit] 0
} -result ok

test kd-simulation-3 {SG13G2's stored delay near 250 ps at tt comes back within 3 % at its VCN} -body {
    compare $sg13g2 [stored_point $sg13g2] 1
} -result ok

test kd-simulation-4 {SG13G2's stored delay holds within 3 % once vcp has settled without its buffer} -body {
    compare $sg13g2 [stored_point $sg13g2] 0
} -result ok

file delete -force {*}$scratch
cleanupTests
