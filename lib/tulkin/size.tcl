namespace eval tulkin::size {
    # Shares of the stage's delay sigma, relative, and their root-sum-square limit
    variable shares {tail 0.005 head 0.005 switch 0.008 load 0.003}
    variable stage_sigma_limit 0.013
    # k_d at every lock point at least this, so that the stage's current
    # over half a period carries 4 k_d swings of its load (finding B13)
    variable kd_lock_least 0.35
    # Most relative difference between the hs or ts capacitance of the sized
    # stage and of the kit's k_d reference stage
    variable node_match 0.10
    variable compliance 0.35
    variable switch_resistance_share 0.12
    # Range to cover with VCN at its compliance limits, 20 % beyond 600 and 400 MHz
    variable range {ss 1.44 ff 0.66}
    # Predicted range beyond the range limits, for the error of the delay model
    variable range_design_margin 1.10
    # Corner and reference frequency of each lock point, as a multiple of fref
    variable tuning {tt 1.0 ss 1.2 ff 0.8}
    # Tap-4 terms outside the line, in ps, and the systematic part in deg
    variable tap4_other {buffers 2.1 pump 1.9}
    variable tap4_systematic_deg 1.5
    variable power_budget {line 0.68e-3 interpolator 0.20e-3 buffers 0.52e-3 loop 0.25e-3}
    variable power_prediction_limit 1.75e-3
    variable crowbar 0.10
}

# DEVICE MODELS FROM THE TABLES
proc tulkin::size::table {kit corner role} {
    return [tulkin::lookup::load $kit $corner $role]
}

proc tulkin::size::corner_vdd {kit corner} {
    return [dict get [tulkin::kit::corner $kit $corner] vdd]
}

proc tulkin::size::width {size} {
    return [expr {[dict get $size w] * [dict get $size nf]}]
}

# Saturated tail current at VCN, with half the supply across the device.
proc tulkin::size::tail_current {kit corner size vcn} {
    set vdd [corner_vdd $kit $corner]
    set table [table $kit $corner [dict get $size type]]
    set density [tulkin::lookup::value $table id_w l [dict get $size l] vgs $vcn vds [expr {$vdd / 2}]]
    return [expr {$density * [width $size]}]
}

proc tulkin::size::gate_cap {kit corner size} {
    set vdd [corner_vdd $kit $corner]
    set table [table $kit $corner [dict get $size type]]
    set sum 0.0
    set count 0
    foreach fraction {0 0.25 0.5 0.75 1.0} {
        set sum [expr {$sum + [tulkin::lookup::value $table cgg_w l [dict get $size l] vgs [expr {$fraction * $vdd}] vds [expr {$vdd / 2}]]}]
        incr count
    }
    return [expr {$sum / $count * [width $size]}]
}

proc tulkin::size::drain_cap {kit corner size} {
    set vdd [corner_vdd $kit $corner]
    set table [table $kit $corner [dict get $size type]]
    set sum 0.0
    set count 0
    foreach vgs [list 0 $vdd] {
        foreach fraction {0.25 0.5 0.75} {
            set sum [expr {$sum + [tulkin::lookup::value $table cdd_w l [dict get $size l] vgs $vgs vds [expr {$fraction * $vdd}]]}]
            incr count
        }
    }
    return [expr {$sum / $count * [width $size]}]
}

# The whole load on one stage output: the next stage's switches, the opposite
# keeper's gates, the drains on the node and the external load in fF.
proc tulkin::size::output_load {kit corner devices external} {
    set load [expr {$external * 1e-15}]
    foreach role {switch_n switch_p keeper_n keeper_p} {
        set load [expr {$load + [gate_cap $kit $corner [dict get $devices $role]] + [drain_cap $kit $corner [dict get $devices $role]]}]
    }
    return $load
}

# Switch resistance in the linear region, fully on.
proc tulkin::size::on_resistance {kit corner size} {
    set vdd [corner_vdd $kit $corner]
    set table [table $kit $corner [dict get $size type]]
    set vds [lindex [dict get $kit tables vds] 0]
    set l [dict get $size l]
    set current [expr {[tulkin::lookup::value $table id_w l $l vgs $vdd vds $vds] * [width $size]}]
    set conductance [expr {[tulkin::lookup::value $table gds_id l $l vgs $vdd vds $vds] * $current}]
    return [expr {1.0 / $conductance}]
}

