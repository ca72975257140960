source [file join [file dirname [file normalize [info script]]] common.tcl]

set kit [tulkin::kit::load sky130]
set target [tulkin::target::load dll500]
set fref [dict get $target fref]
set taps [dict get $target taps]
set external [tulkin::cells::stage::node_load $kit]

# MEASURED PASSES
# Tables and stages of the two passes that dll500 took, as tulkin kd wrote
# them: the first proposal, which its own k_d refuses, and the widened stage
proc pass_case {number} {
    set tables {}
    foreach corner {tt ss ff} {
        dict set tables $corner [tulkin::kd::read [file join $::cases kd_pass${number}_$corner.tsv]]
    }
    set devices [tulkin::util::source_value [file join $::cases kd_pass${number}_stage.tcl] devices]
    return [list $tables $devices]
}
lassign [pass_case 1] narrowTables narrow
lassign [pass_case 2] wideTables wide

proc ratio {devices reference role} {
    expr {[tulkin::devices::width [dict get $devices $role]] / [tulkin::devices::width [dict get $reference $role]]}
}

# At ss the narrow stage delays 245.12 ps at VCN 1.27 V, a stored point, so
# its line runs at 1 / (8 * 245.12 ps) = 510.0 MHz against 1.1 * 1.44 *
# 500 = 792 MHz. The shortfall of 1.553 squared widens by 2.412.
test passes-1 {k_d of the first proposal refuses it, and the next is wider by the square of its shortfall} -body {
    set result [tulkin::cells::stage::pass $kit $fref $taps $narrowTables $narrow 1 $external]
    set proposal [dict get $result proposal]
    set expected [expr {(792.0 / (1e-6 / (8 * 245.12e-12)))**2}]
    list [string match "k_d of pass 1 refused every stage*" [dict get $result reason]] \
        [expr {abs([ratio $proposal $narrow tail] / $expected - 1) < 0.01}] \
        [expr {abs([ratio $proposal $narrow head] / $expected - 1) < 0.02}] \
        [expr {[dict get $proposal switch_n] eq [dict get $narrow switch_n]}]
} -result {1 1 1 1}

test passes-2 {the stage that the first pass proposes is the one measured in the second} -body {
    set proposal [dict get [tulkin::cells::stage::pass $kit $fref $taps $narrowTables $narrow 1 $external] proposal]
    expr {$proposal eq $wide}
} -result 1

test passes-2b {the widened stage matches on the second pass} -body {
    set result [tulkin::cells::stage::pass $kit $fref $taps $wideTables $wide 2 $external]
    set devices [dict get $result devices]
    list [dict exists $result proposal] [ratio $devices $wide tail] [ratio $devices $wide head] \
        [tulkin::cells::stage::reference_match $kit $devices $wide]
} -result {0 1.0 1.0 {}}

test passes-3 {the sized stage is never narrower than the one measured} -body {
    set devices [dict get [tulkin::cells::stage::pass $kit $fref $taps $wideTables $wide 2 $external] devices]
    lmap role {tail head switch_n switch_p} {expr {[ratio $devices $wide $role] >= 1.0}}
} -result {1 1 1 1}

# The widened stage with its tail at half its width: the tail search takes
# the tail back to where k_d holds, and ts moves with it
set shrunk $wide
dict set shrunk tail [tulkin::devices::fingers $kit nmos [expr {0.5 * [tulkin::devices::width [dict get $wide tail]]}] 1.0]

test passes-4 {a second pass that moves ts proposes the moved stage} -body {
    set result [tulkin::cells::stage::pass $kit $fref $taps $wideTables $shrunk 2 $external]
    list [string match "pass 2 does not match: ts of the sized stage carries *" [dict get $result reason]] \
        [expr {[ratio [dict get $result proposal] $shrunk tail] > 1.1}]
} -result {1 1}

test passes-5 {a third pass that moves ts fails and names the node} -body {
    tulkin::cells::stage::pass $kit $fref $taps $wideTables $shrunk 3 $external
} -returnCodes error -match glob -result {k_d pass 3 of 3 does not match: ts of the sized stage carries * fF against * fF on the stage that k_d was measured on (+*%, at most 10 %)}

test passes-6 {a third pass that refuses every stage fails rather than widening} -body {
    tulkin::cells::stage::pass $kit $fref $taps $narrowTables $narrow 3 $external
} -returnCodes error -match glob -result {k_d pass 3 of 3 refused every stage at least as wide as the one it was measured on: no tail device*}

