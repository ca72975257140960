source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $cases line_search.tcl]

set kit [tulkin::kit::load sky130]
set target [tulkin::target::load dll500]
set sizing [tulkin::size::load [file join $cases sizing_dll500_sky130.tcl]]
set folder [scratch_folder benches]
tulkin::schematic::build $sizing $kit $folder {stage line}
lassign [tulkin::cells::line::benches $sizing $target $kit $folder] deck range_deck
set text [tulkin::util::read_file $deck]
set lines [split $text \n]
set range_text [tulkin::util::read_file $range_deck]
set range_lines [split $range_text \n]

test benches-1 {each deck starts with a title line that names its bench} -body {
    list [string match "\\* tb_line: dll500 line on [dict get $kit name],*" [lindex $lines 0]] \
        [string match "\\* tb_range: dll500 line on [dict get $kit name],*" [lindex $range_lines 0]]
} -result {1 1}

test benches-2 {the decks hold no models, temperature, includes or cells} -body {
    lsearch -all -inline -regexp [concat $lines $range_lines] {(?i)^\s*\.(lib|temp|include|inc|subckt|options)\M}
} -result {}

test benches-3 {each deck prints its own figures} -body {
    set printed {}
    foreach figures [list $tulkin::cells::line::figures $tulkin::cells::line::range_figures] source [list $lines $range_lines] {
        set trimmed [lmap line $source {string trim $line}]
        lappend printed [lmap figure $figures {expr {[lsearch -exact $trimmed "print $figure"] >= 0}}]
    }
    set printed
} -result {{1 1 1 1 1 1 1} {1 1}}

test benches-4 {the decks name the line cell with its ports in order} -body {
    list [lsearch -inline -glob $lines {xdut *}] [lsearch -inline -glob $range_lines {xdut *}]
} -result [lrepeat 2 "xdut [tulkin::cells::line::ports 8] dll500_line"]

test benches-5 {the supply comes from the parameter vdd} -body {
    list [lsearch -inline -glob $lines {Vvdd *}] [lsearch -inline -glob $range_lines {Vvdd *}]
} -result {{Vvdd vdd 0 {vdd}} {Vvdd vdd 0 {vdd}}}

test benches-6 {every tap output has the bench tap load to vss} -body {
    lmap source [list $lines $range_lines] {
        set loads {}
        foreach line $source {
            if {[regexp {^C(t[pn]\d+) (\S+) (\S+) (\S+)} $line -> name plus minus value]} {
                lappend loads "$plus $minus $value"
            }
        }
        list [llength $loads] [lsort -unique [lmap load $loads {lrange $load 1 2}]]
    }
} -result {{18 {{vss 8.0f}}} {18 {{vss 8.0f}}}}

test benches-7 {the predicted stage delay and the VCN range come from the sizing} -body {
    list [expr {[lsearch -exact $lines {let td_predicted_ps = 250.0}] >= 0}] \
        [expr {[lsearch -exact $lines {Bvcn vcn vss V = min(max(0.85 + v(vloop), 0.35), v(vdd) - 0.35) m=1}] >= 0}] \
        [expr {[lsearch -exact $range_lines {let vcn_top = supply - 0.35}] >= 0}] \
        [expr {[lsearch -exact $range_lines {alter vvcn dc = 0.35}] >= 0}]
} -result {1 1 1 1}

test benches-7b {the loop is drawn in the line bench, and the line cell holds no behavioural source} -body {
    set cell [tulkin::util::read_file [file join $folder spice dll500_line.spice]]
    list [lsort [lmap line [lsearch -all -inline -regexp $lines {^B}] {lindex $line 0}]] \
        [lsearch -all -regexp [split $cell \n] {(?i)^b}] [llength [lsearch -all -regexp $range_lines {^B}]]
} -result {{Bdetect Bhigh Blow Bpush Bstalls Bstuck Bvcn} {} 0}

test benches-7c {an unsettled line runs again for 50 periods more, and its figures are taken there} -body {
    list [lsearch -all -inline -glob $lines {tran *}] [lsearch -all -inline -glob $lines {set measured = *}]
} -result {{{tran 1e-11 4.56e-08} {tran 1e-11 1.456e-07}} {{set measured = 22} {set measured = 72}}}

test benches-8 {the decks carry no absolute path} -body {
    list [string first [file normalize $folder] $text] [string first [file normalize $folder] $range_text]
} -result {-1 -1}

test benches-9 {a missing sizing file fails and says to run the sizer} -body {
    tulkin::benches::run [dict create name nosuchtarget fref 500e6] $kit
} -returnCodes error -match glob -result {no sizing file *nosuchtarget*sizing.tcl (run tulkin size first)}