proc tulkin::size::stage_delay {kd load vdd current} {
    return [expr {$kd * $load * $vdd / $current}]
}

proc tulkin::size::current_sigma {kit corner size vgs} {
    set vdd [corner_vdd $kit $corner]
    set role [dict get $size type]
    set table [table $kit $corner $role]
    set l [dict get $size l]
    set gmid [tulkin::lookup::value $table gm_id l $l vgs $vgs vds [expr {$vdd / 2}]]
    set avt [expr {[dict get [tulkin::kit::device $kit $role] avt_mv_um] * 1e-3}]
    return [expr {$gmid * $avt / sqrt([width $size] * $l)}]
}

proc tulkin::size::threshold_sigma {kit size} {
    set avt [expr {[dict get [tulkin::kit::device $kit [dict get $size type]] avt_mv_um] * 1e-3}]
    return [expr {$avt / sqrt([width $size] * [dict get $size l])}]
}

# Fingers of at most the kit's finger width, on the kit's grid. A device of
# more than one finger gets an even count, so that its replica can take half.
proc tulkin::size::fingers {kit type total l} {
    set device [tulkin::kit::device $kit $type]
    set grid [dict get $device grid]
    set most [dict get $kit sizing finger_max_um]
    set nf [expr {max(1, int(ceil($total / $most - 1e-9)))}]
    if {$nf > 1 && $nf % 2} {
        incr nf
    }
    set w [expr {max([dict get $device wmin], round(double($total) / $nf / $grid) * $grid)}]
    return [dict create type $type w [format %.3f $w] l $l nf $nf]
}

# LOCK POINT
# VCN at which the line delays one period, found as a fixed point of k_d(VCN).
proc tulkin::size::lock_vcn {kit corner devices kdRows frequency taps external} {
    set vdd [corner_vdd $kit $corner]
    set tail [dict get $devices tail]
    set table [table $kit $corner nmos]
    set load [output_load $kit $corner $devices $external]
    set delay [expr {1.0 / ($frequency * $taps)}]
    set kd [dict get [lindex $kdRows [expr {[llength $kdRows] / 2}]] kd]
    set vcn {}
    for {set step 0} {$step < 8} {incr step} {
        set current [expr {$kd * $load * $vdd / $delay}]
        set density [expr {$current / [width $tail]}]
        set vcn [tulkin::lookup::vgs_for $table id_w $density l [dict get $tail l] vds [expr {$vdd / 2}]]
        set kd [tulkin::kd::at $kdRows $current]
    }
    return [dict create vcn $vcn current $current load $load kd $kd delay $delay]
}

# The stage current is the tail's at VCN. How far the head follows it
# through the replica is part of k_d, measured on the reference stage, which
# the sized stage must match. With no k_d given, it is looked up at that
# current.
proc tulkin::size::line_frequency {kit corner devices kdRows vcn taps external {kd {}}} {
    set vdd [corner_vdd $kit $corner]
    set current [tail_current $kit $corner [dict get $devices tail] $vcn]
    if {$kd eq ""} {
        set kd [tulkin::kd::at $kdRows $current]
    }
    set load [output_load $kit $corner $devices $external]
    set delay [stage_delay $kd $load $vdd $current]
    return [expr {1.0 / ($taps * $delay)}]
}

