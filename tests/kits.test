source [file join [file dirname [file normalize [info script]]] common.tcl]

set kits [lsort [lmap path [glob -directory [file join $project kits] *.tcl] {file rootname [file tail $path]}]]

# Every key that the code reads from a kit file, outside the layout's own
# block, which tests/layout.test holds to its keys
set keys {
    name signoff_kit vdd
    {models library} {models sections} {models mismatch_sections}
    {spice init}
    {tables lengths} {tables width} {tables nf} {tables vgs_step} {tables vds}
    {xschem rc} {xschem nmos} {xschem pmos} {xschem properties}
    {magic rc} {magic tech} {magic nmos} {magic pmos}
    {sizing tap_buffer_ff} {sizing multiplexer_ff} {sizing tap_wire_ff} {sizing stage_wire_ff}
    {sizing max_load_ff} {sizing finger_max_um} {sizing p_to_n} {sizing switch_share} {sizing replica_scale}
    {sizing source_lmin} {sizing source_lmax} {sizing keeper} {sizing keeper_lmax} {sizing power_budget}
    {sizing power_limit} {sizing mismatch_weights}
}
foreach key $tulkin::cells::loopcap::mim_keys {
    lappend keys [list mim {*}$key]
}
set device_keys {model table probe instance op polarity lmin wmin grid avt_mv_um}
set corner_keys {process vdd temp}

proc missing_keys {kit} {
    set missing {}
    foreach key $::keys {
        if {![dict exists $kit {*}$key]} {
            lappend missing $key
        }
    }
    foreach role {nmos pmos} {
        foreach key $::device_keys {
            if {![dict exists $kit devices $role $key]} {
                lappend missing "devices $role $key"
            }
        }
    }
    foreach corner {tt ss ff} {
        foreach key $::corner_keys {
            if {![dict exists $kit corners $corner $key]} {
                lappend missing "corners $corner $key"
            }
        }
        if {[dict exists $kit corners $corner process] && ![dict exists $kit models sections [dict get $kit corners $corner process]]} {
            lappend missing "models sections [dict get $kit corners $corner process]"
        }
    }
    return $missing
}

# Names of a kit that only its own file may hold
proc kit_names {kit} {
    set names [list [dict get $kit name] [dict get $kit signoff_kit] [dict get $kit magic tech] \
        [dict get $kit mim model] [namespace tail [dict get $kit mim generator]]]
    foreach role {nmos pmos} {
        lappend names [dict get $kit devices $role model] [dict get $kit devices $role table]
    }
    return [lsort -unique $names]
}

# KIT FILES
test kits-1 {both kits are on the list} -body {
    set kits
} -result {sg13g2 sky130}

test kits-2 {every key that the code reads is in each kit file} -body {
    lmap name $kits {list $name [missing_keys [tulkin::kit::load $name]]}
} -result {{sg13g2 {}} {sky130 {}}}

test kits-3 {a kit without its sizing keys is found out} -body {
    set kit [tulkin::kit::load sg13g2]
    dict unset kit sizing power_limit
    dict unset kit devices pmos probe
    missing_keys $kit
} -result {{sizing power_limit} {devices pmos probe}}

test kits-4 {an unknown kit fails and names the known ones} -body {
    tulkin::kit::load nokit
} -returnCodes error -result {unknown kit 'nokit' (known: sg13g2, sky130)}

test kits-5 {a kit name that is no plain word fails} -body {
    tulkin::kit::load ../kits/sky130
} -returnCodes error -result {bad kit name '../kits/sky130'}

test kits-6 {each kit's corners are the specification's} -body {
    lmap name $kits {
        set kit [tulkin::kit::load $name]
        list $name [lmap corner {tt ss ff} {dict get $kit corners $corner}]
    }
} -result {{sg13g2 {{process tt vdd 1.2 temp 27} {process ss vdd 1.08 temp 125} {process ff vdd 1.32 temp -40}}} {sky130 {{process tt vdd 1.8 temp 27} {process ss vdd 1.62 temp 125} {process ff vdd 1.98 temp -40}}}}

test kits-7 {the second kit's runs load its compiled models} -body {
    set init [tulkin::kit::spice_init [tulkin::kit::load sg13g2]]
    list [llength $init] [lmap line $init {file exists [lindex $line 1]}]
} -result {2 {1 1}}

test kits-8 {a kit without spice init lines fails} -body {
    tulkin::kit::spice_init {name nokit}
} -returnCodes error -result {kit nokit has no spice init}

# NO KIT NAME OUTSIDE KITS
# Every file under lib/ and bin/ is searched for every name that a kit file
# defines, in any case.
proc kit_name_hits {folders names} {
    set hits {}
    foreach folder $folders {
        foreach path [glob -nocomplain -directory $folder -type f *] {
            set text [string tolower [tulkin::util::read_file $path]]
            foreach name $names {
                if {[string first [string tolower $name] $text] >= 0} {
                    lappend hits "[file tail $path]: $name"
                }
            }
        }
        foreach inner [glob -nocomplain -directory $folder -type d *] {
            lappend hits {*}[kit_name_hits [list $inner] $names]
        }
    }
    return $hits
}

test kits-9 {no file under lib/ or bin/ names a kit, its devices or its technology} -body {
    set names {}
    foreach name $kits {
        lappend names {*}[kit_names [tulkin::kit::load $name]]
    }
    kit_name_hits [list [file join $project lib] [file join $project bin]] $names
} -result {}

test kits-10 {the search finds a kit name planted in a copy of lib/} -setup {
    set copy [scratch_folder kitnames]
    file copy [file join $project lib] [file join $copy lib]
    set path [file join $copy lib tulkin cells stage.tcl]
    tulkin::util::write_file $path "[tulkin::util::read_file $path]\n# drawn like SG13_LV_NMOS\n"
} -body {
    kit_name_hits [list [file join $copy lib]] [kit_names [tulkin::kit::load sg13g2]]
} -result {{stage.tcl: sg13_lv_nmos}}

cleanupTests
