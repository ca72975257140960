package require Tcl 8.6
package provide tulkin 0.1

namespace eval tulkin {
    variable home [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable library [file dirname [file normalize [info script]]]
}

foreach part {util kit target cells devices netlist xschem lookup tables kd size schematic benches layout offsets klayout} {
    source [file join $tulkin::library $part.tcl]
}
foreach cell [tulkin::cells::known] {
    source [file join $tulkin::library cells $cell.tcl]
}

proc tulkin::usage {} {
    return "usage: tulkin tables KIT | kd TARGET KIT | size TARGET KIT | schematic TARGET KIT | benches TARGET KIT | layout TARGET KIT | offsets TARGET KIT | klayout TARGET KIT"
}

proc tulkin::main {arguments} {
    set step [lindex $arguments 0]
    set rest [lrange $arguments 1 end]
    switch -- $step {
        tables {
            if {[llength $rest] != 1} {error [usage]}
            set kit [kit::load [lindex $rest 0]]
            tables::build $kit
        }
        kd - size - schematic - benches - layout - offsets - klayout {
            if {[llength $rest] != 2} {error [usage]}
            lassign $rest targetName kitName
            set kit [kit::load $kitName]
            set target [target::load $targetName]
            switch -- $step {
                kd {kd::build $kit $target}
                size {size::run $target $kit}
                schematic {schematic::run $target $kit}
                benches {benches::run $target $kit}
                layout {layout::run $target $kit}
                offsets {offsets::build $kit $target}
                klayout {klayout::run $target $kit}
            }
        }
        default {error [usage]}
    }
}
