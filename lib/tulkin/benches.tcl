namespace eval tulkin::benches {}

proc tulkin::benches::run {target kit} {
    set targetName [dict get $target name]
    set kitName [dict get $kit name]
    set sizing [tulkin::size::load [tulkin::size::path $targetName $kitName]]
    build $sizing $target $kit [tulkin::util::build_dir $kitName $targetName]
}

# Every cell writes its own benches, and the deck paths are returned.
proc tulkin::benches::build {sizing target kit folder} {
    set cells [dict get $target cells]
    tulkin::cells::check $cells
    set decks {}
    foreach cell $cells {
        lappend decks {*}[tulkin::cells::${cell}::benches $sizing $target $kit $folder]
    }
    return $decks
}

# CORNER OF A DECK
# A deck does not know its corner, but each corner of a kit has its own
# supply. The lines set the vector VECTOR to the value of the corner whose
# supply is within 1 mV of the vector supply, which the deck must have
# measured, and void the run with an ngspice error when none is.
proc tulkin::benches::by_corner {kit vector values} {
    if {![regexp {^[a-z][a-z0-9_]*$} $vector]} {
        error "'$vector' is no name for a vector"
    }
    set corners [dict get $kit corners]
    foreach corner [dict keys $values] {
        if {![dict exists $corners $corner]} {
            error "kit [dict get $kit name] has no corner '$corner' for $vector"
        }
    }
    set supplies {}
    dict for {corner settings} $corners {
        if {![dict exists $values $corner]} {
            error "no value of $vector at corner $corner"
        }
        if {![tulkin::util::finite [dict get $values $corner]]} {
            error "the value of $vector at corner $corner, '[dict get $values $corner]', is not a number"
        }
        set vdd [dict get $settings vdd]
        foreach {other supply} $supplies {
            if {abs($vdd - $supply) <= 2e-3} {
                error "corners $other and $corner of kit [dict get $kit name] have supplies within 2 mV, so a deck cannot tell them apart"
            }
        }
        lappend supplies $corner $vdd
    }
    set found ${vector}_corners
    set lines [list "let $found = 0"]
    dict for {corner settings} $corners {
        lappend lines "if abs(supply - [dict get $settings vdd]) <= 1e-3" \
            "  let $vector = [dict get $values $corner]" \
            "  let $found = $found + 1" \
            "end"
    }
    lappend lines "if $found = 0" \
        "  echo error: the supply of \$&supply V is no corner of kit [dict get $kit name], so $vector has no value" \
        "  let $vector = no_corner_has_this_supply" \
        "end"
    return $lines
}
