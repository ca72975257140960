# usage: tclsh studies/restored_range.tcl KIT SIZING FOLDER
# SIZING is a sizing file whose core (tail, head, switches, keepers and
# replica) the restored variants start from, such as the build's sizing.tcl.
# Prints, for each variant of a restored line at the slow corner with VCN at
# the top of its compliance range and at the typical corner over a few VCN,
# the stage delay, the line frequency, the single-ended tap spacing, the
# skew between the two taps of a stage and the power that the line draws
# from the corner's supply, without its replica.
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require tulkin
source [file join [file dirname [file normalize [info script]]] line_offsets.tcl]

namespace eval restored {
    # A first and a second inverter on each side, and a latch between the
    # middle nodes where a variant has one
    variable pair {
        mnfa first_n  yn   xn   vss vss
        mpfa first_p  yn   xn   vdd vdd
        mnsa second_n outn yn   vss vss
        mpsa second_p outn yn   vdd vdd
        mnfb first_n  yp   xp   vss vss
        mpfb first_p  yp   xp   vdd vdd
        mnsb second_n outp yp   vss vss
        mpsb second_p outp yp   vdd vdd
    }
    variable latch {
        mnla latch_n  yn   yp   vss vss
        mpla latch_p  yn   yp   vdd vdd
        mnlb latch_n  yp   yn   vss vss
        mplb latch_p  yp   yn   vdd vdd
    }
    variable buffer_ff 5.0        ;# tap buffer input of about 1.5/0.15 (finding R5.3)
    variable wire_ff {internal 3.5 middle 3.7 tap 3.5}
    variable period 2e-9
    variable settle 7             ;# periods before the measured edges
    variable compliance 0.35
}

# VARIANTS
# Each is a dict of sizes over the core of the sizing, and options: latch
# (1 or 0) and external (the tap load besides the stage's wiring, in fF,
# where the plan's is the buffer, the multiplexer and the tap wire).
proc restored::variants {kit} {
    variable buffer_ff
    set plan [expr {$buffer_ff + [dict get $kit sizing multiplexer_ff] + [dict get $kit sizing tap_wire_ff]}]
    set pair {
        first_n  {type nmos w 1.5 l 0.15 nf 1}
        first_p  {type pmos w 4.5 l 0.15 nf 1}
        second_n {type nmos w 1.0 l 0.15 nf 1}
        second_p {type pmos w 3.0 l 0.15 nf 1}
        latch_n  {type nmos w 0.42 l 0.15 nf 1}
        latch_p  {type pmos w 0.42 l 0.15 nf 1}
    }
    set strong [dict merge $pair {
        tail      {type nmos w 7.65 l 0.5 nf 2}
        head      {type pmos w 7.85 l 0.5 nf 8}
        replica_n {type nmos w 7.65 l 0.5 nf 2}
        replica_p {type pmos w 7.85 l 0.5 nf 8}
        switch_n  {type nmos w 2.3 l 0.15 nf 1}
        switch_p  {type pmos w 6.8 l 0.15 nf 1}
        second_n  {type nmos w 2.0 l 0.15 nf 1}
        second_p  {type pmos w 6.0 l 0.15 nf 1}
    }]
    return [list \
        plan [dict create sizes $pair latch 0 external $plan] \
        latch [dict create sizes $pair latch 1 external $plan] \
        strong [dict create sizes $strong latch 1 external $plan] \
        unloaded [dict create sizes $strong latch 1 external 0.0]]
}

