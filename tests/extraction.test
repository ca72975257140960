source [file join [file dirname [file normalize [info script]]] common.tcl]

proc extracted_line {kitName} {
    set path [file join $::project build $kitName dll500 layout parasitic dll500_line.spice]
    if {![file exists $path]} {
        error "no extracted line $path: run make first"
    }
    return [tulkin::util::read_file $path]
}

set kit [tulkin::kit::load sky130]
set spice [extracted_line sky130]

# Capacitance in fF on NET from the C lines of a flat extracted netlist. A
# coupling capacitor counts in full on each of its nets.
proc wiring {spice net} {
    set sum 0.0
    foreach line [split $spice \n] {
        if {![regexp {^C\S* (\S+) (\S+) (\S+)$} $line -> plus minus value]} continue
        if {$plus ne $net && $minus ne $net} continue
        if {$value eq "0"} {
            set femtofarads 0.0
        } elseif {![regexp {^([-+0-9.e]+)f$} $value -> femtofarads]} {
            error "unreadable capacitor '$line'"
        }
        set sum [expr {$sum + $femtofarads}]
    }
    return $sum
}

# The kit's stage wiring against the larger output of tap 3, and each output
# against it with 5 % to spare
proc stage_wire_check {kit spice} {
    set larger [expr {max([wiring $spice tp3], [wiring $spice tn3])}]
    set ratio [expr {[dict get $kit sizing stage_wire_ff] / $larger}]
    expr {$ratio > 0.9 && $ratio < 1.1 ? "ok" : [format "kit %.2f fF against %.2f fF extracted" [dict get $kit sizing stage_wire_ff] $larger]}
}

proc outputs_within {kit spice} {
    lmap net {tp3 tn3} {expr {[wiring $spice $net] <= 1.05 * [dict get $kit sizing stage_wire_ff]}}
}

test extraction-1 {the kit's stage wiring against the extracted wiring of the outputs of tap 3, within 10 %} -body {
    stage_wire_check $kit $spice
} -result ok

# Either output alone, so that a larger one on either side is seen
test extraction-2 {neither output of tap 3 carries more wiring than the kit's stage wiring and 5 %} -body {
    outputs_within $kit $spice
} -result {1 1}

set sg13g2 [tulkin::kit::load sg13g2]
set sg13g2_spice [extracted_line sg13g2]

test extraction-1b {SG13G2's stage wiring against the extracted wiring of the outputs of tap 3, within 10 %} -body {
    stage_wire_check $sg13g2 $sg13g2_spice
} -result ok

test extraction-2b {neither output of SG13G2's tap 3 carries more wiring than the kit's stage wiring and 5 %} -body {
    outputs_within $sg13g2 $sg13g2_spice
} -result {1 1}

test extraction-3 {a garbled capacitor fails} -body {
    wiring "C1 tp3 vss 0.5p\n" tp3
} -returnCodes error -result {unreadable capacitor 'C1 tp3 vss 0.5p'}

test extraction-4 {capacitors on either end of a net add up, and others are left out} -body {
    wiring "C1 tp3 vss 0.5f\nC2 tn3 tp3 0.25f\nC3 tn3 vss 1f\nC4 tp3 xs2.ts 0\n" tp3
} -result 0.75

cleanupTests
