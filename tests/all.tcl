# Runs every tests/*.test file in its own tclsh and adds up tcltest's counts.
set folder [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set skipped 0
set broken {}
set failures {}
set ran {}

# LISTED MISSES
# A failing case that stays in has a row miss:NAME in signoff/pending. It is
# counted as failed but does not fail the run, and a listed case that passes
# fails the run until its row is removed.
set misses {}
set pending [file join [file dirname $folder] signoff pending]
if {![file exists $pending]} {
    puts "no list of open items at $pending"
    exit 1
}
set channel [open $pending]
foreach line [split [read $channel] \n] {
    if {[regexp {^miss:(\S+)\s} $line -> name] && $name ne "*"} {
        lappend misses $name
    }
}
close $channel
foreach file [lsort [glob -directory $folder *.test]] {
    if {[llength $argv] && [file rootname [file tail $file]] ni $argv} continue
    set status [catch {exec [info nameofexecutable] $file {*}[list -verbose pe] 2>@1} output]
    puts [join [lsearch -all -inline -not [split $output \n] "++++ *"] \n]
    foreach {-> name} [regexp -all -inline -line {^==== (\S+) .*FAILED$} $output] {
        lappend failures $name
    }
    foreach {-> name} [regexp -all -inline -line {^(?:\+\+\+\+|====) (\S+) } $output] {
        lappend ran $name
    }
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
set unlisted [lsort -unique [lmap name $failures {expr {$name in $misses ? [continue] : $name}}]]
set listed [lsort -unique [lmap name $failures {expr {$name in $misses ? $name : [continue]}}]]
set mended {}
if {![llength $argv]} {
    foreach name $misses {
        if {$name ni $failures && $name in $ran} {
            lappend mended $name
        }
    }
}
if {[llength $listed]} {
    puts "listed misses in signoff/pending: [join $listed {, }]"
}
if {[llength $mended]} {
    puts "listed misses that now pass, so their rows must go: [join $mended {, }]"
}
if {$skipped} {
    puts "$passed passed, $failed failed, $skipped skipped"
} else {
    puts "$passed passed, $failed failed"
}
exit [expr {[llength $unlisted] || [llength $broken] || [llength $mended] || $failed > [llength $listed]}]
