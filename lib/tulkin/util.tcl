namespace eval tulkin::util {}

# Output folders live under build/KIT/ beside the repository's sources.
proc tulkin::util::build_dir {args} {
    set path [file join $::tulkin::home build {*}$args]
    file mkdir $path
    return $path
}

proc tulkin::util::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc tulkin::util::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The .spiceinit of every run: one thread, and the kit's own lines (INIT),
# such as the compiled models that it loads before the deck.
proc tulkin::util::spiceinit {init} {
    return "[join [list {set num_threads=1} {set ngbehavior=hsa} {*}$init] \n]\n"
}

# One thread per ngspice run, in a folder of its own.
proc tulkin::util::ngspice {folder deck {init {}}} {
    file mkdir $folder
    write_file [file join $folder .spiceinit] [spiceinit $init]
    write_file [file join $folder run.spice] $deck
    set status [catch {
        exec sh -c {cd "$1" && exec ngspice -b run.spice >run.out 2>&1} sh $folder
    } message]
    set output [read_file [file join $folder run.out]]
    if {$status} {
        error "ngspice failed in $folder: $message\n[string range $output end-2000 end]"
    }
    return $output
}

# Start several ngspice runs at once, at most WORKERS together, and wait for all.
# The shell writes each exit code under a temporary name and renames it, so a
# status file appears whole.
proc tulkin::util::ngspice_parallel {jobs workers {init {}}} {
    set pending $jobs
    set running {}
    set failures {}
    while {[llength $pending] || [llength $running]} {
        while {[llength $running] < $workers && [llength $pending]} {
            set pending [lassign $pending folder deck]
            file mkdir $folder
            file delete -force [file join $folder run.status] [file join $folder run.status.part] [file join $folder run.out]
            write_file [file join $folder .spiceinit] [spiceinit $init]
            write_file [file join $folder run.spice] $deck
            exec sh -c {cd "$1" && ngspice -b run.spice >run.out 2>&1; echo $? >run.status.part && mv run.status.part run.status} sh $folder &
            lappend running $folder
        }
        after 200
        set still {}
        foreach folder $running {
            set code [run_status $folder]
            if {$code eq ""} {
                lappend still $folder
            } elseif {$code != 0} {
                lappend failures $folder
            }
        }
        set running $still
    }
    if {[llength $failures]} {
        error "ngspice failed in [join $failures {, }]"
    }
}

# The exit code of the run in FOLDER, or nothing while it runs
proc tulkin::util::run_status {folder} {
    set path [file join $folder run.status]
    if {![file exists $path]} {
        return ""
    }
    set code [string trim [read_file $path]]
    if {![string is integer -strict $code]} {
        error "$path holds '$code', not an exit code"
    }
    return $code
}

# The value that a Tcl file sets in VARIABLE, sourced in an interpreter of
# its own so that it cannot touch the tool's state
proc tulkin::util::source_value {path variable} {
    set interpreter [interp create]
    try {
        $interpreter eval [list source $path]
        return [$interpreter eval [list set $variable]]
    } finally {
        interp delete $interpreter
    }
}

proc tulkin::util::require_keys {dictionary keys where} {
    foreach key $keys {
        if {![dict exists $dictionary {*}$key]} {
            error "$where has no [join $key .]"
        }
    }
}

# A number that is neither NaN nor infinite, as ngspice prints them
proc tulkin::util::finite {value} {
    return [expr {[string is double -strict $value] && ![string match -nocase *nan* $value] && ![string match -nocase *inf* $value]}]
}

# Rows of a tab-separated table after its column line, each a list of its
# line number and a dict of the columns. Empty lines and lines that start
# with # are skipped. Fields from column FIRST on must be finite numbers.
proc tulkin::util::read_table {path columns first} {
    set rows {}
    set number 0
    set header 0
    foreach line [split [read_file $path] \n] {
        incr number
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [split $line \t]
        if {!$header} {
            if {$fields ne $columns} {
                error "$path:$number: expected the column line '[join $columns]'"
            }
            set header 1
            continue
        }
        if {[llength $fields] != [llength $columns]} {
            error "$path:$number: expected [llength $columns] fields"
        }
        foreach field [lrange $fields $first end] {
            if {![finite $field]} {
                error "$path:$number: '$field' is not a number"
            }
        }
        set row {}
        foreach column $columns field $fields {
            dict set row $column $field
        }
        lappend rows [list $number $row]
    }
    return $rows
}
