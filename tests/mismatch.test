source [file join [file dirname [file normalize [info script]]] common.tcl]

set kit [tulkin::kit::load sky130]

# Forty diode-connected devices of one size, each at 1 uA, in the kit's
# mismatch section at the typical corner. Each instance draws its own
# offset, and at a fixed current the spread of the gate voltage is the
# spread of the threshold.
proc gate_spread {kit size count seed} {
    set device [tulkin::kit::device $kit [dict get $size type]]
    set section [dict get $kit models mismatch_sections tt]
    set vdd [dict get [tulkin::kit::corner $kit tt] vdd]
    set lines [list "* threshold spread of one device size" \
        ".lib [dict get $kit models library] $section" ".option seed=$seed" ".temp 27" "vsupply vdd 0 $vdd"]
    set nets {}
    for {set k 0} {$k < $count} {incr k} {
        if {[dict get $device polarity] eq "n"} {
            lappend lines [tulkin::netlist::device $kit d$k $size [list g$k g$k 0 0]] "i$k 0 g$k 1u"
        } else {
            lappend lines [tulkin::netlist::device $kit d$k $size [list g$k g$k vdd vdd]] "i$k g$k 0 1u"
        }
        lappend nets v(g$k)
    }
    lappend lines ".control" "op" "print [join $nets]" ".endc" ".end"
    set output [tulkin::util::ngspice [scratch_folder mismatch] [join $lines \n] [tulkin::kit::spice_init $kit]]
    set values [lmap {-> value} [regexp -all -inline -line {^v\(g\d+\)\s*=\s*(\S+)\s*$} $output] {set value}]
    if {[llength $values] != $count} {
        error "expected $count gate voltages, read [llength $values]"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / $count}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

# The nfet's factor for short and narrow fingers is 4.15 at 0.42/0.15, so a
# model without it reads a quarter of the spread
foreach type {nmos pmos} {
    test mismatch-$type "the kit's threshold sigma of a 0.42/0.15 $type against 40 instances of the kit's mismatch model, within 30 %" -body {
        set size [dict create type $type w 0.42 l 0.15 nf 1]
        set simulated [gate_spread $kit $size 40 17]
        set predicted [tulkin::devices::threshold_sigma $kit $size]
        set ratio [expr {$simulated / $predicted}]
        expr {$ratio > 0.7 && $ratio < 1.3 ? "ok" : [format "simulated %.1f mV against %.1f mV" [expr {1e3 * $simulated}] [expr {1e3 * $predicted}]]}
    } -result ok
}

# SG13G2's mismatch library also draws the mobility and the drawn width and
# length, which move the gate voltage of a diode at 1 uA far less
set sg13g2 [tulkin::kit::load sg13g2]
foreach type {nmos pmos} {
    test mismatch-sg13g2-$type "SG13G2's threshold sigma of a 0.5/0.13 $type against 40 instances of the kit's mismatch model, within 30 %" -body {
        set size [dict create type $type w 0.5 l 0.13 nf 1]
        set simulated [gate_spread $sg13g2 $size 40 17]
        set predicted [tulkin::devices::threshold_sigma $sg13g2 $size]
        set ratio [expr {$simulated / $predicted}]
        expr {$ratio > 0.7 && $ratio < 1.3 ? "ok" : [format "simulated %.1f mV against %.1f mV" [expr {1e3 * $simulated}] [expr {1e3 * $predicted}]]}
    } -result ok
}

file delete -force {*}$scratch
cleanupTests
