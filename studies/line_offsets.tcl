# usage: tclsh studies/line_offsets.tcl KIT CORNER DEVICES POINTS SETTLE PERIOD FOLDER
# DEVICES is a file that sets devices, or "reference" for the kit's k_d stage
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require tulkin

# Stage 3 of the line has a source in series with every gate
proc offset_stage {kit devices} {
    set lines [list ".subckt stage_offset $::tulkin::line::stage_ports"]
    foreach {device role drain gate source bulk} $::tulkin::line::stage_devices {
        lappend lines "vo$device g$device $gate 0"
        lappend lines [tulkin::netlist::device $kit $device [dict get $devices $role] [list $drain g$device $source $bulk]]
    }
    lappend lines ".ends stage_offset"
    return [join $lines \n]
}

# Each point is VCN and a list of device=offset pairs
proc deck {kit corner devices points settle period tapLoad wireLoad} {
    set values [tulkin::kit::corner $kit $corner]
    set vdd [dict get $values vdd]
    set high [expr {$period / 2 - 50e-12}]
    set lines [list "* line offset study at $corner" \
        [tulkin::netlist::model_library $kit $corner] ".temp [dict get $values temp]" \
        [tulkin::netlist::stage $kit stage $devices] [offset_stage $kit $devices] \
        "vsupply vdd 0 $vdd" "vground vss 0 0" "vcontrol vcn 0 0" \
        [tulkin::netlist::replica $kit $devices] \
        "vinp inp 0 pulse(0 $vdd 0.1n 50p 50p $high $period)" \
        "vinn inn 0 pulse($vdd 0 0.1n 50p 50p $high $period)" \
        "xdf inp inn fdp fdn vcn vcp vdd vss stage" "cfdp fdp 0 $wireLoad" "cfdn fdn 0 $wireLoad"]

    # LINE
    set previous {fdp fdn}
    for {set k 0} {$k <= 8} {incr k} {
        set cell [expr {$k == 3 ? "stage_offset" : "stage"}]
        lappend lines "xs$k [join $previous] tp$k tn$k vcn vcp vdd vss $cell" \
            "ctp$k tp$k 0 $tapLoad" "ctn$k tn$k 0 $tapLoad"
        set previous [list tp$k tn$k]
    }
    lappend lines "xde [join $previous] edp edn vcn vcp vdd vss stage" "cedp edp 0 $wireLoad" "cedn edn 0 $wireLoad"

    # RUNS
    set from [expr {0.1e-9 + $settle * $period - 0.3e-9}]
    set stop [expr {0.1e-9 + ($settle + 1.75) * $period}]
    lappend lines ".control" "set num_threads=1"
    foreach {vcn offsets} $points {
        lappend lines "alter vcontrol dc = $vcn"
        foreach {device role drain gate source bulk} $::tulkin::line::stage_devices {
            set value [expr {[dict exists $offsets $device] ? [dict get $offsets $device] : 0}]
            lappend lines "alter v.xs3.vo$device dc = $value"
        }
        lappend lines "tran 5p $stop"
        set times {}
        for {set k 0} {$k <= 8} {incr k} {
            lappend lines "let d$k = v(tp$k) - v(tn$k)" "let t$k = -1" "meas tran t$k when d$k=0 rise=1 td=$from"
            lappend times "\$&t$k"
        }
        lappend lines "echo point $vcn [join $times]" "destroy all"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Crossings of taps 0 to 8 for each point, unwrapped so that each tap
# follows the one before
proc crossings {output period} {
    set result {}
    foreach line [split $output \n] {
        if {![string match "point *" $line]} continue
        set times [lrange $line 2 end]
        if {[llength $times] != 9 || [lsearch $times -1] >= 0} {
            error "a tap did not cross: $line"
        }
        set unwrapped [list [lindex $times 0]]
        foreach time [lrange $times 1 end] {
            while {$time < [lindex $unwrapped end]} {
                set time [expr {$time + $period}]
            }
            lappend unwrapped $time
        }
        lappend result $unwrapped
    }
    return $result
}

proc report {output period points} {
    set rows {}
    foreach unwrapped [crossings $output $period] {
        set line [expr {[lindex $unwrapped 8] - [lindex $unwrapped 0]}]
        set stages {}
        foreach early [lrange $unwrapped 0 end-1] late [lrange $unwrapped 1 end] {
            lappend stages [format %.0f [expr {($late - $early) * 1e12}]]
        }
        lappend rows [format "line %.0f ps, tap 4 %+.2f deg, stages %s" [expr {$line * 1e12}] \
            [expr {360.0 * ([lindex $unwrapped 4] - [lindex $unwrapped 0]) / $line - 180}] $stages]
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
if {$devicesFile eq "reference"} {
    set devices [dict get $kit kd_stage]
} else {
    source $devicesFile
}
set external [expr {[tulkin::kd::node_load $kit] * 1e-15}]
set wire [expr {[dict get $kit sizing stage_wire_ff] * 1e-15}]
set output [tulkin::util::ngspice $folder [deck $kit $corner $devices $points $settle $period $external $wire]]
report $output $period $points
