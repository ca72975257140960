# The kit's generator draws each device as a cell of its own. Its terminals are
# read back from the saved cell, so no generator rule is repeated here.
proc tulkin::magic::device_cell {type w l nf {extra {}}} {
    variable kit
    variable devices
    set key [list $type $w $l $nf $extra]
    if {[dict exists $devices $key]} {
        return [dict get $devices $key]
    }
    set parameters [dict merge [dict get $kit generator] [dict get $kit gates $type] [list w $w l $l nf $nf] $extra]
    set cell [magic::gencell_makecell [dict get $kit $type] {*}$parameters]
    load $cell
    save $cell
    set geometry [read_geometry $cell.mag]
    dict set geometry cell $cell
    dict set devices $key $geometry
    return $geometry
}

proc tulkin::magic::read_geometry {path} {
    lassign [tech lambda] numerator denominator
    set factor [expr {double($denominator) / $numerator}]
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set rects [dict create]
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {
            set factor [expr {double($denominator) / $numerator * $a / $b}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [lmap v [list $x1 $y1 $x2 $y2] {expr {int(round($v * $factor))}}]
        }
    }

    # Outline and diffusion
    set extent {}
    set diff {}
    dict for {name list} $rects {
        if {$name in {checkpaint nwell properties labels}} continue
        foreach rect $list {
            set extent [union $extent $rect]
            if {[regexp {diff|^nmos$|^pmos$} $name]} {
                set diff [union $diff $rect]
            }
        }
    }
    if {$extent eq "" || $diff eq ""} {
        error "generated cell $path has no device"
    }

    # Terminals: vias over the diffusion are sources and drains, the rest
    # gates. Magic may save one via as several rectangles, so touching pieces
    # are merged first.
    set cut [layer route_via]
    set route [layer route]
    foreach key [list $cut $route] {
        if {![dict exists $rects $key]} {
            error "generated cell $path has no $key"
        }
    }
    lassign $diff dx1 dy1 dx2 dy2
    set columns {}
    set gates {}
    set columnLocals {}
    set gateLocals {}
    set below 0
    set above 0
    foreach contact [merged [dict get $rects $cut]] {
        set metal $contact
        foreach rect [dict get $rects $route] {
            if {[touches $rect $contact]} {
                set metal [union $metal $rect]
            }
        }
        lassign $contact cx1 cy1 cx2 cy2
        if {[overlaps $contact $diff]} {
            lappend columns $metal
            lappend columnLocals [local_box $contact $rects]
            set below [expr {max($below, $dy1 - $cy1)}]
            set above [expr {max($above, $cy2 - $dy2)}]
        } else {
            lappend gates $metal
            lappend gateLocals [local_box $contact $rects]
        }
    }

    # Patches of the local layer where a terminal's own is too small, gates
    # lengthened away from the diffusion and columns away from the gates
    set pads {}
    set sides {}
    foreach rect $gateLocals {
        set side [expr {[lindex $rect 1] + [lindex $rect 3] > $dy1 + $dy2 ? 1 : -1}]
        lappend pads [pad $rect $side]
        lappend sides $side
    }
    set sides [lsort -unique $sides]
    foreach rect $columnLocals {
        lappend pads [pad $rect [expr {[llength $sides] == 1 ? -$sides : 0}]]
    }
    set pads [lsort -integer -index 0 [lsearch -all -inline -not $pads {}]]
    foreach rect $pads {
        set extent [union $extent $rect]
    }

    # Gate contacts with the local layer on them, which a cell drawn without
    # gate vias is wired through
    set contacts {}
    if {[dict exists $rects polycont]} {
        foreach contact [merged [dict get $rects polycont]] {
            lappend contacts [local_box $contact $rects]
        }
    }

    set columns [lsort -integer -index 0 $columns]
    set gates [lsort -integer -index 0 $gates]
    set well {}
    if {[dict exists $rects nwell]} {
        foreach rect [dict get $rects nwell] {
            set well [union $well $rect]
        }
    }
    return [dict create extent $extent diff $diff columns $columns gates $gates pads $pads \
        overhang [list $below $above] well $well contacts [lsort -integer -index 0 $contacts] \
        locals [lsort -integer -index 0 $columnLocals]]
}

# The local layer joined to a via: the via, and the local wiring and contacts
# that touch it
proc tulkin::magic::local_box {contact rects} {
    set box $contact
    set previous {}
    set names [lsearch -all -inline -regexp [dict keys $rects] "^([layer local]|.*diffc|polycont)\$"]
    while {$box ne $previous} {
        set previous $box
        foreach name $names {
            foreach rect [dict get $rects $name] {
                if {[touches $rect $box]} {
                    set box [union $box $rect]
                }
            }
        }
    }
    return $box
}

