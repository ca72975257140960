source [file join [file dirname [file normalize [info script]]] common.tcl]

test target-1 {the dll500 target reads} -body {
    set target [tulkin::target::load dll500]
    list [dict get $target fref] [dict get $target taps] [dict get $target bits]
} -result {500e6 8 3}

test target-2 {a missing field fails} -body {
    tulkin::target::parse "fref 500e6\ntaps 8\ncells stage\n" case
} -returnCodes error -result {case: field 'bits' is missing}

test target-3 {a frequency just past the range fails} -body {
    tulkin::target::parse "fref 2.001e9\ntaps 8\nbits 3\n" case
} -returnCodes error -match glob -result {case:1: fref 2.001e9 is outside*}

test target-4 {a tap count just under the range fails} -body {
    tulkin::target::parse "fref 500e6\ntaps 3\nbits 3\n" case
} -returnCodes error -match glob -result {case:2: taps 3 is outside*}

test target-5 {a garbled value fails} -body {
    tulkin::target::parse "fref 500MHz\ntaps 8\nbits 3\n" case
} -returnCodes error -match glob -result {case:1: fref '500MHz' is not*}

test target-6 {an unknown kit fails and names it} -body {
    tulkin::kit::load nokit
} -returnCodes error -match glob -result {unknown kit 'nokit'*}

test target-7 {an unknown target fails} -body {
    tulkin::target::load nosuchtarget
} -returnCodes error -match glob -result {unknown target 'nosuchtarget'*}

test target-9 {the dll500 target names its cells in order} -body {
    dict get [tulkin::target::load dll500] cells
} -result {stage line pfd pump loopcap}

test target-10 {a target without cells fails} -body {
    tulkin::target::parse "fref 500e6\ntaps 8\nbits 3\n" case
} -returnCodes error -result {case: field 'cells' is missing}

test target-11 {an empty list of cells fails} -body {
    tulkin::target::parse "fref 500e6\ntaps 8\nbits 3\ncells {}\n" case
} -returnCodes error -result {case:4: cells '' is not a list of names}

test target-12 {a garbled cell name fails} -body {
    tulkin::target::parse "fref 500e6\ntaps 8\nbits 3\ncells {stage Line.tcl}\n" case
} -returnCodes error -result {case:4: cells 'stage Line.tcl' is not a list of names}

test target-13 {a cell without a generator file fails and names the known ones} -body {
    tulkin::cells::check {stage interpolator}
} -returnCodes error -result "unknown cell 'interpolator' (known: [join [tulkin::cells::known] {, }])"

test target-8 {the sky130 kit loads with its supply} -body {
    dict get [tulkin::kit::load sky130] vdd
} -result 1.8

cleanupTests
