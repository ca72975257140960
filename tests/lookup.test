source [file join [file dirname [file normalize [info script]]] common.tcl]

set small [tulkin::lookup::read [file join $cases table_small.tsv]]

proc six {value} {
    return [format %.6g $value]
}

# READING
test lookup-1 {the small table reads as a full grid} -body {
    list [dict get $small l] [dict get $small vds] [dict get $small vgs] [llength [dict get $small data id_w]]
} -result {{0.5 1.0} {0.4 0.8} {0.0 0.5 1.0} 12}

test lookup-2 {a missing file fails and names it} -body {
    tulkin::lookup::read [file join $cases table_missing.tsv]
} -returnCodes error -match glob -result {*table_missing.tsv: no such table}

test lookup-3 {a short line fails with file and line} -body {
    tulkin::lookup::read [file join $cases table_short.tsv]
} -returnCodes error -match glob -result {*table_short.tsv:5: expected 9 fields, found 7}

test lookup-4 {text in a number field fails with file and line} -body {
    tulkin::lookup::read [file join $cases table_text.tsv]
} -returnCodes error -match glob -result {*table_text.tsv:4: gm_id 'abc' is not a number}

test lookup-5 {a missing column line fails with file and line} -body {
    tulkin::lookup::read [file join $cases table_nocolumns.tsv]
} -returnCodes error -match glob -result {*table_nocolumns.tsv:2: column line is missing}

test lookup-6 {rows out of order fail with file and line} -body {
    tulkin::lookup::read [file join $cases table_unsorted.tsv]
} -returnCodes error -match glob -result {*table_unsorted.tsv:5: row is out of order*}

test lookup-7 {a grid with a gap fails} -body {
    tulkin::lookup::read [file join $cases table_gap.tsv]
} -returnCodes error -match glob -result {*table_gap.tsv: 11 rows do not fill the grid of 2 lengths, 2 drain voltages and 3 gate voltages}

test lookup-8 {an unknown column fails} -body {
    tulkin::lookup::value $small gm l 0.5 vgs 0.5 vds 0.4
} -returnCodes error -match glob -result {*table_small.tsv: no column 'gm'}

# INTERPOLATION
# Expected values: id_w is (vgs^2 + 0.1) (1 + vds) / l * 1e-5 on the grid, and
# linear between grid points, so at l 0.75, vgs 0.25, vds 0.5 it is
# 0.225 * 1.5 * 1.5e-5, and at l 0.6 it is 0.225 * 1.5 * 1.8e-5.
test lookup-9 {a stored point comes back unchanged} -body {
    six [tulkin::lookup::value $small id_w l 1.0 vgs 1.0 vds 0.8]
} -result 1.98e-05

test lookup-10 {interpolation in l, vgs and vds at once} -body {
    list [six [tulkin::lookup::value $small id_w l 0.75 vgs 0.25 vds 0.5]] \
        [six [tulkin::lookup::value $small id_w l 0.6 vgs 0.25 vds 0.5]]
} -result {5.0625e-06 6.075e-06}

test lookup-11 {gate and drain voltages are not swapped} -body {
    list [six [tulkin::lookup::value $small id_w l 0.5 vgs 0.75 vds 0.4]] \
        [six [tulkin::lookup::value $small id_w l 0.5 vgs 0.4 vds 0.75]]
} -result {2.03e-05 1.05e-05}

test lookup-12 {a column that is linear in every axis} -body {
    six [tulkin::lookup::value $small gm_id l 0.75 vgs 0.25 vds 0.5]
} -result 23

test lookup-13 {the options may come in any order} -body {
    six [tulkin::lookup::value $small id_w vds 0.5 l 0.75 vgs 0.25]
} -result 5.0625e-06

test lookup-14 {a missing option fails} -body {
    tulkin::lookup::value $small id_w l 0.75 vgs 0.25
} -returnCodes error -result {option 'vds' is missing}

