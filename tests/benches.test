source [file join [file dirname [file normalize [info script]]] common.tcl]

set kit [tulkin::kit::load sky130]
set target [tulkin::target::load dll500]
set sizing [tulkin::size::load [file join $cases sizing_dll500_sky130.tcl]]
set folder [scratch_folder benches]
tulkin::schematic::build $sizing $kit $folder {stage line}
set deck [lindex [tulkin::cells::line::benches $sizing $target $kit $folder] 0]
set text [tulkin::util::read_file $deck]
set lines [split $text \n]

test benches-1 {the deck starts with a title line that names the bench} -body {
    string match {\* tb_line: dll500 line on sky130*} [lindex $lines 0]
} -result 1

test benches-2 {the deck holds no models, temperature, includes or cells} -body {
    lsearch -all -inline -regexp $lines {(?i)^\s*\.(lib|temp|include|inc|subckt|options)\M}
} -result {}

test benches-3 {the deck prints every figure} -body {
    lmap figure $tulkin::cells::line::figures {
        expr {[lsearch -exact [lmap line $lines {string trim $line}] "print $figure"] >= 0}
    }
} -result {1 1 1 1 1 1 1 1}

test benches-4 {the deck names the line cell with its ports in order} -body {
    lsearch -inline -glob $lines {xdut *}
} -result "xdut [tulkin::cells::line::ports 8] dll500_line"

test benches-5 {the supply comes from the parameter vdd} -body {
    lsearch -inline -glob $lines {Vvdd *}
} -result {Vvdd vdd 0 {vdd}}

test benches-6 {every tap output has the bench tap load to vss} -body {
    set loads {}
    foreach line $lines {
        if {[regexp {^C(t[pn]\d+) (\S+) (\S+) (\S+)} $line -> name plus minus value]} {
            lappend loads "$plus $minus $value"
        }
    }
    list [llength $loads] [lsort -unique [lmap load $loads {lrange $load 1 2}]]
} -result {18 {{vss 8.0f}}}

test benches-7 {the predicted stage delay and the VCN range come from the sizing} -body {
    list [expr {[lsearch -exact $lines {let td_predicted_ps = 250.0}] >= 0}] \
        [expr {[lsearch -exact $lines {set vcn_low = 0.35}] >= 0}] \
        [expr {[lsearch -exact $lines {let vcn_top = supply - 0.35}] >= 0}] \
        [expr {[lsearch -exact $lines {alter vvcn dc = 0.85}] >= 0}] \
        [expr {[lsearch -exact $lines {repeat 8}] >= 0}]
} -result {1 1 1 1 1}

test benches-8 {the deck carries no absolute path} -body {
    string first [file normalize $folder] $text
} -result -1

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

# CONTROL SCRIPT ON A BEHAVIOURAL LINE
# The deck runs on tests/cases/line_model_dll500.spice, whose stages delay by
# 9 fF * VDD / 2 over gain * (VCN - 0.4 V), so the search has a known answer.
proc run_model {deck name gain} {
    set body [join [lrange [split [tulkin::util::read_file $deck] \n] 1 end] \n]
    set model [file join $::cases line_model_dll500.spice]
    set wrapper "* line bench on the behavioural line\n.param vdd=1.8\n.include $model\n.param gain=$gain\n$body\n"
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

set model_figures [figures [run_model $deck locked 72u]]

test benches-16 {on the model every figure is printed once} -body {
    lmap figure $tulkin::cells::line::figures {
        expr {[dict exists $model_figures $figure] ? [llength [dict get $model_figures $figure]] : 0}
    }
} -result {1 1 1 1 1 1 1 1}

test benches-17 {on the model the search sets eight stages to one period} -body {
    set delay [dict get $model_figures delay_ps]
    set tap4 [dict get $model_figures tap4_deg]
    list [expr {abs($delay - 250) < 1}] [expr {abs($tap4) < 1}]
} -result {1 1}

test benches-18 {on the model the VCN found is near the model's answer} -body {
    expr {abs([dict get $model_figures vcn_v] - 0.9) < 0.05}
} -result 1

# The model's stage delay goes as 1 / (VCN - 0.4 V). It delays 250 ps at the
# VCN that the search finds, so at the sizing's 0.85 V it delays
# 250 * (vcn_v - 0.4) / 0.45 ps, and the predicted 250 ps is off by the rest.
test benches-18b {on the model the prediction error matches the hand calculation} -body {
    set simulated [expr {250.0 * ([dict get $model_figures vcn_v] - 0.4) / 0.45}]
    set expected [expr {100.0 * abs(250.0 - $simulated) / $simulated}]
    list [expr {$expected > 3}] [expr {abs([dict get $model_figures delay_error_pct] - $expected) < 0.5}]
} -result {1 1}

# The model stage delay goes as 1 / (VCN - 0.4 V) whatever the period. It
# delays 250 ps at the VCN found, so at the top of the range, 1.45 V, it
# delays 250 * (vcn_v - 0.4) / 1.05 ps and the line runs eight times slower.
test benches-18c {on the model fmax matches the hand calculation} -body {
    set top [expr {250e-12 * ([dict get $model_figures vcn_v] - 0.4) / 1.05}]
    set expected [expr {1e-6 / (8 * $top)}]
    set fmax [dict get $model_figures fmax_mhz]
    expr {abs($fmax - $expected) < 0.02 * $expected ? "ok" : "$fmax against $expected"}
} -result ok

test benches-19 {on the model tap 8 never crosses at the low end and fmin is the bound of the run} -body {
    format %.2f [dict get $model_figures fmin_mhz]
} -result [format %.2f [expr {1e-6 / (5.25 * 2e-9)}]]

# Eight steps over 0.35 to 1.45 V leave the search within 4.3 mV of the top
test benches-20 {a line that never reaches tap 8 drives the search to the top of the range} -body {
    set slow [figures [run_model $deck stalled 1n]]
    list [expr {abs([dict get $slow vcn_v] - 1.45) < 1.1 / 2**8}] [dict exists $slow fmin_mhz]
} -result {1 1}

file delete -force {*}$scratch
cleanupTests
