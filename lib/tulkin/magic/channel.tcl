namespace eval tulkin::magic {
    variable channel_rails {vss vdd}      ;# bottom, top
    variable channel_keys {type w l nf drain gate source}
}

# SPEC

proc tulkin::magic::channel_check {cell spec} {
    variable channel_rails
    variable channel_keys
    foreach key {devices order ports} {
        if {![dict exists $spec $key]} {
            error "channel cell $cell has no $key"
        }
    }
    set devices [dict get $spec devices]
    if {![dict size $devices]} {
        error "channel cell $cell has no devices"
    }
    set nets $channel_rails
    dict for {name device} $devices {
        foreach key $channel_keys {
            if {![dict exists $device $key]} {
                error "device $name of $cell has no $key"
            }
        }
        set type [dict get $device type]
        if {$type ni {nmos pmos}} {
            error "device $name of $cell has type '$type', where nmos or pmos was expected"
        }
        set nf [dict get $device nf]
        if {![string is integer -strict $nf] || $nf < 1} {
            error "device $name of $cell has nf '$nf', which is not a whole number of fingers"
        }
        foreach key {w l} {
            set value [dict get $device $key]
            if {![string is double -strict $value] || $value <= 0} {
                error "device $name of $cell has $key '$value', which is not a length"
            }
        }
        foreach key {drain gate source} {
            set net [dict get $device $key]
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $net]} {
                error "device $name of $cell has $key on '$net', which is no net name"
            }
            lappend nets $net
        }
    }
    set seen {}
    foreach name [dict get $spec order] {
        if {![dict exists $devices $name]} {
            error "the order of $cell names $name, which is no device of the cell"
        }
        if {$name in $seen} {
            error "the order of $cell names $name twice"
        }
        lappend seen $name
    }
    set missing [lmap name [dict keys $devices] {expr {$name in $seen ? [continue] : $name}}]
    if {[llength $missing]} {
        error "the order of $cell leaves out [join $missing {, }]"
    }
    set ports [dict get $spec ports]
    foreach net $ports {
        if {$net ni $nets} {
            error "port $net of $cell is on no device"
        }
    }
    if {[llength [lsort -unique $ports]] != [llength $ports]} {
        error "the ports of $cell name a net twice"
    }
}

# DEVICES

