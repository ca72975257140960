namespace eval tulkin::xschem {
    variable supplies {vdd vss}
}

# SCRIPT PIECES RUN INSIDE XSCHEM
proc tulkin::xschem::decimal {value} {
    set text [format %.4f $value]
    set text [string trimright [string trimright $text 0] .]
    return $text
}

# The instance's properties after the kit's template: {name}, {model}, {W}
# the total width of all fingers, {w} one finger's, {l} and {nf}.
proc tulkin::xschem::device_properties {kit name size} {
    foreach key {type w l nf} {
        if {![dict exists $size $key]} {
            error "device $name has no $key in the sizing"
        }
    }
    set nf [dict get $size nf]
    if {![string is integer -strict $nf] || $nf < 1} {
        error "device $name has a bad finger count '$nf'"
    }
    if {![dict exists $kit xschem properties]} {
        error "kit [dict get $kit name] has no xschem properties"
    }
    set total [expr {[dict get $size w] * $nf}]
    set model [dict get [tulkin::kit::device $kit [dict get $size type]] model]
    set text [string map [list {{name}} $name {{model}} $model {{W}} [decimal $total] \
        {{w}} [decimal [dict get $size w]] {{l}} [decimal [dict get $size l]] {{nf}} $nf] \
        [dict get $kit xschem properties]]
    if {[regexp {\{[^\}]*\}} $text unknown]} {
        error "the kit's xschem properties hold an unknown field $unknown"
    }
    return $text
}

proc tulkin::xschem::symbol_for {kit type} {
    if {![dict exists $kit xschem $type]} {
        error "kit [dict get $kit name] has no xschem symbol for '$type'"
    }
    return [dict get $kit xschem $type]
}

proc tulkin::xschem::pin_kind {port outputs} {
    variable supplies
    if {$port in $supplies} {
        return iopin
    }
    if {$port in $outputs} {
        return opin
    }
    return ipin
}

# Pins go down one column in port order, because the symbol that xschem
# makes from the schematic orders its pins by height.
proc tulkin::xschem::pins {ports outputs} {
    set text ""
    set y 0
    foreach port $ports {
        append text [list xschem instance [pin_kind $port $outputs].sym -400 $y 0 0 "name=p_$port lab=$port"] \n
        incr y 40
    }
    return $text
}

proc tulkin::xschem::devices {kit devices sizes x y} {
    set text ""
    foreach {name role drain gate source bulk} $devices {
        if {![dict exists $sizes $role]} {
            error "the sizing has no device '$role'"
        }
        set size [dict get $sizes $role]
        set symbol [symbol_for $kit [dict get $size type]]
        append text [list xschem instance $symbol $x $y 0 0 [device_properties $kit $name $size]] \n
        append text [list label_pins $name $x [list D $drain G $gate S $source B $bulk]] \n
        incr x 200
    }
    return $text
}

proc tulkin::xschem::finish {cell drawings netlists} {
    set text ""
    append text [list xschem saveas [file join $drawings $cell.sch] schematic] \n
    append text [list file delete [file join $drawings $cell.sym]] \n
    append text [list xschem make_symbol] \n
    append text [list set netlist_dir $netlists] \n
    append text "set top_is_subckt 1\n"
    append text "xschem netlist\n"

    # The same netlist in the symbols' LVS format (CELL.cdl), for a kit's
    # own LVS deck, which may want other device prefixes than its models
    append text "set lvs_netlist 1\n"
    append text [list xschem set netlist_name $cell.cdl] \n
    append text "xschem netlist\n"
    append text "set lvs_netlist 0\n"
    append text [list xschem set netlist_name {}] \n
    return $text
}

# XSCHEM IN BATCH
# Every script starts with the drawing folder on the symbol path and a
# helper that puts a net label on each pin of an instance.
proc tulkin::xschem::preamble {drawings} {
    set text ""
    append text [list append ::XSCHEM_LIBRARY_PATH :$drawings] \n
    append text "set_paths\n"
    append text {
proc label_pins {instance origin nets} {
    foreach {pin net} $nets {
        lassign [xschem instance_pin_coord $instance name $pin] found x y
        if {$found eq ""} {
            error "instance $instance has no pin $pin"
        }
        set flip [expr {$x > $origin ? 1 : 0}]
        xschem instance lab_pin.sym $x $y 0 $flip "name=l_${instance}_$pin lab=$net"
    }
}
}
    return $text
}

