namespace eval tulkin::offsets {
    variable columns {device role sigma_mv plus_deg minus_deg deg_per_mv}
    variable workers 8
    variable corner tt
}

proc tulkin::offsets::path {kit targetName} {
    return [file join [tulkin::util::build_dir [dict get $kit name] $targetName] offsets_tt.tsv]
}

# The stage whose devices get the offsets: the last one before the middle
# tap, so that its own delay and its edge's effect on the next stage both
# fall in the first half of the line
proc tulkin::offsets::instance {taps} {
    return xs[expr {$taps / 2 - 1}]
}

# EXTRACTED LINE WITH OFFSETS
# Each device of INSTANCE in the flat extracted netlist SPICE gets a source
# in series with its gate, of value {offset_NAME} after the stage topology's
# device name. A device is known by its type, its gate net and the nets on
# its two other channel ends. NETS maps the stage's ports to the line's nets,
# and a stage net that is no port is INSTANCE.NET.
proc tulkin::offsets::netlist {kit spice instance nets topology sizes} {
    set text [string map {"\n+" " "} $spice]
    set expected {}
    foreach {name role drain gate source bulk} $topology {
        set model [dict get [tulkin::kit::device $kit [dict get $sizes $role type]] model]
        set ends [lsort [lmap port [list $drain $source] {line_net $instance $nets $port}]]
        dict set expected $name [list $model [line_net $instance $nets $gate] $ends]
    }
    set found [dict map {name value} $expected {expr 0}]
    set lines {}
    set sources {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {![regexp -nocase {^x} $line] || [llength $fields] < 6} {
            lappend lines $line
            continue
        }
        lassign $fields element drainNet gateNet sourceNet bulkNet model
        set ends [lsort [list $drainNet $sourceNet]]
        set inside [expr {[string match $instance.* $drainNet] || [string match $instance.* $sourceNet]}]
        set match ""
        dict for {name value} $expected {
            if {$value eq [list $model $gateNet $ends]} {
                set match $name
            }
        }
        if {$match eq ""} {
            if {$inside} {
                error "device $element of $instance ($model, gate $gateNet, channel $ends) is no device of the stage topology"
            }
            lappend lines $line
            continue
        }
        dict incr found $match
        lappend lines [join [lreplace $fields 2 2 gate_$match]]
        if {$match ni $sources} {
            lappend sources $match
        }
    }
    dict for {name count} $found {
        if {!$count} {
            error "no device $name of $instance in the extracted netlist"
        }
    }
    set result {}
    foreach line $lines {
        lappend result $line
        if {[string match -nocase ".subckt *" $line]} {
            foreach name $sources {
                lappend result "voffset_$name gate_$name [lindex [dict get $expected $name] 1] \{offset_$name\}"
            }
        }
    }
    return [join $result \n]
}

proc tulkin::offsets::line_net {instance nets port} {
    if {[dict exists $nets $port]} {
        return [dict get $nets $port]
    }
    return $instance.$port
}

# DECKS
# The line bench as sign-off runs it, with the model library, corner and
# offsets that sign-off would supply, on the extracted line. One device
# is offset by OFFSET volts, every other by none.
proc tulkin::offsets::deck {kit bench netlist devices device offset} {
    variable corner
    set values [tulkin::kit::corner $kit $corner]
    set lines [split [string trimright $bench \n] \n]
    if {![string match "\\**" [lindex $lines 0]] || [string trim [lindex $lines end]] ne ".end"} {
        error "the line bench has no title line or no .end"
    }
    set params [lmap name $devices {format "offset_%s=%s" $name [expr {$name eq $device ? $offset : 0}]}]
    return [join [list [lindex $lines 0] \
        [tulkin::netlist::model_library $kit $corner] \
        ".temp [dict get $values temp]" \
        ".param vdd=[dict get $values vdd] [join $params]" \
        $netlist \
        {*}[lrange $lines 1 end]] \n]
}