# A patch of the local layer over a terminal's own, lengthened along y in
# DIRECTION (1 up, -1 down) to the kit's local_area. Nothing where the kit
# needs no patches (local_area 0), where the terminal is large enough, or
# where the direction is not known.
proc tulkin::magic::pad {box direction} {
    variable kit
    variable grid
    set area [expr {[dict get $kit rules local_area] / $grid / $grid}]
    lassign $box x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    if {$area <= 0 || $direction == 0 || $width * ($y2 - $y1) >= 2 * $area} {
        return {}
    }
    set length [expr {max($y2 - $y1, int(ceil($area / $width)) + 1)}]
    if {$direction > 0} {
        return [list $x1 $y1 $x2 [expr {$y1 + $length}]]
    }
    return [list $x1 [expr {$y2 - $length}] $x2 $y2]
}

# Bounding boxes of the groups of touching rectangles
proc tulkin::magic::merged {rects} {
    set groups $rects
    set count -1
    while {[llength $groups] != $count} {
        set count [llength $groups]
        set result {}
        foreach rect $groups {
            set joined $rect
            set rest {}
            foreach group $result {
                if {[touches $group $joined]} {
                    set joined [union $group $joined]
                } else {
                    lappend rest $group
                }
            }
            set result [lappend rest $joined]
        }
        set groups $result
    }
    return $groups
}

proc tulkin::magic::union {a b} {
    if {$a eq ""} {return $b}
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [list [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}] [expr {max($ax2, $bx2)}] [expr {max($ay2, $by2)}]]
}

proc tulkin::magic::touches {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}]
}

# Least distance between the route layer on the columns and on the gates
proc tulkin::magic::clearance {geometry} {
    set least Inf
    foreach column [dict get $geometry columns] {
        lassign $column ax1 ay1 ax2 ay2
        foreach gate [dict get $geometry gates] {
            lassign $gate bx1 by1 bx2 by2
            set dx [expr {max(0, $bx1 - $ax2, $ax1 - $bx2)}]
            set dy [expr {max(0, $by1 - $ay2, $ay1 - $by2)}]
            set least [expr {min($least, hypot($dx, $dy))}]
        }
    }
    return $least
}

proc tulkin::magic::overlaps {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}]
}

proc tulkin::magic::shift {rect dx dy} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# A device of the netlist as one or more generated cells side by side. Fingers
# shorter than the kit's split length would need gate contacts on both sides,
# so such a device is drawn as NF single-finger cells instead.
# Returns the units (cell and x offset), its width, and every terminal
# relative to the left edge and to the diffusion edge that faces the gates.
proc tulkin::magic::device_layout {device {flipped 0}} {
    variable kit
    dict with device {}
    set extra {}
    if {$flipped} {
        dict for {key value} [dict get $kit gates $type] {
            dict set extra [string map {topc botc botc topc} $key] $value
        }
    }
    set split [expr {$nf > 1 && $l < [dict get $kit split_length]}]
    set fingers [expr {$split ? 1 : $nf}]
    set copies [expr {$split ? $nf : 1}]
    set geometry [device_cell $type $w $l $fingers $extra]

    # Columns that end too close to the gate pads take shorter vias at their
    # far ends, where they are wired.
    set far [expr {($type eq "nmos") != $flipped ? "+" : "-"}]
    foreach coverage {80 60 40 20} {
        if {[clearance $geometry] >= [rule route_space]} break
        set geometry [device_cell $type $w $l $fingers \
            [dict merge $extra [list viadrn $far$coverage viasrc $far$coverage]]]
    }
    if {[clearance $geometry] < [rule route_space]} {
        error "no vias of the $type device w $w l $l keep clear of its gate pads"
    }
    lassign [dict get $geometry extent] ex1 ey1 ex2 ey2
    lassign [dict get $geometry diff] dx1 dy1 dx2 dy2
    set unitWidth [expr {$ex2 - $ex1}]
    set gap [rule unit_gap]

    # Gates face the middle of the cell: NMOS gates above, PMOS gates below,
    # and the other way round in the flipped row of a stacked device.
    set edge [expr {($type eq "nmos") != $flipped ? $dy2 : $dy1}]

    set units {}
    set columns {}
    set gates {}
    set pads {}
    for {set copy 0} {$copy < $copies} {incr copy} {
        set dx [expr {$copy * ($unitWidth + $gap) - $ex1}]
        set dy [expr {-$edge}]
        lappend units [list [dict get $geometry cell] $dx $dy]
        set index 0
        foreach column [dict get $geometry columns] {
            set net [expr {$index % 2 ? $source : $drain}]
            lappend columns [list $net [shift $column $dx $dy]]
            incr index
        }
        foreach pad [dict get $geometry gates] {
            lappend gates [shift $pad $dx $dy]
        }
        foreach pad [dict get $geometry pads] {
            lappend pads [shift $pad $dx $dy]
        }
    }
    set width [expr {$copies * $unitWidth + ($copies - 1) * $gap}]

    # The bus that joins the gate pads passes the ends of the columns between
    # them, so it keeps the route layer's spacing from those ends and grows
    # away from the diffusion where that leaves it too narrow.
    set bus {}
    foreach pad $gates {
        set bus [union $bus $pad]
    }
    lassign $bus bx1 by1 bx2 by2
    set space [rule route_space]
    set outward [expr {$by1 + $by2 > 0 ? 1 : -1}]
    foreach column $columns {
        lassign [lindex $column 1] cx1 cy1 cx2 cy2
        if {$cx2 <= $bx1 || $cx1 >= $bx2} continue
        if {$outward > 0} {
            set by1 [expr {max($by1, $cy2 + $space)}]
        } else {
            set by2 [expr {min($by2, $cy1 - $space)}]
        }
    }
    set least [rule route]
    if {$outward > 0} {
        set by2 [expr {max($by2, $by1 + $least)}]
    } else {
        set by1 [expr {min($by1, $by2 - $least)}]
    }
    set bus [list $bx1 $by1 $bx2 $by2]

    return [dict create units $units width $width columns $columns gates $gates pads $pads bus $bus \
        low [expr {min($ey1 - $edge, $by1)}] high [expr {max($ey2 - $edge, $by2)}] \
        well [expr {[llength [dict get $geometry well]] ? [shift [dict get $geometry well] 0 [expr {-$edge}]] : ""}]]
}

