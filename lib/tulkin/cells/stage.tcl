namespace eval tulkin::cells::stage {
    namespace path ::tulkin::devices

    variable ports {inp inn outp outn vcn vcp vdd vss}

    # name role drain gate source bulk
    variable topology {
        mt   tail     ts   vcn  vss vss
        mh   head     hs   vcp  vdd vdd
        mna  switch_n outn inp  ts  vss
        mpa  switch_p outn inp  hs  vdd
        mnb  switch_n outp inn  ts  vss
        mpb  switch_p outp inn  hs  vdd
        mnka keeper_n outn outp ts  vss
        mpka keeper_p outn outp hs  vdd
        mnkb keeper_n outp outn ts  vss
        mpkb keeper_p outp outn hs  vdd
    }

    # SIZING
    # Shares of the stage's delay sigma, relative, and their root-sum-square
    # limit, which puts the open line's three sigma at tap N/2 at 2.5 deg for
    # eight stages. The kit's mismatch models vary only the thresholds, so
    # the load has no share.
    variable shares {tail 0.005 head 0.005 switch 0.008 keeper 0.006}
    variable sigma_limit 0.013
    # Root-sum-square groups of the devices' terms
    variable groups {tail {mt} head {mh} switch {mna mpa mnb mpb} keeper {mnka mpka mnkb mpkb}}
    variable growth 1.02          ;# switch width step while its share does not fit
    # k_d at every lock point at least this, so that the stage's current
    # over half a period carries 4 k_d swings of its load (finding B13)
    variable kd_lock_least 0.35
    # Most relative difference between the hs or ts capacitance of the sized
    # stage and of the stage that k_d was measured on
    variable node_match 0.10
    variable compliance 0.35
    # Range to cover with VCN at its compliance limits, 20 % beyond 600 and 400 MHz
    variable range {ss 1.44 ff 0.66}
    # Predicted range beyond the range limits, for the error of the delay model
    variable range_design_margin 1.10
    # Corner and reference frequency of each lock point, as a multiple of fref
    variable tuning {tt 1.0 ss 1.2 ff 0.8}

    # FLOORPLAN
    # Outer devices sit in the rows next to the rails, gated from the through
    # tracks. Slots stack an NMOS and a PMOS finger in the inner rows, left to
    # right, each with the side of its drain. Each switch faces the keeper on
    # its output, so that they share one riser.
    variable floorplan {
        outer {mt mh}
        slots {{mna mpa} right {mnka mpka} left {mnb mpb} right {mnkb mpkb} left}
        left {inp inn}
        right {outp outn}
        nets {ts hs}
    }
    variable middle {inp outp - outn inn}  ;# core tracks, bottom up, "-" left empty
    variable through {vcn vcp}             ;# gate tracks that run the whole row

    # K_D PASSES
    variable kd_step_input 0.5   ;# k_d of a step input, for the first proposal
    variable kd_passes 3
    variable kd_widen 1.25       ;# least widening of a proposal that the searches refused
    # Delays measured at each corner, as fractions of the stage delay at its
    # lock, beside the points at the top of the compliance range and at the
    # supply
    variable kd_points {0.55 0.7 0.85 1.0 1.25}
    # VCN below the top of the compliance range, in V, of one more point.
    # The range check at ss asks k_d at the top of that range for the current
    # that the tables give, which may fall just under the measured one there.
    variable kd_below 0.05
    # Reference frequencies of the loop's check, as multiples of fref. The
    # points reach this far beyond the longest and the shortest of their
    # delays, so that the loop gain can be taken as a slope at each of them.
    variable loop_frequencies {0.8 1.0 1.2}
    variable loop_reach 0.1

    # CHARACTERISATION
    # Stage delays in one period of a locked line
    variable kd_stages 8
    # Bisection steps of the VCN search
    variable kd_steps 13
    # Periods before the measured edge
    variable kd_settle 6
}

# The roles of the stage's devices, in the order of the topology
proc tulkin::cells::stage::roles {} {
    variable topology
    set roles {}
    foreach {name role drain gate source bulk} $topology {
        if {$role ni $roles} {
            lappend roles $role
        }
    }
    return $roles
}

# The sizes of the stage's roles out of a dict that may hold more
proc tulkin::cells::stage::pick {sizes} {
    set result {}
    foreach role [roles] {
        dict set result $role [dict get $sizes $role]
    }
    return $result
}

# Load on a tap outside the line, in fF: the tap buffer, the multiplexer
# input and the tap wire to them. The testbench adds it as a capacitor.
proc tulkin::cells::stage::tap_load {kit} {
    set sizing [dict get $kit sizing]
    return [expr {[dict get $sizing tap_buffer_ff] + [dict get $sizing multiplexer_ff] + [dict get $sizing tap_wire_ff]}]
}

# Everything on a stage output but its devices, in fF: the tap load and the
# stage's own wiring, which extraction adds to the drawn line.
proc tulkin::cells::stage::node_load {kit} {
    return [expr {[tap_load $kit] + [dict get $kit sizing stage_wire_ff]}]
}