# SEARCHES
proc tulkin::size::switches {kit devices kdRows delay external {start 0}} {
    variable switch_resistance_share
    set vdd [corner_vdd $kit tt]
    set wmin [dict get [tulkin::kit::device $kit nmos] wmin]
    set ratio [dict get $kit sizing p_to_n]
    set l [dict get [tulkin::kit::device $kit nmos] lmin]
    set kd [dict get [lindex $kdRows [expr {[llength $kdRows] / 2}]] kd]
    set reference [width [dict get $kit kd_stage switch_n]]
    for {set wn [expr {max($wmin, $reference, $start)}]} {$wn <= 4.0} {set wn [expr {$wn + 0.02}]} {
        dict set devices switch_n [fingers $kit nmos $wn $l]
        dict set devices switch_p [fingers $kit pmos [expr {$ratio * $wn}] $l]
        set load [output_load $kit tt $devices $external]
        set worst 0.0
        foreach role {switch_n switch_p} {
            set worst [expr {max($worst, [on_resistance $kit tt [dict get $devices $role]] * $load)}]
        }
        if {$worst <= $switch_resistance_share * $delay} {
            return $devices
        }
    }
    error "no switch width up to 4 um keeps its on-resistance within [expr {100 * $switch_resistance_share}] % of the stage delay"
}

# The stored lengths that a current source may take: the kit's source_lmin
# or longer.
proc tulkin::size::source_lengths {kit} {
    set least [dict get $kit sizing source_lmin]
    set lengths [lmap l [dict get $kit tables lengths] {expr {$l >= $least ? $l : [continue]}}]
    if {![llength $lengths]} {
        error "no stored length reaches the kit's source_lmin of $least um"
    }
    return $lengths
}

# Least gate area of the tail that locks inside the compliance range at
# every corner, meets its mismatch share and covers the range. The tail and
# the head are never narrower than those of the k_d reference stage. At the
# top of the range at ss the stage is held back by its head and switches,
# which the reference's k_d carries, so a narrower stage would be judged by
# k_d that it does not reach (finding B14). The sized stage must then match
# the reference, which reference_match checks.
proc tulkin::size::tail {kit devices kdTables fref taps external} {
    set best {}
    set bestArea Inf
    set reasons {}
    set least [width [dict get $kit kd_stage tail]]
    foreach l [source_lengths $kit] {
        for {set total $least} {$total <= 80.0} {set total [expr {$total * 1.04}]} {
            set tail [fingers $kit nmos $total $l]
            dict set devices tail $tail
            set area [expr {[width $tail] * $l}]
            if {$area >= $bestArea} break
            if {[catch {tail_check $kit $devices $kdTables $fref $taps $external} result]} {
                dict incr reasons [lindex [split $result] 0]
                continue
            }
            set best $result
            set bestArea $area
            break
        }
    }
    if {$best eq ""} {
        error "no tail device in the stored lengths meets compliance, mismatch and range together (candidates refused by each first word of the reason: $reasons)"
    }
    return $best
}

proc tulkin::size::tail_check {kit devices kdTables fref taps external} {
    variable range_design_margin
    variable shares
    variable compliance
    variable range
    variable tuning
    set locks {}
    foreach {corner factor} $tuning {
        set vdd [corner_vdd $kit $corner]
        set lock [lock_vcn $kit $corner $devices [dict get $kdTables $corner] [expr {$factor * $fref}] $taps $external]
        set vcn [dict get $lock vcn]
        if {$vcn < $compliance || $vcn > $vdd - $compliance} {
            error "compliance: lock at $corner"
        }
        dict set locks $corner-$factor $lock
    }
    set nominal [dict get $locks tt-1.0]
    set sigma [current_sigma $kit tt [dict get $devices tail] [dict get $nominal vcn]]
    if {$sigma / 2 > [dict get $shares tail]} {
        error "mismatch of the tail"
    }
    set edges [range_edges $kit $devices $kdTables $taps $external]
    if {[dict get $edges fmax] < $range_design_margin * [dict get $range ss] * $fref || [dict get $edges fmin] * $range_design_margin > [dict get $range ff] * $fref} {
        error "range"
    }
    return [dict create devices $devices locks $locks tail_sigma $sigma edges $edges]
}

# Line frequency at the compliance limits: the upper at ss, the lower at ff,
# where the least stored k_d gives the shortest possible delay.
proc tulkin::size::range_edges {kit devices kdTables taps external} {
    variable compliance
    set vdd [corner_vdd $kit ss]
    set high [expr {$vdd - $compliance}]
    set fmax [line_frequency $kit ss $devices [dict get $kdTables ss] $high $taps $external]
    set least [tulkin::kd::least [dict get $kdTables ff]]
    set fmin [line_frequency $kit ff $devices {} $compliance $taps $external $least]
    return [dict create fmax $fmax fmin $fmin vcn_high $high vcn_low $compliance]
}

