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