# The stage as a subcircuit, for characterisation decks
proc tulkin::cells::stage::spice {kit name sizes} {
    variable ports
    variable topology
    return [join [list ".subckt $name $ports" {*}[tulkin::netlist::elements $kit $topology $sizes] ".ends $name"] \n]
}

# DELAY MODEL
# The whole load on one stage output: the next stage's switches, the opposite
# keeper's gates, the drains on the node and the external load in fF.
proc tulkin::cells::stage::output_load {kit corner devices external} {
    set load [expr {$external * 1e-15}]
    foreach role {switch_n switch_p keeper_n keeper_p} {
        set load [expr {$load + [gate_cap $kit $corner [dict get $devices $role]] + [drain_cap $kit $corner [dict get $devices $role]]}]
    }
    return $load
}

proc tulkin::cells::stage::delay {kd load vdd current} {
    return [expr {$kd * $load * $vdd / $current}]
}

# LOCK POINT
# VCN at which the line delays one period, found as a fixed point of k_d(VCN).
proc tulkin::cells::stage::lock_vcn {kit corner devices kdRows frequency taps external} {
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
# through the replica is part of k_d, measured on a stage that the sized
# stage must match. With no k_d given, it is looked up at that
# current.
proc tulkin::cells::stage::line_frequency {kit corner devices kdRows vcn taps external {kd {}}} {
    set vdd [corner_vdd $kit $corner]
    set current [saturated_current $kit $corner [dict get $devices tail] $vcn]
    if {$kd eq ""} {
        set kd [tulkin::kd::at $kdRows $current]
    }
    set load [output_load $kit $corner $devices $external]
    set delay [delay $kd $load $vdd $current]
    return [expr {1.0 / ($taps * $delay)}]
}

# SEARCHES
proc tulkin::cells::stage::switches {kit devices kdRows delay external start} {
    set share [dict get $kit sizing switch_share]
    set vdd [corner_vdd $kit tt]
    set wmin [dict get [tulkin::kit::device $kit nmos] wmin]
    set ratio [dict get $kit sizing p_to_n]
    set l [dict get [tulkin::kit::device $kit nmos] lmin]
    for {set wn [expr {max($wmin, $start)}]} {$wn <= 4.0} {set wn [expr {$wn + 0.02}]} {
        dict set devices switch_n [fingers $kit nmos $wn $l]
        dict set devices switch_p [fingers $kit pmos [expr {$ratio * $wn}] $l]
        set load [output_load $kit tt $devices $external]
        set worst 0.0
        foreach role {switch_n switch_p} {
            set worst [expr {max($worst, [on_resistance $kit tt [dict get $devices $role]] * $load)}]
        }
        if {$worst <= $share * $delay} {
            return $devices
        }
    }
    error "no switch width up to 4 um keeps its on-resistance within [expr {100 * $share}] % of the stage delay"
}

# The stored lengths that a current source may take: from the kit's
# source_lmin to its source_lmax.
proc tulkin::cells::stage::source_lengths {kit} {
    set least [dict get $kit sizing source_lmin]
    set most [dict get $kit sizing source_lmax]
    set lengths [lmap l [dict get $kit tables lengths] {expr {$l >= $least && $l <= $most ? $l : [continue]}}]
    if {![llength $lengths]} {
        error "no stored length lies between the kit's source_lmin of $least um and source_lmax of $most um"
    }
    return $lengths
}

# The narrowest tail of the kit's longest source length that locks inside
# the compliance range at every corner and covers the range, at least LEAST
# wide. Its mismatch term is reported against its share but does not size
# it. With the measured weights the share needs a tail so wide that it sits
# near weak inversion and puts its drain's charge on ts, and longer tails
# took k_d under its least (finding B18). The tail and the head are never
# narrower than those of the stage that k_d was measured on. At the top of
# the range at ss the stage is held back by its head and switches, which
# that k_d carries, so a narrower stage would be judged by k_d that it does
# not reach (findings B14 and R3.4).
proc tulkin::cells::stage::tail {kit devices kdTables fref taps external least} {
    set reasons {}
    set least [expr {max($least, [dict get [tulkin::kit::device $kit nmos] wmin])}]
    set l [lindex [source_lengths $kit] end]
    for {set total $least} {$total <= 80.0} {set total [expr {$total * 1.04}]} {
        dict set devices tail [fingers $kit nmos $total $l]
        if {[catch {tail_check $kit $devices $kdTables $fref $taps $external} result]} {
            dict incr reasons [lindex [split $result] 0]
            continue
        }
        return $result
    }
    error "no tail device of L $l um up to 80 um wide meets compliance and range together (candidates refused by each first word of the reason: $reasons)"
}

proc tulkin::cells::stage::tail_check {kit devices kdTables fref taps external} {
    variable range_design_margin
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
    set edges [range_edges $kit $devices $kdTables $taps $external]
    if {[dict get $edges fmax] < $range_design_margin * [dict get $range ss] * $fref || [dict get $edges fmin] * $range_design_margin > [dict get $range ff] * $fref} {
        error "range"
    }
    set sigma [term $kit mt tail $devices $nominal {}]
    return [dict create devices $devices locks $locks tail_sigma $sigma edges $edges]
}

# Line frequency at the compliance limits: the upper at ss, the lower at ff,
# where the least stored k_d gives the shortest possible delay.
proc tulkin::cells::stage::range_edges {kit devices kdTables taps external} {
    variable compliance
    set vdd [corner_vdd $kit ss]
    set high [expr {$vdd - $compliance}]
    set fmax [line_frequency $kit ss $devices [dict get $kdTables ss] $high $taps $external]
    set least [tulkin::kd::least [dict get $kdTables ff]]
    set fmin [line_frequency $kit ff $devices {} $compliance $taps $external $least]
    return [dict create fmax $fmax fmin $fmin vcn_high $high vcn_low $compliance]
}

# The head carries the tail's current through the replica mirror. Its gate
# voltage at the highest current must leave VCP inside compliance. It takes
# the kit's longest source length and is sized, like the tail, by its
# compliance alone.
proc tulkin::cells::stage::head {kit devices locks least} {
    variable compliance
    set least [expr {max($least, [dict get [tulkin::kit::device $kit pmos] wmin])}]
    set l [lindex [source_lengths $kit] end]
    for {set total $least} {$total <= 120.0} {set total [expr {$total * 1.04}]} {
        set head [fingers $kit pmos $total $l]
        set trial [dict merge $devices [dict create head $head]]
        set fits 1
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
                set sigma [term $kit mh head $trial $lock {}]
                set nominal $vsg
            }
        }
        if {$fits} {
            return [dict create head $head sigma $sigma vsg $nominal]
        }
    }
    error "no head device of L $l um up to 120 um wide meets compliance"
}