# FIRST PROPOSAL
set smallest [dict create]
foreach role [tulkin::cells::stage::roles] {
    set type [expr {[string match *_p $role] || $role eq "head" ? "pmos" : "nmos"}]
    dict set smallest $role [dict create type $type w 0.42 l 0.15 nf 1]
}
set stepTables [tulkin::cells::stage::step_input $kit $smallest $external]

test passes-7 {before the first pass k_d is 0.5 and the slew is I_T / C_L at any current} -body {
    set rows [dict get $stepTables ss]
    set load [tulkin::cells::stage::output_load $kit ss $smallest $external]
    list [tulkin::kd::at $rows 1e-6] [tulkin::kd::at $rows 300e-6] \
        [expr {abs([tulkin::kd::at $rows 60e-6 slew_mv_ps] - 60e-6 / $load * 1e-9) < 1e-9}]
} -result {0.5 0.5 1}

# The proposal locks at tt where 0.5 C_L VDD / I_T = 250 ps
test passes-8 {the first proposal locks at the current of the step-input equation} -body {
    set found [tulkin::cells::stage::search $kit $fref $taps $stepTables {} $external]
    set lock [dict get $found locks tt-1.0]
    set expected [expr {0.5 * [dict get $lock load] * 1.8 / 250e-12}]
    expr {abs([dict get $lock current] / $expected - 1) < 1e-3}
} -result 1

