namespace eval tulkin::cells::pump {
    namespace path ::tulkin::devices

    variable ports {up dn vcn vdd vss}

    # A copy of the stage's tail, scaled by 1/k, sets the pump current from
    # VCN. The up source and the down sink are mirrored from it and always
    # conduct: while its pulse is off each one steers its current into the
    # node xu, where a second tail copy holds the voltage at VCN, so that
    # neither drain has moved away from VCN when its switch closes. mpx
    # feeds xu the current that the diode needs while both steer into it.
    # name role drain gate source bulk
    variable topology {
        mr   pump_replica  pb  vcn vss vss
        mpd  pump_mirror_p pb  pb  vdd vdd
        mpu  pump_up       du  pb  vdd vdd
        mpx  pump_mirror_p xu  pb  vdd vdd
        mpr  pump_mirror_p nb  pb  vdd vdd
        mnd  pump_mirror_n nb  nb  vss vss
        mnu  pump_mirror_n dd  nb  vss vss
        mxu  pump_replica  xu  xu  vss vss
        msun pump_switch_n vcn upt du  vss
        msup pump_switch_p vcn upb du  vdd
        mson pump_switch_n xu  upb du  vss
        msop pump_switch_p xu  upt du  vdd
        msdn pump_switch_n vcn dnt dd  vss
        msdp pump_switch_p vcn dnb dd  vdd
        mskn pump_switch_n xu  dnb dd  vss
        mskp pump_switch_p xu  dnt dd  vdd
        miun pump_logic_n  upb up  vss vss
        miup pump_logic_p  upb up  vdd vdd
        mtun pump_logic_n  upt vdd up  vss
        mtup pump_logic_p  upt vss up  vdd
        midn pump_logic_n  dnb dn  vss vss
        midp pump_logic_p  dnb dn  vdd vdd
        mtdn pump_logic_n  dnt vdd dn  vss
        mtdp pump_logic_p  dnt vss dn  vdd
    }
    # The up output over its mirror diode. Finding DR11's fault sets it to 2.
    variable up_ratio 1
    # Branches that draw the pump current from the supply: the replica, the
    # down mirror's reference, mpx and the up source
    variable branches 4

    # LOOP
    variable gain_nominal 0.15
    variable gain_range {0.05 0.5}
    variable damping_least 0.5
    variable heads_per_line 11            ;# front stage, stages 0 to 8 and the dummy
    variable step_vcn 0.005               ;# V, of the difference that gives K_DL
    # Pump offset in the tap-4 budget, in s: half of t_rst times the sigma of
    # the up and down difference. The sizer aims at this fraction of it,
    # because 40 samples read the sigma of 1.93 % that it aimed at first as
    # 1.90 %, against 1.8 % for the row.
    variable offset_budget 0.8e-12
    variable sigma_aim 0.85
    # The lock points span 400 MHz at ff to 600 MHz at ss, and the pump's
    # currents are matched over that VCN widened by this much at either end
    variable span_margin 0.1
    variable headroom_least 0.1           ;# V, the replica's beyond saturation

    # BENCH
    variable settle_cycles 6           ;# periods before the cycle whose charge is taken
}

# SIZING
# The inverters and pass gates that make each switch's two phases, at the
# kit's logic finger
proc tulkin::cells::pump::logic_sizes {kit} {
    set logic [dict get $kit sizing logic]
    set lmin [dict get [tulkin::kit::device $kit nmos] lmin]
    return [dict create pump_logic_n [dict create type nmos w [dict get $logic n] l $lmin nf 1] \
        pump_logic_p [dict create type pmos w [dict get $logic p] l $lmin nf 1]]
}

# The pump current at VCN: the replica copies the tail at 1/k of its width.
proc tulkin::cells::pump::current {kit corner devices vcn} {
    return [saturated_current $kit $corner [dict get $devices pump_replica] $vcn]
}

# Relative sigma of the up and down difference: the up output and the down
# mirror's reference against their diode on the PMOS side, and the down
# mirror's diode and output on the NMOS side. The replica and the PMOS diode
# set both currents alike.
proc tulkin::cells::pump::sigma {kit devices current} {
    set sum 0.0
    foreach role {pump_up pump_mirror_p pump_mirror_n pump_mirror_n} {
        set size [dict get $devices $role]
        set part [expr {[gm_id $kit tt $size $current] * [threshold_sigma $kit $size]}]
        set sum [expr {$sum + $part ** 2}]
    }
    return [expr {sqrt($sum)}]
}

