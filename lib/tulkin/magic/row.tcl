# FRAME

# Every cell of the row shares one frame, so that rails, tracks, tap strips
# and the well edge line up when cells abut in any order. Outer rows hold the
# devices gated from a through track (tail, head and the replica), inner rows
# the switches and keepers. The core between the inner rows carries the
# middle tracks and the tap strips that close both halves.
proc tulkin::magic::frame {plan} {
    set rows {nmos_rail nmos_outer nmos_inner pmos_inner pmos_outer pmos_rail}
    foreach row $rows {
        dict set low $row 0
        dict set high $row 0
        dict set counts $row 1
    }
    set gateNets [dict create nmos {} pmos {}]
    set railGates [dict create nmos {} pmos {}]
    dict for {cell slice} [dict get $plan slices] {
        set sides [side_nets $slice $plan]
        foreach row $rows {
            if {[dict exists $sides $row]} {
                dict set counts $row [expr {max([dict get $counts $row], [llength [dict get $sides $row]])}]
            }
        }
        dict for {name device} [dict get $slice devices] {
            set type [dict get $device type]
            set gate [dict get $device gate]
            if {$name in [dict get $slice outer]} {
                lassign [dict get $slice stacks $name] layout second
                if {$second ne ""} {
                    dict set low ${type}_rail [expr {min([dict get $low ${type}_rail], [dict get $second low])}]
                    dict set high ${type}_rail [expr {max([dict get $high ${type}_rail], [dict get $second high])}]
                    if {$gate ni [dict get $railGates $type]} {
                        dict lappend railGates $type $gate
                    }
                }
                set row ${type}_outer
                set bottomY [dict get $layout low]
                set topY [dict get $layout high]
                if {$gate ni [dict get $gateNets $type]} {
                    dict lappend gateNets $type $gate
                }
            } else {
                set row ${type}_inner
                lassign [dict get [unit_layout $type [dict get $device w] [dict get $device l]] extent] left bottomY right topY
            }
            dict set low $row [expr {min([dict get $low $row], $bottomY)}]
            dict set high $row [expr {max([dict get $high $row], $topY)}]
        }
    }

    set pitch [rule pitch]
    set sidePitch [rule side_pitch]
    set rail [rule rail]
    set strip [rule strip]
    set trackMargin [rule track_margin]
    set deviceMargin [rule device_margin]
    set stripMargin [rule strip_margin]
    set coreMargin [rule core_margin]
    set tracks [dict create]
    set gates [dict create]
    set seconds [dict create]

    # NMOS half, up from the bottom rail
    set y [expr {$rail + $trackMargin}]
    if {[llength [dict get $railGates nmos]]} {
        foreach net [dict get $railGates nmos] {
            dict set seconds $net $y
            incr y $pitch
        }
        dict set edges nmos_rail [expr {$y - $pitch + $trackMargin - [dict get $low nmos_rail]}]
        set y [expr {[dict get $edges nmos_rail] + [dict get $high nmos_rail] + $deviceMargin}]
    }
    dict set tracks nmos_outer [ladder $y $sidePitch [dict get $counts nmos_outer]]
    dict set edges nmos_outer [expr {[lindex [dict get $tracks nmos_outer] end] + $deviceMargin - [dict get $low nmos_outer]}]
    set y [expr {[dict get $edges nmos_outer] + [dict get $high nmos_outer] + $trackMargin}]
    foreach net [dict get $gateNets nmos] {
        dict set gates $net $y
        incr y $pitch
    }
    dict set tracks nmos_inner [ladder $y $sidePitch [dict get $counts nmos_inner]]
    dict set edges nmos_inner [expr {[lindex [dict get $tracks nmos_inner] end] + $deviceMargin - [dict get $low nmos_inner]}]

    # Core
    set bottom [expr {[dict get $edges nmos_inner] + [dict get $high nmos_inner]}]
    set y [expr {$bottom + $coreMargin}]
    set middle [dict create]
    set corePitch [rule core_pitch]
    foreach net [dict get $plan middle] {
        if {$net ne "-"} {
            dict set middle $net $y
        }
        incr y $corePitch
    }
    set top [expr {max($y - $corePitch + $coreMargin, $bottom + 2 * $stripMargin + $strip + [rule strip_gap])}]
    set ptap [expr {$bottom + $stripMargin + [half $strip]}]
    set ntap [expr {$top - $stripMargin - [half $strip]}]
    set well [expr {$ntap - [half $strip] - [rule well_margin]}]

    # PMOS half, up to the top rail
    dict set edges pmos_inner [expr {$top - [dict get $low pmos_inner]}]
    set y [expr {[dict get $edges pmos_inner] + [dict get $high pmos_inner] + $deviceMargin}]
    dict set tracks pmos_inner [ladder $y $sidePitch [dict get $counts pmos_inner]]
    set y [expr {[lindex [dict get $tracks pmos_inner] end] + $pitch}]
    foreach net [dict get $gateNets pmos] {
        dict set gates $net $y
        incr y $pitch
    }
    dict set edges pmos_outer [expr {$y - $pitch + $trackMargin - [dict get $low pmos_outer]}]
    set y [expr {[dict get $edges pmos_outer] + [dict get $high pmos_outer] + $deviceMargin}]
    dict set tracks pmos_outer [ladder $y $sidePitch [dict get $counts pmos_outer]]
    set y [expr {[lindex [dict get $tracks pmos_outer] end] + $trackMargin}]
    if {[llength [dict get $railGates pmos]]} {
        dict set edges pmos_rail [expr {$y - $trackMargin + $deviceMargin - [dict get $low pmos_rail]}]
        set y [expr {[dict get $edges pmos_rail] + [dict get $high pmos_rail] + $trackMargin}]
        foreach net [dict get $railGates pmos] {
            dict set seconds $net $y
            incr y $pitch
        }
        set y [expr {$y - $pitch + $trackMargin}]
    }
    set height [expr {$y + $rail}]

    return [dict create tracks $tracks edges $edges gates $gates seconds $seconds middle $middle \
        ptap $ptap ntap $ntap well $well height $height]
}