# The head carries the tail's current through the replica mirror. Its gate
# voltage at the highest current must leave VCP inside compliance.
proc tulkin::size::head {kit devices locks} {
    variable shares
    variable compliance
    set best {}
    set bestArea Inf
    set least [width [dict get $kit kd_stage head]]
    foreach l [source_lengths $kit] {
        for {set total $least} {$total <= 120.0} {set total [expr {$total * 1.04}]} {
            set head [fingers $kit pmos $total $l]
            set area [expr {[width $head] * $l}]
            if {$area >= $bestArea} break
            set fits 1
            set sigma 0
            dict for {key lock} $locks {
                set corner [lindex [split $key -] 0]
                set vdd [corner_vdd $kit $corner]
                set table [table $kit $corner pmos]
                if {[catch {tulkin::lookup::vgs_for $table id_w [expr {[dict get $lock current] / [width $head]}] l $l vds [expr {$vdd / 2}]} vsg]} {
                    set fits 0
                    break
                }
                if {$vsg > $vdd - $compliance || $vsg < $compliance} {
                    set fits 0
                    break
                }
                if {$key eq "tt-1.0"} {
                    set sigma [current_sigma $kit tt $head $vsg]
                    dict set result vsg $vsg
                }
            }
            if {!$fits || $sigma / 2 > [dict get $shares head]} continue
            set best [dict create head $head sigma $sigma vsg [dict get $result vsg]]
            set bestArea $area
            break
        }
    }
    if {$best eq ""} {
        error "no head device in the stored lengths meets compliance and mismatch together"
    }
    return $best
}

# The replica branch takes the tail's and the head's fingers times the kit's
# replica_scale, so that the head mirrors the tail's current one to one. The
# stages push charge into vcp at every edge through the heads' gate-drain
# capacitance, and the replica's conductance sets how far that moves vcp
# (findings B10 and B14).
proc tulkin::size::replicas {kit devices} {
    set scale [dict get $kit sizing replica_scale]
    foreach {replica role} {replica_n tail replica_p head} {
        set size [dict get $devices $role]
        dict set size nf [expr {[dict get $size nf] * $scale}]
        dict set devices $replica $size
    }
    return $devices
}

# The replica's own current from the supply
proc tulkin::size::replica_power {kit corner current} {
    return [expr {[dict get $kit sizing replica_scale] * $current * [corner_vdd $kit $corner]}]
}

# MISMATCH BUDGET
# Relative sigma of one stage's delay. The tail sets the falling output and
# the head the rising one, and the differential crossing averages the two, so
# each current's sigma counts half. A switch threshold offset moves its edge
# by the offset over the input slew, measured beside k_d, and counts half too.
proc tulkin::size::stage_sigma {kit devices lock tailSigma headSigma kdRows} {
    variable shares
    set slew [expr {[tulkin::kd::at $kdRows [dict get $lock current] slew_mv_ps] * 1e9}]
    set thresholds [expr {hypot([threshold_sigma $kit [dict get $devices switch_n]], [threshold_sigma $kit [dict get $devices switch_p]]) / 2}]
    set switch [expr {$thresholds / $slew / [dict get $lock delay]}]
    set terms [dict create tail [expr {$tailSigma / 2}] head [expr {$headSigma / 2}] switch $switch load [dict get $shares load]]
    set sum 0.0
    dict for {name value} $terms {
        set sum [expr {$sum + $value * $value}]
    }
    dict set terms stage [expr {sqrt($sum)}]
    dict set terms switch_threshold_mv [expr {$thresholds * 1e3}]
    dict set terms slew_mv_ps [expr {$slew * 1e-9}]
    return $terms
}

