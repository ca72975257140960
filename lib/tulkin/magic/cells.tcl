# FRAME

# Every cell of a row shares one frame: rails, tap strips, the well edge and
# the middle tracks sit at the same heights, so that cells abut in any order.
# NMOS and PMOS devices turn their gates towards the middle tracks, and their
# sources and drains run out to tracks beside the rails.
proc tulkin::magic::frame {plan} {
    set nmosLow 0
    set nmosHigh 0
    set pmosLow 0
    set pmosHigh 0
    set nmosTracks 1
    set pmosTracks 1
    lassign [dict get $plan rails] bottom top
    dict for {cell slice} [dict get $plan slices] {
        set nmosNets {}
        set pmosNets {}
        dict for {name device} [dict get $slice devices] {
            set layout [device_layout [dict merge $device [list name $name]]]
            set type [dict get $device type]
            if {$type eq "nmos"} {
                set nmosLow [expr {min($nmosLow, [dict get $layout low])}]
                set nmosHigh [expr {max($nmosHigh, [dict get $layout high])}]
            } else {
                set pmosLow [expr {min($pmosLow, [dict get $layout low])}]
                set pmosHigh [expr {max($pmosHigh, [dict get $layout high])}]
            }
            foreach terminal {drain source} {
                set net [dict get $device $terminal]
                if {$net in [list $bottom $top]} continue
                if {$type eq "nmos"} {
                    if {$net ni $nmosNets} {lappend nmosNets $net}
                } elseif {$net ni $pmosNets} {
                    lappend pmosNets $net
                }
            }
        }
        set nmosTracks [expr {max($nmosTracks, [llength $nmosNets])}]
        set pmosTracks [expr {max($pmosTracks, [llength $pmosNets])}]
    }

    set pitch [rule pitch]
    set rail [rule rail]
    set strip [rule strip]
    set trackMargin [rule track_margin]
    set deviceMargin [rule device_margin]
    set stripMargin [rule strip_margin]

    # NMOS half, upwards from the bottom rail
    set sidePitch [rule side_pitch]
    set y [expr {$rail + $trackMargin}]
    set nmosTrackY {}
    for {set i 0} {$i < $nmosTracks} {incr i} {
        lappend nmosTrackY [expr {$y + $i * $sidePitch}]
    }
    set nmosEdge [expr {[lindex $nmosTrackY end] + $deviceMargin - $nmosLow}]
    set ptap [expr {$nmosEdge + $nmosHigh + $stripMargin + [half $strip]}]

    # Middle tracks
    set y [expr {$ptap + [half $strip] + $trackMargin}]
    set middle {}
    foreach net [dict get $plan middle] {
        if {$net ne "-"} {
            dict set middle $net $y
        }
        incr y $pitch
    }
    set ntap [expr {$y - $pitch + $trackMargin + [half $strip]}]
    set well [expr {$ntap - [half $strip] - [rule well_margin]}]

    # PMOS half, up to the top rail
    set pmosEdge [expr {$ntap + [half $strip] + $stripMargin - $pmosLow}]
    set y [expr {$pmosEdge + $pmosHigh + $deviceMargin}]
    set pmosTrackY {}
    for {set i 0} {$i < $pmosTracks} {incr i} {
        lappend pmosTrackY [expr {$y + $i * $sidePitch}]
    }
    set height [expr {[lindex $pmosTrackY end] + $trackMargin + $rail}]

    return [dict create nmos_tracks $nmosTrackY nmos_edge $nmosEdge ptap $ptap \
        middle $middle ntap $ntap well $well pmos_edge $pmosEdge \
        pmos_tracks $pmosTrackY height $height]
}

# STAGE AND REPLICA CELLS