# One finger of a switch or keeper, centred on x = 0 with the diffusion edge
# that faces the gate on y = 0, and its drain on the side DRAIN (left or
# right). The route layer covers only the end of each column that is wired,
# the drain towards the gate and the source away from it, because full columns
# side by side load the output. Returns the cell, its offset, its extent, the
# left and right columns, the gate pad and any patch of the local layer on it.
proc tulkin::magic::unit_layout {type w l {drain right}} {
    variable kit
    set coverage [dict get $kit finger_vias]
    set near [expr {$type eq "nmos" ? "-" : "+"}]
    set far [expr {$type eq "nmos" ? "+" : "-"}]
    # The generator puts its drain in the left column
    if {$drain eq "left"} {
        set vias [list viadrn $near$coverage viasrc $far$coverage]
    } else {
        set vias [list viadrn $far$coverage viasrc $near$coverage]
    }
    # On a short column the drain's via comes too close to the gate pad, so
    # both vias go to the far end instead. The generator anchors a via that
    # is longer than its column at the other end, so on the shortest columns
    # the near anchor is the one that keeps the vias off the gate side.
    set towards [expr {$type eq "nmos" ? 1 : 0}]
    set tried {}
    foreach anchors [list $vias \
            [list viadrn $far$coverage viasrc $far$coverage] \
            [list viadrn $near$coverage viasrc $near$coverage]] {
        set geometry [device_cell $type $w $l 1 $anchors]
        lappend tried $anchors
        if {[lindex [dict get $geometry overhang] $towards] <= 0 && [clearance $geometry] >= [rule route_space]} break
    }
    if {[lindex [dict get $geometry overhang] $towards] > 0 || [clearance $geometry] < [rule route_space]} {
        error "no vias of the $type finger w $w l $l keep clear of its gate pad (tried [join $tried {, }])"
    }
    lassign [dict get $geometry extent] ex1 ey1 ex2 ey2
    lassign [dict get $geometry diff] dx1 dy1 dx2 dy2
    set dx [expr {-($ex1 + $ex2) / 2}]
    set dy [expr {$type eq "nmos" ? -$dy2 : -$dy1}]
    lassign [dict get $geometry columns] left right
    return [dict create cell [dict get $geometry cell] dx $dx dy $dy \
        extent [shift [dict get $geometry extent] $dx $dy] \
        left [shift $left $dx $dy] right [shift $right $dx $dy] \
        gate [shift [lindex [dict get $geometry gates] 0] $dx $dy] \
        pads [lmap pad [dict get $geometry pads] {shift $pad $dx $dy}]]
}