# MISMATCH MODEL
# Each device moves the stage delay by its threshold offset times a
# sensitivity whose form follows its role. The tail and the head set a
# current, so theirs is gm/ID. A switch or a keeper moves its edge by the
# offset over the slew of its gate, so its form is one over slew times delay.
# A keeper at 0.42/0.25 moved tap 4 by as much per mV as one at 0.42/0.15,
# so its strength does not enter. The kit's mismatch_weights scale each
# device's form. They come from offset runs on the extracted line (tulkin
# offsets), where one stage's delay moves tap N/2 by 180/N deg per unit.
proc tulkin::cells::stage::form {kit role devices lock kdRows} {
    switch -- $role {
        tail - head {
            return [gm_id $kit tt [dict get $devices $role] [dict get $lock current]]
        }
        switch_n - switch_p - keeper_n - keeper_p {
            return [expr {1.0 / ([slew $kdRows $lock] * [dict get $lock delay])}]
        }
    }
    error "no mismatch form for role $role"
}

# The measured slew at the lock's current, in V/s
proc tulkin::cells::stage::slew {kdRows lock} {
    return [expr {[tulkin::kd::at $kdRows [dict get $lock current] slew_mv_ps] * 1e9}]
}

# One device's relative sigma of the stage delay
proc tulkin::cells::stage::term {kit name role devices lock kdRows} {
    set weights [dict get $kit sizing mismatch_weights]
    if {![dict exists $weights $name]} {
        error "the kit has no mismatch weight for $name"
    }
    return [expr {[dict get $weights $name] * [form $kit $role $devices $lock $kdRows] * [threshold_sigma $kit [dict get $devices $role]]}]
}

# Every device's term, each group's root sum of squares and the stage's
proc tulkin::cells::stage::sigma {kit devices lock kdRows} {
    variable topology
    set terms {}
    foreach {name role drain gate source bulk} $topology {
        dict set terms $name [term $kit $name $role $devices $lock $kdRows]
    }
    return [combine $terms]
}

proc tulkin::cells::stage::combine {terms} {
    variable groups
    set result [dict create devices $terms]
    set sum 0.0
    dict for {group names} $groups {
        set part 0.0
        foreach name $names {
            if {![dict exists $terms $name]} {
                error "no mismatch term for $name"
            }
            set part [expr {$part + [dict get $terms $name] ** 2}]
        }
        dict set result $group [expr {sqrt($part)}]
        set sum [expr {$sum + $part}]
    }
    dict set result stage [expr {sqrt($sum)}]
    return $result
}

# The stage's sigma against its limit: nothing when it fits, else what the
# sizing report says. A stage over it is still sized, as the best that C_L
# leaves room for, and the line's mismatch rows judge it.
proc tulkin::cells::stage::shortfall {sigma} {
    variable sigma_limit
    if {$sigma <= $sigma_limit} {
        return ""
    }
    return [format "stage delay sigma %.3f %% is over its %.2f %% budget" [expr {100 * $sigma}] [expr {100 * $sigma_limit}]]
}

# The whole load of a stage output against the kit's most
proc tulkin::cells::stage::limits {kit load} {
    set most [dict get $kit sizing max_load_ff]
    set femtofarads [expr {$load * 1e15}]
    if {$femtofarads > $most} {
        error [format "C_L of %.2f fF is over the kit's %.1f fF" $femtofarads $most]
    }
}