# REFUSAL TO EXTRAPOLATE
test lookup-15 {vgs just above the table} -body {
    tulkin::lookup::value $small id_w l 0.5 vgs 1.001 vds 0.4
} -returnCodes error -match glob -result {id_w: vgs 1.001 is outside the table's range 0.0 to 1.0 *}

test lookup-16 {vgs just below the table} -body {
    tulkin::lookup::value $small gm_id l 0.5 vgs -0.001 vds 0.4
} -returnCodes error -match glob -result {gm_id: vgs -0.001 is outside the table's range 0.0 to 1.0 *}

test lookup-17 {vds just above the table} -body {
    tulkin::lookup::value $small id_w l 0.5 vgs 0.5 vds 0.801
} -returnCodes error -match glob -result {id_w: vds 0.801 is outside the table's range 0.4 to 0.8 *}

test lookup-18 {vds just below the table} -body {
    tulkin::lookup::value $small id_w l 0.5 vgs 0.5 vds 0.399
} -returnCodes error -match glob -result {id_w: vds 0.399 is outside the table's range 0.4 to 0.8 *}

test lookup-19 {l just above the table} -body {
    tulkin::lookup::value $small cgg_w l 1.001 vgs 0.5 vds 0.4
} -returnCodes error -match glob -result {cgg_w: l 1.001 is outside the table's range 0.5 to 1.0 *}

test lookup-20 {l just below the table} -body {
    tulkin::lookup::value $small cgg_w l 0.499 vgs 0.5 vds 0.4
} -returnCodes error -match glob -result {cgg_w: l 0.499 is outside the table's range 0.5 to 1.0 *}

test lookup-21 {the range edges themselves are inside} -body {
    list [six [tulkin::lookup::value $small id_w l 0.5 vgs 0 vds 0.4]] \
        [six [tulkin::lookup::value $small id_w l 1.0 vgs 1.0 vds 0.8]]
} -result {2.8e-06 1.98e-05}

# INVERSION
test lookup-22 {vgs_for on a rising column} -body {
    six [tulkin::lookup::vgs_for $small id_w 2.03e-5 l 0.5 vds 0.4]
} -result 0.75

test lookup-23 {vgs_for on a falling column} -body {
    six [tulkin::lookup::vgs_for $small gm_id 13.8 l 0.5 vds 0.4]
} -result 0.75

test lookup-24 {vgs_for between stored lengths and drain voltages} -body {
    six [tulkin::lookup::vgs_for $small gm_id 23.0 l 0.75 vds 0.5]
} -result 0.25

test lookup-25 {vgs_for just above a rising column} -body {
    tulkin::lookup::vgs_for $small id_w 3.09e-5 l 0.5 vds 0.4
} -returnCodes error -match glob -result {id_w: target 3.09e-5 is outside the column's range 2.8e-06 to 3.08e-05 *}

test lookup-26 {vgs_for just below a rising column} -body {
    tulkin::lookup::vgs_for $small id_w 2.79e-6 l 0.5 vds 0.4
} -returnCodes error -match glob -result {id_w: target 2.79e-6 is outside the column's range 2.8e-06 to 3.08e-05 *}

test lookup-27 {vgs_for just above a falling column} -body {
    tulkin::lookup::vgs_for $small gm_id 28.81 l 0.5 vds 0.4
} -returnCodes error -match glob -result {gm_id: target 28.81 is outside the column's range 8.8 to 28.8 *}

test lookup-28 {vgs_for refuses a flat column} -body {
    tulkin::lookup::vgs_for $small vt 0.45 l 0.5 vds 0.4
} -returnCodes error -match glob -result {vt: target 0.45 is reached at 0 gate voltages*}

# KIT TABLES
test lookup-29 {a kit without built tables fails and says what to run} -body {
    set kit [dict replace [tulkin::kit::load sky130] name nokit]
    tulkin::lookup::load $kit tt nmos
} -returnCodes error -match glob -result {*nokit*nfet_01v8_tt.tsv: no such table, run 'tulkin tables nokit'*}

test lookup-30 {an unknown corner fails} -body {
    tulkin::lookup::load [tulkin::kit::load sky130] xx nmos
} -returnCodes error -result {kit sky130 has no corner 'xx'}

cleanupTests
