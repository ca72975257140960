source [file join [file dirname [file normalize [info script]]] common.tcl]

set kits [dict create sky130 [tulkin::kit::load sky130] sg13g2 [tulkin::kit::load sg13g2]]
set work [scratch_folder channel]

namespace eval ::tulkin::cells::channeltest {}
proc ::tulkin::cells::channeltest::draw {composite frame plan cells} {
    return [tulkin::magic::channel [dict get $composite name] [dict get $composite spec]]
}

# A case file sets topology, order, ports and sizes (by kit and role)
proc load_case {name} {
    source [file join $::cases channel_$name.tcl]
    return [dict create topology $topology order $order ports $ports sizes $sizes]
}

proc case_spec {case kit} {
    set devices [tulkin::layout::devices [dict get $case topology] [dict get $case sizes [dict get $kit name]] $kit]
    return [dict create devices $devices order [dict get $case order] ports [dict get $case ports]]
}

# Draws one channel cell through a plan of one composite, as a cell's
# generator would, and returns its size in um
proc draw_channel {kit folder cell spec} {
    tulkin::layout::check_magic $kit
    set plan [dict create folder [file normalize $folder] magic [dict get $kit magic] rails {vss vdd} slices {} \
        composites [list [dict create name $cell draw ::tulkin::cells::channeltest::draw spec $spec]] write [list $cell]]
    return [dict get [tulkin::layout::render $plan $kit $folder] $cell]
}

# Differences between a device list, one transistor per finger, and Magic's
# extraction: by model, gate, drain and source in either order and bulk, the
# count and each width and length within the kit's grid
proc mismatches {kit devices spice} {
    set grid [dict get $kit magic grid]
    set listed [dict create]
    dict for {name device} $devices {
        set type [dict get $device type]
        set key [list [dict get [tulkin::kit::device $kit $type] model] [dict get $device gate] \
            {*}[lsort [list [dict get $device drain] [dict get $device source]]] [expr {$type eq "nmos" ? "vss" : "vdd"}]]
        for {set i 0} {$i < [dict get $device nf]} {incr i} {
            dict lappend listed $key [list [dict get $device w] [dict get $device l]]
        }
    }
    set drawn [dict create]
    foreach transistor [tulkin::layout::transistors $spice] {
        dict with transistor {}
        dict lappend drawn [list $model $gate {*}[lsort [list $drain $source]] $bulk] [list $w $l]
    }
    set result {}
    foreach key [lsort -unique [concat [dict keys $listed] [dict keys $drawn]]] {
        set want [expr {[dict exists $listed $key] ? [lsort -real -index 0 [dict get $listed $key]] : {}}]
        set got [expr {[dict exists $drawn $key] ? [lsort -real -index 0 [dict get $drawn $key]] : {}}]
        if {[llength $want] != [llength $got]} {
            lappend result "$key: [llength $got] drawn, [llength $want] listed"
            continue
        }
        foreach a $want b $got {
            if {abs([lindex $a 0] - [lindex $b 0]) > $grid + 1e-9 || abs([lindex $a 1] - [lindex $b 1]) > $grid + 1e-9} {
                lappend result "$key: w/l $b drawn for $a"
            }
        }
    }
    return $result
}

# Port labels of the saved cell, in port order, with their layers
proc port_labels {folder cell} {
    set text [tulkin::util::read_file [file join $folder mag $cell.mag]]
    set ports {}
    foreach {-> layer net number} [regexp -all -inline {rlabel (\S+) [-0-9 ]+ (\S+)\nport (\d+)} $text] {
        lappend ports [list $number $net $layer]
    }
    return [lmap entry [lsort -integer -index 0 $ports] {lrange $entry 1 2}]
}

set drawn [dict create]
proc drawn_case {kitName caseName} {
    global kits work drawn
    if {[dict exists $drawn $kitName,$caseName]} {
        return [dict get $drawn $kitName,$caseName]
    }
    set kit [dict get $kits $kitName]
    set spec [case_spec [load_case $caseName] $kit]
    set folder [file join $work $kitName-$caseName]
    set cell channel_$caseName
    set size [draw_channel $kit $folder $cell $spec]
    set spice [tulkin::layout::extract $kit $folder $cell]
    dict set drawn $kitName,$caseName [dict create size $size spec $spec folder $folder cell $cell spice $spice kit $kit]
    return [dict get $drawn $kitName,$caseName]
}