# HEAD AND TAIL NODES
# The capacitance on ts (the tail's drain and the sources of the NMOS switches
# and keepers) and on hs (the same for the head and the PMOS devices). Charge
# that these nodes store between edges reaches the output before the tail or
# head current does.
proc tulkin::cells::stage::node_caps {kit corner devices} {
    set result {}
    foreach node {ts hs} {
        dict set result $node [node_cap $kit $corner $devices $node]
    }
    return $result
}

proc tulkin::cells::stage::node_cap {kit corner devices node} {
    lassign [dict get {ts {tail switch_n keeper_n} hs {head switch_p keeper_p}} $node] source switch keeper
    set sum [drain_cap $kit $corner [dict get $devices $source]]
    foreach role [list $switch $keeper] {
        set sum [expr {$sum + 2 * [drain_cap $kit $corner [dict get $devices $role]]}]
    }
    return $sum
}

# k_d holds for the sized stage only if its hs and ts carry the capacitance
# of the stage that k_d was measured on.
proc tulkin::cells::stage::reference_match {kit devices measured} {
    variable node_match
    set sized [node_caps $kit tt $devices]
    set reference [node_caps $kit tt $measured]
    foreach node {ts hs} {
        set difference [expr {[dict get $sized $node] / [dict get $reference $node] - 1}]
        if {abs($difference) > $node_match} {
            error [format "%s of the sized stage carries %.2f fF against %.2f fF on the stage that k_d was measured on (%+.1f %%, at most %.0f %%)" \
                $node [expr {[dict get $sized $node] * 1e15}] [expr {[dict get $reference $node] * 1e15}] \
                [expr {100 * $difference}] [expr {100 * $node_match}]]
        }
    }
}

# The stage's current over half a period must carry several swings of its
# load, or the nodes do not recover between edges (finding B13).
proc tulkin::cells::stage::kd_lock {locks} {
    variable kd_lock_least
    dict for {key lock} $locks {
        set kd [dict get $lock kd]
        if {$kd < $kd_lock_least} {
            error [format "k_d at the %s lock is %.3f, under its least %.2f: the stage current over half a period carries only %.2f swings" \
                $key $kd $kd_lock_least [expr {4 * $kd}]]
        }
    }
}

# K_D PASSES
# Before the first pass k_d is a step input's, the same at every current. The
# output then slews at I_T / C_L, which stands for the measured slew.
proc tulkin::cells::stage::step_input {kit devices external} {
    variable kd_step_input
    set tables {}
    foreach corner [dict keys [dict get $kit corners]] {
        set load [output_load $kit $corner $devices $external]
        set rows {}
        foreach current {0.0 1.0} {
            lappend rows [dict create vcn 0 td_ps 0 it_ua [expr {$current * 1e6}] cl_ff [expr {$load * 1e15}] \
                kd $kd_step_input slew_mv_ps [expr {$current / $load * 1e-9}]]
        }
        dict set tables $corner $rows
    }
    return $tables
}

# A refused stage that k_d was measured on, widened in its tail and head by
# the square of its shortfall at the top of the range at ss, and by at least
# kd_widen. Part of the delay there is set by the switches and the head in
# series, which more tail current does not shorten, so the shortfall alone
# widens too little (finding R3.4).
proc tulkin::cells::stage::widen {kit devices kdTables fref taps external} {
    variable kd_widen
    variable range
    variable range_design_margin
    set edges [range_edges $kit $devices $kdTables $taps $external]
    set shortfall [expr {$range_design_margin * [dict get $range ss] * $fref / [dict get $edges fmax]}]
    set factor [expr {max($kd_widen, $shortfall * $shortfall)}]
    foreach role {tail head} {
        set size [dict get $devices $role]
        dict set devices $role [fingers $kit [dict get $size type] [expr {$factor * [width $size]}] [dict get $size l]]
    }
    return $devices
}

# The points that k_d is measured at, around each corner's lock: delays in ps
# that VCN is searched for, and VCN held where the range check looks and at
# the supply, each starting from the lock's period
proc tulkin::cells::stage::kd_plan {target kit corner} {
    variable kd_points
    variable kd_below
    variable loop_frequencies
    variable loop_reach
    variable tuning
    variable compliance
    if {![dict exists $tuning $corner]} {
        error "no lock point at corner $corner"
    }
    set lock [expr {1e12 / ([dict get $tuning $corner] * [dict get $target fref] * [dict get $target taps])}]
    set points [lmap point $kd_points {dict create delay [format %.4g [expr {$point * $lock}]]}]
    set delays [lmap point $points {dict get $point delay}]
    set loop [lmap factor $loop_frequencies {expr {1e12 / ($factor * [dict get $target fref] * [dict get $target taps])}}]
    set longest [expr {(1 + $loop_reach) * [tcl::mathfunc::max {*}$loop]}]
    set shortest [expr {(1 - $loop_reach) * [tcl::mathfunc::min {*}$loop]}]
    if {$longest > [tcl::mathfunc::max {*}$delays]} {
        lappend points [dict create delay [format %.4g $longest]]
    }
    if {$shortest < [tcl::mathfunc::min {*}$delays]} {
        lappend points [dict create delay [format %.4g $shortest]]
    }
    set vdd [corner_vdd $kit $corner]
    foreach vcn [list [expr {$vdd - $compliance - $kd_below}] [expr {$vdd - $compliance}] $vdd] {
        lappend points [dict create vcn [format %.4g $vcn] delay [format %.4g $lock]]
    }
    return $points
}