# DECK
# The row of the line as the line cell builds it, each stage restored, with
# the tap load on every tap and on the front stage's outputs, the stage's
# wiring on every node, and VCN held
proc restored::deck {kit corner devices latched external vcn} {
    variable pair
    variable latch
    variable wire_ff
    variable period
    variable settle
    set values [tulkin::kit::corner $kit $corner]
    set vdd [dict get $values vdd]
    set high [expr {$period / 2 - 50e-12}]
    set topology [string map {outp xp outn xn} $::tulkin::cells::stage::topology]
    append topology $pair
    if {$latched} {
        append topology $latch
    }
    set stage [list ".subckt restored $::tulkin::cells::stage::ports" {*}[tulkin::netlist::elements $kit $topology $devices]]
    foreach {node key} {xn internal xp internal yn middle yp middle} {
        lappend stage "cwire_$node $node vss [dict get $wire_ff $key]f"
    }
    lappend stage ".ends restored"
    set lines [list "* restored line at $corner, VCN $vcn" \
        [tulkin::netlist::model_library $kit $corner] ".temp [dict get $values temp]" [join $stage \n] \
        "vsupply vdd 0 $vdd" "vreplica vddr 0 $vdd" "vground vss 0 0" "vcontrol vcn 0 $vcn" \
        [string map {" vdd " " vddr "} [tulkin::cells::line::replica_spice $kit $devices]] \
        "vinp inp 0 pulse(0 $vdd 0.1n 50p 50p $high $period)" \
        "vinn inn 0 pulse($vdd 0 0.1n 50p 50p $high $period)"]
    set taps 8
    set tapNets [tulkin::cells::line::loaded_outputs $taps]
    foreach instance [tulkin::cells::line::instances [dict create taps $taps target study devices $devices]] {
        set nets [dict get $instance nets]
        lappend lines "[dict get $instance name] [lmap port $::tulkin::cells::stage::ports {dict get $nets $port}] restored"
        foreach port {outp outn} {
            set net [dict get $nets $port]
            set load [dict get $wire_ff tap]
            if {$net in $tapNets} {
                set load [expr {$load + $external}]
            }
            lappend lines "c$net $net 0 ${load}f"
        }
    }

    # MEASURES
    set from [expr {0.1e-9 + $settle * $period - 0.3e-9}]
    set stop [expr {0.1e-9 + ($settle + 1.75) * $period}]
    lappend lines ".control" "set num_threads=1" "tran 5p $stop"
    set half [expr {$vdd / 2}]
    set times {}
    for {set k 0} {$k <= $taps} {incr k} {
        lappend lines "let d$k = v(tp$k) - v(tn$k)" \
            "let t$k = -1" "meas tran t$k when d$k=0 rise=1 td=$from" \
            "let r$k = -1" "meas tran r$k when v(tp$k)=$half rise=1 td=$from" \
            "let f$k = -1" "meas tran f$k when v(tn$k)=$half fall=1 td=$from"
        lappend times "\$&t$k \$&r$k \$&f$k"
    }
    set inner [expr {$taps / 2}]
    lappend lines "let current = 0" "meas tran current avg i(vsupply) from=$from to=[expr {$from + $period}]" \
        "let dx = v(xs$inner.xp) - v(xs$inner.xn)" "let inner = -1" "let edge = -1" \
        "meas tran inner when dx=0 rise=1 td=\$&t[expr {$inner - 1}]" \
        "let before = inner - [expr {$period / 8}]" \
        "meas tran edge trig dx val=[expr {-0.6 * $vdd}] rise=1 td=\$&before targ dx val=[expr {0.6 * $vdd}] rise=1 td=\$&before" \
        "echo edges [join $times]" "echo supply [expr {$vdd}] \$&current" "echo inner \$&inner \$&edge" ".endc" ".end"
    return [join $lines \n]
}

