package require tcltest 2
namespace import ::tcltest::*
set tests_folder [file dirname [file normalize [info script]]]
set project [file dirname $tests_folder]
set auto_path [linsert $auto_path 0 [file join $project lib]]
package require tulkin
set cases [file join $tests_folder cases]

# Empty folders under the system's temporary folder, removed at the end of a file
set scratch {}
proc scratch_folder {name} {
    close [file tempfile probe]
    file delete $probe
    set folder [file join [file dirname $probe] tulkin-$name-[pid]]
    file delete -force $folder
    file mkdir $folder
    lappend ::scratch $folder
    return $folder
}

# A deck on the built schematic netlists at one corner of a kit, run in a
# scratch folder. Returns every "name = number" that it printed.
proc run_deck {kit corner netlists body folder} {
    set settings [tulkin::kit::corner $kit $corner]
    set lines [list "* test deck" [tulkin::netlist::model_library $kit $corner] ".temp [dict get $settings temp]" ".param vdd=[dict get $settings vdd]"]
    foreach netlist $netlists {
        lappend lines ".include $netlist"
    }
    set output [tulkin::util::ngspice $folder "[join [concat $lines [list $body ".end"]] \n]\n" [tulkin::kit::spice_init $kit]]
    set values {}
    foreach {- name value} [regexp -all -inline -line {^\s*(\w+)\s*=\s*([-+0-9.eE]+)(?:\s|$)} $output] {
        dict set values $name $value
    }
    return $values
}

# A built bench deck run on the schematic netlists instead of the extracted
# ones: its title line, then the models and the cells, then its body
proc run_bench {kit corner deck netlists folder} {
    set lines [split [tulkin::util::read_file $deck] \n]
    return [run_deck $kit $corner $netlists [join [lrange $lines 1 end] \n] $folder]
}
