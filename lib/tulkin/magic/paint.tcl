namespace eval tulkin::magic {
    variable kit {}
    variable grid 0.005
    variable devices {}
}

proc tulkin::magic::setup {magicKit} {
    variable kit $magicKit
    variable grid [dict get $magicKit grid]
    variable devices {}
    # A kit's startup file may set units in microns, which snap leaves alone
    snap internal
    units internal
}

# PLAIN HELPERS

proc tulkin::magic::iu {um} {
    variable grid
    return [expr {int(round($um / $grid))}]
}

proc tulkin::magic::rule {name} {
    variable kit
    return [iu [dict get $kit rules $name]]
}

proc tulkin::magic::layer {name} {
    variable kit
    return [dict get $kit layers $name]
}

# Half of a width, rounded up to the grid so that boxes stay on it.
proc tulkin::magic::half {value} {
    return [expr {($value + 1) / 2}]
}

proc tulkin::magic::fill {name x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint [layer $name]
}

proc tulkin::magic::centred {name x y width height} {
    set w [half $width]
    set h [half $height]
    fill $name [expr {$x - $w}] [expr {$y - $h}] [expr {$x + $w}] [expr {$y + $h}]
}

# WIRES AND VIAS

# A wire along x or y between two centre points, with square ends.
proc tulkin::magic::wire {name width x1 y1 x2 y2} {
    set h [half $width]
    if {$y1 == $y2} {
        fill $name [expr {min($x1, $x2) - $h}] [expr {$y1 - $h}] [expr {max($x1, $x2) + $h}] [expr {$y1 + $h}]
    } elseif {$x1 == $x2} {
        fill $name [expr {$x1 - $h}] [expr {min($y1, $y2) - $h}] [expr {$x1 + $h}] [expr {max($y1, $y2) + $h}]
    } else {
        error "wire $name from $x1,$y1 to $x2,$y2 is not straight"
    }
}

# Vias connect a vertical route below to a horizontal track above, so each
# metal gets its longer enclosure along its own wire.
proc tulkin::magic::track_via {x y} {
    set cut [rule track_via]
    set long [rule track_via_metal]
    centred route $x $y $cut $long
    centred track $x $y $long $cut
    centred track_via $x $y $cut $cut
}

# TAPS

# A tap strip along x with its contacts, held back from both ends so that
# strips of abutting cells keep their contact spacing.
proc tulkin::magic::strip {kind x1 x2 yc} {
    set width [rule strip]
    set h [half $width]
    set c [half [rule tap_contact]]
    set inset [rule contact_inset]
    fill $kind $x1 [expr {$yc - $h}] $x2 [expr {$yc + $h}]
    fill local $x1 [expr {$yc - $h}] $x2 [expr {$yc + $h}]
    fill ${kind}_contact [expr {$x1 + $inset}] [expr {$yc - $c}] [expr {$x2 - $inset}] [expr {$yc + $c}]
}

# A tap column along y between the centres of two strips.
proc tulkin::magic::column {kind xc y1 y2} {
    set width [rule strip]
    set h [half $width]
    set c [half [rule tap_contact]]
    set inset [rule contact_inset]
    fill $kind [expr {$xc - $h}] $y1 [expr {$xc + $h}] $y2
    fill local [expr {$xc - $h}] $y1 [expr {$xc + $h}] $y2
    fill ${kind}_contact [expr {$xc - $c}] [expr {$y1 + $h + $inset}] [expr {$xc + $c}] [expr {$y2 - $h - $inset}]
}

# A supply rail on the route layer over a tap strip, tied down through a
# row of vias.
proc tulkin::magic::rail {kind x1 x2 y1 y2} {
    set yc [expr {($y1 + $y2) / 2}]
    set c [half [rule route_via]]
    set inset [rule contact_inset]
    strip $kind $x1 $x2 $yc
    fill route $x1 $y1 $x2 $y2
    fill route_via [expr {$x1 + $inset}] [expr {$yc - $c}] [expr {$x2 - $inset}] [expr {$yc + $c}]
}

# LABELS

proc tulkin::magic::tag {text name x y {port 0}} {
    set h [half [rule label]]
    box values [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    label $text c [layer $name]
    if {$port > 0} {
        port make $port
    }
}
