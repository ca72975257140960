namespace eval tulkin::cells::loopcap {
    variable ports {vcn vss}               ;# top plate, bottom plate
    variable instance cloop
    variable sizing_keys {loopcap}         ;# design keys that the sizing file keeps

    # Keys of the kit's mim block
    variable mim_keys {
        model {models library} {models sections} instance symbol pins properties
        generator parameters count_parameter
        {layers top} {layers bottom} {layers plate} {layers contact}
        capacitance {temperature tc1} {temperature tc2} {temperature nominal}
        side_min side_max grid spacing count_max
    }

    # BENCH
    variable frequency 1e6                 ;# Hz, of the AC probe on vcn
}

# KIT
proc tulkin::cells::loopcap::mim {kit} {
    variable mim_keys
    tulkin::util::require_keys $kit [lmap key $mim_keys {list mim {*}$key}] "kit [dict get $kit name]"
    set mim [dict get $kit mim]
    foreach key {side_min side_max grid spacing} {
        set value [dict get $mim $key]
        if {![tulkin::util::finite $value] || $value < 0} {
            error "kit [dict get $kit name] has mim.$key '$value', which is not a length"
        }
    }
    set count [dict get $mim count_max]
    if {![string is integer -strict $count] || $count < 1} {
        error "kit [dict get $kit name] has mim.count_max '$count', which is not a count"
    }
    return $mim
}

# Capacitance of one unit of sides W and L (um) at CORNER. The kit gives the
# area and perimeter terms of each corner, and the model's temperature
# coefficients move both.
proc tulkin::cells::loopcap::unit_capacitance {kit corner w l} {
    set mim [mim $kit]
    if {![dict exists $mim capacitance $corner area] || ![dict exists $mim capacitance $corner perimeter]} {
        error "kit [dict get $kit name] has no MIM capacitance at corner $corner"
    }
    set terms [dict get $mim capacitance $corner]
    set delta [expr {[dict get [tulkin::kit::corner $kit $corner] temp] - [dict get $mim temperature nominal]}]
    set factor [expr {1 + [dict get $mim temperature tc1] * $delta + [dict get $mim temperature tc2] * $delta * $delta}]
    return [expr {$factor * ([dict get $terms area] * $w * $l + 2 * [dict get $terms perimeter] * ($w + $l))}]
}

# PREDICTION
proc tulkin::cells::loopcap::capacitance {kit corner size} {
    foreach key {w l count} {
        if {![dict exists $size $key]} {
            error "the loop capacitor's array has no $key"
        }
        if {![tulkin::util::finite [dict get $size $key]] || [dict get $size $key] <= 0} {
            error "the loop capacitor's $key '[dict get $size $key]' is not a positive number"
        }
    }
    return [expr {[dict get $size count] * [unit_capacitance $kit $corner [dict get $size w] [dict get $size l]]}]
}

# The footprint of an array, the plates with the generator's spacing, in um2
proc tulkin::cells::loopcap::area {kit size} {
    set spacing [dict get [mim $kit] spacing]
    return [expr {[dict get $size count] * ([dict get $size w] + $spacing) * ([dict get $size l] + $spacing)}]
}