proc tulkin::magic::ladder {start step count} {
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lappend result [expr {$start + $i * $step}]
    }
    return $result
}

# Nets of a cell on the tracks beside each row, in order of appearance.
# Outer devices take every source and drain off the rails, inner devices their
# sources alone, because their drains rise into the core. A stacked device
# also takes its rail net, which the row beside the rail cuts off.
proc tulkin::magic::side_nets {slice plan} {
    set rails [dict get $plan rails]
    set result [dict create nmos_outer {} nmos_inner {} pmos_inner {} pmos_outer {}]
    dict for {name device} [dict get $slice devices] {
        set type [dict get $device type]
        if {$name in [dict get $slice outer]} {
            set row ${type}_outer
            set terminals {drain source}
            set stacked [expr {[llength [dict get $slice stacks $name]] > 1}]
        } else {
            set row ${type}_inner
            set terminals {source}
            set stacked 0
        }
        foreach terminal $terminals {
            set net [dict get $device $terminal]
            if {($net ni $rails || $stacked) && $net ni [dict get $result $row]} {
                dict lappend result $row $net
            }
        }
    }
    return $result
}

# Outer devices in one row, or in two when one row would be wider than the
# switches, keepers and output ports, so that the small devices set the cell
# width. The second row lies beside the rail with its gates towards it.
proc tulkin::magic::stacks {cell slice} {
    set devices [dict get $slice devices]
    set units [dict create]
    foreach {pair side} [dict get $slice slots] {
        foreach name $pair {
            set device [dict get $devices $name]
            dict set units $name [unit_layout [dict get $device type] [dict get $device w] [dict get $device l]]
        }
    }
    set inner 0
    if {[dict size $units]} {
        set block [block $cell $slice $units]
        set right [dict get $slice right]
        set inner [expr {[dict get $block right] - [dict get $block left]}]
        if {[llength $right]} {
            set inner [expr {$inner + 2 * [rule port_margin] + ([llength $right] - 1) * [rule port_pitch]}]
        }
    }
    set result [dict create]
    foreach name [dict get $slice outer] {
        set device [dict get $devices $name]
        set layout [device_layout $device]
        set nf [dict get $device nf]
        if {$inner > 0 && $nf > 1 && [dict get $layout width] > $inner} {
            set near [device_layout [dict replace $device nf [expr {($nf + 1) / 2}]]]
            set far [device_layout [dict replace $device nf [expr {$nf / 2}]] 1]
            dict set result $name [list $near $far]
        } else {
            dict set result $name [list $layout]
        }
    }
    return $result
}