# The tap-4 error is half the difference of the first and the last four
# stages, so its sigma is sqrt(2) times one stage's.
proc tulkin::size::tap4_budget {terms delay period} {
    variable tap4_other
    variable tap4_systematic_deg
    set line [expr {sqrt(2) * [dict get $terms stage] * $delay * 1e12}]
    set total [expr {hypot($line, hypot([dict get $tap4_other buffers], [dict get $tap4_other pump]))}]
    set degrees [expr {360.0 / ($period * 1e12)}]
    return [dict create line_ps $line buffers_ps [dict get $tap4_other buffers] pump_ps [dict get $tap4_other pump] \
        sigma_ps $total three_sigma_deg [expr {3 * $total * $degrees}] \
        systematic_deg $tap4_systematic_deg \
        worst_deg [expr {3 * $total * $degrees + $tap4_systematic_deg}] \
        line_three_sigma_deg [expr {3 * $line * $degrees}]]
}

# POWER
# Every switching output (two per stage) swings rail to rail once per cycle
# each way, plus crowbar current. The taps carry the external load, the front
# stage drives stage 0 alone, and the end dummy drives nothing.
proc tulkin::size::line_power {kit corner devices external fref taps} {
    variable crowbar
    set vdd [corner_vdd $kit $corner]
    set loaded [output_load $kit $corner $devices $external]
    set front [output_load $kit $corner $devices 0.0]
    set own [expr {$front - [gate_cap $kit $corner [dict get $devices switch_n]] - [gate_cap $kit $corner [dict get $devices switch_p]]}]
    set capacitance [expr {2 * ($taps + 1) * $loaded + 2 * $front + 2 * $own}]
    return [expr {(1 + $crowbar) * $capacitance * $vdd * $vdd * $fref}]
}

# The whole load of a stage output against the kit's most, and the stage
# delay sigma against its budget.
proc tulkin::size::limits {kit load sigma} {
    variable stage_sigma_limit
    set most [dict get $kit sizing max_load_ff]
    set femtofarads [expr {$load * 1e15}]
    if {$femtofarads > $most} {
        error [format "C_L of %.2f fF is over the kit's %.1f fF" $femtofarads $most]
    }
    if {$sigma > $stage_sigma_limit} {
        error [format "stage delay sigma %.3f %% is over its %.2f %% budget" [expr {100 * $sigma}] [expr {100 * $stage_sigma_limit}]]
    }
}

# HEAD AND TAIL NODES
# The capacitance on ts (the tail's drain and the sources of the NMOS switches
# and keepers) and on hs (the same for the head and the PMOS devices). Charge
# that these nodes store between edges reaches the output before the tail or
# head current does.
proc tulkin::size::node_caps {kit corner devices} {
    set result {}
    foreach {node source switch keeper} {ts tail switch_n keeper_n hs head switch_p keeper_p} {
        set sum [drain_cap $kit $corner [dict get $devices $source]]
        foreach role [list $switch $keeper] {
            set sum [expr {$sum + 2 * [drain_cap $kit $corner [dict get $devices $role]]}]
        }
        dict set result $node $sum
    }
    return $result
}

# k_d holds for the sized stage only if its hs and ts carry the capacitance
# of the kit's reference stage, on which k_d was measured.
proc tulkin::size::reference_match {kit devices} {
    variable node_match
    set sized [node_caps $kit tt $devices]
    set reference [node_caps $kit tt [dict get $kit kd_stage]]
    foreach node {ts hs} {
        set difference [expr {[dict get $sized $node] / [dict get $reference $node] - 1}]
        if {abs($difference) > $node_match} {
            set roles [dict create]
            foreach role {tail head} {
                dict set roles $role [dict get $devices $role]
            }
            error [format "%s of the sized stage carries %.2f fF against %.2f fF on the kit's k_d reference stage (%+.1f %%, at most %.0f %%); set kd_stage to %s and rebuild the tables" \
                $node [expr {[dict get $sized $node] * 1e15}] [expr {[dict get $reference $node] * 1e15}] \
                [expr {100 * $difference}] [expr {100 * $node_match}] $roles]
        }
    }
}

