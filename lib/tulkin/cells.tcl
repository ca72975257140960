namespace eval tulkin::cells {
    variable folder [file join [file dirname [file normalize [info script]]] cells]
}

proc tulkin::cells::known {} {
    variable folder
    return [lsort [lmap path [glob -nocomplain -directory $folder *.tcl] {file rootname [file tail $path]}]]
}

proc tulkin::cells::check {names} {
    set known [known]
    foreach name $names {
        if {$name ni $known} {
            error "unknown cell '$name' (known: [join $known {, }])"
        }
    }
}

# The views that the named cells emit for a sizing, in order, each a dict
# with its cell name and the generator (cell) that draws it
proc tulkin::cells::views {sizing names} {
    check $names
    set result {}
    set seen {}
    foreach name $names {
        foreach view [${name}::views $sizing] {
            set cell [dict get $view name]
            if {$cell in $seen} {
                error "cell $cell is emitted twice, the second time by $name"
            }
            lappend seen $cell
            lappend result $view
        }
    }
    return $result
}