# INNER BLOCK

# Switches and keepers as single fingers, NMOS below PMOS, one slot of the
# plan per inverter with the side of its first drain. Further fingers of a
# slot alternate, so that they share drains and sources. A drain rises halfway
# to the next finger, where one riser serves facing drains of one net.
# Returns the finger positions with their drain sides, the risers and the
# extent along x.
proc tulkin::magic::block {cell slice units} {
    set devices [dict get $slice devices]
    set space [rule route_space]
    set cut [rule track_via]
    set halfCut [half $cut]

    set positions {}
    foreach {pair first} [dict get $slice slots] {
        if {$first ni {left right}} {
            error "slot {$pair} of $cell has drain side '$first' (left or right)"
        }
        set count 0
        set types {}
        foreach name $pair {
            set type [dict get $devices $name type]
            if {$type in $types} {
                error "slot {$pair} of $cell holds two $type devices"
            }
            lappend types $type
            set count [expr {max($count, [dict get $devices $name nf])}]
        }
        set other [expr {$first eq "left" ? "right" : "left"}]
        for {set i 0} {$i < $count} {incr i} {
            set position {}
            foreach name $pair {
                if {$i < [dict get $devices $name nf]} {
                    dict set position [dict get $devices $name type] [list $name [expr {$i % 2 ? $other : $first}]]
                }
            }
            lappend positions $position
        }
    }

    # Least riser offsets beside each gate pad
    foreach name [dict keys $units] {
        lassign [dict get $units $name gate] gx1 - gx2
        dict set offsets $name [list [expr {$gx1 - $space - $halfCut}] [expr {$gx2 + $space + $halfCut}]]
    }

    set xs {}
    set risers [dict create]
    set x 0
    set count [llength $positions]
    for {set g 0} {$g < $count} {incr g} {
        lappend xs $x
        set here [lindex $positions $g]
        set next [expr {$g + 1 < $count ? [lindex $positions $g+1] : {}}]
        set step 0
        set nets {}
        set reach 0
        set clear 0
        set gap [rule unit_gap]
        foreach type {nmos pmos} {
            foreach {position want} [list $here right $next left] {
                if {[dict exists $position $type] && [lindex [dict get $position $type] 1] eq $want} {
                    set gap [rule finger_gap]
                }
            }
        }
        foreach type {nmos pmos} {
            set a [expr {[dict exists $here $type] ? [dict get $here $type] : ""}]
            set b [expr {[dict exists $next $type] ? [dict get $next $type] : ""}]
            lassign $a nameA sideA
            lassign $b nameB sideB
            if {$a ne ""} {
                set step [expr {max($step, [lindex [dict get $units $nameA extent] 2] - [lindex [dict get $units $nameA extent] 0] + $gap)}]
            }
            if {$a ne "" && $b ne ""} {
                set step [expr {max($step, [lindex [dict get $units $nameA extent] 2] - [lindex [dict get $units $nameB extent] 0] + $gap)}]
            }
            if {$a ne "" && $sideA eq "right"} {
                lappend nets [dict get $devices $nameA drain]
                set reach [expr {max($reach, [lindex [dict get $offsets $nameA] 1])}]
                if {$b ne "" && $sideB ne "left"} {
                    set clear [expr {max($clear, $halfCut + $space - [lindex [dict get $units $nameB left] 0])}]
                }
            }
            if {$b ne "" && $sideB eq "left"} {
                lappend nets [dict get $devices $nameB drain]
                set reach [expr {max($reach, -[lindex [dict get $offsets $nameB] 0])}]
                if {$a ne "" && $sideA ne "right"} {
                    set clear [expr {max($clear, $halfCut + $space + [lindex [dict get $units $nameA right] 2])}]
                }
            }
        }
        if {[llength [lsort -unique $nets]] > 1} {
            set step [expr {max($step, 2 * $reach + $cut + $space)}]
        } else {
            set step [expr {max($step, 2 * $reach, 2 * $clear)}]
        }
        set step [expr {$step + $step % 2}]
        foreach type {nmos pmos} {
            foreach {position offset want} [list $here 0 right $next $step left] {
                if {![dict exists $position $type]} continue
                lassign [dict get $position $type] name side
                if {$side ne $want} continue
                if {[llength [lsort -unique $nets]] > 1} {
                    set riser [expr {$want eq "right" ? $reach : $step - $reach}]
                } else {
                    set riser [expr {$step / 2}]
                }
                dict set risers [expr {$g + ($offset ? 1 : 0)}],$type [expr {$x + $riser}]
            }
        }
        incr x $step
    }

    # Drains on the left of the first fingers
    foreach type {nmos pmos} {
        set position [lindex $positions 0]
        if {[dict exists $position $type] && [lindex [dict get $position $type] 1] eq "left"} {
            set name [lindex [dict get $position $type] 0]
            set width [expr {[lindex [dict get $units $name extent] 2] - [lindex [dict get $units $name extent] 0] + [rule finger_gap]}]
            dict set risers 0,$type [expr {-max(-[lindex [dict get $offsets $name] 0], $width / 2)}]
        }
    }

    set left 0
    set right 0
    foreach position $positions x $xs {
        dict for {type entry} $position {
            lassign [dict get $units [lindex $entry 0] extent] ex1 - ex2
            set left [expr {min($left, $x + $ex1)}]
            set right [expr {max($right, $x + $ex2)}]
        }
    }
    dict for {key x} $risers {
        set left [expr {min($left, $x - $halfCut)}]
        set right [expr {max($right, $x + $halfCut)}]
    }
    return [dict create positions $positions xs $xs risers $risers left $left right $right]
}

