namespace eval tulkin::tables {
    variable columns {l_um vgs vds id_w gm_id gds_id cgg_w cdd_w vt}
    variable workers 6
}

proc tulkin::tables::roles {kit} {
    set roles {}
    dict for {role device} [dict get $kit devices] {
        if {[dict exists $device table]} {
            lappend roles $role
        }
    }
    if {![llength $roles]} {
        error "kit [dict get $kit name] has no device with a table name"
    }
    return $roles
}

proc tulkin::tables::path {kit corner role} {
    set short [dict get [tulkin::kit::device $kit $role] table]
    return [file join $::tulkin::home build [dict get $kit name] tables ${short}_$corner.tsv]
}

# SWEEP GRID
# Gate steps run from 0 up to the corner's supply, and the supply itself is
# added when it is not on the step grid, because the sizer asks for vgs = vdd.
proc tulkin::tables::gate_grid {kit corner} {
    set vdd [dict get [tulkin::kit::corner $kit $corner] vdd]
    set step [dict get $kit tables vgs_step]
    set count [expr {int(floor($vdd / $step + 1e-6))}]
    set grid {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend grid [format %.6g [expr {$index * $step}]]
    }
    if {$vdd - [lindex $grid end] > 1e-6} {
        lappend grid [format %.6g $vdd]
    }
    return $grid
}

proc tulkin::tables::drain_grid {kit corner} {
    set vdd [dict get [tulkin::kit::corner $kit $corner] vdd]
    set grid {}
    foreach vds [lsort -real [dict get $kit tables vds]] {
        if {$vds <= $vdd + 1e-9} {
            lappend grid $vds
        }
    }
    if {![llength $grid]} {
        error "kit [dict get $kit name]: no table drain voltage at or below $vdd V for corner $corner"
    }
    return $grid
}

proc tulkin::tables::lengths {kit} {
    return [lsort -real [dict get $kit tables lengths]]
}

proc tulkin::tables::instance {lengthIndex drainIndex} {
    return xl${lengthIndex}d$drainIndex
}

# The operating-point vectors of one instance, in the order that collect
# reads them: current, gm, gds, threshold, then the parts of the gate's
# capacitance and those of the drain's, under the kit's names.
proc tulkin::tables::vectors {device name} {
    set op [dict get $device op]
    set names [list [dict get $op id] [dict get $op gm] [dict get $op gds] [dict get $op vth] \
        {*}[dict get $op gate] {*}[dict get $op drain]]
    return [lmap parameter $names {format [dict get $device probe] $name $parameter}]
}

# DECK
# One deck holds every length and drain voltage of one device and corner, one
# instance each, so the model library is loaded once. A PMOS keeps its source
# and body at ground and sees the negated gate and drain voltages.
proc tulkin::tables::deck {kit corner role} {
    set device [tulkin::kit::device $kit $role]
    set model [dict get $device model]
    set sign [expr {[dict get $device polarity] eq "p" ? -1 : 1}]
    set settings [tulkin::kit::corner $kit $corner]
    set section [dict get [dict get $kit models sections] [dict get $settings process]]
    set width [dict get $kit tables width]
    set fingers [dict get $kit tables nf]
    set gates [gate_grid $kit $corner]
    set drains [drain_grid $kit $corner]
    set lengths [lengths $kit]
    set step [dict get $kit tables vgs_step]

    set lines {}
    lappend lines "* tulkin tables [dict get $kit name] $model $corner"
    lappend lines ".lib [dict get $kit models library] $section"
    lappend lines ".temp [dict get $settings temp]"
    lappend lines "vg g 0 0"
    lappend lines "eg gate 0 g 0 $sign"
    set saves {}
    set writes {}
    foreach length $lengths lengthIndex [lsearch -all $lengths *] {
        foreach vds $drains drainIndex [lsearch -all $drains *] {
            set name [instance $lengthIndex $drainIndex]
            lappend lines "v$name d$name 0 [expr {$sign * $vds}]"
            lappend lines "$name d$name gate 0 0 $model [tulkin::netlist::parameters $device [expr {double($width) / $fingers}] $length $fingers]"
            set vectors [vectors $device $name]
            lappend saves ".save [join $vectors]"
            lappend writes "wrdata $name.dat [join $vectors]"
        }
    }
    lappend lines {*}$saves

    # The sweep stops half a step past the last grid point to avoid losing it to rounding.
    set last [lindex $gates end]
    set onGrid [expr {abs($last / $step - round($last / $step)) < 1e-6}]
    set stop [expr {$onGrid ? $last : [lindex $gates end-1]}]
    lappend lines ".control"
    lappend lines "set wr_singlescale"
    lappend lines "option numdgt=10"
    lappend lines "dc vg 0 [expr {$stop + $step / 2}] $step"
    lappend lines {*}$writes
    if {!$onGrid} {
        lappend lines "set appendwrite"
        lappend lines "dc vg $last $last 1"
        lappend lines {*}$writes
    }
    lappend lines ".endc"
    lappend lines ".end"
    return "[join $lines \n]\n"
}

