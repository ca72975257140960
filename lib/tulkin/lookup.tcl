namespace eval tulkin::lookup {
    variable axes {l_um vgs vds}
    variable cache {}
    # Slack on the range edges for values that went through decimal text
    variable edge 1e-9
}

# READING
# A table is a dict: path, columns, the sorted axes l, vds and vgs, and for
# every other column a flat list ordered by l, then vds, then vgs.
proc tulkin::lookup::read {path} {
    variable axes
    if {![file exists $path]} {
        error "$path: no such table"
    }
    set lines [split [tulkin::util::read_file $path] \n]

    set columns {}
    set keys {}
    set rows {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trimright $line \r]
        if {[string trim $line] eq "" || [string index [string trimleft $line] 0] eq "#"} {
            continue
        }
        set fields [split $line \t]
        if {![llength $columns]} {
            if {[string is double -strict [lindex $fields 0]]} {
                error "$path:$number: column line is missing"
            }
            foreach axis $axes {
                if {$axis ni $fields} {
                    error "$path:$number: column '$axis' is missing"
                }
            }
            if {[llength $fields] <= [llength $axes] || [llength [lsort -unique $fields]] != [llength $fields]} {
                error "$path:$number: garbled column line"
            }
            set columns $fields
            continue
        }
        if {[llength $fields] != [llength $columns]} {
            error "$path:$number: expected [llength $columns] fields, found [llength $fields]"
        }
        foreach field $fields column $columns {
            if {![tulkin::util::finite $field]} {
                error "$path:$number: $column '$field' is not a number"
            }
        }
        set row [dict create]
        foreach field $fields column $columns {
            dict set row $column [expr {double($field)}]
        }
        set key [list [dict get $row l_um] [dict get $row vds] [dict get $row vgs]]
        if {[llength $keys] && [compare [lindex $keys end] $key] >= 0} {
            error "$path:$number: row is out of order, rows must be sorted by l, vds and vgs without repeats"
        }
        lappend keys $key
        lappend rows $row
    }
    if {![llength $columns]} {
        error "$path:$number: column line is missing"
    }
    if {![llength $rows]} {
        error "$path: no rows"
    }

    # Rows are sorted and distinct, so the count alone proves a full grid.
    set lengths [lsort -real -unique [lmap key $keys {lindex $key 0}]]
    set drains [lsort -real -unique [lmap key $keys {lindex $key 1}]]
    set gates [lsort -real -unique [lmap key $keys {lindex $key 2}]]
    set expected [expr {[llength $lengths] * [llength $drains] * [llength $gates]}]
    if {[llength $rows] != $expected} {
        error "$path: [llength $rows] rows do not fill the grid of [llength $lengths] lengths, [llength $drains] drain voltages and [llength $gates] gate voltages"
    }
    if {[llength $gates] < 2} {
        error "$path: fewer than two gate voltages"
    }

    set data [dict create]
    foreach column $columns {
        if {$column in $axes} continue
        dict set data $column [lmap row $rows {dict get $row $column}]
    }
    return [dict create path $path columns $columns l $lengths vds $drains vgs $gates data $data]
}

proc tulkin::lookup::compare {first second} {
    foreach a $first b $second {
        if {$a < $b} {return -1}
        if {$a > $b} {return 1}
    }
    return 0
}

# INTERPOLATION
# The pair of grid indices around VALUE and the weight of the upper one.
proc tulkin::lookup::bracket {table column axis value} {
    variable edge
    set grid [dict get $table $axis]
    set low [lindex $grid 0]
    set high [lindex $grid end]
    if {![string is double -strict $value]} {
        error "$column: $axis '$value' is not a number"
    }
    if {$value < $low - $edge || $value > $high + $edge} {
        error "$column: $axis $value is outside the table's range $low to $high ([dict get $table path])"
    }
    set count [llength $grid]
    if {$count == 1} {
        return {0 0 0.0}
    }
    set upper 1
    while {$upper < $count - 1 && [lindex $grid $upper] < $value} {
        incr upper
    }
    set lower [expr {$upper - 1}]
    set a [lindex $grid $lower]
    set b [lindex $grid $upper]
    set weight [expr {($value - $a) / ($b - $a)}]
    set weight [expr {min(1.0, max(0.0, $weight))}]
    return [list $lower $upper $weight]
}

