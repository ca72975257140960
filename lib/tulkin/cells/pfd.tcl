namespace eval tulkin::cells::pfd {
    namespace path ::tulkin::devices

    variable ports {ref fb rst up dn vdd vss}

    # Each half is a flip-flop with its input tied high. While its clock is
    # low, a is precharged (armed). The clock's rising edge pulls b low
    # through the stack, so the output rises, and the output then disarms a,
    # so that the stack no longer fights the reset. rstb, the NAND of both
    # outputs, pulls b high again. The keeper holds b between edges.
    # The half of tap 0 is cleared by rst (hold), and the half of tap 8 is
    # set by it (prime). Each half carries the other's rst devices tied off,
    # so that both load their nodes alike.
    # name role drain gate source bulk, where a leading _ stands for the
    # half's prefix
    variable half {
        _pa pfd_arm_p   _a   CLK  vdd  vdd
        _nr pfd_arm_n   _a   OFF  vss  vss
        _nd pfd_arm_n   _a   Q    _x   vss
        _nc pfd_arm_n   _x   CLK  vss  vss
        _ns pfd_stack_n _b   CLK  _s   vss
        _na pfd_stack_n _s   _a   vss  vss
        _pr pfd_pull_p  _b   rstb vdd  vdd
        _ph pfd_hold_p  _b   HOLD vdd  vdd
        _np pfd_prime_n _b   PRIME vss vss
        _no pfd_out_n   Q    _b   vss  vss
        _po pfd_out_p   Q    _b   vdd  vdd
        _nk pfd_keep_n  _b   Q    vss  vss
        _pk pfd_keep_p  _b   Q    vdd  vdd
    }
    # The reset NAND and the inverter of rst
    variable shared {
        mra pfd_nand_n  rstb up   rx   vss
        mrb pfd_nand_n  rx   dn   vss  vss
        mpa pfd_nand_p  rstb up   vdd  vdd
        mpb pfd_nand_p  rstb dn   vdd  vdd
        mni pfd_inv_n   rstn rst  vss  vss
        mpi pfd_inv_p   rstn rst  vdd  vdd
    }
    # Widths in units of the kit's logic finger, and the keepers' length in
    # units of the least length. The reset path is rstb, b and the output,
    # sized for a reset pulse near the middle of its window at tt.
    variable units {
        pfd_arm_p 1 pfd_arm_n 1 pfd_stack_n 2 pfd_pull_p 18 pfd_hold_p 1 pfd_prime_n 1
        pfd_out_n 15 pfd_out_p 15 pfd_keep_n 1 pfd_keep_p 1 pfd_nand_n 24 pfd_nand_p 6
        pfd_inv_n 1 pfd_inv_p 1
    }
    variable keeper_length 4
    # Wiring on each node of the reset path. The first extracted detector
    # took 118 ps at tt where its schematic took 83 ps, as if each node
    # carried about 10 fF more.
    variable wire_ff 8.0
    # Each gate of the reset path is driven by the ramp of the one before,
    # which in schematic runs of the detector on both kits took 1.7 to 2.2
    # times the delay of a step input.
    variable ramp_factor 2.0
    variable reset_window {50e-12 150e-12}

    # BENCH
    variable edge 50e-12                  ;# 0 to 100 % of the tap edges
    variable skew 5e-12                   ;# tap 8 late or early in the skew cases
    variable cycles 4                     ;# pulses averaged in each case
}

# The detector's devices: a half for tap 0 (ref, up, cleared by rst) and a
# half for tap 8 (fb, dn, set by rst), and the shared reset
proc tulkin::cells::pfd::topology {} {
    variable half
    variable shared
    set result {}
    foreach {prefix clock output hold prime off} {
        mu ref up rstn vss rst
        md fb  dn vdd  rst vss
    } {
        set map [dict create CLK $clock Q $output HOLD $hold PRIME $prime OFF $off]
        foreach {name role drain gate source bulk} $half {
            lappend result [string replace $name 0 0 $prefix] $role
            foreach net [list $drain $gate $source $bulk] {
                if {[string index $net 0] eq "_"} {
                    lappend result [string replace $net 0 0 $prefix]
                } elseif {[dict exists $map $net]} {
                    lappend result [dict get $map $net]
                } else {
                    lappend result $net
                }
            }
        }
    }
    return [concat $result $shared]
}

