package require tcltest 2
namespace import ::tcltest::*
set tests_folder [file dirname [file normalize [info script]]]
set project [file dirname $tests_folder]
set auto_path [linsert $auto_path 0 [file join $project lib]]
package require tulkin
set cases [file join $tests_folder cases]