# DRAWN CASES

foreach kitName {sky130 sg13g2} {
    foreach caseName {gates pump} {
        test channel-$kitName-$caseName-devices "the $caseName case on $kitName extracts as its device list" -body {
            set drawn [drawn_case $kitName $caseName]
            list [mismatches [dict get $drawn kit] [dict get $drawn spec devices] [dict get $drawn spice]] \
                [expr {[llength [tulkin::layout::transistors [dict get $drawn spice]]] > [dict size [dict get $drawn spec devices]]}]
        } -result {{} 1}

        test channel-$kitName-$caseName-ports "the $caseName case on $kitName labels its ports in order on metal" -body {
            set folder [dict get [drawn_case $kitName $caseName] folder]
            set kit [dict get $kits $kitName]
            set metals [list [dict get $kit magic layers route] [dict get $kit magic layers track]]
            set labels [port_labels $folder channel_$caseName]
            list [lmap entry $labels {lindex $entry 0}] \
                [lsort -unique [lmap entry $labels {expr {[lindex $entry 1] in $metals}}]]
        } -result [list [dict get [load_case $caseName] ports] 1]
    }
}

test channel-area "the gate case on SKY130 takes under 8 um2 a device" -body {
    set drawn [drawn_case sky130 gates]
    lassign [dict get $drawn size] width height
    expr {$width * $height / [dict size [dict get $drawn spec devices]] < 8.0}
} -result 1

# Two pairs whose drains cross: each output faces the other's net across the
# channel, so both rise in columns of their own right of the devices.
test channel-crossed "outputs that face each other's nets across the channel rise right of the devices" -body {
    set result {}
    foreach kitName {sky130 sg13g2} {
        set kit [dict get $kits $kitName]
        set sizes [dict get [load_case gates] sizes $kitName]
        set topology {
            mn1 n a g1 vss vss
            mp1 p b g1 vdd vdd
            mn2 n b g2 vss vss
            mp2 p a g2 vdd vdd
        }
        set spec [dict create devices [tulkin::layout::devices $topology $sizes $kit] order {mn1 mp1 mn2 mp2} ports {g1 g2 a b vdd vss}]
        set folder [file join $work crossed-$kitName]
        lassign [draw_channel $kit $folder crossed $spec] width
        set uncrossed [string map {"p2 p a" "p2 p b" "p1 p b" "p1 p a"} $topology]
        lassign [draw_channel $kit [file join $work straight-$kitName] straight \
            [dict replace $spec devices [tulkin::layout::devices $uncrossed $sizes $kit]]] straightWidth
        lappend result [mismatches $kit [dict get $spec devices] [tulkin::layout::extract $kit $folder crossed]] \
            [expr {$width - $straightWidth > [dict get $kit magic rules pitch]}]
    }
    set result
} -result {{} 1 {} 1}

# An inverter's input and output each join its two devices in one straight
# wire, with no track to hold the label
test channel-inverter "an inverter's nets are labelled on the wires that cross the channel" -body {
    set result {}
    foreach kitName {sky130 sg13g2} {
        set kit [dict get $kits $kitName]
        set devices [tulkin::layout::devices {mn n y a vss vss mp p y a vdd vdd} [dict get [load_case gates] sizes $kitName] $kit]
        set folder [file join $work inverter-$kitName]
        draw_channel $kit $folder inverter [dict create devices $devices order {mp mn} ports {a y vdd vss}]
        lappend result [mismatches $kit $devices [tulkin::layout::extract $kit $folder inverter]] \
            [lmap entry [port_labels $folder inverter] {lindex $entry 0}]
    }
    set result
} -result {{} {a y vdd vss} {} {a y vdd vss}}