test benches-10 {the bench needs the line's symbol} -body {
    tulkin::cells::line::benches $sizing $target $kit [scratch_folder nosymbol]
} -returnCodes error -match glob -result {no symbol *dll500_line.sym (run tulkin schematic first)}

# VCN RANGE
test benches-11 {the range keeps the sizing's margin from either rail} -body {
    tulkin::cells::line::search_range {bench {vcn_margin 0.35 vcn_predicted 0.9}}
} -result 0.35

test benches-12 {a margin just at zero fails} -body {
    tulkin::cells::line::search_range {bench {vcn_margin 0 vcn_predicted 0.9}}
} -returnCodes error -result {sizing has a bad VCN margin '0'}

test benches-13 {a garbled margin fails} -body {
    tulkin::cells::line::search_range {bench {vcn_margin low vcn_predicted 0.9}}
} -returnCodes error -result {sizing has a bad VCN margin 'low'}

test benches-14 {a sizing without a margin fails} -body {
    tulkin::cells::line::search_range {bench {vcn_predicted 0.9}}
} -returnCodes error -result {sizing has no bench.vcn_margin}

test benches-15 {a sizing without the tap load fails} -body {
    set broken $sizing
    dict unset broken bench tap_load_ff
    tulkin::cells::line::benches $broken $target $kit $folder
} -returnCodes error -result {sizing has no bench.tap_load_ff}

# BENCHES ON A BEHAVIOURAL LINE
# The decks run on tests/cases/line_model_dll500.spice, whose stages delay by
# 9 fF * VDD / 2 over gain * (VCN - 0.4 V), so the loop has a known answer.
proc run_model {deck name gain {cliff 0}} {
    set body [join [lrange [split [tulkin::util::read_file $deck] \n] 1 end] \n]
    set model [file join $::cases line_model_dll500.spice]
    set wrapper "* line bench on the behavioural line\n.param vdd=1.8\n.include $model\n.param gain=$gain cliff=$cliff\n$body\n"
    return [tulkin::util::ngspice [scratch_folder model-$name] $wrapper]
}

proc figures {output} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^([a-z_0-9]+) = (\S+)$} $line -> name value]} {
            dict lappend found $name $value
        }
    }
    return $found
}

proc counts {found names} {
    lmap name $names {expr {[dict exists $found $name] ? [llength [dict get $found $name]] : 0}}
}

set model_figures [figures [run_model $deck locked 72u]]
set model_range [figures [set range_output [run_model $range_deck range 72u]]]

test benches-16 {on the model every figure is printed once} -body {
    list [counts $model_figures $tulkin::cells::line::figures] [counts $model_range $tulkin::cells::line::range_figures]
} -result {{1 1 1 1 1 1 1} {1 1}}

test benches-17 {on the model the loop sets eight stages to one period} -body {
    set delay [dict get $model_figures delay_ps]
    set tap4 [dict get $model_figures tap4_deg]
    list [expr {abs($delay - 250) < 0.01}] [expr {abs($tap4) < 0.01}] \
        [expr {[dict get $model_figures residual_ps] <= $tulkin::cells::line::residual_limit}]
} -result {1 1 1}

test benches-18 {on the model the VCN found is near the model's answer} -body {
    expr {abs([dict get $model_figures vcn_v] - 0.9) < 0.05}
} -result 1

# The model's stage delay goes as 1 / (VCN - 0.4 V). It delays 250 ps at the
# VCN that the loop settles at, so at the sizing's 0.85 V it delays
# 250 * (vcn_v - 0.4) / 0.45 ps, and the predicted 250 ps is off by the rest.
test benches-18b {on the model the prediction error matches the hand calculation} -body {
    set simulated [expr {250.0 * ([dict get $model_figures vcn_v] - 0.4) / 0.45}]
    set expected [expr {100.0 * abs(250.0 - $simulated) / $simulated}]
    list [expr {$expected > 3}] [expr {abs([dict get $model_figures delay_error_pct] - $expected) < 0.5}]
} -result {1 1}

# At the top of the range, 1.45 V, the model delays 250 * (vcn_v - 0.4) / 1.05
# ps per stage whatever the period, and the line runs eight times slower.
test benches-18c {on the model fmax matches the hand calculation} -body {
    set top [expr {250e-12 * ([dict get $model_figures vcn_v] - 0.4) / 1.05}]
    set expected [expr {1e-6 / (8 * $top)}]
    set fmax [dict get $model_range fmax_mhz]
    expr {abs($fmax - $expected) < 0.02 * $expected ? "ok" : "$fmax against $expected"}
} -result ok

