source [file join [file dirname [file normalize [info script]]] common.tcl]

# The runner on a copy: one passing and one failing case, and a pending list
proc run_copy {pending} {
    global tests_folder cases
    close [file tempfile probe]
    file delete $probe
    set root [file join [file dirname $probe] tulkin-runner-[pid]]
    file delete -force $root
    file mkdir [file join $root tests] [file join $root signoff]
    file copy [file join $tests_folder all.tcl] [file join $root tests]
    file copy [file join $cases runner sample.test] [file join $root tests]
    if {$pending ne "none"} {
        set channel [open [file join $root signoff pending] w]
        puts -nonewline $channel $pending
        close $channel
    }
    set code [catch {exec [info nameofexecutable] [file join $root tests all.tcl] 2>@1} output]
    file delete -force $root
    set lines [split [string trim $output] \n]
    if {[lindex $lines end] eq "child process exited abnormally"} {
        set lines [lrange $lines 0 end-1]
    }
    return [list $code [lindex $lines end]]
}

test runner-1 {an unlisted failure fails the run} -body {
    run_copy "# none\n"
} -result {1 {1 passed, 1 failed}}

test runner-2 {a failure listed as a miss does not fail the run} -body {
    run_copy "miss:sample-2    fails on purpose\n"
} -result {0 {1 passed, 1 failed}}

test runner-3 {a listed miss that passes fails the run} -body {
    run_copy "miss:sample-2    fails on purpose\nmiss:sample-1    passes\n"
} -result {1 {1 passed, 1 failed}}

test runner-4 {a missing pending list fails the run} -body {
    run_copy none
} -result {1 {no list of open items at *}} -match glob

cleanupTests
