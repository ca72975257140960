source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $project studies line_offsets.tcl]
source [file join $project studies restored_range.tcl]

# Crossings in ps of taps 0 to 8, as ngspice prints them in seconds
proc point {vcn times} {
    return "point $vcn [join [lmap time $times {expr {$time * 1e-12}}]]"
}

test studies-1 {tap 4 at 1010 ps of a 2000 ps line reads +1.8 deg} -body {
    report [point 0.85 {0 250 500 750 1010 1250 1500 1750 2000}] 2e-9 {0.85 {}}
} -output "VCN 0.85, offsets {}: line 2000 ps, tap 4 +1.80 deg, stages 250 250 250 260 240 250 250 250\n"

test studies-2 {a tap that crosses a period early is taken a period later} -body {
    report [point 0.85 {100 350 600 850 1110 1350 -400 -150 100}] 2e-9 {0.85 {mh 0.002}}
} -output "VCN 0.85, offsets {mh 0.002}: line 2000 ps, tap 4 +1.80 deg, stages 250 250 250 260 240 250 250 250\n"

test studies-3 {a tap without a crossing fails} -body {
    report "point 0.85 0 2.5e-10 5e-10 7.5e-10 1e-09 -1 1.5e-09 1.75e-09 2e-09" 2e-9 {0.85 {}}
} -returnCodes error -match glob -result {a tap did not cross: *}

test studies-4 {a point that printed no line fails} -body {
    report [point 0.85 {0 250 500 750 1000 1250 1500 1750 2000}] 2e-9 {0.85 {} 0.86 {}}
} -returnCodes error -result {expected 2 points, read 1}

test studies-5 {a garbled point line fails} -body {
    report "point 0.85 0 2.5e-10 5e-10" 2e-9 {0.85 {}}
} -returnCodes error -match glob -result {a tap did not cross: *}

# RESTORED LINE
# Taps 250 ps apart from 1000 ps, outp rising 20 ps after each differential
# crossing and outn falling 30 ps after it, at 100 uA from 1.8 V. Stage 4's
# internal nodes cross 100 ps before tap 4 and take 54 ps from -60 to +60 %
# of the supply, 0.6 * 1.8 V / 54 ps = 20 mV/ps.
proc edges {crossings} {
    set values {}
    foreach {t r f} $crossings {
        lappend values [expr {$t * 1e-12}] [expr {$r * 1e-12}] [expr {$f * 1e-12}]
    }
    return "edges [join $values]\nsupply 1.8 -1e-4\ninner 1.9e-09 5.4e-11\n"
}
set even {}
for {set k 0} {$k <= 8} {incr k} {
    set t [expr {1000 + 250 * $k}]
    lappend even $t [expr {$t + 20}] [expr {$t + 30}]
}

test studies-6 {an even restored line against a hand calculation} -body {
    set row [restored::figures [edges $even]]
    lmap key {delay_ps fline_mhz pair_ps slew_mv_ps spacing_ps skew_ps tap4_deg power_mw} {format %.2f [dict get $row $key]}
} -result {250.00 500.00 100.00 20.00 0.00 10.00 0.00 0.18}

# Tap 3's outp crossing 13 ps late gives intervals of 263 and 237 ps
test studies-7 {the largest single-ended deviation, with the late tap on either side} -body {
    set late [lreplace $even 10 10 [expr {[lindex $even 10] + 13}]]
    set early [lreplace $even 11 11 [expr {[lindex $even 11] - 13}]]
    list [format %.1f [dict get [restored::figures [edges $late]] spacing_ps]] \
        [format %.1f [dict get [restored::figures [edges $early]] spacing_ps]]
} -result {13.0 13.0}

# A crossing caught a period early is taken a period later
test studies-8 {a tap measured a period early is unwrapped} -body {
    set wrapped [lreplace $even 24 26 {*}[lmap value [lrange $even 24 26] {expr {$value - 2000}}]]
    format %.2f [dict get [restored::figures [edges $wrapped]] delay_ps]
} -result 250.00

test studies-9 {a tap without a crossing fails} -body {
    restored::figures [edges [lreplace $even 4 4 -1e12]]
} -returnCodes error -match glob -result {a tap did not cross: *}

test studies-10 {a run without its supply line fails} -body {
    restored::figures [lindex [split [edges $even] \n] 0]
} -returnCodes error -result {no line of supply current}

test studies-10b {a run whose internal nodes did not cross fails} -body {
    restored::figures [string map {"inner 1.9e-09" "inner -1"} [edges $even]]
} -returnCodes error -result {the internal nodes did not cross: -1 5.4e-11}

test studies-11 {a garbled edge fails} -body {
    restored::figures [regsub {^edges \S+} [edges $even] {edges nan}]
} -returnCodes error -result {'nan' is not a number}

test studies-12 {a run with a tap missing fails} -body {
    restored::figures "edges [lrange [lindex [split [edges $even] \n] 0] 1 end-3]\nsupply 1.8 -1e-4\ninner 1.9e-09 5.4e-11\n"
} -returnCodes error -result {no line of edges for 8 taps}

cleanupTests