# Volts that the replica keeps beyond its saturation voltage, under the
# PMOS diode of the up mirror, at a corner's current and VCN
proc tulkin::cells::pump::headroom {kit corner devices current vcn} {
    set vdd [corner_vdd $kit $corner]
    set vsg [bias_voltage $kit $corner [dict get $devices pump_mirror_p] $current]
    set replica [dict get $devices pump_replica]
    set threshold [tulkin::lookup::value [table $kit $corner nmos] vt l [dict get $replica l] vgs $vcn vds [expr {$vdd / 2}]]
    return [expr {$vdd - $vsg - max($vcn - $threshold, 0.0)}]
}

# The mirrors take the least gate area, over the stored lengths from the
# kit's pump_mirror_l, whose four devices hold the difference's sigma to its
# aim. Most of it is the pump current's gm/ID, so long devices win. Long
# and narrow diodes need a large source-gate voltage, so each candidate must
# also leave the replica saturated at the top of the span at ss.
proc tulkin::cells::pump::mirrors {kit devices current aim top} {
    variable headroom_least
    lassign $top topCorner topCurrent topVcn
    set least [dict get $kit sizing pump_mirror_l]
    set most [dict get $kit sizing pump_mirror_wmax]
    set ratio [dict get $kit sizing p_to_n]
    set best {}
    foreach length [dict get $kit tables lengths] {
        if {$length < $least} continue
        for {set w [dict get [tulkin::kit::device $kit pmos] wmin]} {$w <= $most} {set w [expr {$w * 1.1}]} {
            set trial $devices
            dict set trial pump_mirror_p [fingers $kit pmos $w $length]
            dict set trial pump_mirror_n [fingers $kit nmos [expr {$w / $ratio}] $length]
            dict set trial pump_up [dict get $trial pump_mirror_p]
            if {[catch {sigma $kit $trial $current} value] || $value > $aim} continue
            if {[catch {headroom $kit $topCorner $trial $topCurrent $topVcn} room] || $room < $headroom_least} continue
            set area [expr {$length * ([width [dict get $trial pump_mirror_p]] + [width [dict get $trial pump_mirror_n]])}]
            if {![llength $best] || $area < [lindex $best 0]} {
                set best [list $area $trial]
            }
            break
        }
    }
    if {![llength $best]} {
        error [format "no pump mirror up to %.1f um wide holds the up and down difference to %.2f %%" $most [expr {100 * $aim}]]
    }
    return [lindex $best 1]
}

# The output device of the up mirror, at up_ratio times the diode
proc tulkin::cells::pump::up_output {devices} {
    variable up_ratio
    set size [dict get $devices pump_mirror_p]
    dict set size nf [expr {[dict get $size nf] * $up_ratio}]
    dict set devices pump_up $size
    return $devices
}

# LOOP MODEL
# The line's delay against VCN, and its slope K_DL, from k_d measured on the
# stage: D(VCN) = N k_d(I_T) C_L VDD / I_T with I_T the tail's current at VCN
proc tulkin::cells::pump::line_delay {kit corner design vcn taps} {
    set frequency [tulkin::cells::stage::line_frequency $kit $corner [dict get $design devices] \
        [dict get $design kd $corner] $vcn $taps [dict get $design external]]
    return [expr {1.0 / $frequency}]
}

proc tulkin::cells::pump::line_gain {kit corner design vcn taps} {
    variable step_vcn
    set slower [line_delay $kit $corner $design [expr {$vcn - $step_vcn}] $taps]
    set faster [line_delay $kit $corner $design [expr {$vcn + $step_vcn}] $taps]
    return [expr {($slower - $faster) / (2 * $step_vcn)}]
}

