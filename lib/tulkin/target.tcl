namespace eval tulkin::target {
    # field {low high integer}, or a list of names
    variable fields {
        fref {100e6 2e9 0}
        taps {4 16 1}
        bits {1 5 1}
        cells names
    }
}

proc tulkin::target::path {name} {
    return [file join $::tulkin::home targets $name.tcl]
}

proc tulkin::target::load {name} {
    set file [path $name]
    if {![file exists $file]} {
        error "unknown target '$name': no file $file"
    }
    set target [parse [tulkin::util::read_file $file] $file]
    if {[catch {tulkin::cells::check [dict get $target cells]} message]} {
        error "$file: $message"
    }
    dict set target name $name
    return $target
}

# A target is a list of "field value" lines, with # comments.
proc tulkin::target::parse {text where} {
    variable fields
    set target {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != 2} {
            error "$where:$number: expected 'field value', got '$line'"
        }
        lassign $line field value
        if {![dict exists $fields $field]} {
            error "$where:$number: unknown field '$field'"
        }
        if {[dict exists $target $field]} {
            error "$where:$number: field '$field' given twice"
        }
        if {[dict get $fields $field] eq "names"} {
            if {![llength $value] || ![regexp {^[a-z0-9_ ]+$} $value]} {
                error "$where:$number: $field '$value' is not a list of names"
            }
            dict set target $field $value
            continue
        }
        lassign [dict get $fields $field] low high integer
        if {![string is double -strict $value] || ($integer && ![string is integer -strict $value])} {
            error "$where:$number: $field '$value' is not a number of the right kind"
        }
        if {$value < $low || $value > $high} {
            error "$where:$number: $field $value is outside $low to $high"
        }
        dict set target $field $value
    }
    foreach field [dict keys $fields] {
        if {![dict exists $target $field]} {
            error "$where: field '$field' is missing"
        }
    }
    if {[dict get $target taps] % 2} {
        error "$where: taps must be even, so that tap taps/2 sits at half a period"
    }
    return $target
}
