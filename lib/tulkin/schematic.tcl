namespace eval tulkin::schematic {}

proc tulkin::schematic::run {target kit} {
    set targetName [dict get $target name]
    set kitName [dict get $kit name]
    set sizing [tulkin::size::load [tulkin::size::path $targetName $kitName]]
    build $sizing $kit [tulkin::util::build_dir $kitName $targetName] [dict get $target cells]
}

# Writes FOLDER/xschem/*.sch, *.sym and FOLDER/spice/CELL.spice and CELL.cdl
# for every view of the named cells, and returns the simulation netlists' paths.
proc tulkin::schematic::build {sizing kit folder cells} {
    tulkin::util::require_keys $sizing {target taps devices} "sizing"
    tulkin::util::require_keys $kit {{xschem rc} {xschem nmos} {xschem pmos}} "kit [dict get $kit name]"
    set drawings [file join $folder xschem]
    set netlists [file join $folder spice]
    file mkdir $drawings $netlists

    set body ""
    set written {}
    foreach view [tulkin::cells::views $sizing $cells] {
        append body [tulkin::cells::[dict get $view cell]::schematic $view $sizing $kit $drawings $netlists]
        lappend written [file join $netlists [dict get $view name].spice]
    }

    tulkin::xschem::run $kit $drawings schematic $body
    foreach path $written {
        foreach netlist [list $path [file rootname $path].cdl] {
            if {![file exists $netlist]} {
                error "xschem wrote no netlist $netlist (see [file join $drawings schematic.log])"
            }
            tulkin::xschem::tidy $netlist $folder
        }
    }
    return $written
}