# RESULTS
# Read one instance's sweep and turn it into table rows with magnitudes per um
# of width. Gate and drain capacitances add the overlap and junction parts,
# which ngspice reports apart from the intrinsic cgg and cdd.
proc tulkin::tables::collect {kit corner role folder} {
    set op [dict get [tulkin::kit::device $kit $role] op]
    set gateParts [llength [dict get $op gate]]
    set width [dict get $kit tables width]
    set gates [gate_grid $kit $corner]
    set drains [drain_grid $kit $corner]
    set lengths [lengths $kit]
    set fields [expr {5 + $gateParts + [llength [dict get $op drain]]}]
    set rows {}
    foreach length $lengths lengthIndex [lsearch -all $lengths *] {
        foreach vds $drains drainIndex [lsearch -all $drains *] {
            set file [file join $folder [instance $lengthIndex $drainIndex].dat]
            if {![file exists $file]} {
                error "ngspice wrote no $file"
            }
            set points {}
            foreach line [split [string trim [tulkin::util::read_file $file]] \n] {
                set values [regexp -all -inline {\S+} $line]
                if {[llength $values] != $fields} {
                    error "$file: expected $fields columns, found [llength $values]: $line"
                }
                foreach value $values {
                    if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
                        error "$file: '$value' is not a number"
                    }
                }
                lappend points $values
            }
            if {[llength $points] != [llength $gates]} {
                error "$file: expected [llength $gates] gate steps, found [llength $points]"
            }
            foreach values $points vgs $gates {
                set sweep [lindex $values 0]
                if {abs($sweep - $vgs) > 1e-6} {
                    error "$file: gate step $sweep where $vgs was expected"
                }
                lassign [lrange $values 1 end] id gm gds vth
                set gate 0.0
                foreach part [lrange $values 5 [expr {4 + $gateParts}]] {
                    set gate [expr {$gate + abs($part)}]
                }
                set drain 0.0
                foreach part [lrange $values [expr {5 + $gateParts}] end] {
                    set drain [expr {$drain + abs($part)}]
                }
                set id [expr {abs($id)}]
                if {$id <= 0} {
                    error "$file: zero drain current at vgs $vgs"
                }
                lappend rows [list $length $vgs $vds \
                    [expr {$id / $width}] \
                    [expr {abs($gm) / $id}] \
                    [expr {abs($gds) / $id}] \
                    [expr {$gate / $width}] \
                    [expr {$drain / $width}] \
                    [expr {abs($vth)}]]
            }
        }
    }
    return $rows
}

proc tulkin::tables::format_row {row} {
    lassign $row length vgs vds
    set text [list [format %.6g $length] [format %.6g $vgs] [format %.6g $vds]]
    foreach value [lrange $row 3 end] {
        lappend text [format %.7g $value]
    }
    return [join $text \t]
}

proc tulkin::tables::write {kit corner role rows} {
    variable columns
    set model [dict get [tulkin::kit::device $kit $role] model]
    set text "# generated by tulkin tables [dict get $kit name] from $model at $corner\n"
    append text [join $columns \t] \n
    foreach row $rows {
        append text [format_row $row] \n
    }
    set file [path $kit $corner $role]
    tulkin::util::write_file $file.part $text
    file rename -force $file.part $file
    return $file
}

# BUILD
proc tulkin::tables::build {kit} {
    variable workers
    tulkin::util::require_keys $kit {
        {models library} {models sections}
        {tables lengths} {tables width} {tables nf} {tables vgs_step} {tables vds}
    } "kit [dict get $kit name]"
    set runs [file join [tulkin::util::build_dir [dict get $kit name] tables] runs]

    # Every run folder starts empty, because a status file left by an earlier
    # run would read as finished at once.
    set jobs {}
    set plan {}
    foreach role [roles $kit] {
        set short [dict get [tulkin::kit::device $kit $role] table]
        foreach corner [dict keys [dict get $kit corners]] {
            set folder [file join $runs ${short}_$corner]
            file delete -force $folder
            lappend jobs $folder [deck $kit $corner $role]
            lappend plan $role $corner $folder
        }
    }
    set count [expr {[llength $jobs] / 2}]
    if {[catch {tulkin::util::ngspice_parallel $jobs [expr {min($workers, $count)}] [tulkin::kit::spice_init $kit]} message]} {
        foreach {role corner folder} $plan {
            if {![catch {tulkin::util::run_status $folder} code] && $code ne "" && $code != 0} {
                set lines [split [string trim [tulkin::util::read_file [file join $folder run.out]]] \n]
                append message \n "$folder/run.out ends with:" \n [join [lrange $lines end-9 end] \n]
            }
        }
        error $message
    }

    set written {}
    foreach {role corner folder} $plan {
        if {[catch {collect $kit $corner $role $folder} rows]} {
            error "$rows\nsee [file join $folder run.out]"
        }
        lappend written [write $kit $corner $role $rows]
    }
    set folder [tulkin::util::build_dir [dict get $kit name] tables]
    tulkin::util::write_file [file join $folder tables.list] "[join [lmap path $written {file tail $path}] \n]\n"
    return $written
}