test passes-9 {pass 0 proposes the stage sized with the step input} -body {
    set result [tulkin::cells::stage::pass $kit $fref $taps $stepTables {} 0 $external]
    list [dict get $result reason] [lsort [dict keys [dict get $result proposal]]]
} -result {{first proposal, with a step input's k_d} {head keeper_n keeper_p switch_n switch_p tail}}

# WIDENING
# k_d the same at every current scales fmax as its inverse, so the stage's
# shortfall against 792 MHz is set through k_d
proc shortfall_tables {kit devices external fref taps shortfall} {
    set tables [tulkin::cells::stage::step_input $kit $devices $external]
    set fmax [dict get [tulkin::cells::stage::range_edges $kit $devices $tables $taps $external] fmax]
    set kd [expr {0.5 * $shortfall * $fmax / (1.1 * 1.44 * $fref)}]
    dict for {corner rows} $tables {
        dict set tables $corner [lmap row $rows {dict set row kd $kd}]
    }
    return $tables
}

test passes-10 {a shortfall whose square is just under 1.25 widens by 1.25} -body {
    set widened [tulkin::cells::stage::widen $kit $wide [shortfall_tables $kit $wide $external $fref $taps 1.115] $fref $taps $external]
    format %.2f [ratio $widened $wide tail]
} -result 1.25

test passes-11 {a shortfall whose square is just over 1.25 widens by its square} -body {
    set widened [tulkin::cells::stage::widen $kit $wide [shortfall_tables $kit $wide $external $fref $taps 1.13] $fref $taps $external]
    format %.3f [ratio $widened $wide tail]
} -result [format %.3f [expr {1.13**2}]]

# STEPS OVER THE SHARE
# On the measured wide stage with its NMOS keepers back at 0.42/0.15,
# lengthening them to 0.25 takes the most variance off for its load. With
# the NMOS keepers weighted at nothing, wider switches take more off per fF
# than the PMOS keeper.
set wideLock [dict get [tulkin::cells::stage::search $kit $fref $taps $wideTables $wide $external] locks tt-1.0]
set open [dict replace $wide keeper_n {type nmos w 0.42 l 0.15 nf 1}]
test passes-23 {the step that takes the most variance off per fF is taken} -body {
    dict keys [tulkin::cells::stage::next_step $kit $open $wideLock [dict get $wideTables tt] $external]
} -result keeper_n

test passes-24 {with the NMOS keepers weighted at nothing the switches widen first} -body {
    set other $kit
    dict set other sizing mismatch_weights mnka 0.0
    dict set other sizing mismatch_weights mnkb 0.0
    dict keys [tulkin::cells::stage::next_step $other $open $wideLock [dict get $wideTables tt] $external]
} -result {switch_n switch_p}

# The NMOS keeper at 0.25 adds about 0.23 fF. A load limit just under that
# leaves it out, and one at the load itself leaves nothing.
test passes-25 {a step that would take C_L just over the kit's most is not taken} -body {
    set load [tulkin::cells::stage::output_load $kit tt $open $external]
    set step [dict create keeper_n [dict replace [dict get $open keeper_n] l 0.25]]
    set added [expr {[tulkin::cells::stage::output_load $kit tt [dict merge $open $step] $external] - $load}]
    set tight $kit
    dict set tight sizing max_load_ff [expr {($load + $added) * 1e15 - 0.001}]
    set taken [tulkin::cells::stage::next_step $tight $open $wideLock [dict get $wideTables tt] $external]
    list [expr {"keeper_n" in [dict keys $taken]}] [expr {[llength $taken] > 0}]
} -result {0 1}

test passes-26 {no step fits a load limit at the load itself} -body {
    set full $kit
    dict set full sizing max_load_ff [expr {[tulkin::cells::stage::output_load $kit tt $open $external] * 1e15}]
    tulkin::cells::stage::next_step $full $open $wideLock [dict get $wideTables tt] $external
} -result {}

# MEASUREMENT PLAN
# At tt the lock delay is 250 ps and the top of the compliance range 1.45 V
test passes-12 {the points at tt around its lock, 10 % beyond the 400 MHz delay, just under and at the range check and at the supply} -body {
    tulkin::cells::stage::kd_plan $target $kit tt
} -result {{delay 137.5} {delay 175} {delay 212.5} {delay 250} {delay 312.5} {delay 343.8} {vcn 1.4 delay 250} {vcn 1.45 delay 250} {vcn 1.8 delay 250}}

test passes-13 {at ss the points sit around the 600 MHz lock, with one more 10 % beyond the 400 MHz delay} -body {
    lmap point [lrange [tulkin::cells::stage::kd_plan $target $kit ss] 3 end] {dict values $point}
} -result {208.3 260.4 343.8 {1.22 208.3} {1.27 208.3} {1.62 208.3}}

test passes-13b {at ff the points reach 10 % beyond the 400 and 600 MHz delays already, so none is added} -body {
    llength [tulkin::cells::stage::kd_plan $target $kit ff]
} -result 8

test passes-14 {a corner without a lock point fails} -body {
    tulkin::cells::stage::kd_plan $target $kit nokit
} -returnCodes error -result {no lock point at corner nokit}

# RUN OUTPUTS
proc runs {args} {
    set folders {}
    foreach output $args {
        set folder [scratch_folder run[llength $folders]]
        tulkin::util::write_file [file join $folder run.out] $output
        lappend folders $folder
    }
    return $folders
}

test passes-15 {a delay beyond the stage's reach leaves no row} -body {
    tulkin::kd::collect [runs "point 0.9 3e-10 3e-10 4e-10\n" "beyond 100\n" "point 1.0 2e-10 2e-10 3e-10\n"] tt
} -result {0.9 3e-10 4e-10 1.0 2e-10 3e-10}

test passes-16 {a run with two points fails} -body {
    tulkin::kd::collect [runs "point 0.9 3e-10 3e-10 4e-10\npoint 1.0 2e-10 2e-10 3e-10\n"] tt
} -returnCodes error -match glob -result {*expected one measured point, or a delay beyond the stage's reach, in run.out}

test passes-17 {a run with neither a point nor a delay beyond reach fails} -body {
    tulkin::kd::collect [runs "point 0.9 3e-10 3e-10 4e-10\n" "doAnalyses: TRAN:  Timestep too small\n"] tt
} -returnCodes error -match glob -result {*expected one measured point*}

test passes-18 {a run without its output fails} -body {
    tulkin::kd::collect [list [scratch_folder empty]] tt
} -returnCodes error -match glob -result {couldn't open *run.out*}

# PASS FILES
test passes-19 {a stage file with a garbled pass fails} -body {
    set folder [scratch_folder files]
    set path [file join $folder kd_stage.tcl]
    tulkin::util::write_file $path "set pass two\nset devices {}\n"
    tulkin::kd::read_stage $path
} -returnCodes error -match glob -result {*kd_stage.tcl: pass 'two' is not a count from 1}

test passes-20 {a stage file without a device role fails} -body {
    tulkin::util::write_file $path "set pass 1\nset devices {tail {type nmos w 1 l 1 nf 1}}\n"
    tulkin::kd::read_stage $path
} -returnCodes error -result {key "head" not known in dictionary}

test passes-21 {no stage file means no pass yet} -body {
    file delete $path
    tulkin::kd::read_stage $path
} -result {}

test passes-22 {a proposal's pass counts from 0, and -1 fails} -body {
    tulkin::util::write_file $path "set pass -1\nset devices {}\n"
    tulkin::kd::read_pass $path 0
} -returnCodes error -match glob -result {*kd_stage.tcl: pass '-1' is not a count from 0}

file delete -force {*}$scratch
cleanupTests
