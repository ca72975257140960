namespace eval tulkin::layout {
    variable rails {vss vdd}               ;# bottom, top
    variable magic_files {paint devices row channel}

    # Keys of the kit's magic block that the row and channel engines read
    variable magic_keys {rc nmos pmos grid generator gates split_length finger_vias finger_wmin layers rules}
    variable magic_layers {local route track route_via track_via nwell ptap ptap_contact ntap ntap_contact}
    variable magic_rules {
        tap_contact route_via track_via track_via_metal route track label local_area track_length
        strip rail contact_inset well_margin pitch side_pitch track_margin device_margin strip_margin
        unit_gap device_gap channel_margin port_pitch port_margin
        route_space core_pitch core_margin strip_gap finger_gap
        local_space route_via_metal track_space well_space
    }
}

proc tulkin::layout::run {target kit} {
    set name [dict get $target name]
    set folder [file join $::tulkin::home build [dict get $kit name] $name]
    set sizing [tulkin::size::load [file join $folder sizing.tcl]]
    foreach {key expected} [list target $name kit [dict get $kit name]] {
        if {![dict exists $sizing $key] || [dict get $sizing $key] ne $expected} {
            error "sizing in $folder is not for $key $expected"
        }
    }
    set started [clock milliseconds]
    set cells [draw $sizing $kit $folder [dict get $target cells]]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    foreach {cell size} $cells {
        lassign $size width height
        puts [format "%-20s %8.2f x %6.2f um" $cell $width $height]
    }
    puts [format "layout of %s on %s in %.1f s" $name [dict get $kit name] $seconds]
}

# Draws every view of the named cells into FOLDER/mag and FOLDER/gds.
# Returns the cell names with their width and height in um.
proc tulkin::layout::draw {sizing kit folder cells} {
    check_magic $kit
    return [render [plan $sizing $kit $folder $cells] $kit $folder]
}

# Draws the cells of a plan in Magic, as draw does
proc tulkin::layout::render {plan kit folder} {
    foreach sub {mag gds layout} {
        file mkdir [file join $folder $sub]
    }
    foreach cell [dict get $plan write] {
        file delete [file join $folder mag $cell.mag] [file join $folder gds $cell.gds]
    }
    set script [file join $folder layout draw.tcl]
    tulkin::util::write_file $script [script $plan]
    set log [magic $kit [file join $folder mag] $script]
    tulkin::util::write_file [file join $folder layout magic.log] $log
    if {[regexp {tulkin-error: ([^\n]*)} $log -> message]} {
        error "magic failed drawing the layout: $message (see [file join $folder layout magic.log])"
    }
    if {![regexp {tulkin-cells: ([^\n]*)} $log -> sizes]} {
        error "magic ended without drawing the layout (see [file join $folder layout magic.log])"
    }
    set grid [dict get $kit magic grid]
    set result {}
    foreach {cell size} $sizes {
        lassign $size width height
        foreach path [list [file join $folder mag $cell.mag] [file join $folder gds $cell.gds]] {
            if {$cell in [dict get $plan write] && ![file exists $path]} {
                error "magic wrote no $path"
            }
        }
        lappend result $cell [list [expr {$width * $grid}] [expr {$height * $grid}]]
    }
    return $result
}

# Every key, layer and rule that the row engine reads, with each rule a
# length in um (local_area in um2)
proc tulkin::layout::check_magic {kit} {
    variable magic_keys
    variable magic_layers
    variable magic_rules
    set where "kit [dict get $kit name]"
    tulkin::util::require_keys $kit [lmap key $magic_keys {list magic $key}] $where
    tulkin::util::require_keys $kit [lmap key $magic_layers {list magic layers $key}] $where
    tulkin::util::require_keys $kit [lmap key $magic_rules {list magic rules $key}] $where
    foreach {key value} [list grid [dict get $kit magic grid] split_length [dict get $kit magic split_length] \
            finger_vias [dict get $kit magic finger_vias] finger_wmin [dict get $kit magic finger_wmin]] {
        if {![tulkin::util::finite $value] || $value < 0} {
            error "$where has magic.$key '$value', which is not a length"
        }
    }
    if {[dict get $kit magic grid] <= 0} {
        error "$where has magic.grid [dict get $kit magic grid], which is no grid"
    }
    dict for {key value} [dict get $kit magic rules] {
        if {![tulkin::util::finite $value] || $value < 0} {
            error "$where has magic.rules.$key '$value', which is not a length"
        }
    }
}

