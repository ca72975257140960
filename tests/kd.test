source [file join [file dirname [file normalize [info script]]] common.tcl]

set small [tulkin::kd::read [file join $cases kd_small.tsv]]

# READING
test kd-1 {a missing table fails and names it} -body {
    tulkin::kd::read [file join $cases kd_none.tsv]
} -returnCodes error -match glob -result {no k_d table *kd_none.tsv*}

test kd-2 {a garbled line fails with its file and line} -body {
    tulkin::kd::read [file join $cases kd_garbled.tsv]
} -returnCodes error -match glob -result {*kd_garbled.tsv:4: 'twenty' is not a number}

# LOOK-UP
test kd-3 {k_d between two points is linear in the tail current} -body {
    format %.4f [tulkin::kd::at $small 25e-6]
} -result 0.3500

test kd-4 {the slew column is read the same way} -body {
    format %.4f [tulkin::kd::at $small 15e-6 slew_mv_ps]
} -result 1.5000

test kd-5 {a current just under the stored range is refused} -body {
    tulkin::kd::at $small 9.99e-6
} -returnCodes error -match glob -result {kd asked at 9.99 uA, outside the stored 10 to 40 uA}

test kd-6 {a current just over the stored range is refused} -body {
    tulkin::kd::at $small 40.01e-6
} -returnCodes error -match glob -result {kd asked at 40.01 uA, outside the stored 10 to 40 uA}

test kd-7 {a table whose current does not rise is an error} -body {
    tulkin::kd::read [file join $cases kd_falling.tsv]
} -returnCodes error -match glob -result {*kd_falling.tsv:5: tail current does not rise}

test kd-8 {the least k_d is found wherever it stands} -body {
    set reversed [lreverse $small]
    list [tulkin::kd::least $small] [tulkin::kd::least $reversed]
} -result {0.2 0.2}

# RUN OUTPUT
test kd-9 {points are sorted by VCN and a repeated top point is kept once} -body {
    tulkin::kd::parse "point 1.8 1e-10 1e-10 2e-10\npoint 0.9 3e-10 2e-10 4e-10\npoint 1.8 1e-10 1e-10 2e-10\n" case
} -result {0.9 2.5e-10 4e-10 1.8 1e-10 2e-10}

test kd-10 {a point whose measure failed is an error} -body {
    tulkin::kd::parse "point 0.9 3e-10 2e-10 -1\npoint 1.0 2e-10 2e-10 3e-10\n" case
} -returnCodes error -result {case: a delay or edge time was not measured at vcn 0.9}

test kd-11 {a point line without its numbers is an error} -body {
    tulkin::kd::parse "point 0.9 3e-10\npoint 1.0 2e-10 2e-10 3e-10\n" case
} -returnCodes error -result {case: unreadable line 'point 0.9 3e-10'}

test kd-12 {a run with fewer than two points is an error} -body {
    tulkin::kd::parse "point 0.9 3e-10 2e-10 4e-10\n" case
} -returnCodes error -result {case: fewer than two measured delay points in the run}

cleanupTests