# The replica's pole between VCN and VCP: every head's gate and the
# replica's own devices on VCP, over the diode's transconductance. The gates
# are taken at the heads' bias, where they are saturated.
proc tulkin::cells::pump::pole {kit corner devices current} {
    variable heads_per_line
    set scale [dict get $kit sizing replica_scale]
    set diode [dict get $devices replica_p]
    set replicaCurrent [expr {$scale * $current}]
    set capacitance [expr {$heads_per_line * [biased_gate $kit $corner [dict get $devices head] $current] \
        + [biased_gate $kit $corner $diode $replicaCurrent] + [drain_cap $kit $corner $diode] \
        + [drain_cap $kit $corner [dict get $devices replica_n]]}]
    set conductance [expr {[gm_id $kit $corner $diode $replicaCurrent] * $replicaCurrent}]
    return [expr {$capacitance / $conductance}]
}

# Gate capacitance of a saturated device that carries CURRENT
proc tulkin::cells::pump::biased_gate {kit corner size current} {
    return [expr {[biased $kit $corner $size $current cgg_w] * [width $size]}]
}

# The share of K_DL that follows VCN at once. A step of VCN reaches the tail
# at once and the heads through the replica, which moves VCP by the ratio of
# the replica's gm/ID. Each gate's weight is its measured tap-4 sensitivity
# per mV (kit's gate_sensitivity, from the offset runs at tt).
proc tulkin::cells::pump::immediate_share {kit corner devices current} {
    set sensitivity [dict get $kit sizing gate_sensitivity]
    set tail [dict get $sensitivity tail]
    set head [dict get $sensitivity head]
    set scale [dict get $kit sizing replica_scale]
    set replicaCurrent [expr {$scale * $current}]
    set ratio [expr {[gm_id $kit $corner [dict get $devices replica_n] $replicaCurrent] / [gm_id $kit $corner [dict get $devices replica_p] $replicaCurrent]}]
    set total [expr {$tail + $ratio * $head}]
    if {$total <= 0} {
        error "the measured gate sensitivities give the line no gain from VCN (tail $tail, head $head deg/mV)"
    }
    return [expr {$tail / $total}]
}

# Damping of the sampled loop. Per reference cycle, the phase error e moves
# VCN by e I_CP / C_LF. The delay follows the tail's share of it at once and
# the rest through the replica's pole, which settles by 1 - a per cycle
# with a = exp(-T / tau). In units of delay (x the tail's part, y the
# head's filtered part):
#   x' = x - G (s x + (1 - s) y),   y' = a y + (1 - a) x
# The damping is that of the s-plane poles that the eigenvalues map to.
proc tulkin::cells::pump::damping {gain share settle} {
    set a11 [expr {1 - $gain * $share}]
    set a12 [expr {-$gain * (1 - $share)}]
    set a21 [expr {1 - $settle}]
    set a22 $settle
    set trace [expr {$a11 + $a22}]
    set determinant [expr {$a11 * $a22 - $a12 * $a21}]
    set discriminant [expr {$trace * $trace - 4 * $determinant}]
    if {$discriminant >= 0} {
        set roots [list [expr {($trace + sqrt($discriminant)) / 2}] [expr {($trace - sqrt($discriminant)) / 2}]]
        foreach root $roots {
            if {abs($root) >= 1} {
                return 0.0
            }
        }
        set negative [lsearch -all -inline -exact [lmap root $roots {expr {$root <= 0}}] 1]
        if {[llength $negative]} {
            # a negative real root rings at half the reference frequency
            set root [tcl::mathfunc::min {*}$roots]
            if {$root == 0} {
                return 1.0
            }
            set sigma [expr {log(abs($root))}]
            return [expr {-$sigma / hypot($sigma, acos(-1))}]
        }
        lassign [lmap root $roots {expr {-log($root)}}] first second
        return [expr {($first + $second) / (2 * sqrt($first * $second))}]
    }
    set magnitude [expr {sqrt($determinant)}]
    if {$magnitude >= 1} {
        return 0.0
    }
    set angle [expr {atan2(sqrt(-$discriminant) / 2, $trace / 2)}]
    set sigma [expr {log($magnitude)}]
    return [expr {-$sigma / hypot($sigma, $angle)}]
}