# SIZING
proc tulkin::cells::pfd::sizes {kit} {
    variable units
    variable keeper_length
    set logic [dict get $kit sizing logic]
    set lmin [dict get [tulkin::kit::device $kit nmos] lmin]
    set result {}
    dict for {role count} $units {
        set type [expr {[string match *_p $role] ? "pmos" : "nmos"}]
        set unit [dict get $logic [expr {$type eq "pmos" ? "p" : "n"}]]
        set l [expr {[string match pfd_keep_* $role] ? $keeper_length * $lmin : $lmin}]
        dict set result $role [fingers $kit $type [expr {$count * $unit}] $l]
    }
    return $result
}

# Current of a device fully on, with half the supply across it
proc tulkin::cells::pfd::drive {kit corner size} {
    return [saturated_current $kit $corner $size [corner_vdd $kit $corner]]
}

proc tulkin::cells::pfd::drains {kit corner devices roles} {
    set sum 0.0
    foreach role $roles {
        set sum [expr {$sum + [drain_cap $kit $corner [dict get $devices $role]]}]
    }
    return $sum
}

proc tulkin::cells::pfd::gates {kit corner devices roles} {
    set sum 0.0
    foreach role $roles {
        set sum [expr {$sum + [gate_cap $kit $corner [dict get $devices $role]]}]
    }
    return $sum
}

# The reset pulse: the time both outputs are high with equal input edges.
# After the later output rises it takes three gate delays: rstb falls
# through the NAND's two NMOS in series, the pull-up raises b, and the
# output inverter pulls the output down into the pump's input and the
# detector's own gates. Each delay is the node's charge to half the supply
# over the pulling device's saturated current.
proc tulkin::cells::pfd::reset_stages {kit corner devices load} {
    variable wire_ff
    set vdd [corner_vdd $kit $corner]
    set wire [expr {$wire_ff * 1e-15}]
    set nodes [dict create \
        rstb [list [expr {2 * [gates $kit $corner $devices pfd_pull_p] + [drains $kit $corner $devices {pfd_nand_n pfd_nand_p pfd_nand_p}] + $wire}] \
            [expr {[drive $kit $corner [dict get $devices pfd_nand_n]] / 2}]] \
        b [list [expr {[drains $kit $corner $devices {pfd_pull_p pfd_hold_p pfd_prime_n pfd_stack_n pfd_keep_n pfd_keep_p}] \
            + [gates $kit $corner $devices {pfd_out_n pfd_out_p}] + $wire}] \
            [drive $kit $corner [dict get $devices pfd_pull_p]]] \
        output [list [expr {[drains $kit $corner $devices {pfd_out_n pfd_out_p}] \
            + [gates $kit $corner $devices {pfd_nand_n pfd_nand_p pfd_keep_n pfd_keep_p pfd_arm_n}] + $load + $wire}] \
            [drive $kit $corner [dict get $devices pfd_out_n]]]]
    return [dict map {node entry} $nodes {
        lassign $entry capacitance current
        expr {$capacitance * $vdd / 2 / $current}
    }]
}

proc tulkin::cells::pfd::reset_pulse {kit corner devices load} {
    variable ramp_factor
    return [expr {$ramp_factor * [::tcl::mathop::+ {*}[dict values [reset_stages $kit $corner $devices $load]]]}]
}

proc tulkin::cells::pfd::reset_check {pulses} {
    variable reset_window
    lassign $reset_window least most
    dict for {corner pulse} $pulses {
        if {$pulse < $least || $pulse > $most} {
            error [format "predicted reset pulse %.1f ps at %s is outside %.0f to %.0f ps" [expr {$pulse * 1e12}] $corner [expr {$least * 1e12}] [expr {$most * 1e12}]]
        }
    }
}