# One device as the generator's cells side by side (single fingers where the
# fingers are short, as in the row engine), drawn without gate vias. The gate
# contacts are joined on the local layer by a bus, which runs out to a via
# beside the left edge, so the route layer stays free above the columns.
# Coordinates are taken from the left edge and from the diffusion edge that
# faces the gates. Returns the units, the width, the columns with their nets,
# the bus, the gate exit, the local patches and the extent along y.
proc tulkin::magic::channel_device {device} {
    variable kit
    dict with device {}
    set split [expr {$nf > 1 && $l < [dict get $kit split_length]}]
    set fingers [expr {$split ? 1 : $nf}]
    set copies [expr {$split ? $nf : 1}]
    set geometry [device_cell $type $w $l $fingers {viagate 0}]
    if {![llength [dict get $geometry contacts]]} {
        error "the $type device w $w l $l has no gate contact"
    }
    if {[llength [dict get $geometry columns]] != $fingers + 1} {
        error "the $type device w $w l $l has [llength [dict get $geometry columns]] columns for $fingers fingers"
    }
    lassign [dict get $geometry extent] ex1 ey1 ex2 ey2
    lassign [dict get $geometry diff] dx1 dy1 dx2 dy2
    set edge [expr {$type eq "nmos" ? $dy2 : $dy1}]
    set away [expr {$type eq "nmos" ? -1 : 1}]
    foreach contact [dict get $geometry contacts] {
        if {$away * ([lindex $contact [expr {$away < 0 ? 1 : 3}]] - $edge) > 0} {
            error "the $type device w $w l $l has a gate contact on the far side of its diffusion"
        }
    }
    set pad [rule route_via_metal]
    set x0 [expr {$pad + max([rule local_space], [rule route_space])}]
    set unitWidth [expr {$ex2 - $ex1}]
    set gap [rule unit_gap]

    set units {}
    set columns {}
    set contacts {}
    set patches {}
    set well {}
    for {set copy 0} {$copy < $copies} {incr copy} {
        set dx [expr {$x0 + $copy * ($unitWidth + $gap) - $ex1}]
        set dy [expr {-$edge}]
        lappend units [list [dict get $geometry cell] $dx $dy]
        set index 0
        foreach column [dict get $geometry columns] local [dict get $geometry locals] {
            lappend columns [list [expr {$index % 2 ? $source : $drain}] [shift $column $dx $dy]]
            set patch [pad [shift $local $dx $dy] $away]
            if {$patch ne ""} {
                lappend patches $patch
            }
            incr index
        }
        foreach contact [dict get $geometry contacts] {
            lappend contacts [shift $contact $dx $dy]
        }
        if {[llength [dict get $geometry well]]} {
            set well [union $well [shift [dict get $geometry well] $dx $dy]]
        }
    }
    set width [expr {$x0 + $copies * $unitWidth + ($copies - 1) * $gap}]

    # Bus over the contacts' own height, out to the gate via
    set bus {}
    foreach contact $contacts {
        set bus [union $bus $contact]
    }
    lassign $bus bx1 by1 bx2 by2
    set exitX [half $pad]
    set exitY [expr {($by1 + $by2) / 2}]
    set bus [list $exitX $by1 $bx2 $by2]

    set low [expr {min($ey1 - $edge, $by1, $exitY - [half $pad])}]
    set high [expr {max($ey2 - $edge, $by2, $exitY + [half $pad])}]
    foreach patch $patches {
        set low [expr {min($low, [lindex $patch 1])}]
        set high [expr {max($high, [lindex $patch 3])}]
    }
    return [dict create units $units width $width columns $columns bus $bus exit [list $exitX $exitY] \
        patches $patches low $low high $high well $well]
}

# PLACEMENT

# Blocks of each row left to right in the order given. A device listed next to
# one of the other type starts at the same x, so that an NMOS and a PMOS of one
# gate share their column positions and their gate exit.
proc tulkin::magic::channel_place {devices order layouts start} {
    set gap [rule unit_gap]
    set cursor [dict create nmos $start pmos $start]
    set placed [dict create]
    set count [llength $order]
    for {set i 0} {$i < $count} {incr i} {
        set name [lindex $order $i]
        set type [dict get $devices $name type]
        set next [lindex $order $i+1]
        if {$next ne "" && [dict get $devices $next type] ne $type} {
            set x [expr {max([dict get $cursor nmos], [dict get $cursor pmos])}]
            foreach member [list $name $next] {
                dict set placed $member $x
                dict set cursor [dict get $devices $member type] [expr {$x + [dict get $layouts $member width] + $gap}]
            }
            incr i
        } else {
            set x [dict get $cursor $type]
            dict set placed $name $x
            dict set cursor $type [expr {$x + [dict get $layouts $name width] + $gap}]
        }
    }
    return $placed
}

# ROUTING

# Vertical wires that face each other across the channel clash when they are
# of different nets and closer than the route layer's spacing.
proc tulkin::magic::channel_clash {a b} {
    set space [rule route_space]
    return [expr {[dict get $a x1] < [dict get $b x2] + $space && [dict get $b x1] < [dict get $a x2] + $space}]
}

# Left-edge packing of track segments {key x1 x2}. Returns key -> track index
# and the number of tracks.
proc tulkin::magic::channel_pack {segments} {
    set space [rule track_space]
    set ends {}
    set result [dict create]
    foreach segment [lsort -integer -index 1 $segments] {
        lassign $segment key x1 x2
        set index 0
        foreach end $ends {
            if {$end + $space <= $x1} break
            incr index
        }
        if {$index == [llength $ends]} {
            lappend ends $x2
        } else {
            lset ends $index $x2
        }
        dict set result $key $index
    }
    return [list $result [llength $ends]]
}