# Row cells go to the row engine as slices, which share one frame, and
# cells that place others (composites) are drawn after them by procedures
# of their generators. The frame takes its tracks from the slices' cells.
proc tulkin::layout::plan {sizing kit folder cells} {
    variable rails
    set plan [dict create folder [file normalize $folder] magic [dict get $kit magic] rails $rails \
        slices {} composites {} write {}]
    foreach view [tulkin::cells::views $sizing $cells] {
        set part [tulkin::cells::[dict get $view cell]::layout $view $sizing $kit]
        if {[dict exists $part frame]} {
            dict for {key value} [dict get $part frame] {
                if {[dict exists $plan $key] && [dict get $plan $key] ne $value} {
                    error "[dict get $view name] sets the frame's $key to {$value}, another cell to {[dict get $plan $key]}"
                }
                dict set plan $key $value
            }
        }
        if {[dict exists $part slices]} {
            dict for {cell slice} [dict get $part slices] {
                dict set plan slices $cell $slice
                dict lappend plan write $cell
            }
        }
        if {[dict exists $part composites]} {
            foreach composite [dict get $part composites] {
                dict lappend plan composites $composite
                dict lappend plan write [dict get $composite name]
            }
        }
    }
    return $plan
}

# Device list for one cell: topology entries with sizes by role
proc tulkin::layout::devices {entries sizes kit} {
    set grid [dict get $kit magic grid]
    set result {}
    foreach {name role drain gate source bulk} $entries {
        if {![dict exists $sizes $role]} {
            error "sizing has no size for $role ($name)"
        }
        set size [dict get $sizes $role]
        foreach key {type w l nf} {
            if {![dict exists $size $key]} {
                error "size of $role has no $key"
            }
        }
        dict with size {}
        set limits [tulkin::kit::device $kit $type]
        foreach {key value} [list w $w l $l] {
            if {![string is double -strict $value]} {
                error "$role $key '$value' is not a number"
            }
            if {$value < [dict get $limits ${key}min] - 1e-9} {
                error "$role $key $value is under the kit's least [dict get $limits ${key}min]"
            }
            if {$key eq "w" && $value < [dict get $kit magic finger_wmin] - 1e-9} {
                error "$role w $value is under the least finger width that the layout draws, [dict get $kit magic finger_wmin]"
            }
            if {abs($value / $grid - round($value / $grid)) > 1e-6} {
                error "$role $key $value is off the $grid um grid"
            }
        }
        if {![string is integer -strict $nf] || $nf < 1} {
            error "$role nf '$nf' is not a whole number of fingers"
        }
        dict set result $name [dict create type $type w $w l $l nf $nf \
            drain $drain gate $gate source $source]
    }
    return $result
}

# The Magic script sources the helpers and defines each composite's
# drawing procedure among them, from its generator's definition.
proc tulkin::layout::script {plan} {
    variable magic_files
    set lines {}
    foreach part $magic_files {
        lappend lines [list source [file join $::tulkin::library magic $part.tcl]]
    }
    set composites {}
    foreach composite [dict get $plan composites] {
        set source [dict get $composite draw]
        set name tulkin::magic::[namespace tail [namespace qualifiers $source]]_[namespace tail $source]
        foreach argument [info args $source] {
            if {[info default $source $argument value]} {
                error "$source takes a default for $argument, which Magic's copy would lose"
            }
        }
        lappend lines [list proc $name [info args $source] [info body $source]]
        dict set composite draw $name
        lappend composites $composite
    }
    dict set plan composites $composites
    lappend lines [list set plan $plan]
    lappend lines {
if {[catch {tulkin::magic::build $plan} result]} {
    puts "tulkin-error: [string map {\n { }} $result]"
    puts $::errorInfo
} else {
    puts "tulkin-cells: [dict map {cell size} $result {list [dict get $size width] [dict get $size height]}]"
}
quit -noprompt
}
    return [join $lines \n]
}