# FIGURES
# From the differential crossings of taps 0 to TAPS (t), the single-ended
# rising crossings of the outp side (r) and the falling ones of the outn
# side (f): the stage delay, the largest deviation of a single-ended
# interval from it, the largest skew between the two taps of a stage, and
# the supply power, all in ps and mW. Each tap's crossings follow the
# previous tap's, a period later where the measure caught an earlier edge.
# The internal nodes of stage TAPS/2 give the pair's delay, from their
# crossing to the tap's, and their slew from -60 to +60 % of the supply
# between them, one side's 20 to 80 %.
proc restored::figures {output {taps 8}} {
    variable period
    if {![regexp -line {^edges (.*)$} $output -> edges] || [llength $edges] != 3 * ($taps + 1)} {
        error "no line of edges for $taps taps"
    }
    if {![regexp -line {^supply (\S+) (\S+)$} $output -> vdd current]} {
        error "no line of supply current"
    }
    if {![regexp -line {^inner (\S+) (\S+)$} $output -> inner edge]} {
        error "no line of the internal nodes"
    }
    foreach value [concat $edges $vdd $current $inner $edge] {
        if {![tulkin::util::finite $value]} {
            error "'$value' is not a number"
        }
    }
    set columns {t {} r {} f {}}
    foreach {t r f} $edges {
        if {$t < 0 || $r < 0 || $f < 0} {
            error "a tap did not cross: $edges"
        }
        foreach name {t r f} {
            dict lappend columns $name [set $name]
        }
    }
    set columns [dict map {name times} $columns {unwrap $times $period}]
    set t [dict get $columns t]
    set delay [expr {([lindex $t end] - [lindex $t 0]) / $taps}]
    set spacing 0.0
    set skew 0.0
    foreach name {r f} {
        set list [dict get $columns $name]
        for {set k 0} {$k < $taps} {incr k} {
            set spacing [expr {max($spacing, abs([lindex $list $k+1] - [lindex $list $k] - $delay))}]
        }
    }
    foreach r [dict get $columns r] f [dict get $columns f] {
        set skew [expr {max($skew, abs($f - $r))}]
    }
    if {$inner < 0 || $edge <= 0} {
        error "the internal nodes did not cross: $inner $edge"
    }
    set middle [lindex $t [expr {$taps / 2}]]
    set tap $middle
    while {$tap < $inner} {
        set tap [expr {$tap + $period}]
    }
    return [dict create delay_ps [expr {$delay * 1e12}] fline_mhz [expr {1e-6 / ($taps * $delay)}] \
        pair_ps [expr {($tap - $inner) * 1e12}] slew_mv_ps [expr {0.6 * $vdd / $edge * 1e-9}] \
        spacing_ps [expr {$spacing * 1e12}] skew_ps [expr {$skew * 1e12}] \
        tap4_deg [expr {360.0 * ($middle - [lindex $t 0]) / ([lindex $t end] - [lindex $t 0]) - 180}] \
        power_mw [expr {abs($vdd * $current) * 1e3}]]
}

if {[info script] ne $::argv0} return

lassign $argv kitName sizingPath folder
set kit [tulkin::kit::load $kitName]
set core [tulkin::size::load $sizingPath]
set core [dict get $core devices]
set points [list ss [expr {[tulkin::devices::corner_vdd $kit ss] - $restored::compliance}] tt 0.7 tt 0.75 tt 0.8 tt 0.85]
set jobs {}
set plan {}
foreach {name variant} [restored::variants $kit] {
    set devices [dict merge $core [dict get $variant sizes]]
    foreach {corner vcn} $points {
        set run [file join $folder ${name}_${corner}_$vcn]
        lappend jobs $run [restored::deck $kit $corner $devices [dict get $variant latch] [dict get $variant external] $vcn]
        lappend plan $name $corner $vcn $run
    }
}
tulkin::util::ngspice_parallel $jobs 8 [tulkin::kit::spice_init $kit]
puts "| Variant | Corner | VCN (V) | Stage delay (ps) | Line frequency (MHz) | Pair (ps) | Internal slew (mV/ps) | Spacing (ps) | Skew (ps) | Tap 4 (deg) | Power (mW) |"
puts "|---|---|---|---|---|---|---|---|---|---|---|"
foreach {name corner vcn run} $plan {
    if {[catch {restored::figures [tulkin::util::read_file [file join $run run.out]]} row]} {
        if {![string match "*did not cross*" $row]} {
            error $row
        }
        puts [format "| %s | %s | %.2f | %s | | | | | | | |" $name $corner $vcn [lindex [split $row :] 0]]
        continue
    }
    puts [format "| %s | %s | %.2f | %.1f | %.0f | %.1f | %.1f | %.1f | %.1f | %+.2f | %.2f |" $name $corner $vcn \
        {*}[lmap key {delay_ps fline_mhz pair_ps slew_mv_ps spacing_ps skew_ps tap4_deg power_mw} {dict get $row $key}]]
}