# CELL

proc tulkin::magic::channel {cell spec} {
    variable channel_rails
    channel_check $cell $spec
    lassign $channel_rails bottom top
    set devices [dict get $spec devices]
    set order [dict get $spec order]
    set rail [rule rail]
    set routeWidth [rule route]
    set trackWidth [rule track]
    set pitch [rule pitch]
    set margin [rule channel_margin]
    set cut [rule track_via]
    set pad [rule route_via_metal]
    set sides [dict create nmos N pmos P]

    # Device cells, generated before the cell is opened, because the generator
    # loads each new device cell for editing
    set layouts [dict create]
    foreach name $order {
        dict set layouts $name [channel_device [dict get $devices $name]]
    }
    set placed [channel_place $devices $order $layouts $margin]

    # Rows along y: NMOS gates face up, PMOS gates down, both into the channel
    set extent [dict create nmos {0 0} pmos {0 0}]
    foreach name $order {
        set type [dict get $devices $name type]
        lassign [dict get $extent $type] low high
        dict set extent $type [list [expr {min($low, [dict get $layouts $name low])}] \
            [expr {max($high, [dict get $layouts $name high])}]]
    }
    lassign [dict get $extent nmos] lowN highN
    lassign [dict get $extent pmos] lowP highP
    set rowY [dict create nmos [expr {$rail + [rule device_margin] - $lowN}]]
    set channelBottom [expr {[dict get $rowY nmos] + $highN + [rule track_margin]}]

    # Terminals. Sources and drains on their own row's rail, and gates tied to
    # it, go straight to the rail. The rest end in the channel.
    set straight {}
    set terminals {}
    foreach name $order {
        set device [dict get $devices $name]
        set type [dict get $device type]
        set layout [dict get $layouts $name]
        set x0 [dict get $placed $name]
        set side [dict get $sides $type]
        set own [expr {$type eq "nmos" ? $bottom : $top}]
        foreach column [dict get $layout columns] {
            lassign $column net rect
            lassign [shift $rect $x0 0] x1 y1 x2 y2
            set inner [expr {$type eq "nmos" ? $y2 : $y1}]
            set outer [expr {$type eq "nmos" ? $y1 : $y2}]
            if {$net eq $own} {
                lappend straight [dict create device $name net $net x1 $x1 x2 $x2 y $outer]
            } else {
                set xc [expr {($x1 + $x2) / 2}]
                lappend terminals [dict create device $name net $net side $side x $xc \
                    x1 [expr {min($x1, $xc - [half $cut])}] x2 [expr {max($x2, $xc + [half $cut])}] \
                    width [expr {$x2 - $x1}] y $inner]
            }
        }
        lassign [dict get $layout exit] ex ey
        set xc [expr {$x0 + $ex}]
        set gate [dict get $device gate]
        if {$gate eq $own} {
            lappend straight [dict create device $name net $gate x1 [expr {$xc - [half $routeWidth]}] \
                x2 [expr {$xc + [half $routeWidth]}] y $ey gate 1]
        } else {
            set half [expr {max([half $routeWidth], [half $cut])}]
            lappend terminals [dict create device $name net $gate side $side x $xc \
                x1 [expr {$xc - $half}] x2 [expr {$xc + $half}] width $routeWidth y $ey gate 1]
        }
    }

    # Terminals by net and side
    set nets [dict create]
    set index 0
    foreach terminal $terminals {
        dict lappend nets [dict get $terminal net] [dict get $terminal side] $index
        incr index
    }

    # A net on both sides takes one track where each terminal of one side
    # faces nothing of another net across the channel, because those
    # terminals can reach over to a track in the other side's zone. Otherwise
    # it takes a track on each side and crosses once, on a terminal that faces
    # nothing of another net, or else in a column of its own right of the
    # devices. Nets of a rail that end in the channel reach their rail in such
    # a column too.
    set contentRight $margin
    dict for {name x0} $placed {
        set contentRight [expr {max($contentRight, $x0 + [dict get $layouts $name width])}]
    }
    set columnsX [expr {$contentRight + $margin}]
    set facing [lrepeat [llength $terminals] {}]
    set count [llength $terminals]
    for {set i 0} {$i < $count} {incr i} {
        set a [lindex $terminals $i]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set b [lindex $terminals $j]
            if {[dict get $a side] ne [dict get $b side] && [channel_clash $a $b]} {
                lset facing $i [concat [lindex $facing $i] $j]
                lset facing $j [concat [lindex $facing $j] $i]
            }
        }
    }

    # Free terminals with the terminal of their own net straight across, if any
    set free [dict create]
    for {set index 0} {$index < $count} {incr index} {
        set terminal [lindex $terminals $index]
        set partner {}
        set clear 1
        foreach other [lindex $facing $index] {
            set candidate [lindex $terminals $other]
            if {[dict get $candidate net] ne [dict get $terminal net] || \
                    [dict get $candidate x] != [dict get $terminal x] || $partner ne ""} {
                set clear 0
                break
            }
            set partner $other
        }
        if {$clear} {
            dict set free $index $partner
        }
    }

    set risers [dict create]
    set extra 0
    dict for {net entries} $nets {
        set bySide [dict create N {} P {}]
        foreach {side index} $entries {
            dict lappend bySide $side $index
        }
        if {$net in $channel_rails} {
            dict set risers $net [dict create kind rail x [expr {$columnsX + $extra * $pitch}]]
            incr extra
            continue
        }
        set lower [dict get $bySide N]
        set upper [dict get $bySide P]
        if {![llength $lower] || ![llength $upper]} continue
        if {[llength $lower] == 1 && [llength $upper] == 1 && [dict exists $free $lower] && [dict get $free $lower] eq $upper} {
            dict set risers $net [dict create kind terminal index $lower partner $upper x [dict get [lindex $terminals $lower] x]]
            continue
        }
        set zone {}
        foreach {side others} [list N $upper P $lower] {
            if {[llength [lmap index $others {expr {[dict exists $free $index] ? [continue] : $index}}]] == 0} {
                set zone $side
                break
            }
        }
        if {$zone ne ""} {
            dict set risers $net [dict create kind merged zone $zone]
            continue
        }
        set best {}
        foreach index [concat $lower $upper] {
            if {![dict exists $free $index]} continue
            set partner [dict get $free $index]
            if {$partner ne ""} {
                set best [list $index $partner]
                break
            }
            if {$best eq ""} {
                set best [list $index {}]
            }
        }
        if {$best eq ""} {
            dict set risers $net [dict create kind column x [expr {$columnsX + $extra * $pitch}]]
            incr extra
        } else {
            lassign $best index partner
            dict set risers $net [dict create kind terminal index $index partner $partner \
                x [dict get [lindex $terminals $index] x]]
        }
    }

    # Track segments: a side's terminals and the riser of its net, on a track
    # unless the side holds only the riser's own terminal, or every terminal of
    # a merged net in its zone
    set halfVia [half [rule track_via_metal]]
    set least [rule track_length]
    set segments [dict create N {} P {}]
    set onTrack [dict create]
    dict for {net entries} $nets {
        set bySide [dict create N {} P {}]
        foreach {side index} $entries {
            dict lappend bySide $side $index
        }
        if {[dict exists $risers $net] && [dict get $risers $net kind] eq "merged"} {
            set zone [dict get $risers $net zone]
            set bySide [dict create $zone [concat {*}[dict values $bySide]]]
        }
        foreach side [dict keys $bySide] {
            set members [dict get $bySide $side]
            if {![llength $members]} continue
            set xs [lmap index $members {dict get [lindex $terminals $index] x}]
            if {[dict exists $risers $net] && [dict exists $risers $net x]} {
                set riser [dict get $risers $net]
                if {[dict get $riser kind] eq "terminal" && [llength $members] == 1 && \
                        ([lindex $members 0] == [dict get $riser index] || [lindex $members 0] eq [dict get $riser partner])} {
                    continue
                }
                lappend xs [dict get $riser x]
            }
            set xs [lsort -integer $xs]
            set x1 [expr {[lindex $xs 0] - $halfVia}]
            set x2 [expr {max([lindex $xs end] + $halfVia, $x1 + $least)}]
            dict lappend segments $side [list $net $x1 $x2]
            dict set onTrack $side,$net [list [lindex $xs 0] $x1 $x2]
        }
    }
    lassign [channel_pack [dict get $segments N]] tracksN countN
    lassign [channel_pack [dict get $segments P]] tracksP countP
    set trackY [dict create]
    dict for {net index} $tracksN {
        dict set trackY N,$net [expr {$channelBottom + $index * $pitch}]
    }
    dict for {net index} $tracksP {
        dict set trackY P,$net [expr {$channelBottom + ($countN + $index) * $pitch}]
    }
    set channelTop [expr {$channelBottom + max(0, $countN + $countP - 1) * $pitch}]

    # PMOS row above the channel, pushed up where the well would come too
    # close to the NMOS diffusion
    dict set rowY pmos [expr {$channelTop + [rule track_margin] - $lowP}]
    set wellBottom {}
    foreach name $order {
        if {[dict get $devices $name type] ne "pmos"} continue
        set well [dict get $layouts $name well]
        set y [expr {$well eq "" ? [dict get $layouts $name low] - [rule well_margin] : [lindex $well 1]}]
        set wellBottom [expr {$wellBottom eq "" ? $y : min($wellBottom, $y)}]
    }
    if {$wellBottom ne ""} {
        set shortfall [expr {[dict get $rowY nmos] + [rule well_space] - ([dict get $rowY pmos] + $wellBottom)}]
        if {$shortfall > 0} {
            dict incr rowY pmos $shortfall
        }
    }
    set height [expr {[dict get $rowY pmos] + $highP + [rule device_margin] + $rail}]
    set railY [dict create $bottom [expr {$rail / 2}] $top [expr {$height - $rail / 2}]]
    set wellY [expr {$wellBottom eq "" ? $height - $rail - [rule strip_margin] : [dict get $rowY pmos] + $wellBottom}]

    # Terminals into cell coordinates along y
    set terminals [lmap terminal $terminals {
        set type [dict get $devices [dict get $terminal device] type]
        dict set terminal y [expr {[dict get $terminal y] + [dict get $rowY $type]}]
    }]

    # Vertical wires, each from its terminal to its track, or across the
    # channel for a riser
    set wires {}
    set index 0
    foreach terminal $terminals {
        set net [dict get $terminal net]
        set side [dict get $terminal side]
        set zone $side
        if {[dict exists $risers $net] && [dict get $risers $net kind] eq "merged"} {
            set zone [dict get $risers $net zone]
        }
        set ys [list [dict get $terminal y]]
        set vias {}
        if {[dict exists $trackY $zone,$net]} {
            lappend ys [dict get $trackY $zone,$net]
            lappend vias [dict get $trackY $zone,$net]
        }
        if {[dict exists $risers $net] && [dict get $risers $net kind] eq "terminal"} {
            set riser [dict get $risers $net]
            if {$index == [dict get $riser index]} {
                set other [expr {$side eq "N" ? "P" : "N"}]
                if {[dict exists $trackY $other,$net]} {
                    lappend ys [dict get $trackY $other,$net]
                    lappend vias [dict get $trackY $other,$net]
                }
                if {[dict get $riser partner] ne ""} {
                    lappend ys [dict get [lindex $terminals [dict get $riser partner]] y]
                }
            }
        }
        lappend wires [dict create net $net x [dict get $terminal x] width [dict get $terminal width] ys $ys vias $vias]
        incr index
    }
    dict for {net riser} $risers {
        if {[dict get $riser kind] ni {column rail}} continue
        set ys {}
        set vias {}
        foreach side {N P} {
            if {[dict exists $trackY $side,$net]} {
                lappend ys [dict get $trackY $side,$net]
                lappend vias [dict get $trackY $side,$net]
            }
        }
        if {[dict get $riser kind] eq "rail"} {
            lappend ys [dict get $railY $net]
        }
        lappend wires [dict create net $net x [dict get $riser x] width $routeWidth ys $ys vias $vias]
    }

    # Extent along x
    set width [expr {$contentRight + $margin}]
    if {$extra} {
        set width [expr {$columnsX + ($extra - 1) * $pitch + $margin}]
    }
    dict for {key track} $onTrack {
        set width [expr {max($width, [lindex $track 2] + $margin)}]
    }

    channel_verify $cell $wires $trackY $onTrack

    cellname create $cell
    load $cell

    # Rails with their tap strips, and the well
    rail ptap 0 $width 0 $rail
    rail ntap 0 $width [expr {$height - $rail}] $height
    set wellMargin [rule well_margin]
    fill nwell [expr {-$wellMargin}] $wellY [expr {$width + $wellMargin}] [expr {$height + $wellMargin}]

    # Devices, their gate buses and exits, and the local patches
    foreach name $order {
        set type [dict get $devices $name type]
        set layout [dict get $layouts $name]
        set x0 [dict get $placed $name]
        set y0 [dict get $rowY $type]
        foreach unit [dict get $layout units] {
            lassign $unit unitCell dx dy
            box values 0 0 0 0
            getcell $unitCell child 0 0 parent [expr {$x0 + $dx}] [expr {$y0 + $dy}]
        }
        foreach patch [dict get $layout patches] {
            fill local {*}[shift $patch $x0 $y0]
        }
        fill local {*}[shift [dict get $layout bus] $x0 $y0]
        lassign [dict get $layout exit] ex ey
        centred local [expr {$x0 + $ex}] [expr {$y0 + $ey}] $pad $pad
        centred route [expr {$x0 + $ex}] [expr {$y0 + $ey}] $pad $pad
        centred route_via [expr {$x0 + $ex}] [expr {$y0 + $ey}] [rule route_via] [rule route_via]
    }

    # Straight to the rails
    foreach terminal $straight {
        set type [dict get $devices [dict get $terminal device] type]
        set y [expr {[dict get $terminal y] + [dict get $rowY $type]}]
        fill route [dict get $terminal x1] $y [dict get $terminal x2] [dict get $railY [dict get $terminal net]]
    }

    # Channel wires, tracks and their vias. Vias close together on one wire
    # or one track leave a notch between their pads, which is filled to the
    # pads' width.
    set long [rule track_via_metal]
    set viasAt [dict create]
    foreach wire $wires {
        set ys [lsort -integer [dict get $wire ys]]
        set x [dict get $wire x]
        set vias [lsort -integer [dict get $wire vias]]
        foreach y $vias {
            track_via $x $y
            dict lappend viasAt [list $y [dict get $wire net]] $x
        }
        foreach a [lrange $vias 0 end-1] b [lrange $vias 1 end] {
            if {$b - $a - $long < [rule route_space]} {
                fill route [expr {$x - [half $cut]}] $a [expr {$x - [half $cut] + $cut}] $b
            }
        }
        if {[lindex $ys 0] == [lindex $ys end]} continue
        set h [half [dict get $wire width]]
        fill route [expr {$x - $h}] [lindex $ys 0] [expr {$x - $h + [dict get $wire width]}] [lindex $ys end]
    }
    dict for {key track} $onTrack {
        lassign $track first x1 x2
        set y [dict get $trackY $key]
        set h [half $trackWidth]
        fill track $x1 [expr {$y - $h}] $x2 [expr {$y - $h + $trackWidth}]
    }

    dict for {key xs} $viasAt {
        set y [lindex $key 0]
        set xs [lsort -integer $xs]
        foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
            if {$b - $a - $long < [rule track_space]} {
                fill track $a [expr {$y - [half $cut]}] $b [expr {$y - [half $cut] + $cut}]
            }
        }
    }

    # Labels, ports numbered in their order
    set ports [dict get $spec ports]
    set labelled [dict create]
    foreach net [concat $ports [dict keys $nets]] {
        if {[dict exists $labelled $net]} continue
        dict set labelled $net 1
        set number [expr {[lsearch -exact $ports $net] + 1}]
        if {[dict exists $railY $net]} {
            tag $net route [expr {$width / 2}] [dict get $railY $net] $number
            continue
        }
        set done 0
        foreach side {N P} {
            if {[dict exists $onTrack $side,$net]} {
                tag $net track [lindex [dict get $onTrack $side,$net] 0] [dict get $trackY $side,$net] $number
                set done 1
                break
            }
        }
        if {!$done} {
            set longest {}
            foreach wire [lsearch -all -inline -index 1 -exact $wires $net] {
                set ys [lsort -integer [dict get $wire ys]]
                set span [expr {[lindex $ys end] - [lindex $ys 0]}]
                if {$longest eq "" || $span > [lindex $longest 0]} {
                    set longest [list $span [dict get $wire x] [expr {([lindex $ys 0] + [lindex $ys end]) / 2}]]
                }
            }
            tag $net route [lindex $longest 1] [lindex $longest 2] $number
        }
    }

    save $cell
    return [dict create width $width height $height]
}