# Pairs start at one x, whichever of the two blocks is the wider
test channel-pairs "pairs with the wider block on either side extract as listed" -body {
    set kit [dict get $kits sky130]
    set topology {
        mn1 mn1 y a vss vss
        mp1 mp1 y a vdd vdd
        mn2 mn2 z y vss vss
        mp2 mp2 z y vdd vdd
    }
    set wide {w 1.0 l 1.0 nf 3}
    set narrow {w 0.63 l 0.15 nf 1}
    set result {}
    foreach {name nmos pmos} [list nwide $wide $narrow pwide $narrow $wide] {
        set sizes {}
        foreach device {mn1 mn2} {
            dict set sizes $device [dict replace $nmos type nmos]
        }
        foreach device {mp1 mp2} {
            dict set sizes $device [dict replace $pmos type pmos]
        }
        set devices [tulkin::layout::devices $topology $sizes $kit]
        set folder [file join $work pairs-$name]
        draw_channel $kit $folder pairs [dict create devices $devices order {mn1 mp1 mn2 mp2} ports {a z vdd vss}]
        lappend result [mismatches $kit $devices [tulkin::layout::extract $kit $folder pairs]]
    }
    set result
} -result {{} {}}

# REFUSED SPECS

proc refused {spec} {
    global kits work
    set kit [dict get $kits sky130]
    draw_channel $kit [file join $work refused] refused $spec
}

set base [case_spec [load_case gates] [dict get $kits sky130]]

test channel-omitted "an order that leaves out a device is refused" -body {
    refused [dict replace $base order [lrange [dict get $base order] 1 end]]
} -returnCodes error -match glob -result {magic failed drawing the layout: the order of refused leaves out mn1 (see *}

test channel-unknown "an order that names an unknown device is refused" -body {
    refused [dict replace $base order [concat [dict get $base order] mx1]]
} -returnCodes error -match glob -result {magic failed drawing the layout: the order of refused names mx1, which is no device of the cell (see *}

test channel-twice "an order that names a device twice is refused" -body {
    refused [dict replace $base order [concat [dict get $base order] mp1]]
} -returnCodes error -match glob -result {magic failed drawing the layout: the order of refused names mp1 twice (see *}

test channel-type "a device of an unknown type is refused" -body {
    set spec $base
    dict set spec devices mn1 type nfet
    refused $spec
} -returnCodes error -match glob -result {magic failed drawing the layout: device mn1 of refused has type 'nfet', where nmos or pmos was expected (see *}

test channel-type-list "a device list with an unknown type fails before Magic runs" -body {
    set kit [dict get $kits sky130]
    tulkin::layout::devices {mn1 n a b vss vss} {n {type nfet w 0.42 l 0.15 nf 1}} $kit
} -returnCodes error -match glob -result {*nfet*}

test channel-fingers "a device of no fingers is refused" -body {
    set spec $base
    dict set spec devices mn1 nf 0
    refused $spec
} -returnCodes error -match glob -result {magic failed drawing the layout: device mn1 of refused has nf '0', which is not a whole number of fingers (see *}

test channel-terminal "a device without a gate is refused" -body {
    set spec $base
    dict unset spec devices mn1 gate
    refused $spec
} -returnCodes error -match glob -result {magic failed drawing the layout: device mn1 of refused has no gate (see *}

test channel-port "a port on no device is refused" -body {
    refused [dict replace $base ports {a nowhere vdd vss}]
} -returnCodes error -match glob -result {magic failed drawing the layout: port nowhere of refused is on no device (see *}

test channel-width "a garbled width is refused" -body {
    set spec $base
    dict set spec devices mn1 w 0.42um
    refused $spec
} -returnCodes error -match glob -result {magic failed drawing the layout: device mn1 of refused has w '0.42um', which is not a length (see *}

test channel-net "a terminal on a garbled net name is refused" -body {
    set spec $base
    dict set spec devices mn1 drain {an 2}
    refused $spec
} -returnCodes error -match glob -result {magic failed drawing the layout: device mn1 of refused has drain on 'an 2', which is no net name (see *}

test channel-ports-twice "ports that name a net twice are refused" -body {
    refused [dict replace $base ports {a b a vdd vss}]
} -returnCodes error -match glob -result {magic failed drawing the layout: the ports of refused name a net twice (see *}

# The engine's own check, before anything is painted
test channel-clash "wires closer than the kit's route spacing stop the drawing" -body {
    set kit [dict get $kits sky130]
    dict set kit magic rules route_space 5.0
    draw_channel $kit [file join $work clash] clash $base
} -returnCodes error -match glob -result {magic failed drawing the layout: channel of clash: wires of * and * clash at x * (see *}

test channel-spec "a spec without ports is refused" -body {
    refused [dict remove $base ports]
} -returnCodes error -match glob -result {magic failed drawing the layout: channel cell refused has no ports (see *}

file delete -force {*}$scratch
cleanupTests