test benches-19 {on the model tap 8 never crosses at the low end, and fmin is the bound of the run with a note} -body {
    list [format %.2f [dict get $model_range fmin_mhz]] \
        [regexp -line {^note: tap 8 does not cross at the low end of VCN so fmin_mhz is an upper bound$} $range_output]
} -result [list [format %.2f [expr {1e-6 / (5.25 * 2e-9)}]] 1]

# With a gain of 10u the model delays 857 ps per stage at the top of the
# range, so the loop cannot bring tap 8 to one period. With 1n no tap crosses.
test benches-20 {a line too slow to reach one period prints no line figures and says why} -body {
    set output [run_model $deck slow 10u]
    set slow [figures $output]
    list [counts $slow {delay_ps tap4_deg vcn_v rise_tap0_ps rise_tap8_ps}] \
        [expr {[dict get $slow residual_ps] > $tulkin::cells::line::residual_limit}] \
        [regexp -line {^note: the loop has not settled to within 1 ps by 4.56e-08 s so the bench runs again} $output] \
        [regexp -line {^note: the loop has not settled to within 1 ps so no line figures} $output] [dict get $slow delay_error_pct]
} -result {{0 0 0 0 0} 1 1 1 1.000000e+02}

# With the cliff at 0.86 V, stage 3 of the model has a fiftieth of its current
# at the sizing's 0.85 V, so no edge reaches tap 8 before the loop starts and
# tap 8 rests at a rail. The loop without the stall timers held VCN there. A
# loop settled to the residual limit leaves the line within 1/8 ps of 250 ps
# per stage and tap 4 within 0.18 deg.
test benches-20c {a line that starts too slow to pass edges is raised until it does, and then settles} -body {
    set found [figures [run_model $deck cliff 72u 0.86]]
    list [dict get $found delay_error_pct] [counts $found $tulkin::cells::line::figures] \
        [expr {abs([dict get $found delay_ps] - 250) < 0.125}] [expr {abs([dict get $found tap4_deg]) < 0.18}] \
        [expr {abs([dict get $found vcn_v] - [dict get $model_figures vcn_v]) < 0.001}]
} -result {1.000000e+02 {1 1 1 1 1 1 1} 1 1 1}

test benches-20b {a stalled line prints no line figures and fmax 0} -body {
    set stalled [figures [run_model $deck stalled 1n]]
    set range [figures [run_model $range_deck stalled-range 1n]]
    list [counts $stalled {delay_ps tap4_deg vcn_v}] [dict get $stalled residual_ps] \
        [dict get $range fmax_mhz] [dict exists $range fmin_mhz]
} -result {{0 0 0} 2.000000e+03 0.000000e+00 1}

# BENCH LIMITS ON AN IDEAL LINE
# Each tap is a pair of ideal pulses with 50 ps edges at the input period.
# Tap 0 crosses at 0.4 ns, tap 8 a line delay later and tap 4 half of it plus
# SHIFT, so every crossing that the deck takes is known.
proc run_ideal {name delay {shift 0} {late 0}} {
    set period 2e-9
    set ports [tulkin::cells::line::ports 8]
    set lines [list "* ideal line" ".param vdd=1.8" ".subckt dll500_line $ports"]
    for {set k 0} {$k <= 8} {incr k} {
        set crossing [expr {0.4e-9 + $k * $delay / 8.0 + ($k == 4 ? $shift : 0) + ($k == 8 ? $late : 0)}]
        set start [format %.12g [expr {$crossing - 25e-12}]]
        lappend lines "vp$k tp$k vss pulse(0 {vdd} $start 50p 50p 950p $period)" \
            "vn$k tn$k vss pulse({vdd} 0 $start 50p 50p 950p $period)"
    }
    lappend lines ".ends"
    set body [join [lrange [split [tulkin::util::read_file $::deck] \n] 1 end] \n]
    set output [tulkin::util::ngspice [scratch_folder ideal-$name] "[join $lines \n]\n$body\n"]
    return [list [figures $output] $output]
}

test benches-21 {a residual just over the limit prints no line figures} -body {
    set residual [expr {$tulkin::cells::line::residual_limit + 0.01}]
    lassign [run_ideal over [expr {2e-9 + $residual * 1e-12}]] found output
    list [counts $found {delay_ps tap4_deg vcn_v}] [format %.2f [dict get $found residual_ps]] \
        [regexp -line {^note: the loop has not settled} $output]
} -result [list {0 0 0} [format %.2f [expr {$tulkin::cells::line::residual_limit + 0.01}]] 1]