# The pump's input on each of up and dn: an inverter and a pass gate
proc tulkin::cells::pfd::pump_load {kit corner} {
    set logic [tulkin::cells::pump::logic_sizes $kit]
    set sum 0.0
    foreach role {pump_logic_n pump_logic_p} {
        set size [dict get $logic $role]
        set sum [expr {$sum + 2 * [gate_cap $kit $corner $size] + [drain_cap $kit $corner $size]}]
    }
    return $sum
}

proc tulkin::cells::pfd::size {target kit design} {
    set devices [dict merge [dict get $design devices] [sizes $kit]]
    set pulses {}
    set stages {}
    set loads {}
    foreach corner [dict keys [dict get $kit corners]] {
        set load [pump_load $kit $corner]
        dict set loads $corner $load
        dict set stages $corner [reset_stages $kit $corner $devices $load]
        dict set pulses $corner [reset_pulse $kit $corner $devices $load]
    }
    reset_check $pulses
    dict set design devices $devices
    dict set design pfd [dict create reset $pulses stages $stages load $loads]
    dict set design predict reset_ps [expr {[dict get $pulses tt] * 1e12}]
    dict set design bench pfd_load_ff [format %.3g [expr {[dict get $loads tt] * 1e15}]]
    return $design
}

proc tulkin::cells::pfd::report {target kit design} {
    variable reset_window
    variable ramp_factor
    set pfd [dict get $design pfd]
    set lines [list "" "## Phase detector" "" \
        [format "The reset pulse must stay within %.0f to %.0f ps at every corner. It is predicted from three gate delays, each the node's charge to half the supply over the pulling device's saturated current, with the pump's input as the output's load, times %.1f for the ramp that drives each gate." {*}[lmap value $reset_window {expr {$value * 1e12}}] $ramp_factor] "" \
        "| Corner | rstb (ps) | b (ps) | Output (ps) | Reset pulse (ps) | Pump input (fF) |" "|---|---|---|---|---|---|"]
    dict for {corner pulse} [dict get $pfd reset] {
        set stages [dict get $pfd stages $corner]
        lappend lines [format "| %s | %.1f | %.1f | %.1f | %.1f | %.2f |" $corner \
            [expr {[dict get $stages rstb] * 1e12}] [expr {[dict get $stages b] * 1e12}] [expr {[dict get $stages output] * 1e12}] \
            [expr {$pulse * 1e12}] [expr {[dict get $pfd load $corner] * 1e15}]]
    }
    return $lines
}

# VIEWS
proc tulkin::cells::pfd::views {sizing} {
    return [list [dict create name [dict get $sizing target]_pfd cell pfd]]
}

proc tulkin::cells::pfd::schematic {view sizing kit drawings netlists} {
    variable ports
    set text "xschem clear force schematic\n"
    append text [tulkin::xschem::pins $ports {up dn}]
    append text [tulkin::xschem::devices $kit [topology] [dict get $sizing devices] 0 0]
    append text [tulkin::xschem::finish [dict get $view name] $drawings $netlists]
    return $text
}

# One gate row with the shared reset in the middle and the tap-8 half
# drawn as the mirror image of the tap-0 half, so that both halves see the
# same wiring on rstb and on their outputs. Within a half the NMOS and
# PMOS of a gate share columns.
proc tulkin::cells::pfd::layout {view sizing kit} {
    variable ports
    set devices [tulkin::layout::devices [topology] [dict get $sizing devices] $kit]
    set names [dict keys $devices]
    set order [concat [lsearch -all -inline $names mu*] [lsearch -all -inline -not [lsearch -all -inline -not $names mu*] md*] \
        [lreverse [lsearch -all -inline $names md*]]]
    set spec [dict create devices $devices order $order ports $ports]
    return [dict create composites [list [dict create name [dict get $view name] draw [namespace current]::draw spec $spec]]]
}

# LAYOUT INSIDE MAGIC
proc tulkin::cells::pfd::draw {composite frame plan cells} {
    return [tulkin::magic::channel [dict get $composite name] [dict get $composite spec]]
}