# ARRAY
# Equal units in parallel with at least CAPACITANCE at tt and the least
# footprint. For each count the side W runs over the grid and L is the least
# that reaches the capacitance, so only W <= L is searched. Away from the
# square unit the footprint grows by about spacing (W - L)^2 / 4W, which
# 3 um under the square side is more than the one grid step of L that
# rounding can save, so W starts there.
proc tulkin::cells::loopcap::array {kit capacitance} {
    set mim [mim $kit]
    if {![tulkin::util::finite $capacitance]} {
        error "loop capacitance '$capacitance' is not a number"
    }
    if {$capacitance <= 0} {
        error "loop capacitance $capacitance F is not positive"
    }
    set grid [dict get $mim grid]
    set low [expr {int(ceil([dict get $mim side_min] / $grid - 1e-6))}]
    set high [expr {int(floor([dict get $mim side_max] / $grid + 1e-6))}]
    set side [expr {$high * $grid}]
    set largest [unit_capacitance $kit tt $side $side]
    set most [dict get $mim count_max]
    if {$capacitance > $most * $largest} {
        error [format "loop capacitance %.4g pF is over the largest array of kit %s, %d units of %s um at %.4g pF" \
            [expr {$capacitance * 1e12}] [dict get $kit name] $most [tulkin::xschem::decimal $side] [expr {$most * $largest * 1e12}]]
    }
    set terms [dict get $mim capacitance tt]
    set area [dict get $terms area]
    set perimeter [dict get $terms perimeter]
    set factor [expr {[unit_capacitance $kit tt 1.0 1.0] / ($area + 4 * $perimeter)}]

    set spacing [dict get $mim spacing]
    set best {}
    set bestArea Inf
    for {set count [expr {max(1, int(ceil($capacitance / $largest - 1e-9)))}]} {$count <= $most} {incr count} {
        set share [expr {$capacitance / $count / $factor}]
        set square [expr {(sqrt(4 * $perimeter * $perimeter + $area * $share) - 2 * $perimeter) / $area}]
        for {set k [expr {max($low, int(floor(($square - 3.0) / $grid)))}]} {$k <= $high} {incr k} {
            set w [expr {$k * $grid}]
            set n [expr {max($low, int(ceil(($share - 2 * $perimeter * $w) / ($area * $w + 2 * $perimeter) / $grid - 1e-6)))}]
            if {$area * $w * $n * $grid + 2 * $perimeter * ($w + $n * $grid) < $share * (1 - 1e-9)} {
                incr n
            }
            if {$n < $k} break
            if {$n > $high} continue
            set footprint [expr {$count * ($w + $spacing) * ($n * $grid + $spacing)}]
            if {$footprint < $bestArea - 1e-9} {
                set best [list $count $k $n]
                set bestArea $footprint
            }
        }
    }
    lassign $best count k n
    return [dict create w [tulkin::xschem::decimal [expr {$k * $grid}]] l [tulkin::xschem::decimal [expr {$n * $grid}]] count $count]
}

# SIZING
proc tulkin::cells::loopcap::size {target kit design} {
    if {![dict exists $design loop capacitance]} {
        error "the design holds no loop capacitance (loop.capacitance), which the charge pump's sizing sets"
    }
    set wanted [dict get $design loop capacitance]
    set size [array $kit $wanted]
    set predicted {}
    foreach corner [dict keys [dict get $kit corners]] {
        dict set predicted $corner [format %.6g [capacitance $kit $corner $size]]
    }
    dict set design loopcap [dict merge $size [dict create capacitance $wanted predicted $predicted]]
    dict set design predict loopcap_pf [expr {[dict get $predicted tt] * 1e12}]
    return $design
}

proc tulkin::cells::loopcap::report {target kit design} {
    set loopcap [dict get $design loopcap]
    set lines [list "" "## Loop capacitor" "" \
        [format "The charge pump's sizing puts %.3f pF on vcn. The MIM units are drawn in one column, and the area counts the generator's spacing." \
            [expr {[dict get $loopcap capacitance] * 1e12}]] "" \
        "| Unit (um) | Count | Area (um2) | C at tt | C at ss | C at ff |" "|---|---|---|---|---|---|"]
    set row [format "| %s x %s | %d | %.0f |" [dict get $loopcap w] [dict get $loopcap l] [dict get $loopcap count] [area $kit $loopcap]]
    foreach corner {tt ss ff} {
        append row [format " %.3f pF |" [expr {[dict get $loopcap predicted $corner] * 1e12}]]
    }
    lappend lines $row
    return $lines
}

# The array that the sizing holds
proc tulkin::cells::loopcap::unit {sizing} {
    if {![dict exists $sizing loopcap]} {
        error "sizing has no loopcap (run tulkin size with the charge pump's loop capacitance)"
    }
    set loopcap [dict get $sizing loopcap]
    foreach key {w l count} {
        if {![dict exists $loopcap $key]} {
            error "sizing has no loopcap.$key"
        }
    }
    return [dict create w [dict get $loopcap w] l [dict get $loopcap l] count [dict get $loopcap count]]
}

# VIEWS
proc tulkin::cells::loopcap::views {sizing} {
    return [list [dict create name [dict get $sizing target]_loopcap cell loopcap]]
}