# The stage's current over half a period must carry several swings of its
# load, or the nodes do not recover between edges (finding B13).
proc tulkin::size::kd_lock {locks} {
    variable kd_lock_least
    dict for {key lock} $locks {
        set kd [dict get $lock kd]
        if {$kd < $kd_lock_least} {
            error [format "k_d at the %s lock is %.3f, under its least %.2f: the stage current over half a period carries only %.2f swings" \
                $key $kd $kd_lock_least [expr {4 * $kd}]]
        }
    }
}

# SIZING
proc tulkin::size::design {target kit} {
    variable shares
    set fref [dict get $target fref]
    set taps [dict get $target taps]
    set delay [expr {1.0 / ($fref * $taps)}]
    set external [tulkin::kd::node_load $kit]
    set kdTables {}
    foreach corner [dict keys [dict get $kit corners]] {
        dict set kdTables $corner [tulkin::kd::read [tulkin::kd::table_path $kit $corner]]
    }

    set devices [dict get $kit kd_stage]
    set keeper [dict get $kit sizing keeper]
    dict set devices keeper_n [dict create type nmos w [dict get $keeper w] l [dict get $keeper l] nf 1]
    dict set devices keeper_p [dict create type pmos w [dict get $keeper w] l [dict get $keeper l] nf 1]

    # Switches grow until their threshold share fits as well
    set start 0
    for {set round 0} {$round < 30} {incr round} {
        set devices [switches $kit $devices [dict get $kdTables tt] $delay $external $start]
        set tail [tail $kit $devices $kdTables $fref $taps $external]
        set devices [dict get $tail devices]
        set locks [dict get $tail locks]
        set head [head $kit $devices $locks]
        dict set devices head [dict get $head head]
        dict set tail edges [range_edges $kit $devices $kdTables $taps $external]
        set terms [stage_sigma $kit $devices [dict get $locks tt-1.0] [dict get $tail tail_sigma] [dict get $head sigma] [dict get $kdTables tt]]

        if {[dict get $terms switch] <= [dict get $shares switch]} break
        set start [expr {[width [dict get $devices switch_n]] * 1.02}]
    }
    limits $kit [dict get $locks tt-1.0 load] [dict get $terms stage]
    kd_lock $locks
    reference_match $kit $devices
    set devices [replicas $kit $devices]

    set nominal [dict get $locks tt-1.0]
    set power {}
    foreach corner [dict keys [dict get $kit corners]] {
        dict set power $corner [line_power $kit $corner $devices $external $fref $taps]
    }
    return [dict create devices $devices locks $locks nominal $nominal edges [dict get $tail edges] \
        terms $terms tap4 [tap4_budget $terms $delay [expr {1.0 / $fref}]] power $power \
        head_vsg [dict get $head vsg] external $external \
        switch_resistance [dict create n [on_resistance $kit tt [dict get $devices switch_n]] p [on_resistance $kit tt [dict get $devices switch_p]]] \
        kd [dict map {corner rows} $kdTables {set rows}]]
}

proc tulkin::size::run {target kit} {
    set design [design $target $kit]
    set folder [tulkin::util::build_dir [dict get $kit name] [dict get $target name]]
    tulkin::util::write_file [file join $folder sizing.tcl] [sizing_file $target $kit $design]
    tulkin::util::write_file [file join $folder sizing.md] [report $target $kit $design]
    puts [report $target $kit $design]
}