# One point of the loop check at a corner and reference frequency
proc tulkin::cells::pump::loop_point {kit corner design frequency taps capacitance} {
    set capacitance [dict get $capacitance $corner]
    set devices [dict get $design devices]
    set lock [tulkin::cells::stage::lock_vcn $kit $corner $devices [dict get $design kd $corner] $frequency $taps [dict get $design external]]
    set vcn [dict get $lock vcn]
    set tailCurrent [dict get $lock current]
    set pumpCurrent [current $kit $corner $devices $vcn]
    set slope [line_gain $kit $corner $design $vcn $taps]
    set delay [dict get $lock delay]
    set fixed [expr {$delay - $slope / ($taps * [gm_id $kit $corner [dict get $devices tail] $tailCurrent])}]
    set gain [expr {$pumpCurrent * $slope / $capacitance}]
    set tau [pole $kit $corner $devices $tailCurrent]
    set share [immediate_share $kit $corner $devices $tailCurrent]
    set settle [expr {exp(-1.0 / ($frequency * $tau))}]
    return [dict create corner $corner frequency $frequency vcn $vcn current $pumpCurrent slope $slope \
        fixed $fixed gain $gain tau $tau share $share damping [damping $gain $share $settle]]
}

proc tulkin::cells::pump::loop_check {points} {
    variable gain_range
    variable damping_least
    lassign $gain_range least most
    foreach point $points {
        set where [format "%s at %.0f MHz" [dict get $point corner] [expr {[dict get $point frequency] * 1e-6}]]
        if {[dict get $point gain] < $least || [dict get $point gain] > $most} {
            error [format "loop gain G %.3f at %s is outside %.2f to %.2f" [dict get $point gain] $where $least $most]
        }
        if {[dict get $point damping] < $damping_least} {
            error [format "loop damping %.2f at %s is under %.2f" [dict get $point damping] $where $damping_least]
        }
    }
}

# The lock points' VCN span, 400 MHz at ff to 600 MHz at ss, widened at
# either end
proc tulkin::cells::pump::span {points fref} {
    variable span_margin
    set low {}
    set high {}
    foreach point $points {
        set corner [dict get $point corner]
        set factor [expr {[dict get $point frequency] / $fref}]
        if {$corner eq "ff" && abs($factor - 0.8) < 1e-6} {
            set low [expr {[dict get $point vcn] - $span_margin}]
        }
        if {$corner eq "ss" && abs($factor - 1.2) < 1e-6} {
            set high [expr {[dict get $point vcn] + $span_margin}]
        }
    }
    if {$low eq "" || $high eq ""} {
        error "the loop points hold no lock at ff and 400 MHz or at ss and 600 MHz"
    }
    return [list $low $high]
}

proc tulkin::cells::pump::size {target kit design} {
    variable gain_nominal
    variable offset_budget
    variable sigma_aim
    variable branches
    set fref [dict get $target fref]
    set taps [dict get $target taps]
    set devices [dict get $design devices]
    set pumpKit [dict get $kit sizing pump]

    # Replica and k, from the pump's power share at tt
    set tail [dict get $devices tail]
    set nominal [dict get $design nominal]
    set vdd [dict get $kit vdd]
    set ratio [expr {int(ceil($branches * [dict get $nominal current] * $vdd / [dict get $pumpKit power]))}]
    set ratio [expr {max($ratio, 2)}]
    set replica [fingers $kit nmos [expr {[width $tail] / $ratio}] [dict get $tail l]]
    dict set devices pump_replica $replica
    set pumpCurrent [current $kit tt $devices [dict get $nominal vcn]]

    dict set design devices $devices

    # C_LF for the nominal G at tt and fref, drawn as the loop capacitor's
    # array, whose capacitance each corner's passives give
    set slope [line_gain $kit tt $design [dict get $nominal vcn] $taps]
    set capacitance [expr {$pumpCurrent * $slope / $gain_nominal}]
    set array [tulkin::cells::loopcap::array $kit $capacitance]
    set drawn {}
    foreach corner {tt ss ff} {
        dict set drawn $corner [tulkin::cells::loopcap::capacitance $kit $corner $array]
    }
    set points {}
    foreach corner {tt ss ff} {
        foreach factor {0.8 1.0 1.2} {
            lappend points [loop_point $kit $corner $design [expr {$factor * $fref}] $taps $drawn]
        }
    }
    loop_check $points
    lassign [span $points $fref] low high


    # Mirrors for the offset, switches and logic from the kit
    set reset [dict get $design pfd reset tt]
    set aim [expr {$sigma_aim * 2 * $offset_budget / $reset}]
    set devices [mirrors $kit $devices $pumpCurrent $aim [list ss [current $kit ss $devices $high] $high]]
    set devices [up_output $devices]
    set lmin [dict get [tulkin::kit::device $kit nmos] lmin]
    foreach {role type key} {pump_switch_n nmos switch_n pump_switch_p pmos switch_p} {
        dict set devices $role [dict create type $type w [dict get $pumpKit $key] l $lmin nf 1]
    }
    set devices [dict merge $devices [logic_sizes $kit]]
    dict set design devices $devices

    set locks {}
    foreach point $points {
        if {abs([dict get $point frequency] - $fref) < 1.0} {
            dict set locks [dict get $point corner] [dict get $point vcn]
        }
    }
    dict set design loop [dict create capacitance $capacitance ratio $ratio points $points span [list $low $high] locks $locks \
        current $pumpCurrent sigma [sigma $kit $devices $pumpCurrent] aim $aim]
    dict set design predict pump_ua [expr {$pumpCurrent * 1e6}]
    dict set design predict loop_pf [expr {$capacitance * 1e12}]
    dict set design bench pump_span [format "%.3f %.3f" $low $high]
    dict set design bench pump_locks [dict map {corner vcn} $locks {format %.4f $vcn}]
    return $design
}