# The instance's properties after the kit's template: {name}, {w} and {l} in
# um and {count}
proc tulkin::cells::loopcap::properties {kit name size} {
    set text [string map [list {{name}} $name {{w}} [tulkin::xschem::decimal [dict get $size w]] \
        {{l}} [tulkin::xschem::decimal [dict get $size l]] {{count}} [dict get $size count]] \
        [dict get [mim $kit] properties]]
    if {[regexp {\{[^\}]*\}} $text unknown]} {
        error "the kit's MIM properties hold an unknown field $unknown"
    }
    return $text
}

# The array as one SPICE line after the kit's instance template
proc tulkin::cells::loopcap::spice {kit name size nets} {
    set mim [mim $kit]
    set text [string map [list {{w}} [tulkin::xschem::decimal [dict get $size w]] \
        {{l}} [tulkin::xschem::decimal [dict get $size l]] {{count}} [dict get $size count]] [dict get $mim instance]]
    if {[regexp {\{[^\}]*\}} $text unknown]} {
        error "the kit's MIM instance template holds an unknown field $unknown"
    }
    return "x$name [join $nets] [dict get $mim model] $text"
}

proc tulkin::cells::loopcap::schematic {view sizing kit drawings netlists} {
    variable ports
    variable instance
    set size [unit $sizing]
    set mim [mim $kit]
    lassign [dict get $mim pins] top bottom
    set text "xschem clear force schematic\n"
    append text [tulkin::xschem::pins $ports {}]
    append text [list xschem instance [dict get $mim symbol] 0 0 0 0 [properties $kit $instance $size]] \n
    append text [list label_pins $instance 0 [list $top [lindex $ports 0] $bottom [lindex $ports 1]]] \n
    append text [tulkin::xschem::finish [dict get $view name] $drawings $netlists]
    return $text
}

# The kit's generator draws the units, and the draw procedure below puts
# them in the cell with the port labels.
proc tulkin::cells::loopcap::layout {view sizing kit} {
    variable ports
    set size [unit $sizing]
    set mim [mim $kit]
    set grid [dict get $mim grid]
    foreach key {w l} {
        set value [dict get $size $key]
        if {![tulkin::util::finite $value]} {
            error "loop capacitor $key '$value' is not a number"
        }
        if {$value < [dict get $mim side_min] - 1e-9 || $value > [dict get $mim side_max] + 1e-9} {
            error "loop capacitor $key $value is outside the kit's [dict get $mim side_min] to [dict get $mim side_max] um"
        }
        if {abs($value / $grid - round($value / $grid)) > 1e-6} {
            error "loop capacitor $key $value is off the $grid um grid"
        }
    }
    set count [dict get $size count]
    if {![string is integer -strict $count] || $count < 1 || $count > [dict get $mim count_max]} {
        error "loop capacitor count '$count' is not a count from 1 to [dict get $mim count_max]"
    }
    set parameters [dict merge [dict get $mim parameters] \
        [dict create w [dict get $size w] l [dict get $size l] [dict get $mim count_parameter] $count]]
    return [dict create composites [list [dict create name [dict get $view name] draw [namespace current]::draw \
        generator [dict get $mim generator] parameters $parameters layers [dict get $mim layers] ports $ports]]]
}

