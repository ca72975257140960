source [file join [file dirname [file normalize [info script]]] common.tcl]

set kit [tulkin::kit::load sky130]
set sizing [tulkin::size::load [file join $cases sizing_dll500_sky130.tcl]]
set folder [scratch_folder schematic]
set written [tulkin::schematic::build $sizing $kit $folder {stage line}]
set stage_netlist [tulkin::xschem::read_netlist [file join $folder spice dll500_stage.spice]]
set line_netlist [tulkin::xschem::read_netlist [file join $folder spice dll500_line.spice]]

# The element that a device of line.tcl must become, from the sizing and the kit.
proc expected_device {kit sizes name role drain gate source bulk} {
    set size [dict get $sizes $role]
    set model [dict get $kit devices [dict get $size type] model]
    set width [expr {[dict get $size w] * [dict get $size nf]}]
    return [list x$name [list $drain $gate $source $bulk] $model $width [dict get $size l] [dict get $size nf]]
}

proc found_device {element} {
    lassign $element name nodes model parameters
    return [list $name $nodes $model [dict get $parameters w] [dict get $parameters l] [dict get $parameters nf]]
}

proc same_devices {expected found} {
    if {[llength $expected] != [llength $found]} {
        return "[llength $found] devices, expected [llength $expected]"
    }
    foreach want [lsort -index 0 $expected] have [lsort -index 0 $found] {
        lassign $want name nodes model width length fingers
        lassign $have haveName haveNodes haveModel haveWidth haveLength haveFingers
        if {$name ne $haveName || $nodes ne $haveNodes || $model ne $haveModel
                || abs($width - $haveWidth) > 1e-6 || abs($length - $haveLength) > 1e-6
                || $fingers != $haveFingers} {
            return "found {$have}, expected {$want}"
        }
    }
    return ok
}

test schematic-1 {the stage netlist holds exactly the ten devices with their nets and sizes} -body {
    set expected {}
    foreach {name role drain gate source bulk} $tulkin::cells::stage::topology {
        lappend expected [expected_device $kit [dict get $sizing devices] $name $role $drain $gate $source $bulk]
    }
    set found [lmap element [dict get $stage_netlist dll500_stage elements] {found_device $element}]
    same_devices $expected $found
} -result ok

test schematic-2 {the stage subcircuit has the stage ports in order} -body {
    dict get $stage_netlist dll500_stage ports
} -result $tulkin::cells::stage::ports

test schematic-3 {the stage file holds the stage alone} -body {
    dict keys $stage_netlist
} -result dll500_stage

test schematic-4 {the line has the line ports in order} -body {
    dict get $line_netlist dll500_line ports
} -result [tulkin::cells::line::ports 8]

test schematic-5 {the line holds eleven stage instances with their nets in port order} -body {
    set expected {}
    foreach instance [tulkin::cells::line::instances $sizing] {
        set nets [dict get $instance nets]
        lappend expected [list [dict get $instance name] [lmap port $tulkin::cells::stage::ports {dict get $nets $port}] [dict get $instance cell]]
    }
    set found {}
    foreach element [dict get $line_netlist dll500_line elements] {
        lassign $element name nodes model
        if {[string match xs* $name] || $name in {xdf xde}} {
            lappend found [list $name $nodes $model]
        }
    }
    list [llength $found] [expr {$found eq $expected}]
} -result {11 1}

test schematic-6 {the front stage takes the line input and drives stage 0} -body {
    set nets {}
    foreach element [dict get $line_netlist dll500_line elements] {
        if {[lindex $element 0] in {xdf xs0}} {
            lappend nets [lindex $element 0] [lrange [lindex $element 1] 0 3]
        }
    }
    set nets
} -result {xdf {inp inn fp fn} xs0 {fp fn tp0 tn0}}

test schematic-7 {the line holds the two replica devices with their nets and sizes} -body {
    set expected {}
    foreach {name role drain gate source bulk} $tulkin::cells::line::replica_topology {
        lappend expected [expected_device $kit [dict get $sizing devices] $name $role $drain $gate $source $bulk]
    }
    set found {}
    foreach element [dict get $line_netlist dll500_line elements] {
        if {[string match xm* [lindex $element 0]]} {
            lappend found [found_device $element]
        }
    }
    same_devices $expected $found
} -result ok

test schematic-8 {netlists and drawings carry no absolute path} -body {
    set absolute {}
    foreach path [concat $written [glob -directory [file join $folder xschem] *.sch *.sym]] {
        if {[string first [file normalize $folder] [tulkin::util::read_file $path]] >= 0} {
            lappend absolute [file tail $path]
        }
    }
    set absolute
} -result {}

test schematic-9 {a missing sizing file fails and says to run the sizer} -body {
    tulkin::schematic::run [dict create name nosuchtarget] $kit
} -returnCodes error -match glob -result {no sizing file *nosuchtarget*sizing.tcl (run tulkin size first)}

test schematic-10 {the width given to the kit symbol is the total of all fingers} -body {
    tulkin::xschem::device_properties $kit mt {type nmos w 2.0 l 0.5 nf 4}
} -result {name=mt W=8 L=0.5 nf=4 mult=1}

test schematic-11 {a finger count that is not a whole number fails} -body {
    tulkin::xschem::device_properties $kit mt {type nmos w 2.0 l 0.5 nf 2.5}
} -returnCodes error -result {device mt has a bad finger count '2.5'}