# tap4_deg as the bench printed it
proc tulkin::offsets::tap4 {output where} {
    set values [regexp -all -inline -line {^tap4_deg\s*=\s*(\S+)\s*$} $output]
    if {[llength $values] != 2} {
        error "$where: expected one tap4_deg line, read [expr {[llength $values] / 2}]"
    }
    set value [lindex $values 1]
    if {![tulkin::util::finite $value]} {
        error "$where: tap4_deg '$value' is not a number"
    }
    return $value
}

# RUNS
# Every device of the stage at plus and minus its own threshold sigma, so
# that each term is measured at the size of offset that the samples draw
proc tulkin::offsets::build {kit target} {
    variable columns
    variable workers
    set targetName [dict get $target name]
    set folder [tulkin::util::build_dir [dict get $kit name] $targetName]
    set sizing [tulkin::size::load [file join $folder sizing.tcl]]
    set taps [dict get $sizing taps]
    set sizes [dict get $sizing devices]
    set benchPath [file join $folder benches line.spice]
    if {![file exists $benchPath]} {
        error "no line bench $benchPath (run tulkin benches first)"
    }
    set cell ${targetName}_line
    set spice [tulkin::layout::parasitic_netlist $kit $folder $cell]
    set ports [tulkin::cells::line::ports $taps]
    if {![regexp -line "^\\.subckt $cell (.*)$" [string map {"\n+" " "} $spice] -> found] || [regexp -all -inline {\S+} $found] ne $ports} {
        error "the extracted $cell does not have the ports $ports in order"
    }
    set instance [instance $taps]
    set nets {}
    foreach entry [tulkin::cells::line::instances $sizing] {
        if {[dict get $entry name] eq $instance} {
            set nets [dict get $entry nets]
        }
    }
    set topology $tulkin::cells::stage::topology
    set netlist [netlist $kit $spice $instance $nets $topology $sizes]
    set bench [tulkin::util::read_file $benchPath]

    set runs [file join $folder offset_runs]
    file delete -force $runs
    set devices [lmap {name role drain gate source bulk} $topology {set name}]
    set jobs {}
    set plan {}
    foreach {name role drain gate source bulk} $topology {
        set sigma [tulkin::devices::threshold_sigma $kit [dict get $sizes $role]]
        foreach sign {plus minus} factor {1 -1} {
            set run [file join $runs ${name}_$sign]
            lappend jobs $run [deck $kit $bench $netlist $devices $name [format %.6g [expr {$factor * $sigma}]]]
        }
        lappend plan $name $role $sigma
    }
    tulkin::util::ngspice_parallel $jobs $workers [tulkin::kit::spice_init $kit]

    set lines [list "# generated by tulkin offsets $targetName [dict get $kit name]: tap 4 of the extracted line with one device of $instance off by its threshold sigma" [join $columns \t]]
    foreach {name role sigma} $plan {
        set plus [tap4 [tulkin::util::read_file [file join $runs ${name}_plus run.out]] ${name}_plus]
        set minus [tap4 [tulkin::util::read_file [file join $runs ${name}_minus run.out]] ${name}_minus]
        set slope [expr {($plus - $minus) / (2e3 * $sigma)}]
        lappend lines [join [list $name $role [format %.4g [expr {$sigma * 1e3}]] [format %.6g $plus] [format %.6g $minus] [format %.6g $slope]] \t]
    }
    tulkin::util::write_file [path $kit $targetName] "[join $lines \n]\n"
    return [path $kit $targetName]
}

# The table as a dict by device name, each a dict of the columns
proc tulkin::offsets::read {path} {
    variable columns
    if {![file exists $path]} {
        error "no offset table $path (run tulkin offsets first)"
    }
    set result {}
    foreach entry [tulkin::util::read_table $path $columns 2] {
        lassign $entry number row
        dict set result [dict get $row device] $row
    }
    if {![dict size $result]} {
        error "$path: no devices"
    }
    return $result
}