# The narrowest tail and head that meet their checks with the given k_d, and
# switches as narrow as their on-resistance allows. None is narrower than
# in the stage that k_d was measured on, and the keepers start as they were
# there. While the stage's sigma is over its limit, what C_L has left goes
# to the keepers and the switches, a step at a time (see next_step).
proc tulkin::cells::stage::search {kit fref taps kdTables measured external} {
    variable sigma_limit
    set delay [expr {1.0 / ($fref * $taps)}]
    set keeper [dict get $kit sizing keeper]
    set devices {}
    foreach {role type} {keeper_n nmos keeper_p pmos} {
        dict set devices $role [dict create type $type w [dict get $keeper w] l [dict get $keeper l] nf 1]
    }
    set least {tail 0 head 0 switch_n 0}
    if {$measured ne ""} {
        foreach role {tail head switch_n} {
            dict set least $role [width [dict get $measured $role]]
        }
        foreach role {keeper_n keeper_p} {
            dict set devices $role [dict get $measured $role]
        }
    }
    set start [dict get $least switch_n]
    for {set round 0} {$round < 60} {incr round} {
        set devices [switches $kit $devices [dict get $kdTables tt] $delay $external $start]
        set tail [tail $kit $devices $kdTables $fref $taps $external [dict get $least tail]]
        set devices [dict get $tail devices]
        set locks [dict get $tail locks]
        set head [head $kit $devices $locks [dict get $least head]]
        dict set devices head [dict get $head head]
        set edges [range_edges $kit $devices $kdTables $taps $external]
        set terms [sigma $kit $devices [dict get $locks tt-1.0] [dict get $kdTables tt]]
        if {[dict get $terms stage] <= $sigma_limit} break
        set step [next_step $kit $devices [dict get $locks tt-1.0] [dict get $kdTables tt] $external]
        if {$step eq ""} break
        set devices [dict merge $devices $step]
        set start [width [dict get $devices switch_n]]
    }
    return [dict create devices [pick $devices] locks $locks edges $edges terms $terms head_vsg [dict get $head vsg]]
}

# The step that takes the most off the stage's variance for each fF that it
# adds to C_L at the typical lock, among the next stored length of either
# keeper up to the kit's keeper_lmax, and switches wider by growth. A step
# that would take C_L over the kit's most is not taken, and nothing is
# returned when none fits. The keepers' area costs little load, because they
# are short and narrow.
proc tulkin::cells::stage::next_step {kit devices lock kdRows external} {
    variable growth
    set most [expr {[dict get $kit sizing max_load_ff] * 1e-15}]
    set load [output_load $kit tt $devices $external]
    set variance [expr {[dict get [sigma $kit $devices $lock $kdRows] stage] ** 2}]
    set candidates {}
    foreach role {keeper_n keeper_p} {
        set size [dict get $devices $role]
        foreach l [dict get $kit tables lengths] {
            if {$l > [dict get $size l]} {
                if {$l <= [dict get $kit sizing keeper_lmax]} {
                    lappend candidates [dict create $role [dict replace $size l $l]]
                }
                break
            }
        }
    }
    set wider [expr {$growth * [width [dict get $devices switch_n]]}]
    set ratio [dict get $kit sizing p_to_n]
    set l [dict get $devices switch_n l]
    set switch [fingers $kit nmos $wider $l]
    lappend candidates [dict create switch_n $switch switch_p [fingers $kit pmos [expr {$ratio * [width $switch]}] $l]]
    set best {}
    set bestGain 0.0
    foreach candidate $candidates {
        set trial [dict merge $devices $candidate]
        set added [expr {[output_load $kit tt $trial $external] - $load}]
        if {$load + $added > $most} continue
        set gain [expr {($variance - [dict get [sigma $kit $trial $lock $kdRows] stage] ** 2) / max($added, 1e-18)}]
        if {$gain > $bestGain} {
            set best $candidate
            set bestGain $gain
        }
    }
    return $best
}

# One pass: the stage sized with the k_d of the last pass, and whether it
# matches the stage that k_d was measured on. A stage that does not match is
# the next proposal. A search that refuses every stage at least as wide as
# the measured one widens the next proposal instead. The last pass must
# match.
proc tulkin::cells::stage::pass {kit fref taps kdTables measured pass external} {
    variable kd_passes
    if {[catch {search $kit $fref $taps $kdTables $measured $external} found]} {
        if {$pass == 0} {
            error "the first proposal, with a step input's k_d, refused every stage: $found"
        }
        if {$pass >= $kd_passes} {
            error "k_d pass $pass of $kd_passes refused every stage at least as wide as the one it was measured on: $found"
        }
        return [dict create proposal [widen $kit $measured $kdTables $fref $taps $external] \
            reason "k_d of pass $pass refused every stage at least as wide, so the tail and the head are widened: $found"]
    }
    if {$pass == 0} {
        return [dict create proposal [pick [dict get $found devices]] reason "first proposal, with a step input's k_d"]
    }
    if {[catch {reference_match $kit [dict get $found devices] $measured} mismatch]} {
        if {$pass >= $kd_passes} {
            error "k_d pass $pass of $kd_passes does not match: $mismatch"
        }
        return [dict create proposal [pick [dict get $found devices]] reason "pass $pass does not match: $mismatch"]
    }
    return $found
}