# OUTPUT
proc tulkin::size::sizing_file {target kit design} {
    variable compliance
    set vdd [dict get $kit vdd]
    set nominal [dict get $design nominal]
    set lines [list "# generated by tulkin size [dict get $target name] [dict get $kit name]" "set sizing \{"]
    lappend lines "    target [dict get $target name]" "    kit [dict get $kit name]" \
        "    fref [dict get $target fref]" "    taps [dict get $target taps]" "    bits [dict get $target bits]" \
        "    vdd $vdd" "    devices \{"
    dict for {role size} [dict get $design devices] {
        lappend lines [format "        %-9s \{%s\}" $role $size]
    }
    lappend lines "    \}" "    predict \{"
    set predict [dict create \
        cl_ff [expr {[dict get $nominal load] * 1e15}] \
        it_ua [expr {[dict get $nominal current] * 1e6}] \
        td_ps [expr {[dict get $nominal delay] * 1e12}] \
        kd [dict get $nominal kd] \
        vcn_v [dict get $nominal vcn] \
        fmax_mhz [expr {[dict get $design edges fmax] * 1e-6}] \
        fmin_mhz [expr {[dict get $design edges fmin] * 1e-6}] \
        line_power_mw [expr {[dict get $design power tt] * 1e3}]]
    dict for {key value} $predict {
        lappend lines [format "        %-14s %.4g" $key $value]
    }
    lappend lines "    \}" "    bench \{" \
        [format "        tap_load_ff    %.4g" [tulkin::kd::external_load $kit]] \
        [format "        td_ps          %.4g" [expr {[dict get $nominal delay] * 1e12}]] \
        [format "        vcn_predicted  %.4f" [dict get $nominal vcn]] \
        [format "        vcn_margin     %.4g" $compliance] \
        "    \}" "\}"
    return "[join $lines \n]\n"
}