# LAYOUT INSIDE MAGIC
# The layout step defines this procedure inside Magic, beside the helpers of
# lib/tulkin/magic, and it is never called in tclsh. The generated column is
# placed with its lower left corner on the origin. The top plate is labelled
# on its metal over the lowest unit's contact, the bottom plate on its metal
# halfway between that unit's plate edge and the metal's right edge, where
# the generator leaves it clear of vias.
proc tulkin::cells::loopcap::draw {composite frame plan cells} {
    set generated [magic::gencell_makecell [dict get $composite generator] {*}[dict get $composite parameters]]
    load $generated
    save $generated

    # Rectangles of the generated cell, by layer, in internal units
    lassign [tech lambda] numerator denominator
    set factor [expr {double($denominator) / $numerator}]
    set channel [open $generated.mag r]
    set text [read $channel]
    close $channel
    set rects {}
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {
            set factor [expr {double($denominator) / $numerator * $a / $b}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [lmap v [list $x1 $y1 $x2 $y2] {expr {int(round($v * $factor))}}]
        }
    }
    # The top plate's metal may be drawn only as part of the contact
    set layers [dict get $composite layers]
    foreach role {bottom plate contact} {
        if {![dict exists $rects [dict get $layers $role]]} {
            error "the generated [dict get $composite generator] has no [dict get $layers $role]"
        }
    }
    set extent {}
    dict for {name list} $rects {
        if {$name in {checkpaint properties labels}} continue
        foreach rect $list {
            set extent [union $extent $rect]
        }
    }
    lassign $extent ex1 ey1 ex2 ey2

    # The lowest unit
    set contact [lindex [lsort -integer -index 1 [dict get $rects [dict get $layers contact]]] 0]
    lassign $contact cx1 cy1 cx2 cy2
    set plateRight -Inf
    foreach rect [dict get $rects [dict get $layers plate]] {
        lassign $rect px1 py1 px2 py2
        if {$py1 <= $cy2 && $py2 >= $cy1} {
            set plateRight [expr {max($plateRight, $px2)}]
        }
    }
    set bottomRight -Inf
    foreach rect [dict get $rects [dict get $layers bottom]] {
        lassign $rect bx1 by1 bx2 by2
        if {$by1 <= ($cy1 + $cy2) / 2 && $by2 >= ($cy1 + $cy2) / 2} {
            set bottomRight [expr {max($bottomRight, $bx2)}]
        }
    }
    if {$bottomRight - $plateRight < 2 * [rule label]} {
        error "the generated [dict get $composite generator] leaves no bottom plate metal beside the plate for a label"
    }

    set name [dict get $composite name]
    cellname create $name
    load $name
    box values 0 0 0 0
    getcell $generated child 0 0 parent [expr {-$ex1}] [expr {-$ey1}]
    identify xunits

    lassign [dict get $composite ports] topNet bottomNet
    set size [half [rule label]]
    foreach {net layer x y number} [list \
            $topNet [dict get $layers top] [expr {($cx1 + $cx2) / 2 - $ex1}] [expr {($cy1 + $cy2) / 2 - $ey1}] 1 \
            $bottomNet [dict get $layers bottom] [expr {($plateRight + $bottomRight) / 2 - $ex1}] [expr {($cy1 + $cy2) / 2 - $ey1}] 2] {
        box values [expr {$x - $size}] [expr {$y - $size}] [expr {$x + $size}] [expr {$y + $size}]
        paint $layer
        label $net c $layer
        port make $number
    }

    save $name
    return [dict create width [expr {$ex2 - $ex1}] height [expr {$ey2 - $ey1}]]
}

# BENCH
# A small AC voltage on vcn, from a source at half the supply, and the
# capacitance from its current. The deck picks the sizer's prediction of the
# corner that it runs at by the supply.
proc tulkin::cells::loopcap::benches {sizing target kit folder} {
    variable frequency
    variable ports
    set size [unit $sizing]
    if {![dict exists $sizing loopcap predicted]} {
        error "sizing has no loopcap.predicted"
    }
    set predicted {}
    dict for {corner value} [dict get $sizing loopcap predicted] {
        if {![tulkin::util::finite $value] || $value <= 0} {
            error "sizing has a bad loopcap prediction '$value' at $corner"
        }
        dict set predicted $corner [format %.6g [expr {$value * 1e12}]]
    }
    set cell [dict get $sizing target]_loopcap
    set angular [format %.10g [expr {2 * acos(-1) * $frequency}]]
    set lines [list \
        "* tb_loopcap: [dict get $sizing target] loop capacitor on [dict get $kit name], its capacitance from a small AC voltage on vcn" \
        "xdut [join $ports] $cell" \
        "Vvdd vdd 0 {vdd}" \
        "Vvss vss 0 0" \
        "Vprobe vcn vss dc {vdd/2} ac 1" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "let supply = v(vdd)" \
        {*}[tulkin::benches::by_corner $kit cap_predicted_pf $predicted] \
        "set cap_predicted_pf = \"\$&cap_predicted_pf\"" \
        "ac lin 1 [format %g $frequency] [format %g $frequency]" \
        "let cap_pf = -1e12 * imag(i(vprobe)) / $angular" \
        "let cap_error_pct = 100 * (cap_pf - \$cap_predicted_pf) / \$cap_predicted_pf" \
        "print cap_pf" \
        "print cap_error_pct" \
        ".endc" \
        ".end"]
    set deck [file join $folder benches loopcap.spice]
    tulkin::util::write_file $deck "[join $lines \n]\n"
    return [list $deck]
}