# CHECKS BEFORE DRAWING

# Wires of different nets on the route layer keep its spacing, and so do track
# segments on one track. A failure here is an error of the engine, caught
# before it reaches DRC.
proc tulkin::magic::channel_verify {cell wires trackY onTrack} {
    set space [rule route_space]
    set halfVia [half [rule track_via_metal]]
    set rects {}
    foreach wire $wires {
        set ys [lsort -integer [dict get $wire ys]]
        set x [dict get $wire x]
        set h [expr {max([half [dict get $wire width]], [half [rule track_via]])}]
        lappend rects [list [dict get $wire net] [expr {$x - $h}] [expr {[lindex $ys 0] - $halfVia}] \
            [expr {$x + $h}] [expr {[lindex $ys end] + $halfVia}]]
    }
    set count [llength $rects]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $rects $i] netA ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $rects $j] netB bx1 by1 bx2 by2
            if {$netA eq $netB} continue
            if {$ax1 < $bx2 + $space && $bx1 < $ax2 + $space && $ay1 < $by2 + $space && $by1 < $ay2 + $space} {
                error "channel of $cell: wires of $netA and $netB clash at x [expr {($ax1 + $ax2) / 2}]"
            }
        }
    }
    set space [rule track_space]
    set byY [dict create]
    dict for {key track} $onTrack {
        dict lappend byY [dict get $trackY $key] [list [lindex [split $key ,] 1] {*}[lrange $track 1 2]]
    }
    dict for {y list} $byY {
        set list [lsort -integer -index 1 $list]
        for {set i 1} {$i < [llength $list]} {incr i} {
            lassign [lindex $list $i-1] netA - endA
            lassign [lindex $list $i] netB startB
            if {$startB < $endA + $space} {
                error "channel of $cell: tracks of $netA and $netB overlap"
            }
        }
    }
}
