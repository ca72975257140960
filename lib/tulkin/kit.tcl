namespace eval tulkin::kit {}

proc tulkin::kit::path {name} {
    return [file join $::tulkin::home kits $name.tcl]
}

proc tulkin::kit::load {name} {
    if {![regexp {^[a-z0-9_]+$} $name]} {
        error "bad kit name '$name'"
    }
    set file [path $name]
    if {![file exists $file]} {
        set known [lmap item [glob -nocomplain -directory [file dirname $file] *.tcl] {file rootname [file tail $item]}]
        error "unknown kit '$name' (known: [join [lsort $known] {, }])"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set kit [tulkin::util::source_value $file kit]
    tulkin::util::require_keys $kit {name vdd models {spice init} corners devices tables xschem magic} "kit file $file"
    return $kit
}

proc tulkin::kit::corner {kit name} {
    if {![dict exists $kit corners $name]} {
        error "kit [dict get $kit name] has no corner '$name'"
    }
    return [dict get $kit corners $name]
}

proc tulkin::kit::device {kit role} {
    if {![dict exists $kit devices $role]} {
        error "kit [dict get $kit name] has no device '$role'"
    }
    return [dict get $kit devices $role]
}

# The lines that every ngspice run of the kit needs in its .spiceinit
proc tulkin::kit::spice_init {kit} {
    if {![dict exists $kit spice init]} {
        error "kit [dict get $kit name] has no spice init"
    }
    return [dict get $kit spice init]
}
