source [file join [file dirname [file normalize [info script]]] common.tcl]

# RUN STATUS
proc status_case {name files} {
    set folder [scratch_folder status-$name]
    dict for {file text} $files {
        tulkin::util::write_file [file join $folder $file] $text
    }
    return $folder
}

test util-1 {a run without a status file is still running} -body {
    tulkin::util::run_status [status_case none {}]
} -result {}

test util-2 {a status that is still being written under its temporary name is still running} -body {
    tulkin::util::run_status [status_case writing {run.status.part ""}]
} -result {}

test util-3 {a whole status gives the exit code} -body {
    list [tulkin::util::run_status [status_case good {run.status "0\n"}]] \
        [tulkin::util::run_status [status_case bad {run.status "1\n"}]]
} -result {0 1}

test util-4 {an empty status file fails} -body {
    tulkin::util::run_status [status_case empty {run.status ""}]
} -returnCodes error -match glob -result {*run.status holds '', not an exit code}

test util-5 {a garbled status file fails} -body {
    tulkin::util::run_status [status_case garbled {run.status "done\n"}]
} -returnCodes error -match glob -result {*run.status holds 'done', not an exit code}

# PARALLEL RUNS
# Two short decks, one that ngspice cannot read, two at a time
test util-6 {a failed run among several is named, and the good one finishes} -body {
    set root [scratch_folder parallel]
    set good [file join $root good]
    set bad [file join $root bad]
    set deck "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    set result [catch {tulkin::util::ngspice_parallel [list $good $deck $bad "* broken\nv1 a 0\n.control\nop\nquit 1\n.endc\n.end\n"] 2} message]
    list $result [string match "*failed in $bad" $message] [tulkin::util::run_status $good] \
        [file exists [file join $good run.status.part]] \
        [regexp -line {^v\(b\) = 5\.0+e-01$} [tulkin::util::read_file [file join $good run.out]]]
} -result {1 1 0 0 1}

# TABLES
test util-7 {NaN and infinity as ngspice prints them are no numbers} -body {
    lmap value {1.5e-3 -2 nan -inf Inf x} {tulkin::util::finite $value}
} -result {1 1 0 0 0 0}

test util-8 {a table's text columns are kept and its number columns checked} -body {
    set path [file join [scratch_folder table] a.tsv]
    tulkin::util::write_file $path "# note\nname\tvalue\n\nmt\t1.5\nmh\t-2\n"
    tulkin::util::read_table $path {name value} 1
} -result {{4 {name mt value 1.5}} {5 {name mh value -2}}}

test util-9 {a number column that holds NaN fails with its line} -body {
    set path [file join [scratch_folder table] b.tsv]
    tulkin::util::write_file $path "name\tvalue\nmt\tnan\n"
    tulkin::util::read_table $path {name value} 1
} -returnCodes error -match glob -result {*b.tsv:2: 'nan' is not a number}

file delete -force {*}$scratch
cleanupTests
