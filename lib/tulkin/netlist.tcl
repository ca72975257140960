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

# Device lines of a topology (name role drain gate source bulk) with the
# sizes of its roles. RENAMES maps a net to the one that the deck uses.
proc tulkin::netlist::elements {kit topology sizes {renames {}}} {
    set lines {}
    foreach {name role drain gate source bulk} $topology {
        set nets [lmap net [list $drain $gate $source $bulk] {expr {[dict exists $renames $net] ? [dict get $renames $net] : $net}}]
        lappend lines [device $kit $name [dict get $sizes $role] $nets]
    }
    return $lines
}

proc tulkin::netlist::model_library {kit corner} {
    set section [dict get [dict get $kit models sections] [dict get [tulkin::kit::corner $kit $corner] process]]
    return ".lib [dict get $kit models library] $section"
}