# Runs BODY in a batch xschem with the kit's rc file. A status file tells
# success from failure, because xschem's exit code is not reliable in batch.
proc tulkin::xschem::run {kit drawings name body} {
    if {[auto_execok xschem] eq ""} {
        error "xschem is not on the PATH"
    }
    if {![info exists ::env(HOME)] || $::env(HOME) eq ""} {
        error "HOME is not set, and xschem needs HOME/.xschem"
    }
    set rc [dict get $kit xschem rc]
    if {![file exists $rc]} {
        error "no xschem rc file $rc"
    }
    # xschem refuses to start without a .xschem folder in HOME.
    file mkdir [file join $::env(HOME) .xschem]
    file mkdir $drawings

    set script [file join $drawings $name.tcl]
    set status [file join $drawings $name.status]
    set log [file join $drawings $name.log]
    file delete $status
    set text [preamble $drawings]
    append text [list set status_file $status] \n
    append text [list set body $body] \n
    append text {
set channel [open $status_file w]
if {[catch {uplevel #0 $body} message]} {
    puts $channel "error: $message"
} else {
    puts $channel ok
}
close $channel
}
    tulkin::util::write_file $script $text

    # The rc file of an open_pdks kit finds its models and symbols through
    # PDK, which may name another kit in the caller's environment. It is set
    # to the kit folder that holds the rc file (PDK_ROOT/PDK/libs.tech/xschem).
    set pdk [file tail [file dirname [file dirname [file dirname [file normalize $rc]]]]]

    # Several xschem runs may start together, and a disk undo buffer would be shared.
    catch {
        exec env PDK=$pdk xschem -s -q -x --rcfile $rc \
            --tcl {set undo_type memory} --script $script >& $log
    }
    if {![file exists $status]} {
        error "xschem stopped before the end of $script (see $log)"
    }
    set result [string trim [tulkin::util::read_file $status]]
    if {$result ne "ok"} {
        error "xschem failed on $script: $result"
    }
}

# xschem names each schematic and symbol by its absolute path. Keep the
# paths relative to the build folder, so that netlists can be moved.
proc tulkin::xschem::tidy {path folder} {
    set base [file normalize $folder]
    set lines {}
    foreach line [split [tulkin::util::read_file $path] \n] {
        if {[regexp {^\*\* (sch_path|sym_path): (.*)$} $line -> kind drawing]} {
            set drawing [file normalize $drawing]
            if {[string first $base/ $drawing] == 0} {
                set line "** $kind: [string range $drawing [string length $base/] end]"
            }
        }
        lappend lines $line
    }
    tulkin::util::write_file $path [join $lines \n]
}

# NETLIST READER
# Returns a dict of subcircuits, each with its ports and a list of elements
# {name nodes model parameters}. Continuation lines are joined first.
proc tulkin::xschem::read_netlist {path} {
    if {![file exists $path]} {
        error "no netlist $path"
    }
    set joined {}
    set number 0
    foreach line [split [tulkin::util::read_file $path] \n] {
        incr number
        set line [string trim $line]
        if {[string index $line 0] eq "+"} {
            if {![llength $joined]} {
                error "$path:$number: continuation line with nothing to continue"
            }
            lset joined end 1 "[lindex $joined end 1] [string range $line 1 end]"
            continue
        }
        lappend joined [list $number $line]
    }

    set subcircuits [dict create]
    set current ""
    foreach entry $joined {
        lassign $entry number line
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} [string tolower $line]]
        switch -glob -- [lindex $words 0] {
            .subckt {
                if {$current ne ""} {
                    error "$path:$number: .subckt inside $current"
                }
                set current [lindex $words 1]
                if {$current eq "" || [dict exists $subcircuits $current]} {
                    error "$path:$number: bad or repeated .subckt '$current'"
                }
                dict set subcircuits $current [dict create ports [lrange $words 2 end] elements {}]
            }
            .ends {
                if {$current eq ""} {
                    error "$path:$number: .ends without .subckt"
                }
                set current ""
            }
            .end {}
            .* {}
            x* - m* {
                if {$current eq ""} {
                    error "$path:$number: element outside a subcircuit"
                }
                dict with subcircuits $current {
                    lappend elements [element $words $path $number]
                }
            }
            default {
                if {$current ne ""} {
                    error "$path:$number: unexpected line '$line'"
                }
            }
        }
    }
    if {$current ne ""} {
        error "$path: .subckt $current has no .ends"
    }
    return $subcircuits
}