proc tulkin::cells::pump::report {target kit design} {
    variable gain_range
    variable damping_least
    set loop [dict get $design loop]
    set lines [list "" "## Charge pump and loop" "" \
        "The pump current is the tail's at VCN over k, from a copy of the tail at 1/k of its width. k is set by the pump's power share, and C_LF by the nominal loop gain G at tt and the reference frequency." "" \
        "| Quantity | Value |" "|---|---|" \
        [format "| k | %d |" [dict get $loop ratio]] \
        [format "| I_CP at the typical lock | %.2f uA |" [expr {[dict get $loop current] * 1e6}]] \
        [format "| C_LF | %.3f pF |" [expr {[dict get $loop capacitance] * 1e12}]] \
        [format "| Up and down difference, sigma, against its aim | %.2f %% against %.2f %% |" [expr {100 * [dict get $loop sigma]}] [expr {100 * [dict get $loop aim]}]] \
        [format "| VCN span of the current match | %.3f to %.3f V |" {*}[dict get $loop span]]]
    lappend lines "" [format "G must stay within %.2f to %.2f and the damping at %.2f or more. t_r is the part of the stage delay that does not follow VCN, from the slope of the delay that k_d gives." {*}$gain_range $damping_least] "" \
        "| Corner | Reference | VCN (V) | I_CP (uA) | K_DL (ns/V) | t_r (ps) | G | Pole (ns) | Immediate share | Damping |" \
        "|---|---|---|---|---|---|---|---|---|---|"
    foreach point [dict get $loop points] {
        lappend lines [format "| %s | %.0f MHz | %.3f | %.2f | %.2f | %.1f | %.3f | %.1f | %.2f | %.2f |" \
            [dict get $point corner] [expr {[dict get $point frequency] * 1e-6}] [dict get $point vcn] \
            [expr {[dict get $point current] * 1e6}] [expr {[dict get $point slope] * 1e9}] [expr {[dict get $point fixed] * 1e12}] \
            [dict get $point gain] [expr {[dict get $point tau] * 1e9}] [dict get $point share] [dict get $point damping]]
    }
    return $lines
}

# VIEWS
proc tulkin::cells::pump::views {sizing} {
    return [list [dict create name [dict get $sizing target]_pump cell pump]]
}

proc tulkin::cells::pump::schematic {view sizing kit drawings netlists} {
    variable ports
    variable topology
    set text "xschem clear force schematic\n"
    append text [tulkin::xschem::pins $ports {}]
    append text [tulkin::xschem::devices $kit $topology [dict get $sizing devices] 0 0]
    append text [tulkin::xschem::finish [dict get $view name] $drawings $netlists]
    return $text
}

# One gate row. The up output mpu is drawn from its own size, so that a
# change of up_ratio alone widens it (finding DR11).
proc tulkin::cells::pump::layout {view sizing kit} {
    variable ports
    variable topology
    set devices [tulkin::layout::devices $topology [dict get $sizing devices] $kit]
    set spec [dict create devices $devices order [dict keys $devices] ports $ports]
    return [dict create composites [list [dict create name [dict get $view name] draw [namespace current]::draw spec $spec]]]
}