test schematic-12 {a device without a length fails} -body {
    tulkin::xschem::device_properties $kit mt {type nmos w 2.0 nf 1}
} -returnCodes error -result {device mt has no l in the sizing}

test schematic-13 {a sizing without one of the stage's devices fails} -body {
    set broken $sizing
    dict unset broken devices keeper_p
    tulkin::schematic::build $broken $kit [scratch_folder broken] {stage line}
} -returnCodes error -match glob -result {*keeper_p*}

test schematic-14 {a device type with no symbol in the kit fails} -body {
    tulkin::xschem::symbol_for [dict create name nokit xschem {}] nmos
} -returnCodes error -result {kit nokit has no xschem symbol for 'nmos'}

test schematic-15 {a missing xschem fails} -setup {
    set path $::env(PATH)
    set ::env(PATH) ""
    auto_reset
} -body {
    tulkin::xschem::run $kit [scratch_folder noxschem] probe "xschem clear force\n"
} -cleanup {
    set ::env(PATH) $path
    auto_reset
} -returnCodes error -result {xschem is not on the PATH}

test schematic-16 {an error inside xschem fails with its message} -body {
    tulkin::xschem::run $kit [scratch_folder xschemerror] probe "error {no such cell}\n"
} -returnCodes error -match glob -result {xschem failed on *probe.tcl: error: no such cell}

# NETLIST READER
proc netlist_case {text} {
    set path [file join [scratch_folder reader] case.spice]
    tulkin::util::write_file $path $text
    return $path
}

test schematic-17 {the reader joins continuation lines and reads quoted parameters in lower case} -body {
    set netlist [tulkin::xschem::read_netlist [netlist_case ".subckt cell a b\nXm1 a b 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2\n+ nf=2 ad='int((nf+1)/2) * W/nf * 0.29' m=1\n.ends\n"]]
    lassign [lindex [dict get $netlist cell elements] 0] name nodes model parameters
    list $name $nodes $model [dict get $parameters w] [dict get $parameters nf] [dict get $parameters ad]
} -result {xm1 {a b 0 0} sky130_fd_pr__nfet_01v8 2 2 {int((nf+1)/2) * w/nf * 0.29}}

test schematic-18 {a subcircuit without .ends fails} -body {
    tulkin::xschem::read_netlist [netlist_case ".subckt cell a b\nXm1 a b 0 0 model W=1\n"]
} -returnCodes error -match glob -result {*.subckt cell has no .ends}

test schematic-19 {a continuation line at the start fails} -body {
    tulkin::xschem::read_netlist [netlist_case "+ W=1\n"]
} -returnCodes error -match glob -result {*:1: continuation line with nothing to continue}

test schematic-20 {an element with no nodes fails} -body {
    tulkin::xschem::read_netlist [netlist_case ".subckt cell a\nXm1 W=1\n.ends\n"]
} -returnCodes error -match glob -result {*:2: element xm1 has no nodes}

test schematic-21 {a missing netlist fails} -body {
    tulkin::xschem::read_netlist [file join $folder spice nosuchcell.spice]
} -returnCodes error -match glob -result {no netlist *nosuchcell.spice}

# SG13G2
# The kit's ngspice models are subcircuits, with pins D G S B and the total
# width, length and finger count as w, l and ng.
test schematic-22 {the SG13G2 stage holds its ten devices as kit subcircuits with their sizes} -setup {
    set sg13g2 [tulkin::kit::load sg13g2]
    set sg13g2_sizing [tulkin::size::load [file join $cases sizing_dll500_sg13g2_fingers.tcl]]
    set sg13g2_folder [scratch_folder schematic-sg13g2]
} -body {
    tulkin::schematic::build $sg13g2_sizing $sg13g2 $sg13g2_folder {stage line}
    set netlist [tulkin::xschem::read_netlist [file join $sg13g2_folder spice dll500_stage.spice]]
    set problems {}
    set sizes [dict get $sg13g2_sizing devices]
    foreach {name role drain gate source bulk} $tulkin::cells::stage::topology {
        set size [dict get $sizes $role]
        set found [lsearch -inline -index 0 [dict get $netlist dll500_stage elements] x$name]
        lassign $found element nodes model parameters
        set want [list [list $drain $gate $source $bulk] [dict get $sg13g2 devices [dict get $size type] model] \
            [format %.4g [expr {[dict get $size w] * [dict get $size nf]}]] [format %.4g [dict get $size l]] [dict get $size nf]]
        set have [list $nodes $model [format %.4g [string trimright [dict get $parameters w] u]] \
            [format %.4g [string trimright [dict get $parameters l] u]] [dict get $parameters ng]]
        if {$want ne $have} {
            lappend problems "$name: {$have}, expected {$want}"
        }
    }
    join $problems \n
} -result {}

test schematic-23 {the SG13G2 rc file is run with PDK naming its own kit, whatever the caller's PDK} -setup {
    set saved [expr {[info exists env(PDK)] ? $env(PDK) : ""}]
    set env(PDK) nokit
    set sg13g2 [tulkin::kit::load sg13g2]
    set sg13g2_sizing [tulkin::size::load [file join $cases sizing_dll500_sg13g2.tcl]]
    set sg13g2_folder [scratch_folder schematic-pdk]
} -body {
    llength [tulkin::schematic::build $sg13g2_sizing $sg13g2 $sg13g2_folder stage]
} -cleanup {
    if {$saved eq ""} {
        unset -nocomplain env(PDK)
    } else {
        set env(PDK) $saved
    }
} -result 1

file delete -force {*}$scratch
cleanupTests