# An element line: name, nodes, the subcircuit or model name, then key=value.
proc tulkin::xschem::element {words path number} {
    set positional {}
    set parameters [dict create]
    set rest [lrange $words 1 end]
    set text [join $rest " "]
    # Quoted expressions may hold spaces, so split on key= boundaries.
    set first [string first = $text]
    if {$first < 0} {
        set positional $rest
    } else {
        set head [string range $text 0 [expr {$first - 1}]]
        set positional [lrange $head 0 end-1]
        set assignments "[lindex $head end][string range $text $first end]"
        foreach {all key value} [regexp -all -inline {([a-z_][a-z0-9_]*)=('[^']*'|\S+)} $assignments] {
            dict set parameters $key [string trim $value ']
        }
    }
    if {[llength $positional] < 2} {
        error "$path:$number: element [lindex $words 0] has no nodes"
    }
    return [list [lindex $words 0] [lrange $positional 0 end-1] [lindex $positional end] $parameters]
}

# xschem heads the deck with the schematic's path. A testbench's first line
# is its title, so it gets one that names the bench.
proc tulkin::xschem::title_deck {path title} {
    set lines [split [tulkin::util::read_file $path] \n]
    if {[string match {\*\* sch_path:*} [lindex $lines 0]]} {
        set lines [lreplace $lines 0 0 $title]
    } else {
        set lines [linsert $lines 0 $title]
    }
    tulkin::util::write_file $path [join $lines \n]
}

# TESTBENCHES
# A testbench of one cell: the cell as a primitive that the sign-off tool
# supplies, sources and capacitors as {name plus minus value} entries, and
# the control block. Returns the xschem script that draws tb_NAME and
# netlists it as NAME.spice in FOLDER.
proc tulkin::xschem::testbench {cell ports sources capacitors code drawings folder name} {
    set text "xschem clear force schematic\n"
    append text [list xschem instance $cell.sym 0 0 0 0 "name=xdut"] \n
    append text [list xschem setprop symbol $cell.sym spice_primitive true] \n
    set nets {}
    foreach port $ports {
        lappend nets $port $port
    }
    append text [list label_pins xdut 0 $nets] \n
    set x -600
    foreach {symbol entries} [list vsource.sym $sources capa.sym $capacitors] {
        foreach {instance plus minus value} $entries {
            set properties [expr {$symbol eq "capa.sym" ? "name=$instance value=$value m=1" : "name=$instance value=\"$value\""}]
            append text [list xschem instance $symbol $x 400 0 0 $properties] \n
            append text [list label_pins $instance $x [list p $plus m $minus]] \n
            incr x 200
        }
    }
    set code [string map {\\ \\\\ \" \\\"} $code]
    append text [list xschem instance code.sym -600 900 0 0 "name=control only_toplevel=false value=\"$code\""] \n
    append text [list xschem saveas [file join $drawings tb_$name.sch] schematic] \n
    append text [list set netlist_dir $folder] \n
    append text "set top_is_subckt 0\n"
    append text [list xschem set netlist_name $name.spice] \n
    append text "xschem netlist\n"
    return $text
}

# Runs a testbench script and titles its deck
proc tulkin::xschem::write_testbench {kit drawings folder name title body} {
    file mkdir $folder
    run $kit $drawings tb_$name $body
    set deck [file join $folder $name.spice]
    if {![file exists $deck]} {
        error "xschem wrote no deck $deck (see [file join $drawings tb_$name.log])"
    }
    title_deck $deck $title
    return $deck
}
