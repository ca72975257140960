# usage: tclsh studies/line_offsets.tcl KIT CORNER DEVICES POINTS SETTLE PERIOD FOLDER
# DEVICES is a file that sets devices, such as the kd_stage.tcl of a sizing
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require tulkin

# Stage 3 of the line has a source in series with every gate
proc offset_stage {kit devices} {
    set lines [list ".subckt stage_offset $::tulkin::cells::stage::ports"]
    foreach {device role drain gate source bulk} $::tulkin::cells::stage::topology {
        lappend lines "vo$device g$device $gate 0"
        lappend lines [tulkin::netlist::device $kit $device [dict get $devices $role] [list $drain g$device $source $bulk]]
    }
    lappend lines ".ends stage_offset"
    return [join $lines \n]
}

# The row of the line from the sizer, with the kit's tap load on every tap
# and on the front stage's outputs, and its stage wiring on the end nets.
# Each point is VCN and a list of device and offset pairs for stage 3.
proc deck {kit corner devices points settle period {taps 8}} {
    set values [tulkin::kit::corner $kit $corner]
    set vdd [dict get $values vdd]
    set high [expr {$period / 2 - 50e-12}]
    set tapLoad [expr {[tulkin::cells::stage::node_load $kit] * 1e-15}]
    set wireLoad [expr {[dict get $kit sizing stage_wire_ff] * 1e-15}]
    set lines [list "* line offset study at $corner" \
        [tulkin::netlist::model_library $kit $corner] ".temp [dict get $values temp]" \
        [tulkin::cells::stage::spice $kit stage $devices] [offset_stage $kit $devices] \
        "vsupply vdd 0 $vdd" "vground vss 0 0" "vcontrol vcn 0 0" \
        [tulkin::cells::line::replica_spice $kit $devices] \
        "vinp inp 0 pulse(0 $vdd 0.1n 50p 50p $high $period)" \
        "vinn inn 0 pulse($vdd 0 0.1n 50p 50p $high $period)"]

    # LINE
    set tapNets [tulkin::cells::line::loaded_outputs $taps]
    foreach instance [tulkin::cells::line::instances [dict create taps $taps target study devices $devices]] {
        set name [dict get $instance name]
        set nets [dict get $instance nets]
        set cell [expr {$name eq "xs3" ? "stage_offset" : "stage"}]
        lappend lines "$name [lmap port $::tulkin::cells::stage::ports {dict get $nets $port}] $cell"
        foreach port {outp outn} {
            set net [dict get $nets $port]
            set load [expr {$net in $tapNets ? $tapLoad : $wireLoad}]
            lappend lines "c$net $net 0 $load"
        }
    }

    # RUNS
    set from [expr {0.1e-9 + $settle * $period - 0.3e-9}]
    set stop [expr {0.1e-9 + ($settle + 1.75) * $period}]
    lappend lines ".control" "set num_threads=1"
    foreach {vcn offsets} $points {
        lappend lines "alter vcontrol dc = $vcn"
        foreach {device role drain gate source bulk} $::tulkin::cells::stage::topology {
            set value [expr {[dict exists $offsets $device] ? [dict get $offsets $device] : 0}]
            lappend lines "alter v.xs3.vo$device dc = $value"
        }
        lappend lines "tran 5p $stop"
        set times {}
        for {set k 0} {$k <= $taps} {incr k} {
            lappend lines "let d$k = v(tp$k) - v(tn$k)" "let t$k = -1" "meas tran t$k when d$k=0 rise=1 td=$from"
            lappend times "\$&t$k"
        }
        lappend lines "echo point $vcn [join $times]" "destroy all"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Crossings of taps 0 to TAPS for each point, unwrapped so that each tap
# follows the one before
proc crossings {output period {taps 8}} {
    set result {}
    foreach line [split $output \n] {
        if {![string match "point *" $line]} continue
        set times [lrange $line 2 end]
        if {[llength $times] != $taps + 1 || [lsearch $times -1] >= 0} {
            error "a tap did not cross: $line"
        }
        lappend result [unwrap $times $period]
    }
    return $result
}

# Each time moved on by whole periods until it follows the one before
proc unwrap {times period} {
    set unwrapped [list [lindex $times 0]]
    foreach time [lrange $times 1 end] {
        while {$time < [lindex $unwrapped end]} {
            set time [expr {$time + $period}]
        }
        lappend unwrapped $time
    }
    return $unwrapped
}

# Deviation of the middle tap from half of the line, in degrees
proc tap_deviation {times} {
    set middle [expr {([llength $times] - 1) / 2}]
    set line [expr {[lindex $times end] - [lindex $times 0]}]
    return [expr {360.0 * ([lindex $times $middle] - [lindex $times 0]) / $line - 180}]
}

proc report {output period points {taps 8}} {
    set rows {}
    foreach unwrapped [crossings $output $period $taps] {
        set line [expr {[lindex $unwrapped end] - [lindex $unwrapped 0]}]
        set stages {}
        foreach early [lrange $unwrapped 0 end-1] late [lrange $unwrapped 1 end] {
            lappend stages [format %.0f [expr {($late - $early) * 1e12}]]
        }
        lappend rows [format "line %.0f ps, tap %d %+.2f deg, stages %s" [expr {$line * 1e12}] \
            [expr {$taps / 2}] [tap_deviation $unwrapped] $stages]
    }
    if {[llength $rows] != [llength $points] / 2} {
        error "expected [expr {[llength $points] / 2}] points, read [llength $rows]"
    }
    foreach row $rows {vcn offsets} $points {
        puts "VCN $vcn, offsets {$offsets}: $row"
    }
}

if {[info script] ne $::argv0} return

lassign $argv kitName corner devicesFile points settle period folder
set kit [tulkin::kit::load $kitName]
source $devicesFile
set devices [tulkin::cells::line::replicas $kit $devices]
set output [tulkin::util::ngspice $folder [deck $kit $corner $devices $points $settle $period] [tulkin::kit::spice_init $kit]]
report $output $period $points