# STAGE AND REPLICA CELLS

proc tulkin::magic::slice {cell slice frame plan} {
    set rails [dict get $plan rails]
    lassign $rails bottom top
    set through [dict get $plan through]
    set middle [dict get $frame middle]
    set gates [dict get $frame gates]
    set tracks [dict get $frame tracks]
    set edges [dict get $frame edges]
    set strip [rule strip]
    set pitch [rule pitch]
    set routeWidth [rule route]
    set trackWidth [rule track]
    set portPitch [rule port_pitch]
    set portMargin [rule port_margin]
    set deviceGap [rule device_gap]
    set channelMargin [rule channel_margin]
    set space [rule route_space]
    set rail [rule rail]
    set height [dict get $frame height]
    set devices [dict get $slice devices]
    set outer [dict get $slice outer]

    set inner {}
    foreach name [dict keys $devices] {
        if {$name in $outer} continue
        if {$name ni [concat {*}[dict get $slice slots]]} {
            error "device $name of $cell has no place in the plan"
        }
        lappend inner $name
    }

    # Fingers with the drain on either side, generated before the cell is
    # opened, because the generator loads each new device cell for editing
    set units [dict create]
    set fingers [dict create]
    foreach name $inner {
        set device [dict get $devices $name]
        foreach side {left right} {
            dict set fingers $name,$side [unit_layout [dict get $device type] [dict get $device w] [dict get $device l] $side]
        }
        dict set units $name [dict get $fingers $name,right]
    }
    set block [block $cell $slice $units]

    # Outer rows
    set layouts [dict create]
    set rowWidth [dict create nmos 0 pmos 0]
    foreach name $outer {
        set device [dict get $devices $name]
        set layout [lindex [dict get $slice stacks $name] 0]
        dict set layouts $name $layout
        set type [dict get $device type]
        if {[dict get $rowWidth $type] > 0} {
            dict incr rowWidth $type $deviceGap
        }
        dict incr rowWidth $type [dict get $layout width]
    }

    # Placement along x. The outer rows and the block sit flush right, and the
    # output ports follow the block inside the core, where the rows leave room.
    set right [dict get $slice right]
    set portsWidth [expr {[llength $right] ? 2 * $portMargin + ([llength $right] - 1) * $portPitch : 0}]
    set blockWidth [expr {[dict get $block right] - [dict get $block left]}]
    set xd [expr {$strip + $portMargin}]
    set contentRight [expr {$xd + max([dict get $rowWidth nmos], [dict get $rowWidth pmos], $blockWidth + $portsWidth)}]
    set blockX [expr {$contentRight - $portsWidth - [dict get $block right]}]

    set portX {}
    set x $xd
    foreach net [lreverse [dict get $slice left]] {
        dict set portX $net $x
        incr x $portPitch
    }
    set x [expr {$contentRight - $portsWidth + $portMargin}]
    foreach net $right {
        dict set portX $net $x
        incr x $portPitch
    }

    # Nets on more than one side track rise beside the rows, in channels that
    # they share where their spans do not overlap
    set sides [side_nets $slice $plan]
    set spans [dict create]
    dict for {row nets} $sides {
        foreach net $nets {
            dict lappend spans $net [lindex [dict get $tracks $row] [lsearch $nets $net]]
        }
    }
    set seconds [dict get $frame seconds]
    dict for {name device} $devices {
        set gate [dict get $device gate]
        if {$name ni $outer} continue
        if {[llength [dict get $slice stacks $name]] > 1} {
            dict lappend spans $gate [dict get $gates $gate] [dict get $seconds $gate]
        } elseif {[dict exists $spans $gate]} {
            dict lappend spans $gate [dict get $gates $gate]
        }
    }
    set railY [dict create $bottom [expr {$rail / 2}] $top [expr {$height - $rail / 2}]]
    dict for {net y} $railY {
        if {[dict exists $spans $net]} {
            dict lappend spans $net $y
        }
    }
    set channels {}
    set riserX [dict create]
    set reach [expr {[half [rule track_via_metal]] + $space}]
    dict for {net ys} $spans {
        set ys [lsort -integer -unique $ys]
        if {[llength $ys] < 2} continue
        dict set spans $net $ys
        set low [expr {[lindex $ys 0] - $reach}]
        set high [expr {[lindex $ys end] + $reach}]
        set index 0
        foreach taken $channels {
            set free 1
            foreach span $taken {
                if {$low < [lindex $span 1] && [lindex $span 0] < $high} {
                    set free 0
                }
            }
            if {$free} break
            incr index
        }
        if {$index == [llength $channels]} {
            lappend channels {}
        }
        lset channels $index [concat [lindex $channels $index] [list [list $low $high]]]
        dict set riserX $net [expr {$contentRight + $channelMargin + $index * $pitch}]
    }
    set width [expr {$contentRight + $strip}]
    if {[llength $channels]} {
        set width [expr {$contentRight + 2 * $channelMargin + ([llength $channels] - 1) * $pitch + $strip}]
    }

    cellname create $cell
    load $cell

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

    # Outer devices, sources and drains to the rail or to the track beside it
    set points [dict create]
    set rowX [dict create]
    foreach type {nmos pmos} {
        dict set rowX $type [expr {$contentRight - [dict get $rowWidth $type]}]
    }
    foreach name $outer {
        set device [dict get $devices $name]
        set type [dict get $device type]
        set gate [dict get $device gate]
        set x0 [dict get $rowX $type]
        dict incr rowX $type [expr {[dict get $layouts $name width] + $deviceGap}]
        set railNet [expr {$type eq "nmos" ? $bottom : $top}]
        set stacked [expr {[llength [dict get $slice stacks $name]] > 1}]
        set nets [dict get $sides ${type}_outer]
        set row 0
        foreach layout [dict get $slice stacks $name] {
            set y0 [dict get $edges ${type}_[expr {$row ? "rail" : "outer"}]]
            foreach unit [dict get $layout units] {
                lassign $unit unitCell dx dy
                box values 0 0 0 0
                getcell $unitCell child 0 0 parent [expr {$x0 + $dx}] [expr {$y0 + $dy}]
            }
            foreach pad [dict get $layout pads] {
                fill local {*}[shift $pad $x0 $y0]
            }

            # Sources and drains to the rail or to the tracks, which lie
            # between the rows of a stacked device
            foreach column [dict get $layout columns] {
                lassign $column net rect
                lassign [shift $rect $x0 $y0] x1 y1 x2 y2
                if {$net eq $railNet && !$stacked} {
                    set y [dict get $railY $net]
                } else {
                    set y [lindex [dict get $tracks ${type}_outer] [lsearch $nets $net]]
                }
                if {($type eq "nmos") != $row} {
                    fill route $x1 $y $x2 $y1
                } else {
                    fill route $x1 $y2 $x2 $y
                }
                if {$net ne $railNet || $stacked} {
                    set xc [expr {($x1 + $x2) / 2}]
                    track_via $xc $y
                    dict lappend points ${type}_outer:$net $xc
                }
            }

            # Gate pads joined along x, then one drop to the gate track
            set pads [dict get $layout gates]
            lassign [shift [dict get $layout bus] $x0 $y0] bx1 by1 bx2 by2
            fill route $bx1 $by1 $bx2 $by2
            set pad [shift [lindex $pads [expr {[llength $pads] / 2}]] $x0 $y0]
            set xc [expr {([lindex $pad 0] + [lindex $pad 2]) / 2}]
            set y [dict get [expr {$row ? $seconds : $gates}] $gate]
            wire route $routeWidth $xc [expr {($by1 + $by2) / 2}] $xc $y
            track_via $xc $y
            dict lappend points [expr {$row ? "second" : "gate"}]:$gate $xc
            incr row
        }
    }

    # Inner fingers. Sources run out to the track beside the row, drains
    # through a short bar to their riser, and gates and risers up or down
    # into the core.
    set requests {}
    set index 0
    foreach position [dict get $block positions] offset [dict get $block xs] {
        set x0 [expr {$blockX + $offset}]
        dict for {type entry} $position {
            lassign $entry name drainSide
            set device [dict get $devices $name]
            set unit [dict get $fingers $name,$drainSide]
            set y0 [dict get $edges ${type}_inner]
            box values 0 0 0 0
            getcell [dict get $unit cell] child 0 0 parent [expr {$x0 + [dict get $unit dx]}] [expr {$y0 + [dict get $unit dy]}]
            foreach pad [dict get $unit pads] {
                fill local {*}[shift $pad $x0 $y0]
            }
            set sideTerminals [expr {$drainSide eq "left" ? {left drain right source} : {left source right drain}}]
            foreach {side terminal} $sideTerminals {
                set net [dict get $device $terminal]
                lassign [shift [dict get $unit $side] $x0 $y0] x1 y1 x2 y2
                set xc [expr {($x1 + $x2) / 2}]
                if {$terminal eq "source"} {
                    set nets [dict get $sides ${type}_inner]
                    set y [lindex [dict get $tracks ${type}_inner] [lsearch $nets $net]]
                    if {$type eq "nmos"} {
                        fill route $x1 $y $x2 $y1
                    } else {
                        fill route $x1 $y2 $x2 $y
                    }
                    track_via $xc $y
                    dict lappend points ${type}_inner:$net $xc
                    continue
                }
                set xr [expr {$blockX + [dict get $block risers $index,$type]}]
                set h [half $routeWidth]
                if {$type eq "nmos"} {
                    set barY1 [expr {$y2 - $routeWidth}]
                    set barY2 $y2
                } else {
                    set barY1 $y1
                    set barY2 [expr {$y1 + $routeWidth}]
                }
                fill route [expr {min($x1, $xr - $h)}] $barY1 [expr {max($x2, $xr + $h)}] $barY2
                lappend requests $net $xr [expr {($barY1 + $barY2) / 2}] "drain of $name"
            }
            lassign [shift [dict get $unit gate] $x0 $y0] x1 y1 x2 y2
            lappend requests [dict get $device gate] [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] "gate of $name"
        }
        incr index
    }

    # Core verticals, one per net and x, with a via to the net's middle track
    set verticals [dict create]
    foreach {net xc y what} $requests {
        if {![dict exists $middle $net]} {
            error "$what is on $net, which has no middle track"
        }
        dict lappend verticals [list $net $xc] $y
    }
    dict for {key ys} $verticals {
        lassign $key net xc
        set y [dict get $middle $net]
        set ys [lsort -integer [concat $ys $y]]
        wire route $routeWidth $xc [lindex $ys 0] $xc [lindex $ys end]
        track_via $xc $y
        dict lappend points middle:$net $xc
    }

    # Risers
    dict for {net xr} $riserX {
        set ys [dict get $spans $net]
        wire route $routeWidth $xr [lindex $ys 0] $xr [lindex $ys end]
        foreach y $ys {
            if {![dict exists $railY $net] || $y != [dict get $railY $net]} {
                track_via $xr $y
            }
        }
        foreach key [dict keys $points *:$net] {
            dict lappend points $key $xr
        }
    }

    # Tracks
    dict for {net x} $portX {
        dict lappend points middle:$net $x
    }
    dict for {key xs} $points {
        lassign [split $key :] row net
        if {$row eq "gate"} {
            if {$net in $through} continue
            set y [dict get $gates $net]
        } elseif {$row eq "second"} {
            set y [dict get $seconds $net]
        } elseif {$row eq "middle"} {
            set y [dict get $middle $net]
        } else {
            set nets [dict get $sides $row]
            set y [lindex [dict get $tracks $row] [lsearch $nets $net]]
        }
        set xs [lsort -integer $xs]
        set x2 [expr {max([lindex $xs end], [lindex $xs 0] + [rule track_length] - $trackWidth)}]
        wire track $trackWidth [lindex $xs 0] $y $x2 $y
    }
    foreach net $through {
        set y [dict get $gates $net]
        fill track 0 [expr {$y - [half $trackWidth]}] $width [expr {$y + [half $trackWidth]}]
    }

    # Labels
    set number 0
    foreach net [dict get $slice ports] {
        incr number
        if {[dict exists $portX $net]} {
            tag $net track [dict get $portX $net] [dict get $middle $net] $number
        } elseif {$net in $through} {
            tag $net track $xd [dict get $gates $net] $number
        } elseif {$net eq $bottom} {
            tag $net route [expr {$width / 2}] [expr {$rail / 2}] $number
        } elseif {$net eq $top} {
            tag $net route [expr {$width / 2}] [expr {$height - $rail / 2}] $number
        } else {
            error "port $net of $cell has no place"
        }
    }
    foreach net [dict get $slice nets] {
        foreach row {nmos_inner pmos_inner nmos_outer pmos_outer} {
            if {[dict exists $points $row:$net]} {
                set y [lindex [dict get $tracks $row] [lsearch [dict get $sides $row] $net]]
                tag $net track [lindex [lsort -integer [dict get $points $row:$net]] 0] $y
                break
            }
        }
    }

    save $cell
    return [dict create width $width height $height port_x $portX]
}

# BUILD

proc tulkin::magic::build {plan} {
    setup [dict get $plan magic]
    dict for {cell slice} [dict get $plan slices] {
        dict set plan slices $cell stacks [stacks $cell $slice]
    }
    # A plan of composites alone has no row cells and no frame
    set frame {}
    if {[dict size [dict get $plan slices]]} {
        set frame [frame $plan]
    }
    set cells {}
    dict for {cell slice} [dict get $plan slices] {
        dict set cells $cell [slice $cell $slice $frame $plan]
    }
    foreach composite [dict get $plan composites] {
        dict set cells [dict get $composite name] [[dict get $composite draw] $composite $frame $plan $cells]
    }
    writeall force
    foreach cell [dict get $plan write] {
        load $cell
        gds write [file join [dict get $plan folder] gds $cell.gds]
    }
    return $cells
}
