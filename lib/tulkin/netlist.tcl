namespace eval tulkin::netlist {}

# One device line as the kit's symbols netlist it, with the junction areas
# of a straight multi-finger device.
proc tulkin::netlist::device {kit name size nets} {
    set device [tulkin::kit::device $kit [dict get $size type]]
    set model [dict get $device model]
    dict with size {}
    set total [expr {$w * $nf}]
    set drains [expr {($nf + 1) / 2}]
    set sources [expr {($nf + 2) / 2}]
    set diffusion [dict get $device diffusion_um]
    return [format "x%s %s %s L=%g W=%g nf=%d ad=%g as=%g pd=%g ps=%g m=1" \
        $name [join $nets] $model $l $total $nf \
        [expr {$drains * $w * $diffusion}] [expr {$sources * $w * $diffusion}] \
        [expr {2 * $drains * ($w + $diffusion)}] [expr {2 * $sources * ($w + $diffusion)}]]
}

# The stage as a subcircuit, for characterisation decks.
proc tulkin::netlist::stage {kit name devices} {
    set lines [list ".subckt $name $::tulkin::line::stage_ports"]
    foreach {device role drain gate source bulk} $::tulkin::line::stage_devices {
        lappend lines [device $kit $device [dict get $devices $role] [list $drain $gate $source $bulk]]
    }
    lappend lines ".ends $name"
    return [join $lines \n]
}

# The replica that turns VCN into the head's bias, on net vcp or on another
# net that a deck names.
proc tulkin::netlist::replica {kit devices {bias vcp}} {
    set lines {}
    foreach {device role drain gate source bulk} $::tulkin::line::replica_devices {
        set nets [lmap net [list $drain $gate $source $bulk] {expr {$net eq "vcp" ? $bias : $net}}]
        lappend lines [device $kit $device [dict get $devices $role] $nets]
    }
    return [join $lines \n]
}

proc tulkin::netlist::model_library {kit corner} {
    set section [dict get [dict get $kit models sections] [dict get [tulkin::kit::corner $kit $corner] process]]
    return ".lib [dict get $kit models library] $section"
}
