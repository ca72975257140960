source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $project studies line_offsets.tcl]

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

cleanupTests
