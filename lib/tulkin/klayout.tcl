namespace eval tulkin::klayout {}

# KIT'S KLAYOUT LVS
# The kit's run_lvs.py exits 0 whether or not the netlists match, so only its
# outcome line decides. It matches the layout against the LVS-format netlist
# that the schematic step writes (CELL.cdl). In its flat mode the labels of
# the line's stage cells join the top cell's on every tap net, and the port
# check fails on names such as 'inp,outp,tp3', so the kit file runs it deep.
proc tulkin::klayout::run {target kit} {
    if {![dict exists $kit klayout lvs]} {
        error "kit [dict get $kit name] has no KLayout LVS deck"
    }
    set name [dict get $target name]
    set folder [file join $::tulkin::home build [dict get $kit name] $name]
    set sizing [tulkin::size::load [file join $folder sizing.tcl]]
    set failures {}
    foreach view [tulkin::cells::views $sizing [dict get $target cells]] {
        set cell [dict get $view name]
        if {[catch {lvs $kit $folder $cell} message]} {
            lappend failures "$cell: $message"
        } else {
            puts "$cell: $message"
        }
    }
    if {[llength $failures]} {
        error "the kit's KLayout LVS failed\n[join $failures \n]"
    }
}

proc tulkin::klayout::lvs {kit folder cell} {
    if {![info exists ::env(PYTHON_EXE)] || ![file executable $::env(PYTHON_EXE)]} {
        error "PYTHON_EXE does not name a Python with the klayout module"
    }
    set deck [dict get $kit klayout lvs]
    set layout [file join $folder gds $cell.gds]
    set netlist [file join $folder spice $cell.cdl]
    foreach path [list $deck $layout $netlist] {
        if {![file exists $path]} {
            error "no $path"
        }
    }
    set runs [file join $folder klayout_lvs $cell]
    file delete -force $runs
    file mkdir $runs
    set log [file join $runs run.out]
    set status [catch {
        exec $::env(PYTHON_EXE) $deck --layout=$layout --netlist=$netlist --run_dir=$runs --topcell=$cell \
            {*}[dict get $kit klayout lvs_options] >$log 2>@1
    } message]
    if {$status} {
        error "run_lvs.py stopped: $message (see $log)"
    }
    return [outcome [tulkin::util::read_file $log] $log]
}

# The summary's outcome row, which must say that the netlists match
proc tulkin::klayout::outcome {text where} {
    set rows [regexp -all -inline -line {\|\s*Outcome\s*\|\s*(.*?)\s*\|\s*$} $text]
    if {[llength $rows] != 2} {
        error "$where: [expr {[llength $rows] / 2}] outcome rows, where one was expected"
    }
    set outcome [lindex $rows 1]
    if {![regexp {^Comparison mode: PASS \(netlists match\)\.?$} $outcome]} {
        error "$where: $outcome"
    }
    return $outcome
}
