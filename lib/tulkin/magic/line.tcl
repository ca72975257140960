# LINE

# One row of stage cells with the replica at its end. Neighbours are joined
# across the cell edge: the output track of the left cell steps through a
# metal1 jog onto the input track of the right cell, one core track away.
# Taps are labelled on the output track where the jog starts, because any wire
# added for a label loads the tap.
proc tulkin::magic::line {line frame plan cells} {
    lassign [dict get $plan rails] bottom top
    set middle [dict merge [dict get $frame middle] [dict get $frame gates]]
    set height [dict get $frame height]
    set rail [rule rail]
    set strip [rule strip]
    set wire1 [rule wire1]
    set wire2 [rule wire2]
    set ports [dict get $line ports]

    set name [dict get $line name]
    cellname create $name
    load $name

    # Placement
    set x 0
    set row {}
    foreach instance [dict get $line instances] {
        set cell [dict get $instance cell]
        box values 0 0 0 0
        getcell $cell child 0 0 parent $x 0
        identify [dict get $instance name]
        lappend row [dict merge $instance [list x $x]]
        incr x [dict get $cells $cell width]
    }
    set replica [dict get $line replica]
    box values 0 0 0 0
    getcell $replica child 0 0 parent $x 0
    identify xr
    incr x [dict get $cells $replica width]
    set width $x

    # Links and taps
    set count [llength $row]
    for {set k 0} {$k < $count} {incr k} {
        set here [lindex $row $k]
        set portX [dict get $cells [dict get $here cell] port_x]
        foreach {output input} [dict get $plan links] {
            set xo [expr {[dict get $here x] + [dict get $portX $output]}]
            set yo [dict get $middle $output]
            set yi [dict get $middle $input]
            set netOut [dict get $here nets $output]
            if {$k + 1 < $count} {
                set next [lindex $row $k+1]
                set netIn [dict get $next nets $input]
                set xi [expr {[dict get $next x] + [dict get $cells [dict get $next cell] port_x $input]}]
                if {$netOut eq $netIn} {
                    via1 $xo $yo
                    wire metal1 $wire1 $xo $yo $xo $yi
                    via1 $xo $yi
                    wire metal2 $wire2 $xo $yi $xi $yi
                } elseif {$netIn in $ports} {
                    centred metal2 $xi $yi [rule label] [rule label]
                    tag $netIn metal2 $xi $yi [expr {[lsearch $ports $netIn] + 1}]
                }
            }
            if {$netOut in $ports} {
                tag $netOut metal2 $xo $yo [expr {[lsearch $ports $netOut] + 1}]
            }
        }
    }

    # Inputs of the first cell
    set here [lindex $row 0]
    set portX [dict get $cells [dict get $here cell] port_x]
    foreach {output input} [dict get $plan links] {
        set net [dict get $here nets $input]
        if {$net ni $ports} {
            error "input $input of [dict get $here name] is on $net, which is no port of the line"
        }
        set xt [expr {[dict get $here x] + [dict get $portX $input]}]
        set yi [dict get $middle $input]
        centred metal2 $xt $yi [rule label] [rule label]
        tag $net metal2 $xt $yi [expr {[lsearch $ports $net] + 1}]
    }

    # Labels on the rails and the control lines
    set xl [expr {$strip + [rule port_margin]}]
    foreach net [concat $ports [dict get $line nets]] {
        set number [expr {[lsearch $ports $net] + 1}]
        if {$net eq $bottom} {
            centred metal1 $xl [expr {$rail / 2}] [rule label] [rule label]
            tag $net metal1 $xl [expr {$rail / 2}] $number
        } elseif {$net eq $top} {
            centred metal1 $xl [expr {$height - $rail / 2}] [rule label] [rule label]
            tag $net metal1 $xl [expr {$height - $rail / 2}] $number
        } elseif {$net in [dict get $plan through]} {
            centred metal2 $xl [dict get $middle $net] [rule label] [rule label]
            tag $net metal2 $xl [dict get $middle $net] $number
        }
    }

    save $name
    return [dict create width $width height $height]
}

# BUILD

proc tulkin::magic::build {plan} {
    setup [dict get $plan magic]
    dict for {cell slice} [dict get $plan slices] {
        dict set plan slices $cell stacks [stacks $cell $slice]
    }
    set frame [frame $plan]
    set cells {}
    dict for {cell slice} [dict get $plan slices] {
        dict set cells $cell [slice $cell $slice $frame $plan]
    }
    if {[dict exists $plan line]} {
        set line [dict get $plan line]
        dict set cells [dict get $line name] [line $line $frame $plan $cells]
    }
    writeall force
    foreach cell [dict get $plan write] {
        load $cell
        gds write [file join [dict get $plan folder] gds $cell.gds]
    }
    return $cells
}
