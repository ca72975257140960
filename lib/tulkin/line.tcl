namespace eval tulkin::line {
    variable stage_ports {inp inn outp outn vcn vcp vdd vss}

    # name role drain gate source bulk
    variable stage_devices {
        mt   tail     ts   vcn  vss vss
        mh   head     hs   vcp  vdd vdd
        mna  switch_n outn inp  ts  vss
        mpa  switch_p outn inp  hs  vdd
        mnb  switch_n outp inn  ts  vss
        mpb  switch_p outp inn  hs  vdd
        mnka keeper_n outn outp ts  vss
        mpka keeper_p outn outp hs  vdd
        mnkb keeper_n outp outn ts  vss
        mpkb keeper_p outp outn hs  vdd
    }

    # VCP comes from VCN through a copy of the tail into a diode-connected head.
    variable replica_devices {
        mrn replica_n vcp vcn vss vss
        mrp replica_p vcp vcp vdd vdd
    }
}

proc tulkin::line::line_ports {taps} {
    set ports {inp inn vcn vdd vss}
    for {set k 0} {$k <= $taps} {incr k} {
        lappend ports tp$k tn$k
    }
    return $ports
}

# The row from left to right: a front stage, stages 0 to TAPS, and the dummy
# that loads the last stage. The front stage takes the input, so that stage 0
# is driven by a starved edge like every later stage and tap 0 has the edge
# rate of tap 8. Each entry is a dict with the instance name, its stage cell,
# the device sizes that cell is drawn with, and its nets.
proc tulkin::line::instances {sizing} {
    set taps [dict get $sizing taps]
    set target [dict get $sizing target]
    set row {}
    lappend row [list xdf {inp inp inn inn outp fdp outn fdn}]
    set previous {fdp fdn}
    for {set k 0} {$k <= $taps} {incr k} {
        lappend row [list xs$k [list inp [lindex $previous 0] inn [lindex $previous 1] outp tp$k outn tn$k]]
        set previous [list tp$k tn$k]
    }
    lappend row [list xde [list inp tp$taps inn tn$taps outp edp outn edn]]

    set cells [dict create]
    set result {}
    foreach entry $row {
        lassign $entry instance nets
        set devices [dict get $sizing devices]
        set cell [cell_name $target $devices cells]
        dict set nets vcn vcn
        dict set nets vcp vcp
        dict set nets vdd vdd
        dict set nets vss vss
        lappend result [dict create name $instance cell $cell devices $devices nets $nets]
    }
    return $result
}

# Stages with equal sizes share one cell. The first is TARGET_stage.
proc tulkin::line::cell_name {target devices cellsVariable} {
    upvar 1 $cellsVariable cells
    set stageDevices {}
    foreach {name role drain gate source bulk} $::tulkin::line::stage_devices {
        dict set stageDevices $role [dict get $devices $role]
    }
    dict for {cell known} $cells {
        if {$known eq $stageDevices} {
            return $cell
        }
    }
    set count [dict size $cells]
    set cell [expr {$count == 0 ? "${target}_stage" : "${target}_stage_v$count"}]
    dict set cells $cell $stageDevices
    return $cell
}

# The distinct stage cells of the row, each with its device sizes.
proc tulkin::line::cells {sizing} {
    set cells [dict create]
    foreach instance [instances $sizing] {
        dict set cells [dict get $instance cell] [dict get $instance devices]
    }
    return $cells
}

proc tulkin::line::load_sizing {path} {
    if {![file exists $path]} {
        error "no sizing file $path (run tulkin size first)"
    }
    set interpreter [interp create]
    try {
        $interpreter eval [list source $path]
        set sizing [$interpreter eval {set sizing}]
    } finally {
        interp delete $interpreter
    }
    return $sizing
}