proc tulkin::magic::slice {cell slice frame plan} {
    lassign [dict get $plan rails] bottom top
    set through [dict get $plan through]
    set middle [dict get $frame middle]
    set strip [rule strip]
    set pitch [rule pitch]
    set wire1 [rule wire1]
    set wire2 [rule wire2]
    set portPitch [rule port_pitch]
    set portMargin [rule port_margin]
    set deviceGap [rule device_gap]
    set channelMargin [rule channel_margin]
    set rail [rule rail]
    set height [dict get $frame height]

    cellname create $cell
    load $cell

    # Device layouts
    set layouts {}
    dict for {name device} [dict get $slice devices] {
        dict set layouts $name [device_layout [dict merge $device [list name $name]]]
    }

    # Placement along x: input ports, device pairs with their channels, output ports
    set left [dict get $slice left]
    set right [dict get $slice right]
    set portX {}
    if {[llength $left]} {
        set x [expr {$strip + $portMargin}]
        foreach net [lreverse $left] {
            dict set portX $net $x
            incr x $portPitch
        }
        set x [expr {$x - $portPitch + $portMargin}]
    } else {
        set x [expr {$strip + $portMargin}]
    }
    set channels [dict get $slice channels]
    set placed {}
    set channelX {}
    set index 0
    foreach pair [dict get $slice slots] {
        set slotWidth 0
        foreach name $pair {
            set slotWidth [expr {max($slotWidth, [dict get $layouts $name width])}]
        }
        foreach name $pair {
            dict set placed $name [expr {$x + ($slotWidth - [dict get $layouts $name width]) / 2}]
        }
        incr x $slotWidth
        set inChannel {}
        foreach {net after} $channels {
            if {$after == $index} {
                lappend inChannel $net
            }
        }
        if {[llength $inChannel]} {
            incr x $channelMargin
            foreach net $inChannel {
                dict set channelX $net $x
                incr x $pitch
            }
            set x [expr {$x - $pitch + $channelMargin}]
        } else {
            incr x $deviceGap
        }
        incr index
    }
    set x [expr {$x - $deviceGap}]
    if {[llength $right]} {
        set x [expr {$x + $portMargin}]
        foreach net $right {
            dict set portX $net $x
            incr x $portPitch
        }
        set width [expr {$x - $portPitch + $portMargin + $strip}]
    } else {
        set width [expr {$x + $portMargin + $strip}]
    }

    # Rails, tap strips, edge columns and well
    rail ptap 0 $width 0 $rail
    rail ntap 0 $width [expr {$height - $rail}] $height
    set ptap [dict get $frame ptap]
    set ntap [dict get $frame ntap]
    strip ptap 0 $width $ptap
    strip ntap 0 $width $ntap
    foreach xc [list [half $strip] [expr {$width - [half $strip]}]] {
        column ptap $xc [expr {$rail / 2}] $ptap
        column ntap $xc $ntap [expr {$height - $rail / 2}]
    }
    set margin [rule well_margin]
    fill nwell [expr {-$margin}] [dict get $frame well] [expr {$width + $margin}] [expr {$height + $margin}]

    # Track order. Outputs take the tracks next to the devices, so that their
    # columns and channels stay short, and the internal nets the outer ones.
    set trackNets [dict create nmos {} pmos {}]
    dict for {name device} [dict get $slice devices] {
        set type [dict get $device type]
        foreach terminal {drain source} {
            set net [dict get $device $terminal]
            if {$net in [list $bottom $top] || $net in [dict get $trackNets $type]} continue
            dict lappend trackNets $type $net
        }
    }
    foreach type {nmos pmos} {
        set inner {}
        set outer {}
        foreach net [dict get $trackNets $type] {
            if {$net in $right} {
                lappend inner $net
            } else {
                lappend outer $net
            }
        }
        dict set trackNets $type [expr {$type eq "nmos" ? [concat $outer [lreverse $inner]] : [concat $inner $outer]}]
    }

    # Devices, with sources and drains run out to their tracks
    set points [dict create]
    dict for {name device} [dict get $slice devices] {
        set layout [dict get $layouts $name]
        set type [dict get $device type]
        set x0 [dict get $placed $name]
        set y0 [dict get $frame ${type}_edge]
        foreach unit [dict get $layout units] {
            lassign $unit unitCell dx dy
            box values 0 0 0 0
            getcell $unitCell child 0 0 parent [expr {$x0 + $dx}] [expr {$y0 + $dy}]
        }
        set railNet [expr {$type eq "nmos" ? $bottom : $top}]
        set railY [expr {$type eq "nmos" ? $rail / 2 : $height - $rail / 2}]
        foreach column [dict get $layout columns] {
            lassign $column net rect
            lassign [shift $rect $x0 $y0] x1 y1 x2 y2
            set xc [expr {($x1 + $x2) / 2}]
            if {$net eq $railNet} {
                if {$type eq "nmos"} {
                    fill metal1 $x1 $railY $x2 $y1
                } else {
                    fill metal1 $x1 $y2 $x2 $railY
                }
                continue
            }
            set y [lindex [dict get $frame ${type}_tracks] [lsearch [dict get $trackNets $type] $net]]
            if {$type eq "nmos"} {
                fill metal1 $x1 $y $x2 $y1
            } else {
                fill metal1 $x1 $y2 $x2 $y
            }
            via1 $xc $y
            dict lappend points $type:$net $xc
        }

        # Gate pads joined along x, then one drop to the middle track
        set pads [dict get $layout gates]
        set bus {}
        foreach pad $pads {
            set bus [union $bus [shift $pad $x0 $y0]]
        }
        lassign $bus bx1 by1 bx2 by2
        fill metal1 $bx1 $by1 $bx2 $by2
        set pad [shift [lindex $pads [expr {[llength $pads] / 2}]] $x0 $y0]
        set xc [expr {([lindex $pad 0] + [lindex $pad 2]) / 2}]
        set gate [dict get $device gate]
        if {![dict exists $middle $gate]} {
            error "gate net $gate of $name has no middle track"
        }
        set y [dict get $middle $gate]
        wire metal1 $wire1 $xc [expr {($by1 + $by2) / 2}] $xc $y
        via1 $xc $y
        dict lappend points middle:$gate $xc
    }

    # Channels between the NMOS tracks, the middle and the PMOS tracks
    dict for {net xc} $channelX {
        set ys {}
        foreach type {nmos pmos} {
            set index [lsearch [dict get $trackNets $type] $net]
            if {$index >= 0} {
                set y [lindex [dict get $frame ${type}_tracks] $index]
                lappend ys $y
                dict lappend points $type:$net $xc
            }
        }
        if {[dict exists $middle $net]} {
            lappend ys [dict get $middle $net]
            dict lappend points middle:$net $xc
        }
        if {[llength $ys] < 2} {
            error "channel $net of $cell joins nothing"
        }
        set ys [lsort -integer $ys]
        wire metal1 $wire1 $xc [lindex $ys 0] $xc [lindex $ys end]
        foreach y $ys {
            via1 $xc $y
        }
    }

    # Tracks
    dict for {net x} $portX {
        dict lappend points middle:$net $x
    }
    dict for {key xs} $points {
        lassign [split $key :] type net
        if {$type eq "middle"} {
            if {$net in $through} continue
            set y [dict get $middle $net]
        } else {
            set y [lindex [dict get $frame ${type}_tracks] [lsearch [dict get $trackNets $type] $net]]
        }
        set xs [lsort -integer $xs]
        wire metal2 $wire2 [lindex $xs 0] $y [lindex $xs end] $y
    }
    foreach net $through {
        set y [dict get $middle $net]
        fill metal2 0 [expr {$y - [half $wire2]}] $width [expr {$y + [half $wire2]}]
    }

    # Labels
    set number 0
    foreach net [dict get $slice ports] {
        incr number
        if {[dict exists $portX $net]} {
            tag $net metal2 [dict get $portX $net] [dict get $middle $net] $number
        } elseif {$net in $through} {
            tag $net metal2 [expr {$strip + $portMargin}] [dict get $middle $net] $number
        } elseif {$net eq $bottom} {
            tag $net metal1 [expr {$width / 2}] [expr {$rail / 2}] $number
        } elseif {$net eq $top} {
            tag $net metal1 [expr {$width / 2}] [expr {$height - $rail / 2}] $number
        } else {
            error "port $net of $cell has no place"
        }
    }
    foreach net [dict get $slice nets] {
        foreach type {nmos pmos} {
            if {[dict exists $points $type:$net]} {
                set y [lindex [dict get $frame ${type}_tracks] [lsearch [dict get $trackNets $type] $net]]
                tag $net metal2 [lindex [lsort -integer [dict get $points $type:$net]] 0] $y
                break
            }
        }
    }

    save $cell
    return [dict create width $width height $height port_x $portX]
}
