source [file join [file dirname [file normalize [info script]]] common.tcl]

set kit [tulkin::kit::load sky130]
set topology $tulkin::cells::stage::topology
set sizes {
    tail     {type nmos w 6.71 l 1.0 nf 1}
    head     {type pmos w 6.28 l 1.0 nf 2}
    switch_n {type nmos w 1.51 l 0.15 nf 1}
    switch_p {type pmos w 2.27 l 0.15 nf 1}
    keeper_n {type nmos w 0.42 l 0.25 nf 1}
    keeper_p {type pmos w 0.42 l 0.15 nf 1}
}
set nets {inp tp2 inn tn2 outp tp3 outn tn3 vcn vcn vcp vcp vdd vdd vss vss}
set flat [tulkin::util::read_file [file join $cases offsets_flat.spice]]

# EXTRACTED LINE WITH OFFSETS
test offsets-1 {the stage before the middle tap gets the offsets} -body {
    list [tulkin::offsets::instance 8] [tulkin::offsets::instance 16]
} -result {xs3 xs7}

test offsets-2 {every device of the stage gets a source on its gate, and no other device} -body {
    set text [tulkin::offsets::netlist $kit $flat xs3 $nets $topology $sizes]
    set gates {}
    foreach line [split $text \n] {
        if {[regexp {^(X\d+) \S+ (\S+) } $line -> element gate]} {
            lappend gates $element $gate
        }
    }
    set gates
} -result {X0 gate_mt X1 gate_mh X2 gate_mh X3 gate_mna X4 gate_mpa X5 gate_mnb X6 gate_mpb X7 gate_mnka X8 gate_mpka X9 gate_mnkb X10 gate_mpkb X11 vcn X12 tp1 X13 vcp}

test offsets-3 {each source sits between the gate and the net it was on} -body {
    set text [tulkin::offsets::netlist $kit $flat xs3 $nets $topology $sizes]
    lsort [regexp -all -inline -line {^voffset_\S+ \S+ \S+ \{offset_\S+\}$} $text]
} -result {{voffset_mh gate_mh vcp {offset_mh}} {voffset_mna gate_mna tp2 {offset_mna}} {voffset_mnb gate_mnb tn2 {offset_mnb}} {voffset_mnka gate_mnka tp3 {offset_mnka}} {voffset_mnkb gate_mnkb tn3 {offset_mnkb}} {voffset_mpa gate_mpa tp2 {offset_mpa}} {voffset_mpb gate_mpb tn2 {offset_mpb}} {voffset_mpka gate_mpka tp3 {offset_mpka}} {voffset_mpkb gate_mpkb tn3 {offset_mpkb}} {voffset_mt gate_mt vcn {offset_mt}}}

test offsets-4 {a device of the stage that is no device of the topology fails} -body {
    set broken [string map {".ends" "X14 tp3 inp xs3.ts vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends"} $flat]
    tulkin::offsets::netlist $kit $broken xs3 $nets $topology $sizes
} -returnCodes error -result {device X14 of xs3 (sky130_fd_pr__nfet_01v8, gate inp, channel tp3 xs3.ts) is no device of the stage topology}

test offsets-5 {a device of the topology missing from the netlist fails} -body {
    set broken [regsub -line {^X10 .*$} $flat ""]
    tulkin::offsets::netlist $kit $broken xs3 $nets $topology $sizes
} -returnCodes error -result {no device mpkb of xs3 in the extracted netlist}

# DECKS
set bench "* tb_line: a line bench\nxdut inp inn vcn vdd vss dll500_line\n.control\n.endc\n.end\n"
test offsets-6 {a deck offsets one device and no other} -body {
    set deck [tulkin::offsets::deck $kit $bench "* netlist" {mt mh} mh -0.001]
    lrange [split $deck \n] 0 4
} -result [list {* tb_line: a line bench} ".lib [dict get $kit models library] tt" {.temp 27} {.param vdd=1.8 offset_mt=0 offset_mh=-0.001} {* netlist}]

test offsets-7 {a bench without its title line fails} -body {
    tulkin::offsets::deck $kit [string range $bench [string first \n $bench]+1 end] "* netlist" {mt} mt 0.001
} -returnCodes error -result {the line bench has no title line or no .end}

test offsets-8 {tap 4 as the bench prints it} -body {
    tulkin::offsets::tap4 "delay_ps = 2.500062e+02\ntap4_deg = 6.193645e-01\n" run
} -result 6.193645e-01

test offsets-9 {a run without tap 4 fails} -body {
    tulkin::offsets::tap4 "note: the loop has not settled to within 1 ps so no line figures are printed\n" run
} -returnCodes error -result {run: expected one tap4_deg line, read 0}

test offsets-10 {a run with two tap-4 figures fails} -body {
    tulkin::offsets::tap4 "tap4_deg = 0.1\ntap4_deg = 0.2\n" run
} -returnCodes error -result {run: expected one tap4_deg line, read 2}

test offsets-11 {a garbled tap-4 figure fails} -body {
    tulkin::offsets::tap4 "tap4_deg = nan\n" run
} -returnCodes error -result {run: tap4_deg 'nan' is not a number}

# TABLE
set header "device\trole\tsigma_mv\tplus_deg\tminus_deg\tdeg_per_mv"
test offsets-12 {the table reads back by device} -body {
    set path [file join [scratch_folder offsets] good.tsv]
    tulkin::util::write_file $path "# a table\n$header\nmt\ttail\t1.38\t0.62\t0.24\t0.137\n"
    dict get [tulkin::offsets::read $path] mt deg_per_mv
} -result 0.137

test offsets-13 {a table with a garbled number fails} -body {
    set path [file join [scratch_folder offsets] garbled.tsv]
    tulkin::util::write_file $path "$header\nmt\ttail\t1.38\t0.62\tx\t0.137\n"
    tulkin::offsets::read $path
} -returnCodes error -match glob -result {*garbled.tsv:2: 'x' is not a number}

test offsets-14 {a table with other columns fails} -body {
    set path [file join [scratch_folder offsets] columns.tsv]
    tulkin::util::write_file $path "device\trole\tsigma_mv\nmt\ttail\t1.38\n"
    tulkin::offsets::read $path
} -returnCodes error -match glob -result {*columns.tsv:1: expected the column line*}

test offsets-15 {a missing table fails} -body {
    tulkin::offsets::read [file join [scratch_folder offsets] none.tsv]
} -returnCodes error -match glob -result {no offset table *none.tsv (run tulkin offsets first)}

file delete -force {*}$scratch
cleanupTests