# Runs Magic in batch in FOLDER on a script and returns what it printed.
proc tulkin::layout::magic {kit folder script} {
    set found 0
    foreach directory [split $::env(PATH) :] {
        if {$directory ne "" && [file executable [file join $directory magic]]} {
            set found 1
        }
    }
    if {!$found} {
        error "magic is not on the PATH"
    }
    set rc [dict get $kit magic rc]
    if {![file exists $rc]} {
        error "no Magic startup file $rc"
    }
    set status [catch {
        exec sh -c {cd "$1" && exec magic -dnull -noconsole -rcfile "$2" "$3" 2>&1} \
            sh $folder $rc $script << ""
    } output]
    if {$status && ![regexp {tulkin-(cells|error|extracted):} $output]} {
        error "magic did not run: [string range $output end-2000 end]"
    }
    return $output
}

# EXTRACTION

# A flat SPICE netlist of CELL as Magic extracts it, for quick checks of the
# drawn geometry. Sign-off runs its own extraction.
proc tulkin::layout::extract {kit folder cell} {
    return [run_extraction $kit $folder extract $cell [list \
        [list load $cell] \
        "extract no all" \
        "extract all" \
        "ext2spice lvs" \
        "ext2spice hierarchy off"]]
}

# CELL flattened and extracted with its wiring capacitance, as a subcircuit
# of the cell's name. Nets inside an instance are named INSTANCE.NET.
proc tulkin::layout::parasitic_netlist {kit folder cell} {
    set flat ${cell}_flat
    set text [run_extraction $kit $folder parasitic $cell [list \
        [list load $cell] \
        [list flatten $flat] \
        [list load $flat] \
        "extract all" \
        "ext2spice hierarchy off" \
        "ext2spice format ngspice" \
        "ext2spice scale off" \
        "ext2spice cthresh 0" \
        "ext2spice subcircuit top on"]]
    if {![regsub -line "^\\.subckt $flat " $text ".subckt $cell " text]} {
        error "the extracted netlist of $cell holds no subcircuit $flat"
    }
    return $text
}

# Runs Magic on COMMANDS in FOLDER/layout/NAME, with the target's cells on
# its path and the extraction files in that folder, writes the netlist last
# as CELL.spice and returns it
proc tulkin::layout::run_extraction {kit folder name cell commands} {
    set work [file normalize [file join $folder layout $name]]
    file delete -force $work
    file mkdir $work
    set spice [file join $work $cell.spice]
    set script [file join $work extract.tcl]
    tulkin::util::write_file $script [join [list \
        [list addpath [file normalize [file join $folder mag]]] \
        [list extract path $work] \
        {*}$commands \
        [list ext2spice -o $spice] \
        {puts "tulkin-extracted: done"} \
        "quit -noprompt"] \n]
    set output [magic $kit $work $script]
    if {![file exists $spice]} {
        error "magic extracted no netlist of $cell: [string range $output end-1000 end]"
    }
    return [tulkin::util::read_file $spice]
}

# Transistors of a flat SPICE netlist: name, model, drain, gate, source, bulk,
# and w and l in um.
proc tulkin::layout::transistors {spice} {
    set text [string map {"\n+" " "} $spice]
    set result {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^[xm]} $line]} continue
        set fields [regexp -all -inline {\S+} $line]
        set nodes {}
        set values {}
        foreach field [lrange $fields 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $field -> key value]} {
                dict set values [string tolower $key] $value
            } else {
                lappend nodes $field
            }
        }
        if {[llength $nodes] != 5 || ![dict exists $values w] || ![dict exists $values l]} continue
        lassign $nodes drain gate source bulk model
        lappend result [dict create name [lindex $fields 0] model $model drain $drain gate $gate \
            source $source bulk $bulk w [um [dict get $values w]] l [um [dict get $values l]]]
    }
    return $result
}

proc tulkin::layout::um {value} {
    if {[regexp -nocase {^([-+0-9.e]+)u$} $value -> number]} {
        return [expr {double($number)}]
    }
    if {[string is double -strict $value]} {
        return [expr {$value < 1e-3 ? $value * 1e6 : double($value)}]
    }
    error "size '$value' is not a length"
}
