namespace eval tulkin::netlist {}

# The parameters of one device as the kit's models take them. The kit's
# instance template names them: {W} the total width of all fingers, {w} one
# finger's, {l}, {nf}, and the junction areas and perimeters {ad} {as} {pd}
# {ps} of a straight multi-finger device with the kit's diffusion length.
proc tulkin::netlist::parameters {device w l nf} {
    set total [expr {$w * $nf}]
    set map [list {{W}} [format %g $total] {{w}} [format %g $w] {{l}} [format %g $l] {{nf}} $nf]
    set template [dict get $device instance]
    if {[regexp {\{(ad|as|pd|ps)\}} $template]} {
        set diffusion [dict get $device diffusion_um]
        set drains [expr {($nf + 1) / 2}]
        set sources [expr {($nf + 2) / 2}]
        lappend map {{ad}} [format %g [expr {$drains * $w * $diffusion}]] \
            {{as}} [format %g [expr {$sources * $w * $diffusion}]] \
            {{pd}} [format %g [expr {2 * $drains * ($w + $diffusion)}]] \
            {{ps}} [format %g [expr {2 * $sources * ($w + $diffusion)}]]
    }
    set text [string map $map $template]
    if {[regexp {\{[^\}]*\}} $text unknown]} {
        error "the kit's instance template holds an unknown field $unknown"
    }
    return $text
}

# One device line as the kit's symbols netlist it.
proc tulkin::netlist::device {kit name size nets} {
    set device [tulkin::kit::device $kit [dict get $size type]]
    dict with size {}
    return "x$name [join $nets] [dict get $device model] [parameters $device $w $l $nf]"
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