# SIZING
proc tulkin::cells::stage::size {target kit design} {
    variable compliance
    variable topology
    set fref [dict get $target fref]
    set taps [dict get $target taps]
    set external [node_load $kit]

    set measured [tulkin::kd::measured $kit [dict get $target name]]
    if {$measured eq ""} {
        set pass 0
        set stage {}
        set keeper [dict get $kit sizing keeper]
        set smallest [dict create]
        foreach role [roles] {
            set type [expr {[string match *_p $role] || $role eq "head" ? "pmos" : "nmos"}]
            dict set smallest $role [dict create type $type w [dict get $keeper w] l [dict get $keeper l] nf 1]
        }
        set kdTables [step_input $kit $smallest $external]
    } else {
        set pass [dict get $measured pass]
        set stage [dict get $measured devices]
        set kdTables {}
        foreach corner [dict keys [dict get $kit corners]] {
            dict set kdTables $corner [tulkin::kd::read [tulkin::kd::table_path $kit [dict get $target name] $corner]]
        }
    }
    set found [pass $kit $fref $taps $kdTables $stage $pass $external]
    if {[dict exists $found proposal]} {
        dict set design proposal [dict create pass $pass devices [dict get $found proposal] reason [dict get $found reason]]
        return $design
    }
    set devices [dict get $found devices]
    set locks [dict get $found locks]
    set terms [dict get $found terms]
    limits $kit [dict get $locks tt-1.0 load]
    kd_lock $locks

    set nominal [dict get $locks tt-1.0]
    set edges [dict get $found edges]
    foreach role [dict keys $devices] {
        dict set design devices $role [dict get $devices $role]
    }
    dict set design locks $locks
    dict set design nominal $nominal
    dict set design edges $edges
    dict set design terms $terms
    foreach {name role drain gate source bulk} $topology {
        dict set design mismatch $name [dict create \
            term [format %.4g [dict get $terms devices $name]] \
            form [format %.4g [form $kit $role $devices $nominal [dict get $kdTables tt]]]]
    }
    dict set design head_vsg [dict get $found head_vsg]
    dict set design kd_pass $pass
    dict set design external $external
    dict set design compliance $compliance
    dict set design switch_resistance [dict create n [on_resistance $kit tt [dict get $devices switch_n]] p [on_resistance $kit tt [dict get $devices switch_p]]]
    dict set design kd [dict map {corner rows} $kdTables {set rows}]
    foreach {key value} [list \
            cl_ff [expr {[dict get $nominal load] * 1e15}] \
            it_ua [expr {[dict get $nominal current] * 1e6}] \
            td_ps [expr {[dict get $nominal delay] * 1e12}] \
            kd [dict get $nominal kd] \
            vcn_v [dict get $nominal vcn] \
            fmax_mhz [expr {[dict get $edges fmax] * 1e-6}] \
            fmin_mhz [expr {[dict get $edges fmin] * 1e-6}]] {
        dict set design predict $key $value
    }
    return $design
}

