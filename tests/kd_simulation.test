source [file join [file dirname [file normalize [info script]]] common.tcl]

# One stored k_d point against a second simulation: the reference stage pair
# run at the stored VCN alone, with no search, at the period of a locked line.
set kit [tulkin::kit::load sky130]
set path [tulkin::kd::table_path $kit tt]
if {![file exists $path]} {
    error "no k_d table $path: run make first"
}
set rows [tulkin::kd::read $path]
set row [lindex [lsort -real -command {apply {{a b} {
    expr {abs([dict get $a td_ps] - 250) < abs([dict get $b td_ps] - 250) ? -1 : 1}
}}} $rows] 0]

# The second run keeps the replica on vcp with no buffer, as in the line, and
# runs long enough for vcp to recover from the start-up kick: the stored
# point claims the settled delay. Stage B's rising and falling delays are
# averaged as in the table.
proc second_run {kit row} {
    set vdd [dict get [tulkin::kit::corner $kit tt] vdd]
    set stage [dict get $kit kd_stage]
    set load [expr {[tulkin::kd::node_load $kit] * 1e-15}]
    set cycle [expr {8 * [dict get $row td_ps] * 1e-12}]
    set deck [list "* stored k_d point run again at a fixed VCN" \
        [tulkin::netlist::model_library $kit tt] ".temp 27" \
        [tulkin::netlist::stage $kit kd_stage $stage] \
        "vsupply vdd 0 $vdd" "vground vss 0 0" "vcontrol vcn 0 [dict get $row vcn]" \
        [tulkin::netlist::replica $kit $stage] \
        "vinp inp 0 pulse(0 $vdd 0.5n 50p 50p [expr {$cycle / 2 - 50e-12}] $cycle)" \
        "vinn inn 0 pulse($vdd 0 0.5n 50p 50p [expr {$cycle / 2 - 50e-12}] $cycle)"]
    set previous {inp inn}
    foreach name {a b c d} {
        lappend deck "x$name [join $previous] ${name}p ${name}n vcn vcp vdd vss kd_stage" \
            "c${name}p ${name}p vss $load" "c${name}n ${name}n vss $load"
        set previous [list ${name}p ${name}n]
    }
    set start [expr {0.5e-9 + 60 * $cycle}]
    lappend deck ".control" "set num_threads=1" "tran 4p [expr {$start + 1.5 * $cycle}]" \
        "let da = v(ap) - v(an)" "let db = v(bp) - v(bn)" \
        "meas tran ar when da=0 rise=1 td=$start" "meas tran br when db=0 rise=1 td=$start" \
        "meas tran af when da=0 fall=1 td=$start" "meas tran bf when db=0 fall=1 td=$start" \
        "let delay = (br - ar + bf - af) / 2" "echo delay \$&delay" ".endc" ".end"
    close [file tempfile probe]
    file delete $probe
    set folder [file join [file dirname $probe] tulkin-kd-[pid]]
    set output [tulkin::util::ngspice $folder [join $deck \n]]
    file delete -force $folder
    if {![regexp -line {^delay (\S+)$} $output -> delay] || ![string is double -strict $delay]} {
        error "the second run printed no delay"
    }
    return $delay
}

test kd-simulation-1 {the stored delay near 250 ps at tt comes back within 3 % after 60 periods at its VCN} -body {
    set delay [expr {[second_run $kit $row] * 1e12}]
    set stored [dict get $row td_ps]
    expr {abs($delay - $stored) / $stored < 0.03 ? "ok" : "stored $stored ps, second run $delay ps"}
} -result ok

cleanupTests
