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
    # Four whole periods settle the head and tail nodes before the edge measured
    set start [expr {0.5e-9 + 4 * $cycle}]
    lappend deck ".control" "tran 2p [expr {$start + $cycle / 4}]" \
        "meas tran ta when v(ap)=v(an) rise=1 td=$start" "meas tran tb when v(bp)=v(bn) rise=1 td=$start" \
        "let delay = tb - ta" "echo delay \$&delay" ".endc" ".end"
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

test kd-simulation-1 {the stored delay near 250 ps at tt comes back within 3 % at its VCN} -body {
    set delay [expr {[second_run $kit $row] * 1e12}]
    set stored [dict get $row td_ps]
    expr {abs($delay - $stored) / $stored < 0.03 ? "ok" : "stored $stored ps, second run $delay ps"}
} -result ok

cleanupTests
