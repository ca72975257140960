source [file join [file dirname [file normalize [info script]]] common.tcl]

set kit [tulkin::kit::load sky130]
set sizing [tulkin::size::load [file join $cases sizing_dll500_sky130.tcl]]
set work [file join $project build tests layout-[pid]]
file delete -force $work

proc resized {sizing args} {
    foreach {role key value} $args {
        dict set sizing devices $role $key $value
    }
    return $sizing
}

# Total width and the lengths of the transistors on one gate net, from Magic's
# extraction of a stage drawn into its own folder.
proc drawn {name sizing model gate} {
    global kit work
    set folder [file join $work $name]
    set cells [tulkin::layout::draw $sizing $kit $folder stage]
    set total 0.0
    set lengths {}
    foreach device [tulkin::layout::transistors [tulkin::layout::extract $kit $folder dll500_stage]] {
        if {[dict get $device model] ne $model || [dict get $device gate] ne $gate} continue
        set total [expr {$total + [dict get $device w]}]
        lappend lengths [dict get $device l]
    }
    return [list [format %.3f $total] [lsort -unique $lengths] [lindex [dict get $cells dll500_stage] 1]]
}

# SIZES

test layout-1 {a missing sizing file fails and names the step to run} -body {
    tulkin::layout::run [dict create name nosizing] $kit
} -returnCodes error -match glob -result {no sizing file *nosizing*sizing.tcl (run tulkin size first)}

test layout-2 {the least width of the kit is drawn} -body {
    dict get [tulkin::layout::devices $::tulkin::cells::stage::topology [dict get $sizing devices] $kit] mnka w
} -result 0.42

test layout-3 {a width just under the kit's least fails} -body {
    set sizes [dict get [resized $sizing keeper_n w 0.415] devices]
    tulkin::layout::devices $::tulkin::cells::stage::topology $sizes $kit
} -returnCodes error -result {keeper_n w 0.415 is under the kit's least 0.42}

test layout-4 {a width off the grid fails} -body {
    set sizes [dict get [resized $sizing tail w 1.0025] devices]
    tulkin::layout::devices $::tulkin::cells::stage::topology $sizes $kit
} -returnCodes error -result {tail w 1.0025 is off the 0.005 um grid}

test layout-5 {a garbled length fails} -body {
    set sizes [dict get [resized $sizing head l 0.5um] devices]
    tulkin::layout::devices $::tulkin::cells::stage::topology $sizes $kit
} -returnCodes error -result {head l '0.5um' is not a number}

test layout-6 {zero fingers fail} -body {
    set sizes [dict get [resized $sizing switch_p nf 0] devices]
    tulkin::layout::devices $::tulkin::cells::stage::topology $sizes $kit
} -returnCodes error -result {switch_p nf '0' is not a whole number of fingers}

test layout-7 {a role missing from the sizing fails} -body {
    set sizes [dict remove [dict get $sizing devices] switch_p]
    tulkin::layout::devices $::tulkin::cells::stage::topology $sizes $kit
} -returnCodes error -result {sizing has no size for switch_p (mpa)}

# SET-UP FAULTS

test layout-8 {a kit without layout rules fails} -body {
    set broken $kit
    dict unset broken magic rules
    tulkin::layout::draw $sizing $broken [file join $work norules] stage
} -returnCodes error -result {kit sky130 has no magic.rules}

test layout-9 {an unknown cell fails} -body {
    tulkin::layout::draw $sizing $kit [file join $work nopart] interpolator
} -returnCodes error -result {unknown cell 'interpolator' (known: line, stage)}

test layout-10 {a generator that Magic does not know fails the drawing} -body {
    set broken $kit
    dict set broken magic nmos nokit::nfet
    tulkin::layout::draw $sizing $broken [file join $work nogenerator] stage
} -returnCodes error -match glob -result {magic failed drawing the layout: *}

test layout-11 {without Magic the layout fails} -setup {
    set path $env(PATH)
    set env(PATH) ""
} -body {
    tulkin::layout::draw $sizing $kit [file join $work nomagic] stage
} -cleanup {
    set env(PATH) $path
} -returnCodes error -result {magic is not on the PATH}

test layout-12 {extracting a cell that was never drawn fails} -body {
    file mkdir [file join $work empty mag]
    tulkin::layout::extract $kit [file join $work empty] dll500_stage
} -returnCodes error -match glob -result {magic extracted no netlist of dll500_stage*}

test layout-13 {a garbled length in a netlist fails} -body {
    tulkin::layout::transistors "X1 d g s b sky130_fd_pr__nfet_01v8 w=2z l=0.5\n"
} -returnCodes error -result {size '2z' is not a length}

# DRAWN GEOMETRY

test layout-14 {the drawn tail has the sizing's width and length} -body {
    lrange [drawn sized $sizing sky130_fd_pr__nfet_01v8 vcn] 0 1
} -result {8.000 0.5}

test layout-15 {halving the tail in the sizing halves the drawn tail} -body {
    lrange [drawn halved [resized $sizing tail w 1.0] sky130_fd_pr__nfet_01v8 vcn] 0 1
} -result {4.000 0.5}

test layout-16 {short switch fingers drawn one per cell keep the total width} -body {
    lrange [drawn split [resized $sizing switch_n nf 3] sky130_fd_pr__nfet_01v8 inp] 0 1
} -result {3.000 0.15}

test layout-17 {a wider tail or a wider switch makes its own row taller} -body {
    set base [lindex [drawn sized $sizing sky130_fd_pr__nfet_01v8 vcn] 2]
    set wideTail [drawn widetail [resized $sizing tail w 4.0] sky130_fd_pr__nfet_01v8 vcn]
    set wideSwitch [drawn wideswitch [resized $sizing switch_n w 4.0] sky130_fd_pr__nfet_01v8 inp]
    list [lindex $wideTail 0] [lindex $wideSwitch 0] \
        [expr {[lindex $wideTail 2] - $base >= 2.0}] [expr {[lindex $wideSwitch 2] - $base >= 2.0}]
} -result {16.000 4.000 1 1}

file delete -force $work
cleanupTests
