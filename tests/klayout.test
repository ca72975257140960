source [file join [file dirname [file normalize [info script]]] common.tcl]

set fixtures [file join $tests_folder fixtures]

# OUTCOME OF THE KIT'S LVS
test klayout-1 {a run whose netlists match passes} -body {
    tulkin::klayout::outcome [tulkin::util::read_file [file join $fixtures klayout_lvs_pass.txt]] pass
} -result {Comparison mode: PASS (netlists match).}

test klayout-2 {a run whose netlists do not match fails, though run_lvs.py exits 0} -body {
    tulkin::klayout::outcome [tulkin::util::read_file [file join $fixtures klayout_lvs_fail.txt]] fail
} -returnCodes error -result {fail: Comparison mode: FAIL (netlists do not match).}

test klayout-3 {a log without its summary fails} -body {
    tulkin::klayout::outcome "LVS Total Run time 3.0 seconds\n" short
} -returnCodes error -result {short: 0 outcome rows, where one was expected}

test klayout-4 {a log with two outcome rows fails} -body {
    set text [tulkin::util::read_file [file join $fixtures klayout_lvs_pass.txt]]
    tulkin::klayout::outcome "$text[tulkin::util::read_file [file join $fixtures klayout_lvs_fail.txt]]" twice
} -returnCodes error -result {twice: 2 outcome rows, where one was expected}

test klayout-5 {an outcome that only starts like a match fails} -body {
    set text [string map {{PASS (netlists match).} {PASS (netlists match). 2 nets unmatched}} \
        [tulkin::util::read_file [file join $fixtures klayout_lvs_pass.txt]]]
    tulkin::klayout::outcome $text garbled
} -returnCodes error -result {garbled: Comparison mode: PASS (netlists match). 2 nets unmatched}

test klayout-6 {a kit without a KLayout LVS deck fails} -body {
    tulkin::klayout::run [dict create name dll500 cells {stage line}] [tulkin::kit::load sky130]
} -returnCodes error -result {kit sky130 has no KLayout LVS deck}

test klayout-7 {a missing layout fails before the deck runs} -body {
    set folder [scratch_folder klayout]
    tulkin::klayout::lvs [tulkin::kit::load sg13g2] $folder dll500_stage
} -returnCodes error -match glob -result {no */gds/dll500_stage.gds}

file delete -force {*}$scratch
cleanupTests