# Tap 4 at 10 ps past the middle of the line reads 360 * 10 ps over the line
# delay, and a 50 ps ramp from 0 to VDD rises from 20 to 80 % in 30 ps. The
# deck keeps crossings to 0.01 ps, or 0.002 deg of tap 4.
test benches-22 {a residual just under the limit prints the figures of the hand calculation} -body {
    set line [expr {2000 + $tulkin::cells::line::residual_limit - 0.01}]
    lassign [run_ideal under [expr {$line * 1e-12}] 10e-12] found output
    list [expr {abs([dict get $found tap4_deg] - 360.0 * 10 / $line) < 0.004}] \
        [expr {abs([dict get $found delay_ps] - $line / 8) < 0.003}] \
        [format %.2f [dict get $found rise_tap0_ps]] [format %.2f [dict get $found rise_tap8_ps]]
} -result {1 1 30.00 30.00}

# Tap 8 starts a period late, so it has one rising crossing fewer than tap 0
# at every edge, as after an edge lost while the loop acquired. Its figures
# are those of benches-22 at half the residual.
test benches-22b {tap 8 is paired with tap 0 by time, not by count} -body {
    set line [expr {2000 + $tulkin::cells::line::residual_limit / 2}]
    lassign [run_ideal late [expr {$line * 1e-12}] 10e-12 2e-9] found output
    list [expr {abs([dict get $found tap4_deg] - 360.0 * 10 / $line) < 0.004}] \
        [expr {abs([dict get $found delay_ps] - $line / 8) < 0.003}] [format %.2f [dict get $found residual_ps]]
} -result [list 1 1 [format %.2f [expr {$tulkin::cells::line::residual_limit / 2}]]]

# Tap 8 crosses for the second time a period after its first crossing at
# 0.4 ns plus the line delay. At 3.19999 ns of line it does so just before
# the loop starts at 5.6 ns, and the stage delay is 399.99875 ps.
test benches-23 {the prediction is taken only on an edge before the loop starts} -body {
    set start [tulkin::cells::line::loop_start $target]
    set before [expr {$start - 0.4e-9 - 2e-9 - 1e-14}]
    set after [expr {$start - 0.4e-9 - 2e-9 + 1e-14}]
    list [format %.4f [dict get [lindex [run_ideal early $before] 0] delay_error_pct]] \
        [format %.4f [dict get [lindex [run_ideal late $after] 0] delay_error_pct]]
} -result [list [format %.4f [expr {100 * (399.99875 - 250) / 399.99875}]] 100.0000]

# SECOND SIMULATION
# The former bisection over many runs (tests/cases/line_search.tcl) and the
# loop, on the schematic line of the build at tt. The search ends on the
# fast side of its last bracket, 0.55 mV wide.
test benches-24 {the loop settles the schematic line where the bisection search does} -body {
    set built [tulkin::size::load [tulkin::size::path dll500 [dict get $kit name]]]
    set schematic [scratch_folder schematic-line]
    tulkin::schematic::build $built $kit $schematic {stage line}
    set loop [lindex [tulkin::cells::line::benches $built $target $kit $schematic] 0]
    set corner [tulkin::kit::corner $kit tt]
    set header [list [tulkin::netlist::model_library $kit tt] ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd]" ".include [file join $schematic spice dll500_line.spice]"]
    set body [join [lrange [split [tulkin::util::read_file $loop] \n] 1 end] \n]
    set runs [file join $schematic runs]
    tulkin::util::ngspice_parallel [list \
        [file join $runs loop] "* loop on the schematic line\n[join $header \n]\n$body\n" \
        [file join $runs search] "* search on the schematic line\n[join $header \n]\n[line_search::deck $built $target dll500_line]\n"] 2
    set new [figures [tulkin::util::read_file [file join $runs loop run.out]]]
    set old [figures [tulkin::util::read_file [file join $runs search run.out]]]
    set delay [expr {abs([dict get $new delay_ps] / [dict get $old delay_ps] - 1)}]
    set tap4 [expr {abs([dict get $new tap4_deg] - [dict get $old tap4_deg])}]
    set vcn [expr {abs([dict get $new vcn_v] / [dict get $old vcn_v] - 1)}]
    expr {$delay < 0.005 && $tap4 < 0.2 && $vcn < 0.005 ? "ok" : "delay $delay, tap 4 $tap4 deg, VCN $vcn"}
} -result ok

file delete -force {*}$scratch
cleanupTests