# LAYOUT INSIDE MAGIC
proc tulkin::cells::pump::draw {composite frame plan cells} {
    return [tulkin::magic::channel [dict get $composite name] [dict get $composite spec]]
}

# BENCH
# VCN is a source. The DC sweeps match the up current against the down
# current over the span of the lock points and at this corner's lock, and
# a transient with equal up and down pulses gives the net charge per
# cycle. The deck finds its corner's lock from the supply.
proc tulkin::cells::pump::benches {sizing target kit folder} {
    variable ports
    tulkin::util::require_keys $sizing {target {bench pump_span} {bench pump_locks} {predict reset_ps}} "sizing"
    set cell [dict get $sizing target]_pump
    set drawings [file join $folder xschem]
    if {![file exists [file join $drawings $cell.sym]]} {
        error "no symbol [file join $drawings $cell.sym] (run tulkin schematic first)"
    }
    set period [expr {1.0 / [dict get $target fref]}]
    set width [expr {[dict get $sizing predict reset_ps] * 1e-12}]
    set edge $tulkin::cells::pfd::edge
    set pulse [format "dc 0 pulse(0 {vdd} %g %g %g %g %g)" [expr {$period / 2}] $edge $edge [expr {$width - $edge}] $period]
    set sources [list Vvdd vdd 0 "{vdd}" Vvss vss 0 0 Vvcn vcn vss "dc [lindex [dict get $sizing bench pump_span] 0]" \
        Vup up vss $pulse Vdn dn vss $pulse]
    set body [tulkin::xschem::testbench $cell $ports $sources {} [control $sizing $target $kit] $drawings [file join $folder benches] pump]
    return [list [tulkin::xschem::write_testbench $kit $drawings [file join $folder benches] pump \
        "* tb_pump: [dict get $sizing target] charge pump on [dict get $kit name], up and down currents over the lock span and at the lock, and the net charge of equal pulses" $body]]
}

proc tulkin::cells::pump::control {sizing target kit} {
    variable settle_cycles
    lassign [dict get $sizing bench pump_span] low high
    set period [expr {1.0 / [dict get $target fref]}]
    set from [expr {$period / 2 + $settle_cycles * $period - $period / 4}]
    set stop [expr {$from + $period + $period / 4}]
    set lines [list ".control" "set num_threads=1" "op" "let supply = v(vdd)" {set supply = "$&supply"}]
    lappend lines {*}[tulkin::benches::by_corner $kit lock [dict get $sizing bench pump_locks]] {set lock = "$&lock"}
    lappend lines "" "* MATCH OVER THE SPAN" \
        "alter vup dc = \$supply" "alter vdn dc = 0" [format "dc vvcn %g %g 0.005" $low $high] \
        "let up = i(vvcn)" "alter vup dc = 0" "alter vdn dc = \$supply" [format "dc vvcn %g %g 0.005" $low $high] \
        "let down = -i(vvcn)" "let difference = 200 * (dc1.up - down) / (dc1.up + down)" \
        "let most = vecmax(difference)" "let least = vecmin(difference)" "let mismatch_pct = most" \
        "if abs(least) > abs(most)" "  let mismatch_pct = least" "end" "print mismatch_pct" \
        {set mismatch = "$&mismatch_pct"}
    lappend lines "" "* MATCH AT THE LOCK" "alter vvcn dc = \$lock" \
        "alter vup dc = \$supply" "alter vdn dc = 0" "op" "let up_lock = i(vvcn)" {set up_lock = "$&up_lock"} \
        "alter vup dc = 0" "alter vdn dc = \$supply" "op" "let down_lock = -i(vvcn)" {set down_lock = "$&down_lock"} \
        "let lock_difference_pct = 200 * (\$up_lock - \$down_lock) / (\$up_lock + \$down_lock)" "print lock_difference_pct"
    lappend lines "" "* NET CHARGE OF EQUAL PULSES" "alter vdn dc = 0" \
        [format "tran 1e-12 %g" $stop] \
        [format "meas tran charge integ i(vvcn) from=%g to=%g" $from [expr {$from + $period}]] \
        "let offset_ps = 2e12 * charge / (\$up_lock + \$down_lock)" "print offset_ps" ".endc"
    return [join $lines \n]
}