# BENCH
# Tap 0 and tap 8 are ideal edges at the reference period. The detector is
# primed at the start, so tap 8's edges begin one period late, as a locked
# line gives them: the primed edge pairs with the first edge of tap 0.
proc tulkin::cells::pfd::benches {sizing target kit folder} {
    variable ports
    variable edge
    tulkin::util::require_keys $sizing {target {bench pfd_load_ff}} "sizing"
    set cell [dict get $sizing target]_pfd
    set drawings [file join $folder xschem]
    if {![file exists [file join $drawings $cell.sym]]} {
        error "no symbol [file join $drawings $cell.sym] (run tulkin schematic first)"
    }
    set period [expr {1.0 / [dict get $target fref]}]
    set start [expr {$period / 2}]
    set high [expr {$period / 2 - $edge}]
    set sources [list \
        Vvdd vdd 0 "{vdd}" \
        Vvss vss 0 0 \
        Vrst rst vss [format "pwl(0 {vdd} %g {vdd} %g 0)" [expr {$start / 2}] [expr {$start / 2 + $edge}]] \
        Vref ref vss [format "pulse(0 {vdd} %g %g %g %g %g)" $start $edge $edge $high $period] \
        Vfb fb vss [format "pulse(0 {vdd} %g %g %g %g %g)" [expr {$start + $period}] $edge $edge $high $period]]
    set load [dict get $sizing bench pfd_load_ff]f
    set capacitors [list Cup up vss $load Cdn dn vss $load]
    set body [tulkin::xschem::testbench $cell $ports $sources $capacitors [control $target] $drawings [file join $folder benches] pfd]
    return [list [tulkin::xschem::write_testbench $kit $drawings [file join $folder benches] pfd \
        "* tb_pfd: [dict get $sizing target] phase detector on [dict get $kit name], reset pulse and pulse difference with tap 8 on time, late and early" $body]]
}

# Each case runs its own transient with tap 8 moved, and averages the UP
# and DN pulse widths over the last cycles.
proc tulkin::cells::pfd::control {target} {
    variable edge
    variable skew
    variable cycles
    set period [expr {1.0 / [dict get $target fref]}]
    set start [expr {$period / 2}]
    set high [expr {$period / 2 - $edge}]
    set from [expr {$start + 2.5 * $period}]
    set stop [expr {$start + (3 + $cycles) * $period + $period / 4}]
    set lines [list ".control" "set num_threads=1" "save v(vdd) v(up) v(dn)" "op" "let supply = v(vdd)" "let half = supply / 2" \
        {set supply = "$&supply"} {set half = "$&half"} "destroy all"]
    foreach {case shift} [list reset 0 late $skew early [expr {-$skew}]] {
        set delay [expr {$start + $period + $shift}]
        lappend lines "" "* [string toupper $case]" \
            [format "alter @vfb\[pulse\] = \[ 0 \$supply %g %g %g %g %g \]" $delay $edge $edge $high $period] \
            [format "tran 1e-12 %g" $stop] \
            "let up_sum = 0" "let dn_sum = 0"
        for {set k 1} {$k <= $cycles} {incr k} {
            foreach output {up dn} {
                lappend lines [format "meas tran %s_%d trig v(%s) val=\$half rise=%d td=%g targ v(%s) val=\$half fall=%d td=%g" \
                    $output $k $output $k $from $output $k $from] \
                    [format "let %s_sum = %s_sum + %s_%d" $output $output $output $k]
            }
        }
        if {$case eq "reset"} {
            lappend lines [format "let reset_ps = 1e12 * (up_sum + dn_sum) / %d" [expr {2 * $cycles}]] "print reset_ps"
        } else {
            lappend lines [format "let %s_ps = 1e12 * (up_sum - dn_sum) / %d" $case $cycles] "print ${case}_ps"
        }
        lappend lines "destroy all"
    }
    lappend lines ".endc"
    return [join $lines \n]
}