proc tulkin::lookup::options {arguments names} {
    if {[llength $arguments] % 2} {
        error "expected [join [lmap name $names {string cat $name " VALUE"}]], got '$arguments'"
    }
    set result [dict create]
    foreach {name value} $arguments {
        if {$name ni $names} {
            error "unknown option '$name', expected one of [join $names {, }]"
        }
        dict set result $name $value
    }
    foreach name $names {
        if {![dict exists $result $name]} {
            error "option '$name' is missing"
        }
    }
    return $result
}

proc tulkin::lookup::column_data {table column} {
    if {![dict exists $table data $column]} {
        error "[dict get $table path]: no column '$column'"
    }
    return [dict get $table data $column]
}

# COLUMN at stored gate step GATE, interpolated linearly between the stored
# lengths and drain voltages.
proc tulkin::lookup::sample {table data lspan dspan gate} {
    lassign $lspan l0 l1 lw
    lassign $dspan d0 d1 dw
    set drains [llength [dict get $table vds]]
    set gates [llength [dict get $table vgs]]
    set sum 0.0
    foreach li [list $l0 $l1] lweight [list [expr {1 - $lw}] $lw] {
        foreach di [list $d0 $d1] dweight [list [expr {1 - $dw}] $dw] {
            set weight [expr {$lweight * $dweight}]
            if {$weight == 0} continue
            set index [expr {($li * $drains + $di) * $gates + $gate}]
            set sum [expr {$sum + $weight * [lindex $data $index]}]
        }
    }
    return $sum
}

proc tulkin::lookup::value {table column args} {
    set point [options $args {l vgs vds}]
    set data [column_data $table $column]
    set lspan [bracket $table $column l [dict get $point l]]
    set dspan [bracket $table $column vds [dict get $point vds]]
    lassign [bracket $table $column vgs [dict get $point vgs]] g0 g1 gw
    set a [sample $table $data $lspan $dspan $g0]
    set b [sample $table $data $lspan $dspan $g1]
    return [expr {(1 - $gw) * $a + $gw * $b}]
}

# Gate voltage at which COLUMN reaches TARGET. The column must cross the
# target exactly once over the stored gate range.
proc tulkin::lookup::vgs_for {table column target args} {
    set point [options $args {l vds}]
    if {![string is double -strict $target]} {
        error "$column: target '$target' is not a number"
    }
    set data [column_data $table $column]
    set lspan [bracket $table $column l [dict get $point l]]
    set dspan [bracket $table $column vds [dict get $point vds]]
    set gates [dict get $table vgs]
    set curve {}
    for {set g 0} {$g < [llength $gates]} {incr g} {
        lappend curve [sample $table $data $lspan $dspan $g]
    }
    set low [tcl::mathfunc::min {*}$curve]
    set high [tcl::mathfunc::max {*}$curve]
    if {$target < $low || $target > $high} {
        error "$column: target $target is outside the column's range [format %.6g $low] to [format %.6g $high] at l [dict get $point l], vds [dict get $point vds] ([dict get $table path])"
    }
    set found {}
    for {set g 1} {$g < [llength $curve]} {incr g} {
        set a [lindex $curve [expr {$g - 1}]]
        set b [lindex $curve $g]
        if {($a - $target) * ($b - $target) > 0 || $a == $b} continue
        set v0 [lindex $gates [expr {$g - 1}]]
        set v1 [lindex $gates $g]
        set vgs [expr {$v0 + ($target - $a) / ($b - $a) * ($v1 - $v0)}]
        if {![llength $found] || abs($vgs - [lindex $found end]) > 1e-12} {
            lappend found $vgs
        }
    }
    if {[llength $found] != 1} {
        error "$column: target $target is reached at [llength $found] gate voltages ([join [lmap vgs $found {format %.4g $vgs}] {, }]), the column is not monotonic there ([dict get $table path])"
    }
    return [lindex $found 0]
}

# KIT TABLES
proc tulkin::lookup::load {kit corner role} {
    variable cache
    tulkin::kit::corner $kit $corner
    set device [tulkin::kit::device $kit $role]
    if {![dict exists $device table]} {
        error "kit [dict get $kit name]: device '$role' has no table name"
    }
    set name [dict get $kit name]
    set path [file join $::tulkin::home build $name tables [dict get $device table]_$corner.tsv]
    if {![file exists $path]} {
        error "$path: no such table, run 'tulkin tables $name' (or make) first"
    }
    set stamp [file mtime $path]
    if {[dict exists $cache $path] && [dict get $cache $path stamp] == $stamp} {
        return [dict get $cache $path table]
    }
    set table [read $path]
    dict set cache $path [dict create stamp $stamp table $table]
    return $table
}
