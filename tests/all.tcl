# Runs every tests/*.test file in its own tclsh and adds up tcltest's counts.
set folder [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set skipped 0
set broken {}
foreach file [lsort [glob -directory $folder *.test]] {
    if {[llength $argv] && [file rootname [file tail $file]] ni $argv} continue
    set status [catch {exec [info nameofexecutable] $file {*}[list -verbose e] 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total filePassed fileSkipped fileFailed]} {
        lappend broken [file tail $file]
        incr failed
        continue
    }
    incr passed $filePassed
    incr skipped $fileSkipped
    incr failed $fileFailed
}
if {[llength $broken]} {
    puts "no tcltest summary from: [join $broken {, }]"
}
if {$skipped} {
    puts "$passed passed, $failed failed, $skipped skipped"
} else {
    puts "$passed passed, $failed failed"
}
exit [expr {$failed > 0}]
