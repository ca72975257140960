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
    global kit
    return [drawn_on $kit $name $sizing $model $gate]
}

proc drawn_on {kit name sizing model gate} {
    global work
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
} -returnCodes error -result "unknown cell 'interpolator' (known: [join [tulkin::cells::known] {, }])"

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

# KIT MAGIC BLOCKS

set sg13g2 [tulkin::kit::load sg13g2]
set sg13g2_sizing [tulkin::size::load [file join $cases sizing_dll500_sg13g2.tcl]]
set sg13g2_fingers [tulkin::size::load [file join $cases sizing_dll500_sg13g2_fingers.tcl]]

test layout-18 {both kits hold every key, layer and rule that the row engine reads} -body {
    tulkin::layout::check_magic $kit
    tulkin::layout::check_magic $sg13g2
} -result {}

# The lists of layout.tcl must name what the helpers in Magic read, so that
# the test above covers them.
test layout-19 {every layer and rule that the helpers name is in the lists that kits are checked against} -body {
    set text ""
    foreach path [concat [glob [file join $project lib tulkin magic *.tcl]] [list [file join $project lib tulkin cells line.tcl]]] {
        foreach line [split [tulkin::util::read_file $path] \n] {
            if {![regexp {^\s*#} $line]} {
                append text $line \n
            }
        }
    }
    set rules [lsort -unique [lmap {all name} [regexp -all -inline {\[rule (\w+)\]} $text] {set name}]]
    set layers {}
    foreach {all name} [regexp -all -inline {(?:fill|centred|wire|layer) ([a-z_]+) } $text] {
        lappend layers $name
    }
    foreach {all name} [regexp -all -inline {tag \$\w+ ([a-z_]+) } $text] {
        lappend layers $name
    }
    set layers [lsort -unique [lsearch -all -inline -not -regexp $layers {^(name|kind|\$)}]]
    list [lmap name $rules {expr {$name in $tulkin::layout::magic_rules ? [continue] : $name}}] \
        [lmap name $layers {expr {$name in $tulkin::layout::magic_layers ? [continue] : $name}}] \
        [expr {[llength $rules] > 20 && [llength $layers] > 4}]
} -result {{} {} 1}

test layout-20 {a kit without one of the row engine's layers fails} -body {
    set broken $sg13g2
    dict unset broken magic layers route_via
    tulkin::layout::draw $sg13g2_sizing $broken [file join $work nolayer] stage
} -returnCodes error -result {kit sg13g2 has no magic.layers.route_via}

test layout-21 {a garbled rule fails before Magic runs} -body {
    set broken $sg13g2
    dict set broken magic rules pitch 0.5um
    tulkin::layout::draw $sg13g2_sizing $broken [file join $work garbledrule] stage
} -returnCodes error -result {kit sg13g2 has magic.rules.pitch '0.5um', which is not a length}

test layout-22 {a finger under the width that the layout draws fails} -body {
    set sizes [dict get [resized $sg13g2_sizing keeper_n w 0.15] devices]
    tulkin::layout::devices $::tulkin::cells::stage::topology $sizes $sg13g2
} -returnCodes error -result {keeper_n w 0.15 is under the least finger width that the layout draws, 0.2}

test layout-23 {a sizing for a kit that does not exist fails} -body {
    tulkin::kit::load nokit
} -returnCodes error -match glob -result {*nokit*}

# SG13G2 GEOMETRY

# The generator centres each finger on the grid, so a width that is an odd
# multiple of 5 nm (the tail's 2.955 um) is drawn 5 nm wider.
test layout-24 {the SG13G2 tail and keepers are drawn at the sizing's width and length} -body {
    list [lrange [drawn_on $sg13g2 sg13g2 $sg13g2_sizing sg13_lv_nmos vcn] 0 1] \
        [lrange [drawn_on $sg13g2 sg13g2 $sg13g2_sizing sg13_lv_pmos outp] 0 1]
} -result {{2.960 1.0} {0.300 0.13}}

test layout-25 {SG13G2 multi-finger sources and switches keep their total width} -body {
    list [lrange [drawn_on $sg13g2 fingers $sg13g2_fingers sg13_lv_pmos vcp] 0 1] \
        [lrange [drawn_on $sg13g2 fingers $sg13g2_fingers sg13_lv_pmos inp] 0 1] \
        [lrange [drawn_on $sg13g2 fingers $sg13g2_fingers sg13_lv_nmos outn] 0 1]
} -result {{20.000 1.0} {6.000 0.13} {0.600 0.25}}

test layout-26 {every SG13G2 cell of the row is drawn, the line as wide as its stages and replica} -body {
    set cells [tulkin::layout::draw $sg13g2_sizing $sg13g2 [file join $work sg13g2line] {stage line}]
    set stage [lindex [dict get $cells dll500_stage] 0]
    set replica [lindex [dict get $cells dll500_replica] 0]
    list [dict keys $cells] [expr {abs([lindex [dict get $cells dll500_line] 0] - 11 * $stage - $replica) < 1e-6}] \
        [lsort -unique [lmap {cell size} $cells {lindex $size 1}]]
} -match glob -result {{dll500_stage dll500_replica dll500_line} 1 *}

file delete -force $work
cleanupTests