proc tulkin::size::report {target kit design} {
    variable shares
    variable stage_sigma_limit
    variable power_budget
    variable power_prediction_limit
    variable switch_resistance_share
    set fref [dict get $target fref]
    set nominal [dict get $design nominal]
    set lines [list "# Sizing of [dict get $target name] on [dict get $kit name]" "" \
        "Generated by tulkin size from the device tables and the measured k_d. The reference is [format %g [expr {$fref * 1e-6}]] MHz with [dict get $target taps] taps, so one stage delays [format %.1f [expr {[dict get $nominal delay] * 1e12}]] ps." "" \
        "## Devices" "" "| Role | Type | W per finger (um) | Fingers | L (um) |" "|---|---|---|---|---|"]
    dict for {role size} [dict get $design devices] {
        lappend lines "| $role | [dict get $size type] | [dict get $size w] | [dict get $size nf] | [dict get $size l] |"
    }
    lappend lines "" "## Stage at the typical corner" "" "| Quantity | Value |" "|---|---|" \
        [format "| C_L, whole load on one output | %.2f fF |" [expr {[dict get $nominal load] * 1e15}]] \
        [format "| of which tap buffer, multiplexer, tap wire and the stage's own wiring | %.2f fF |" [dict get $design external]] \
        [format "| k_d at the lock point | %.3f |" [dict get $nominal kd]] \
        [format "| I_T | %.1f uA |" [expr {[dict get $nominal current] * 1e6}]] \
        [format "| VCN at lock | %.3f V |" [dict get $nominal vcn]] \
        [format "| Head source-gate voltage at lock | %.3f V |" [dict get $design head_vsg]] \
        [format "| t_d = k_d C_L VDD / I_T | %.1f ps |" [expr {[dict get $nominal delay] * 1e12}]] \
        [format "| Switch on-resistance times C_L, NMOS and PMOS, against %.0f %% of t_d | %.1f and %.1f ps |" \
            [expr {100 * $switch_resistance_share}] \
            [expr {[dict get $design switch_resistance n] * [dict get $nominal load] * 1e12}] \
            [expr {[dict get $design switch_resistance p] * [dict get $nominal load] * 1e12}]]
    lappend lines "" "## Lock points and range" "" "| Corner | Reference | VCN (V) | k_d | I_T (uA) | C_L (fF) |" "|---|---|---|---|---|---|"
    dict for {key lock} [dict get $design locks] {
        lassign [split $key -] corner factor
        lappend lines [format "| %s | %.0f MHz | %.3f | %.3f | %.1f | %.2f |" $corner [expr {$factor * $fref * 1e-6}] \
            [dict get $lock vcn] [dict get $lock kd] [expr {[dict get $lock current] * 1e6}] [expr {[dict get $lock load] * 1e15}]]
    }
    set edges [dict get $design edges]
    lappend lines "" "VCN must stay 0.35 V from either rail at lock. The range check puts VCN at these limits." "" \
        "| Check | Predicted | Limit |" "|---|---|---|" \
        [format "| Line frequency at ss, VCN %.2f V | %.0f MHz | at least %.0f MHz |" [dict get $edges vcn_high] [expr {[dict get $edges fmax] * 1e-6}] [expr {1.44 * $fref * 1e-6}]] \
        [format "| Line frequency at ff, VCN %.2f V, least stored k_d | %.0f MHz | at most %.0f MHz |" [dict get $edges vcn_low] [expr {[dict get $edges fmin] * 1e-6}] [expr {0.66 * $fref * 1e-6}]]
    lappend lines "" "## Measured k_d" "" "| Corner | VCN range (V) | k_d range |" "|---|---|---|"
    dict for {corner rows} [dict get $design kd] {
        set values [lmap row $rows {dict get $row kd}]
        lappend lines [format "| %s | %.2f to %.2f | %.3f to %.3f |" $corner [dict get [lindex $rows 0] vcn] [dict get [lindex $rows end] vcn] \
            [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
    }
    set terms [dict get $design terms]
    lappend lines "" "## Tap-4 budget" "" "| Term | Predicted | Share |" "|---|---|---|"
    foreach name {tail head switch load} {
        lappend lines [format "| Stage delay sigma from the %s | %.2f %% | %.2f %% |" $name [expr {100 * [dict get $terms $name]}] [expr {100 * [dict get $shares $name]}]]
    }
    set tap4 [dict get $design tap4]
    lappend lines \
        [format "| Stage delay sigma, root sum of squares | %.2f %% | %.2f %% |" [expr {100 * [dict get $terms stage]}] [expr {100 * $stage_sigma_limit}]] \
        [format "| Switch threshold sigma at a slew of %.2f mV/ps | %.1f mV | |" [dict get $terms slew_mv_ps] [dict get $terms switch_threshold_mv]] \
        [format "| Line at tap 4, sqrt(2) times one stage | %.2f ps | |" [dict get $tap4 line_ps]] \
        [format "| Output buffers ph\[0\] and ph\[4\] | %.2f ps | |" [dict get $tap4 buffers_ps]] \
        [format "| Charge pump offset | %.2f ps | |" [dict get $tap4 pump_ps]] \
        [format "| Random part, three sigma | %.2f deg | 3.0 deg |" [dict get $tap4 three_sigma_deg]] \
        [format "| With the systematic part | %.2f deg | 4.5 deg |" [dict get $tap4 worst_deg]] \
        [format "| Open line alone, three sigma | %.2f deg | |" [dict get $tap4 line_three_sigma_deg]]
    set total [expr {[dict get $design power tt] + [dict get $power_budget interpolator] + [dict get $power_budget buffers] + [dict get $power_budget loop]}]
    lappend lines "" "## Power at [format %g [expr {$fref * 1e-6}]] MHz" "" \
        "The line is predicted from C_L. The other blocks are not designed yet and are counted at their budget." "" \
        "| Part | Predicted | Budget |" "|---|---|---|"
    dict for {corner value} [dict get $design power] {
        lappend lines [format "| Delay line at %s | %.3f mW | %.2f mW |" $corner [expr {$value * 1e3}] [expr {[dict get $power_budget line] * 1e3}]]
    }
    lappend lines \
        [format "| Interpolator, multiplexers, decoder | %.2f mW | %.2f mW |" [expr {[dict get $power_budget interpolator] * 1e3}] [expr {[dict get $power_budget interpolator] * 1e3}]] \
        [format "| Output buffers | %.2f mW | %.2f mW |" [expr {[dict get $power_budget buffers] * 1e3}] [expr {[dict get $power_budget buffers] * 1e3}]] \
        [format "| Splitter, PFD, charge pump, replicas, guard | %.2f mW | %.2f mW |" [expr {[dict get $power_budget loop] * 1e3}] [expr {[dict get $power_budget loop] * 1e3}]] \
        [format "| of which the line's replica at tt | %.3f mW | |" [expr {[replica_power $kit tt [dict get $nominal current]] * 1e3}]] \
        [format "| Total at tt | %.3f mW | %.2f mW |" [expr {$total * 1e3}] [expr {$power_prediction_limit * 1e3}]]
    return "[join $lines \n]\n"
}