# REPORT
proc tulkin::cells::stage::report {target kit design} {
    set fref [dict get $target fref]
    set nominal [dict get $design nominal]
    set lines [list "" "## Stage at the typical corner" "" "| Quantity | Value |" "|---|---|" \
        [format "| C_L, whole load on one output | %.2f fF |" [expr {[dict get $nominal load] * 1e15}]] \
        [format "| of which tap buffer, multiplexer, tap wire and the stage's own wiring | %.2f fF |" [dict get $design external]] \
        [format "| k_d at the lock point | %.3f |" [dict get $nominal kd]] \
        [format "| I_T | %.1f uA |" [expr {[dict get $nominal current] * 1e6}]] \
        [format "| VCN at lock | %.3f V |" [dict get $nominal vcn]] \
        [format "| Head source-gate voltage at lock | %.3f V |" [dict get $design head_vsg]] \
        [format "| t_d = k_d C_L VDD / I_T | %.1f ps |" [expr {[dict get $nominal delay] * 1e12}]] \
        [format "| Switch on-resistance times C_L, NMOS and PMOS, against %.0f %% of t_d | %.1f and %.1f ps |" \
            [expr {100 * [dict get $kit sizing switch_share]}] \
            [expr {[dict get $design switch_resistance n] * [dict get $nominal load] * 1e12}] \
            [expr {[dict get $design switch_resistance p] * [dict get $nominal load] * 1e12}]]]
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
    lappend lines "" "## Measured k_d" "" "k_d was measured on this stage in pass [dict get $design kd_pass]." "" \
        "| Corner | VCN range (V) | k_d range |" "|---|---|---|"
    dict for {corner rows} [dict get $design kd] {
        set values [lmap row $rows {dict get $row kd}]
        lappend lines [format "| %s | %.2f to %.2f | %.3f to %.3f |" $corner [dict get [lindex $rows 0] vcn] [dict get [lindex $rows end] vcn] \
            [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
    }
    return $lines
}

# The stage's rows of the tap-4 budget, and each device's term
proc tulkin::cells::stage::budget_rows {design} {
    variable shares
    variable sigma_limit
    set terms [dict get $design terms]
    set lines {}
    foreach name [dict keys $shares] {
        lappend lines [format "| Stage delay sigma from the %s | %.2f %% | %.2f %% |" $name [expr {100 * [dict get $terms $name]}] [expr {100 * [dict get $shares $name]}]]
    }
    lappend lines [format "| Stage delay sigma, root sum of squares | %.2f %% | %.2f %% |" [expr {100 * [dict get $terms stage]}] [expr {100 * $sigma_limit}]]
    set over [shortfall [dict get $terms stage]]
    if {$over ne ""} {
        lappend lines "| Over the budget: $over | | |"
    }
    return $lines
}

# One row per device: its threshold sigma and its share of the stage delay
proc tulkin::cells::stage::device_rows {kit design} {
    variable topology
    set terms [dict get $design terms devices]
    set lines [list "| Device | Role | Threshold sigma | Stage delay sigma |" "|---|---|---|---|"]
    foreach {name role drain gate source bulk} $topology {
        lappend lines [format "| %s | %s | %.2f mV | %.3f %% |" $name $role \
            [expr {1e3 * [threshold_sigma $kit [dict get $design devices $role]]}] [expr {100 * [dict get $terms $name]}]]
    }
    return $lines
}

# VIEWS
# The stage at the sizing's devices. The line adds a cell of its own for any
# stage that it draws at other sizes.
proc tulkin::cells::stage::views {sizing} {
    return [list [dict create name [dict get $sizing target]_stage cell stage devices [pick [dict get $sizing devices]]]]
}

proc tulkin::cells::stage::schematic {view sizing kit drawings netlists} {
    variable ports
    variable topology
    set text "xschem clear force schematic\n"
    append text [tulkin::xschem::pins $ports {outp outn}]
    append text [tulkin::xschem::devices $kit $topology [dict get $view devices] 0 0]
    append text [tulkin::xschem::finish [dict get $view name] $drawings $netlists]
    return $text
}

# One slice of the row engine, and the tracks that the row's frame takes from it
proc tulkin::cells::stage::layout {view sizing kit} {
    variable floorplan
    variable topology
    variable ports
    variable middle
    variable through
    set slice $floorplan
    dict set slice devices [tulkin::layout::devices $topology [dict get $view devices] $kit]
    dict set slice ports $ports
    return [dict create slices [dict create [dict get $view name] $slice] frame [dict create middle $middle through $through]]
}

# The stage's own bench is the k_d characterisation below, run by the tables step
proc tulkin::cells::stage::benches {sizing target kit folder} {
    return {}
}

# CHARACTERISATION
# Stage B is driven by the ramp of stage A and loaded by stage C, each output
# carrying the load that the sizer assumes besides the devices. The head and
# tail nodes store charge between edges, so the delay depends on how long they
# rest. Each point is therefore taken at the period of a locked line, eight
# stage delays: VCN is searched until stage B delays one eighth of the input
# period, as the loop would set it.
#
# From the operating point, where no current flows, the first edges move the
# heads from the linear region into saturation, and their channel charge
# kicks vcp. The replica restores vcp only over some 30 periods, and the
# settled vcp is its operating point again. So the heads take the replica's
# voltage through a buffer, which the kick cannot move, and the point is
# taken after six periods, when the head and tail nodes have settled.
proc tulkin::cells::stage::kd_deck {kit corner stage points} {
    variable kd_stages
    set values [tulkin::kit::corner $kit $corner]
    set vdd [dict get $values vdd]
    set devices [tulkin::cells::line::replicas $kit $stage]
    set external [expr {[node_load $kit] * 1e-15}]
    set first [expr {$kd_stages * [dict get [lindex $points 0] delay] * 1e-12}]
    set lines [list "* k_d of one stage driving another at $corner" \
        [tulkin::netlist::model_library $kit $corner] \
        ".temp [dict get $values temp]" \
        [spice $kit kd_stage [pick $devices]] \
        "vsupply vdd 0 $vdd" \
        "vground vss 0 0" \
        "vcontrol vcn 0 $vdd" \
        [tulkin::cells::line::replica_spice $kit $devices replica] \
        "ebias vcp 0 replica 0 1" \
        "vinp inp 0 pulse(0 $vdd 0.5n 50p 50p [expr {$first / 2 - 50e-12}] $first)" \
        "vinn inn 0 pulse($vdd 0 0.5n 50p 50p [expr {$first / 2 - 50e-12}] $first)"]
    set previous {inp inn}
    foreach name {a b c d} {
        lappend lines "x$name [join $previous] ${name}p ${name}n vcn vcp vdd vss kd_stage"
        lappend lines "c${name}p ${name}p vss $external" "c${name}n ${name}n vss $external"
        set previous [list ${name}p ${name}n]
    }
    lappend lines ".control" "set num_threads=1"
    foreach point $points {
        if {[dict exists $point vcn]} {
            lappend lines {*}[kd_fixed $vdd [dict get $point vcn] [dict get $point delay]]
        } else {
            lappend lines {*}[kd_search $vdd [dict get $point delay]]
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# One transient run at the input period in the string variable cycle, its
# crossings of stage A and B after settling, and the edge time of B
proc tulkin::cells::stage::kd_run {vdd} {
    variable kd_settle
    return [list \
        "let half = \$cycle / 2 - 50e-12" \
        "alter @vinp\[pulse\] = \[ 0 $vdd 0.5n 50p 50p \$&half \$cycle \]" \
        "alter @vinn\[pulse\] = \[ $vdd 0 0.5n 50p 50p \$&half \$cycle \]" \
        "let risen = 0.5e-9 + $kd_settle * \$cycle" \
        "let fallen = 0.5e-9 + [expr {$kd_settle - 0.5}] * \$cycle" \
        "let stop = 0.5e-9 + [expr {$kd_settle + 1.5}] * \$cycle" \
        "let step = \$cycle / 1000" \
        "if step < 2e-12" "let step = 2e-12" "end" \
        "tran \$&step \$&stop" \
        "let da = v(ap) - v(an)" "let db = v(bp) - v(bn)" \
        "let ar = -1" "let br = -1" "let af = -1" "let bf = -1" "let edge = -1" \
        "meas tran ar when da=0 rise=1 td=\$&risen" "meas tran br when db=0 rise=1 td=\$&risen" \
        "meas tran af when da=0 fall=1 td=\$&fallen" "meas tran bf when db=0 fall=1 td=\$&fallen" \
        "meas tran edge trig db val=[expr {-0.6 * $vdd}] rise=1 td=\$&risen targ db val=[expr {0.6 * $vdd}] rise=1 td=\$&risen" \
        "let rising = br - ar" "let falling = bf - af"]
}

# VCN searched until stage B delays one eighth of the input period. A delay
# that the stage does not reach below the supply is reported as beyond it.
proc tulkin::cells::stage::kd_search {vdd delay} {
    variable kd_stages
    variable kd_steps
    set target [expr {$delay * 1e-12}]
    set cycle [expr {$kd_stages * $target}]
    set lines [list "set cycle = $cycle" "set vcn_low = 0" "set vcn_high = $vdd" \
        "repeat $kd_steps" \
        "let vcn_try = (\$vcn_low + \$vcn_high) / 2" \
        "alter vcontrol dc = \$&vcn_try" \
        {*}[kd_run $vdd] \
        "let too_slow = 1" \
        "if ar > 0" "if br > ar" "if br - ar < $target" "if af > 0" "if bf > af" "if bf - af < $target" \
        "let too_slow = 0" "end" "end" "end" "end" "end" "end" \
        "if too_slow > 0" "set vcn_low = \$&vcn_try" "else" "set vcn_high = \$&vcn_try" "end" \
        "destroy all" \
        "end" \
        "let vcn_found = \$vcn_high" \
        "if vcn_found >= $vdd" \
        "echo beyond $delay" \
        "else" \
        "alter vcontrol dc = \$&vcn_found" \
        {*}[kd_run $vdd] \
        "echo point \$&vcn_found \$&rising \$&falling \$&edge" \
        "destroy all" \
        "end"]
    return $lines
}

# VCN held, and the input period set to eight measured stage delays, four
# times over from a period of eight times DELAY
proc tulkin::cells::stage::kd_fixed {vdd vcn delay} {
    variable kd_stages
    set cycle [expr {$kd_stages * $delay * 1e-12}]
    set lines [list "alter vcontrol dc = $vcn" "set cycle = $cycle" "repeat 4" {*}[kd_run $vdd] \
        "if rising > 0" "if falling > 0" \
        "let next = $kd_stages * (rising + falling) / 2" "set cycle = \$&next" \
        "end" "end" \
        "destroy all" "end" \
        {*}[kd_run $vdd] \
        "echo point $vcn \$&rising \$&falling \$&edge" \
        "destroy all"]
    return $lines
}

# k_d = t_d * I_T / (C_L * VDD), with I_T and C_L from the tables in the
# sizer's own terms, so that its prediction uses k_d exactly as measured.
proc tulkin::cells::stage::kd_row {kit corner stage vcn delay edge} {
    set vdd [dict get [tulkin::kit::corner $kit $corner] vdd]
    set current [saturated_current $kit $corner [dict get $stage tail] $vcn]
    set load [output_load $kit $corner $stage [node_load $kit]]
    set kd [expr {$delay * $current / ($load * $vdd)}]
    set slew [expr {0.6 * $vdd / $edge * 1e-9}]
    return [list $vcn [expr {$delay * 1e12}] [expr {$current * 1e6}] [expr {$load * 1e15}] $kd $slew]
}
