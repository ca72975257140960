namespace eval tulkin::cells::line {
    # VCP comes from VCN through a copy of the tail into a diode-connected head.
    # name role drain gate source bulk
    variable replica_topology {
        mrn replica_n vcp vcn vss vss
        mrp replica_p vcp vcp vdd vdd
    }
    variable replica_floorplan {
        outer {mrn mrp}
        slots {}
        left {}
        right {}
        nets {}
    }
    variable links {outp inp outn inn}     ;# output of one stage, input of the next
    variable labels {vcp}                  ;# labelled in the line, not a port

    # SIZING
    # Tap-4 terms outside the line, in ps, and the systematic part in deg
    variable tap4_other {buffers 2.1 pump 1.9}
    variable tap4_systematic_deg 1.5
    variable open_line_deg 2.5             ;# three sigma of the open line alone
    variable crowbar 0.10

    # SCHEMATIC
    variable pitch 400

    # BENCH
    # A 4 ps step hangs ngspice 45 on the 17th edge of the input pulses, at
    # 32.1 ns. A 10 ps step passes it and runs 1.5 times faster than 5 ps.
    variable step 10e-12
    variable edge 50e-12
    variable start 100e-12
    # Runs end this many periods after the measured edge. A stop time on an
    # edge of the input pulses makes ngspice abort with a timestep too small,
    # so each window ends a quarter period away from the edges.
    variable window 1.75
    variable slow_window 5.25
    # Periods of settling before the edge that the line's figures are taken on,
    # in the run and in the longer run that follows a run that has not settled
    variable settled 20
    variable long_settled 70

    # Loop of the line bench
    variable loop_step 0.11                ;# mV of VCN per ps of period error, each period
    variable loop_capacitance 1e-12
    variable loop_leak 1e12                ;# ohm, a DC path for the operating point
    variable detector_width 0.05           ;# V, of each tanh in the detector
    variable stuck_level 0.25              ;# of the supply, that tap 8 must pass each way
    variable stuck_after 1.0               ;# periods without either level before tap 8 counts as stuck
    variable stuck_step 20                 ;# mV of VCN per period while tap 8 is stuck
    variable relapse_step 0.007            ;# loop_step once tap 8 has been stuck twice
    variable timer_reset 20e-12            ;# s, time constant with which a level clears its timer
    variable residual_limit 1.0            ;# ps, tap 8 against the next edge of tap 0
    variable residual_edges 3

    # Figures that tb_line and tb_range print, in order
    variable figures {delay_ps tap4_deg delay_error_pct vcn_v rise_tap0_ps rise_tap8_ps edge_match_ps}
    variable range_figures {fmax_mhz fmin_mhz}
}

proc tulkin::cells::line::ports {taps} {
    return [concat {inp inn vcn vdd vss} [loaded_outputs $taps]]
}

# Outputs that carry a tap's load outside the line: the taps, and the front
# stage's outputs, so that stage 0 is driven by the same edge as stage 8
# (finding R3.1)
proc tulkin::cells::line::loaded_outputs {taps} {
    set outputs {fp fn}
    for {set k 0} {$k <= $taps} {incr k} {
        lappend outputs tp$k tn$k
    }
    return $outputs
}

# The row from left to right: a front stage, stages 0 to TAPS, and the dummy
# that loads the last stage. The front stage takes the input, so that stage 0
# is driven by a starved edge like every later stage and tap 0 has the edge
# rate of tap 8. Each entry is a dict with the instance name, its stage cell,
# the device sizes that cell is drawn with, and its nets.
proc tulkin::cells::line::instances {sizing} {
    set taps [dict get $sizing taps]
    set target [dict get $sizing target]
    set row {}
    lappend row [list xdf {inp inp inn inn outp fp outn fn}]
    set previous {fp fn}
    for {set k 0} {$k <= $taps} {incr k} {
        lappend row [list xs$k [list inp [lindex $previous 0] inn [lindex $previous 1] outp tp$k outn tn$k]]
        set previous [list tp$k tn$k]
    }
    lappend row [list xde [list inp tp$taps inn tn$taps outp edp outn edn]]

    set cells [dict create ${target}_stage [tulkin::cells::stage::pick [dict get $sizing devices]]]
    set result {}
    foreach entry $row {
        lassign $entry instance nets
        set devices [dict get $sizing devices]
        set cell [cell_name $target $devices cells]
        dict set nets vcn vcn
        dict set nets vcp vcp
        dict set nets vdd vdd
        dict set nets vss vss
        lappend result [dict create name $instance cell $cell devices $devices nets $nets]
    }
    return $result
}

# Stages at the sizing's devices are TARGET_stage. Stages drawn at other
# sizes get a cell each, TARGET_stage_v1 and on.
proc tulkin::cells::line::cell_name {target devices cellsVariable} {
    upvar 1 $cellsVariable cells
    set stageDevices [tulkin::cells::stage::pick $devices]
    dict for {cell known} $cells {
        if {$known eq $stageDevices} {
            return $cell
        }
    }
    set cell ${target}_stage_v[dict size $cells]
    dict set cells $cell $stageDevices
    return $cell
}

# The replica that turns VCN into the heads' bias, on net vcp or on another
# net that a deck names
proc tulkin::cells::line::replica_spice {kit devices {bias vcp}} {
    variable replica_topology
    return [join [tulkin::netlist::elements $kit $replica_topology $devices [list vcp $bias]] \n]
}

# SIZING
# The replica branch takes the tail's and the head's fingers times the kit's
# replica_scale, so that the head mirrors the tail's current one to one. The
# stages push charge into vcp at every edge through the heads' gate-drain
# capacitance, and the replica's conductance sets how far that moves vcp
# (findings B10 and B14).
proc tulkin::cells::line::replicas {kit devices} {
    set scale [dict get $kit sizing replica_scale]
    foreach {replica role} {replica_n tail replica_p head} {
        set size [dict get $devices $role]
        dict set size nf [expr {[dict get $size nf] * $scale}]
        dict set devices $replica $size
    }
    return $devices
}

# The replica's own current from the supply
proc tulkin::cells::line::replica_power {kit corner current} {
    return [expr {[dict get $kit sizing replica_scale] * $current * [dict get $kit vdd]}]
}

# The tap-N/2 error is half the difference of the first and the last N/2
# stages, so its sigma is sqrt(N)/2 times one stage's, sqrt(2) for eight.
proc tulkin::cells::line::tap4_budget {terms delay period taps} {
    variable tap4_other
    variable tap4_systematic_deg
    set line [expr {sqrt($taps) / 2 * [dict get $terms stage] * $delay * 1e12}]
    set total [expr {hypot($line, hypot([dict get $tap4_other buffers], [dict get $tap4_other pump]))}]
    set degrees [expr {360.0 / ($period * 1e12)}]
    return [dict create line_ps $line buffers_ps [dict get $tap4_other buffers] pump_ps [dict get $tap4_other pump] \
        sigma_ps $total three_sigma_deg [expr {3 * $total * $degrees}] \
        systematic_deg $tap4_systematic_deg \
        worst_deg [expr {3 * $total * $degrees + $tap4_systematic_deg}] \
        line_sigma_deg [expr {$line * $degrees}] \
        line_three_sigma_deg [expr {3 * $line * $degrees}]]
}

# Every switching output (two per stage) swings rail to rail once per cycle
# each way, plus crowbar current. The taps carry the external load, the front
# stage drives stage 0 alone, and the end dummy drives nothing. Power is
# specified at the kit's nominal supply at every corner, so each corner's
# devices are taken at that supply.
proc tulkin::cells::line::power {kit corner devices external fref taps} {
    variable crowbar
    set vdd [dict get $kit vdd]
    set loaded [tulkin::cells::stage::output_load $kit $corner $devices $external]
    set front [tulkin::cells::stage::output_load $kit $corner $devices 0.0]
    set own [expr {$front - [tulkin::devices::gate_cap $kit $corner [dict get $devices switch_n]] - [tulkin::devices::gate_cap $kit $corner [dict get $devices switch_p]]}]
    set capacitance [expr {2 * ($taps + 1) * $loaded + 2 * $front + 2 * $own}]
    return [expr {(1 + $crowbar) * $capacitance * $vdd * $vdd * $fref}]
}

# The tap load on the front stage's two outputs, which carry it so that
# stage 0 sees the edge of every later stage (finding R3.1)
proc tulkin::cells::line::front_power {kit corner fref} {
    variable crowbar
    set vdd [dict get $kit vdd]
    set capacitance [expr {2 * [tulkin::cells::stage::tap_load $kit] * 1e-15}]
    return [expr {(1 + $crowbar) * $capacitance * $vdd * $vdd * $fref}]
}

# The line adds its replica, its power and its tap-4 budget to the stage's
# sizing, and the figures that its bench needs.
proc tulkin::cells::line::size {target kit design} {
    set fref [dict get $target fref]
    set taps [dict get $target taps]
    set devices [replicas $kit [dict get $design devices]]
    set nominal [dict get $design nominal]
    set external [dict get $design external]
    set power {}
    foreach corner [dict keys [dict get $kit corners]] {
        dict set power $corner [power $kit $corner $devices $external $fref $taps]
    }
    dict set design devices $devices
    dict set design power $power
    dict set design tap4 [tap4_budget [dict get $design terms] [dict get $nominal delay] [expr {1.0 / $fref}] $taps]
    dict set design predict line_sigma_deg [dict get $design tap4 line_sigma_deg]
    dict set design predict line_power_mw [expr {[dict get $power tt] * 1e3}]
    dict set design bench tap_load_ff [format %.4g [tulkin::cells::stage::tap_load $kit]]
    dict set design bench td_ps [format %.4g [expr {[dict get $nominal delay] * 1e12}]]
    dict set design bench vcn_predicted [format %.4f [dict get $nominal vcn]]
    dict set design bench vcn_margin [format %.4g [dict get $design compliance]]
    return $design
}

proc tulkin::cells::line::report {target kit design} {
    variable open_line_deg
    set power_budget [dict get $kit sizing power_budget]
    set power_prediction_limit [dict get $kit sizing power_limit]
    set fref [dict get $target fref]
    set nominal [dict get $design nominal]
    set tap4 [dict get $design tap4]
    set lines [list "" "## Tap-4 budget" "" "| Term | Predicted | Share |" "|---|---|---|"]
    lappend lines {*}[tulkin::cells::stage::budget_rows $design] \
        [format "| Line at tap %d, sqrt(%d)/2 times one stage | %.2f ps | |" [expr {[dict get $target taps] / 2}] [dict get $target taps] [dict get $tap4 line_ps]] \
        [format "| Output buffers ph\[0\] and ph\[4\] | %.2f ps | |" [dict get $tap4 buffers_ps]] \
        [format "| Charge pump offset | %.2f ps | |" [dict get $tap4 pump_ps]] \
        [format "| Random part, three sigma | %.2f deg | 3.0 deg |" [dict get $tap4 three_sigma_deg]] \
        [format "| With the systematic part | %.2f deg | 4.5 deg |" [dict get $tap4 worst_deg]] \
        [format "| Open line alone, three sigma | %.2f deg | %.1f deg |" [dict get $tap4 line_three_sigma_deg] $open_line_deg]
    lappend lines "" "## Mismatch terms" "" \
        "Each device's sigma of the stage delay is the kit's threshold sigma times a sensitivity of the device's form, scaled by the kit's weight measured by offset runs on the extracted line." "" \
        {*}[tulkin::cells::stage::device_rows $kit $design]
    set front [front_power $kit tt $fref]
    set total [expr {[dict get $design power tt] + $front + [dict get $power_budget interpolator] + [dict get $power_budget buffers] + [dict get $power_budget loop]}]
    lappend lines "" "## Power at [format %g [expr {$fref * 1e-6}]] MHz and [format %g [dict get $kit vdd]] V" "" \
        "The line is predicted from C_L. The other blocks are not designed yet and are counted at their budget." "" \
        "| Part | Predicted | Budget |" "|---|---|---|"
    dict for {corner value} [dict get $design power] {
        lappend lines [format "| Delay line at %s | %.3f mW | %.2f mW |" $corner [expr {$value * 1e3}] [expr {[dict get $power_budget line] * 1e3}]]
    }
    lappend lines \
        [format "| Tap load on the front stage's outputs | %.3f mW | %.2f mW |" [expr {$front * 1e3}] [expr {[dict get $power_budget front] * 1e3}]] \
        [format "| Interpolator, multiplexers, decoder | %.2f mW | %.2f mW |" [expr {[dict get $power_budget interpolator] * 1e3}] [expr {[dict get $power_budget interpolator] * 1e3}]] \
        [format "| Output buffers | %.2f mW | %.2f mW |" [expr {[dict get $power_budget buffers] * 1e3}] [expr {[dict get $power_budget buffers] * 1e3}]] \
        [format "| Splitter, PFD, charge pump, replicas, guard | %.2f mW | %.2f mW |" [expr {[dict get $power_budget loop] * 1e3}] [expr {[dict get $power_budget loop] * 1e3}]] \
        [format "| of which the line's replica at tt | %.3f mW | |" [expr {[replica_power $kit tt [dict get $nominal current]] * 1e3}]] \
        [format "| Total at tt | %.3f mW | %.2f mW |" [expr {$total * 1e3}] [expr {$power_prediction_limit * 1e3}]]
    return $lines
}

# VIEWS
# A cell for each stage that the row draws at other sizes than the sizing's,
# and the line itself
proc tulkin::cells::line::views {sizing} {
    set base [dict get $sizing target]_stage
    set seen {}
    set result {}
    foreach instance [instances $sizing] {
        set cell [dict get $instance cell]
        if {$cell eq $base || $cell in $seen} continue
        lappend seen $cell
        lappend result [dict create name $cell cell stage devices [tulkin::cells::stage::pick [dict get $instance devices]]]
    }
    lappend result [dict create name [dict get $sizing target]_line cell line]
    return $result
}

proc tulkin::cells::line::schematic {view sizing kit drawings netlists} {
    variable pitch
    variable replica_topology
    set ports [ports [dict get $sizing taps]]
    set text "xschem clear force schematic\n"
    append text [tulkin::xschem::pins $ports [loaded_outputs [dict get $sizing taps]]]

    set x 0
    foreach instance [instances $sizing] {
        set name [dict get $instance name]
        append text [list xschem instance [dict get $instance cell].sym $x 0 0 0 "name=$name"] \n
        append text [list label_pins $name $x [dict get $instance nets]] \n
        incr x $pitch
    }

    append text [tulkin::xschem::devices $kit $replica_topology [dict get $sizing devices] 0 300]
    append text [tulkin::xschem::finish [dict get $view name] $drawings $netlists]
    return $text
}

# The replica as a slice of the row engine, and the line, which Magic draws
# with the procedure draw below
proc tulkin::cells::line::layout {view sizing kit} {
    variable replica_floorplan
    variable replica_topology
    variable links
    variable labels
    set replica [dict get $sizing target]_replica
    set slice $replica_floorplan
    dict set slice devices [tulkin::layout::devices $replica_topology [dict get $sizing devices] $kit]
    dict set slice ports {}
    set instances {}
    foreach instance [instances $sizing] {
        lappend instances [dict create name [dict get $instance name] \
            cell [dict get $instance cell] nets [dict get $instance nets]]
    }
    set line [dict create name [dict get $view name] draw [namespace current]::draw instances $instances \
        replica $replica ports [ports [dict get $sizing taps]] nets $labels links $links]
    return [dict create slices [dict create $replica $slice] composites [list $line]]
}

# LAYOUT INSIDE MAGIC
# The layout step defines this procedure inside Magic, beside the helpers of
# lib/tulkin/magic, and it is never called in tclsh. One row of stage cells
# with the replica at its end. Neighbours are joined across the cell edge:
# the output track of the left cell steps through a jog on the route layer
# onto the input track of the right cell, one core track away. Taps are
# labelled on the output track where the jog starts, because any wire added
# for a label loads the tap.
proc tulkin::cells::line::draw {line frame plan cells} {
    lassign [dict get $plan rails] bottom top
    set middle [dict merge [dict get $frame middle] [dict get $frame gates]]
    set height [dict get $frame height]
    set rail [rule rail]
    set strip [rule strip]
    set routeWidth [rule route]
    set trackWidth [rule track]
    set ports [dict get $line ports]

    set name [dict get $line name]
    cellname create $name
    load $name

    # Placement
    set x 0
    set row {}
    foreach instance [dict get $line instances] {
        set cell [dict get $instance cell]
        box values 0 0 0 0
        getcell $cell child 0 0 parent $x 0
        identify [dict get $instance name]
        lappend row [dict merge $instance [list x $x]]
        incr x [dict get $cells $cell width]
    }
    set replica [dict get $line replica]
    box values 0 0 0 0
    getcell $replica child 0 0 parent $x 0
    identify xr
    incr x [dict get $cells $replica width]
    set width $x

    # Links and taps
    set count [llength $row]
    for {set k 0} {$k < $count} {incr k} {
        set here [lindex $row $k]
        set portX [dict get $cells [dict get $here cell] port_x]
        foreach {output input} [dict get $line links] {
            set xo [expr {[dict get $here x] + [dict get $portX $output]}]
            set yo [dict get $middle $output]
            set yi [dict get $middle $input]
            set netOut [dict get $here nets $output]
            if {$k + 1 < $count} {
                set next [lindex $row $k+1]
                set netIn [dict get $next nets $input]
                set xi [expr {[dict get $next x] + [dict get $cells [dict get $next cell] port_x $input]}]
                if {$netOut eq $netIn} {
                    track_via $xo $yo
                    wire route $routeWidth $xo $yo $xo $yi
                    track_via $xo $yi
                    wire track $trackWidth $xo $yi $xi $yi
                } elseif {$netIn in $ports} {
                    centred track $xi $yi [rule label] [rule label]
                    tag $netIn track $xi $yi [expr {[lsearch $ports $netIn] + 1}]
                }
            }
            if {$netOut in $ports} {
                tag $netOut track $xo $yo [expr {[lsearch $ports $netOut] + 1}]
            }
        }
    }

    # Inputs of the first cell
    set here [lindex $row 0]
    set portX [dict get $cells [dict get $here cell] port_x]
    foreach {output input} [dict get $line links] {
        set net [dict get $here nets $input]
        if {$net ni $ports} {
            error "input $input of [dict get $here name] is on $net, which is no port of the line"
        }
        set xt [expr {[dict get $here x] + [dict get $portX $input]}]
        set yi [dict get $middle $input]
        centred track $xt $yi [rule label] [rule label]
        tag $net track $xt $yi [expr {[lsearch $ports $net] + 1}]
    }

    # Labels on the rails and the control lines
    set xl [expr {$strip + [rule port_margin]}]
    foreach net [concat $ports [dict get $line nets]] {
        set number [expr {[lsearch $ports $net] + 1}]
        if {$net eq $bottom} {
            centred route $xl [expr {$rail / 2}] [rule label] [rule label]
            tag $net route $xl [expr {$rail / 2}] $number
        } elseif {$net eq $top} {
            centred route $xl [expr {$height - $rail / 2}] [rule label] [rule label]
            tag $net route $xl [expr {$height - $rail / 2}] $number
        } elseif {$net in [dict get $plan through]} {
            centred track $xl [dict get $middle $net] [rule label] [rule label]
            tag $net track $xl [dict get $middle $net] $number
        }
    }

    save $name
    return [dict create width $width height $height]
}

# BENCH
# Writes FOLDER/xschem/tb_line.sch and tb_range.sch, and their netlists
# FOLDER/benches/line.spice and range.spice.
proc tulkin::cells::line::benches {sizing target kit folder} {
    tulkin::util::require_keys $sizing {target taps {bench tap_load_ff} {bench td_ps}} "sizing"
    search_range $sizing
    tulkin::util::require_keys $target {fref} "target"
    set cell [dict get $sizing target]_line
    set drawings [file join $folder xschem]
    set folders [file join $folder benches]
    if {![file exists [file join $drawings $cell.sym]]} {
        error "no symbol [file join $drawings $cell.sym] (run tulkin schematic first)"
    }
    file mkdir $folders

    set stages [dict get $sizing taps]
    set titles [dict create \
        line "VCN settled for one period over $stages stages by a loop in the bench" \
        range "line frequency at either end of the VCN range"]
    set decks {}
    dict for {bench title} $titles {
        set body [bench_script $sizing $target $cell $bench $drawings $folders]
        tulkin::xschem::run $kit $drawings tb_$bench $body
        set deck [file join $folders $bench.spice]
        if {![file exists $deck]} {
            error "xschem wrote no deck $deck (see [file join $drawings tb_$bench.log])"
        }
        tulkin::xschem::title_deck $deck "* tb_$bench: [dict get $sizing target] line on [dict get $kit name], $title"
        lappend decks $deck
    }
    return $decks
}

# The line bench drives vcn from the loop, the range bench from a source
proc tulkin::cells::line::bench_script {sizing target cell bench drawings decks} {
    variable edge
    variable start
    set taps [dict get $sizing taps]
    set period [expr {1.0 / [dict get $target fref]}]
    set load [dict get $sizing bench tap_load_ff]
    set ports [ports $taps]

    set text "xschem clear force schematic\n"
    # The line is a cell of its own that the sign-off tool supplies, so the
    # deck names it and holds no copy of it.
    append text [list xschem instance $cell.sym 0 0 0 0 "name=xdut"] \n
    append text [list xschem setprop symbol $cell.sym spice_primitive true] \n
    set nets {}
    foreach port $ports {
        lappend nets $port $port
    }
    append text [list label_pins xdut 0 $nets] \n

    # SUPPLY AND INPUT
    set high [expr {$period / 2 - $edge}]
    set pulse [format "pulse(%s %s %g %g %g %g %g)" 0 {{vdd}} $start $edge $edge $high $period]
    set inverse [format "pulse(%s %s %g %g %g %g %g)" {{vdd}} 0 $start $edge $edge $high $period]
    set sources [list \
        Vvdd vdd 0 "{vdd}" \
        Vvss vss 0 0 \
        Vinp inp vss $pulse \
        Vinn inn vss $inverse]
    if {$bench eq "range"} {
        lappend sources Vvcn vcn vss [tulkin::xschem::decimal [dict get $sizing bench vcn_predicted]]
    }
    set x -600
    foreach {name plus minus value} $sources {
        append text [list xschem instance vsource.sym $x 400 0 0 "name=$name value=\"$value\""] \n
        append text [list label_pins $name $x [list p $plus m $minus]] \n
        incr x 200
    }

    # TAP LOADS
    set x 0
    foreach net [loaded_outputs $taps] {
        append text [list xschem instance capa.sym $x 700 0 0 "name=C$net value=${load}f m=1"] \n
        append text [list label_pins C$net $x [list p $net m vss]] \n
        incr x 100
    }

    if {$bench eq "line"} {
        append text [loop_script $sizing $target]
        set code [line_control $sizing $target]
    } else {
        set code [range_control $sizing $target]
    }
    set code [string map {\\ \\\\ \" \\\"} $code]
    append text [list xschem instance code.sym -600 900 0 0 "name=control only_toplevel=false value=\"$code\""] \n
    append text [list xschem saveas [file join $drawings tb_$bench.sch] schematic] \n
    append text [list set netlist_dir $decks] \n
    append text "set top_is_subckt 0\n"
    append text [list xschem set netlist_name $bench.spice] \n
    append text "xschem netlist\n"
    return $text
}

# The VCN range runs from the compliance margin bench.vcn_margin to the
# supply less that margin. The deck takes the supply from the corner.
proc tulkin::cells::line::search_range {sizing} {
    tulkin::util::require_keys $sizing {{bench vcn_margin} {bench vcn_predicted}} "sizing"
    set margin [dict get $sizing bench vcn_margin]
    if {![string is double -strict $margin] || $margin <= 0} {
        error "sizing has a bad VCN margin '$margin'"
    }
    return [tulkin::xschem::decimal $margin]
}

# LOOP IN THE BENCH
# A behavioural phase detector and integrator, drawn in the testbench and
# never in a cell. Over the rising half of each period, where tap N/4 is
# low, the detector's current flows for the time between the rising
# crossings of tap 0 and of tap N, so each period moves VCN by loop_step
# per ps of error whatever the edge rates. VCN starts at the sizer's value
# and is held inside the same range as the range bench's.
#
# A line that loses edges would hold that detector at a false balance. Under
# halved_starve the swing died after stage 4 and tap 8 rested near zero, where
# the two halves of each period cancel. Two timers count the periods since tap
# N was last above and last below stuck_level of the supply. Once either
# passes stuck_after, the detector is cut off within a quarter period and a
# fixed current raises VCN by stuck_step each period until tap N swings again.
# Each such stall adds one to a count while the cut-off ramps in. From the
# second stall on the loop steps by relapse_step, because a line that stalls
# again has its lock just above the VCN where it stalls, on a steep part of
# its delay (under halved_starve at ff, 3 mV above it and 35 ps per mV).
proc tulkin::cells::line::loop_expressions {sizing target} {
    variable loop_step
    variable loop_capacitance
    variable detector_width
    variable stuck_level
    variable stuck_after
    variable stuck_step
    variable relapse_step
    variable timer_reset
    set taps [dict get $sizing taps]
    set quarter [expr {$taps / 4}]
    set period [expr {1.0 / [dict get $target fref]}]
    set margin [search_range $sizing]
    set start [format %g [loop_start $target]]
    set gain [format %.4g [expr {$loop_step * 1e-3 / 1e-12 * $loop_capacitance}]]
    set width [format %g $detector_width]
    set detector [format "%s * (tanh(v(tp0,tn0) / %s) - tanh(v(tp%d,tn%d) / %s)) * 0.25 * (1 - tanh(v(tp%d,tn%d) / %s)) * (1 - v(stuck)) * (1 - %.4g * min(max(v(stalls) - 1, 0), 1)) * u(time - %s)" \
        $gain $width $taps $taps $width $quarter $quarter $width [expr {1 - $relapse_step / $loop_step}] $start]
    set control [format "min(max(%s + v(vloop), %s), v(vdd) - %s)" \
        [tulkin::xschem::decimal [dict get $sizing bench vcn_predicted]] $margin $margin]

    # Timers, one volt per period
    set ramp [format "%.4g * u(time - %s)" [expr {$loop_capacitance / $period}] $start]
    set clear [format %.4g [expr {$loop_capacitance / $timer_reset}]]
    set level [format "%g * v(vdd)" $stuck_level]
    set high [format "%s - %s * v(since_high) * 0.5 * (1 + tanh((v(tp%d,tn%d) - %s) / %s))" \
        $ramp $clear $taps $taps $level $width]
    set low [format "%s - %s * v(since_low) * 0.5 * (1 - tanh((v(tp%d,tn%d) + %s) / %s))" \
        $ramp $clear $taps $taps $level $width]
    set stuck [format "min(max(max(v(since_high), v(since_low)) - %g, 0) * 4, 1)" $stuck_after]
    set push [format "%.4g * v(stuck)" [expr {$stuck_step * 1e-3 * $loop_capacitance / $period}]]
    # One volt for each ramp of stuck from 0 to 1 over a quarter period
    set stalls [format "%.4g * v(stuck) * (1 - v(stuck))" [expr {24 * $loop_capacitance / $period}]]
    return [dict create detector $detector control $control push $push since_high $high since_low $low stuck $stuck stalls $stalls]
}

# The loop starts 1.75 periods after the edge that the prediction is taken
# on, a quarter period away from the input edges
proc tulkin::cells::line::loop_start {target} {
    variable start
    variable window
    set period [expr {1.0 / [dict get $target fref]}]
    return [expr {$start + (1 + $window) * $period}]
}

proc tulkin::cells::line::loop_script {sizing target} {
    variable loop_capacitance
    variable loop_leak
    set expressions [loop_expressions $sizing $target]
    set capacitance "value=[format %g $loop_capacitance] m=1"
    set leak "value=[format %g $loop_leak] m=1"
    set text ""
    set elements [list \
        bsource.sym Bvcn [list p vcn m vss] "VAR=V FUNC=\"[dict get $expressions control]\" m=1" \
        bsource.sym Bdetect [list p vss m vloop] "VAR=I FUNC=\"[dict get $expressions detector]\" m=1" \
        bsource.sym Bpush [list p vss m vloop] "VAR=I FUNC=\"[dict get $expressions push]\" m=1" \
        capa.sym Cloop [list p vloop m vss] $capacitance \
        res.sym Rloop [list P vloop M vss] $leak \
        bsource.sym Bhigh [list p vss m since_high] "VAR=I FUNC=\"[dict get $expressions since_high]\" m=1" \
        capa.sym Chigh [list p since_high m vss] $capacitance \
        res.sym Rhigh [list P since_high M vss] $leak \
        bsource.sym Blow [list p vss m since_low] "VAR=I FUNC=\"[dict get $expressions since_low]\" m=1" \
        capa.sym Clow [list p since_low m vss] $capacitance \
        res.sym Rlow [list P since_low M vss] $leak \
        bsource.sym Bstuck [list p stuck m vss] "VAR=V FUNC=\"[dict get $expressions stuck]\" m=1" \
        bsource.sym Bstalls [list p vss m stalls] "VAR=I FUNC=\"[dict get $expressions stalls]\" m=1" \
        capa.sym Cstalls [list p stalls m vss] $capacitance \
        res.sym Rstalls [list P stalls M vss] $leak]
    set x -600
    foreach {symbol name nets properties} $elements {
        append text [list xschem instance $symbol $x 1200 0 0 "name=$name $properties"] \n
        append text [list label_pins $name $x $nets] \n
        incr x 200
    }
    return $text
}

# CONTROL SCRIPTS
proc tulkin::cells::line::values {sizing target} {
    variable step
    variable start
    variable edge
    variable window
    variable slow_window
    variable settled
    variable long_settled
    variable residual_limit
    variable residual_edges
    set taps [dict get $sizing taps]
    set half [expr {$taps / 2}]
    set period [expr {1.0 / [dict get $target fref]}]
    set edge_time [expr {$start + $period}]
    set measured [expr {$settled + 2}]
    set long_measured [expr {$long_settled + 2}]
    return [dict create \
        @STEP@ [format %g $step] \
        @START@ [format %g $start] \
        @EDGE@ [format %g $edge] \
        @STOP@ [format %g [expr {$edge_time + ($settled + $window) * $period}]] \
        @LONG_STOP@ [format %g [expr {$edge_time + ($long_settled + $window) * $period}]] \
        @LONG_MEASURED@ $long_measured \
        @LONG_FIRST@ [expr {$long_measured - $residual_edges + 1}] \
        @SLOW_STOP@ [format %g [expr {$edge_time + $slow_window * $period}]] \
        @LOOP_START@ [format %g [loop_start $target]] \
        @MEASURED@ $measured \
        @FIRST@ [expr {$measured - $residual_edges + 1}] \
        @LIMIT@ [format %g $residual_limit] \
        @PERIOD@ [format %g $period] \
        @EDGE_TIME@ [format %g $edge_time] \
        @TAPS@ $taps \
        @LAST@ tp$taps \
        @LASTN@ tn$taps \
        @HALF@ tp$half \
        @HALFN@ tn$half \
        @TD_PS@ [dict get $sizing bench td_ps] \
        @MARGIN@ [search_range $sizing]]
}

# The parts in the order that ngspice runs them
proc tulkin::cells::line::line_control {sizing target} {
    set first [run_part @STOP@ @FIRST@ @MEASURED@]
    set second [run_part @LONG_STOP@ @LONG_FIRST@ @LONG_MEASURED@]
    return [string map [values $sizing $target] "[loop_part]$first[second_run_part $second][prediction_part][figures_part]"]
}

proc tulkin::cells::line::range_control {sizing target} {
    return [string map [values $sizing $target] "[range_part][fast_end_part][slow_end_part]"]
}

# Opening of the line bench
proc tulkin::cells::line::loop_part {} {
    return {
.control
set num_threads=1
let period = @PERIOD@
let td_predicted_ps = @TD_PS@
save v(vdd) v(vcn) v(tp0) v(tn0) v(@HALF@) v(@HALFN@) v(@LAST@) v(@LASTN@)
}
}

# One run with the loop closed, and the largest error of the loop on its
# last edges
proc tulkin::cells::line::run_part {stop first measured} {
    return [string map [list STOP $stop FIRST $first MEASURED $measured] {
tran @STEP@ STOP
let supply = v(vdd)[0]
let diff0 = v(tp0) - v(tn0)
let diff4 = v(@HALF@) - v(@HALFN@)
let diff8 = v(@LAST@) - v(@LASTN@)
set measured = MEASURED
* RESIDUAL
* Tap 8 is compared with the next edge of tap 0 on each of the last edges.
* Its crossing is the first one after half a period before that edge, so an
* edge that the line lost while the loop acquired does not shift the later
* pairs. A missing crossing counts as a full period. A measured time keeps
* seven digits, 0.1 ps at 145 ns, so the error is measured as a difference.
let residual_ps = 0
let edge = FIRST
while edge <= MEASURED
  let next = edge + 1
  let settle_t0 = -1
  let settle_error = 1
  meas tran settle_t0 when diff0=0 rise=$&next
  let error_ps = 1e12 * period
  if settle_t0 > 0
    let earliest = settle_t0 - period / 2
    meas tran settle_error trig diff0 val=0 rise=$&next targ diff8 val=0 td=$&earliest rise=1
    if abs(settle_error) < period
      let error_ps = 1e12 * abs(settle_error)
    end
  end
  if error_ps > residual_ps
    let residual_ps = error_ps
  end
  let edge = edge + 1
end
}]
}

# A line that has stalled twice settles with relapse_step and needs more
# periods than the first run holds. The second run starts again from the
# beginning, so the prediction is the same in both.
proc tulkin::cells::line::second_run_part {run} {
    return "
* SECOND RUN
if residual_ps > @LIMIT@
  echo note: the loop has not settled to within @LIMIT@ ps by @STOP@ s so the bench runs again to @LONG_STOP@ s
  destroy all
[string trim $run \n]
end
print residual_ps
"
}

# Delay at the predicted VCN
proc tulkin::cells::line::prediction_part {} {
    return {
* PREDICTION
* The sizer predicts that the stage delays td_predicted_ps at its VCN, where
* the loop holds the line until @LOOP_START@ s. The error is taken on the
* rising edge that starts the second period, and is 100 % when tap 8 does
* not cross before the loop starts.
let predicted_t0 = -1
let predicted_t8 = -1
meas tran predicted_t0 when diff0=0 rise=2
meas tran predicted_t8 when diff8=0 rise=2
let delay_error_pct = 100
if predicted_t0 > 0
  if predicted_t8 > predicted_t0
    if predicted_t8 < @LOOP_START@
      let simulated_ps = 1e12 * (predicted_t8 - predicted_t0) / @TAPS@
      let delay_error_pct = 100 * abs(td_predicted_ps - simulated_ps) / simulated_ps
    end
  end
end
print delay_error_pct
}
}

# The line's figures, printed only for a settled loop. Taps 4 and 8 are
# taken on their first crossings after that edge of tap 0, the same way as
# the residual, and as differences to it.
proc tulkin::cells::line::figures_part {} {
    return {
* LINE AFTER SETTLING
if residual_ps > @LIMIT@
  echo note: the loop has not settled to within @LIMIT@ ps so no line figures are printed
else
  let level_low = 0.2 * supply
  let level_high = 0.8 * supply
  meas tran line_t0 when diff0=0 rise=$measured
  meas tran line_t4 trig diff0 val=0 rise=$measured targ diff4 val=0 td=$&line_t0 rise=1
  let earliest = line_t0 + period / 2
  meas tran line_t8 trig diff0 val=0 rise=$measured targ diff8 val=0 td=$&earliest rise=1
  meas tran vcn_v find v(vcn) at=line_t0
  let rise0 = -1
  let rise8 = -1
  let earliest = line_t0 + line_t8 - period / 2
  meas tran rise0 trig v(tp0) val=$&level_low rise=$measured targ v(tp0) val=$&level_high rise=$measured
  meas tran rise8 trig v(@LAST@) val=$&level_low td=$&earliest rise=1 targ v(@LAST@) val=$&level_high td=$&earliest rise=1
  let delay_ps = 1e12 * line_t8 / @TAPS@
  let tap4_deg = 360 * line_t4 / line_t8 - 180
  print delay_ps
  print tap4_deg
  print vcn_v
* A tap that does not swing from 20 to 80 % of the supply has no edge time
  if rise0 > 0
    let rise_tap0_ps = 1e12 * rise0
    print rise_tap0_ps
  else
    echo note: tap 0 does not swing from 20 to 80 % of the supply
  end
  if rise8 > 0
    let rise_tap8_ps = 1e12 * rise8
    print rise_tap8_ps
  else
    echo note: tap @TAPS@ does not swing from 20 to 80 % of the supply
  end
  if rise0 > 0
    if rise8 > 0
      let edge_match_ps = rise_tap0_ps - rise_tap8_ps
      print edge_match_ps
    end
  end
end
.endc
}
}

# Opening of the range bench
proc tulkin::cells::line::range_part {} {
    return {
.control
set num_threads=1
let period = @PERIOD@
let edge_time = @EDGE_TIME@
let slow_stop = @SLOW_STOP@
save v(vdd) v(tp0) v(tn0) v(@LAST@) v(@LASTN@)
op
let supply = v(vdd)
let vcn_top = supply - @MARGIN@
set vcn_top = "$&vcn_top"
set supply_v = "$&supply"
destroy all
}
}

# Fast end of the range
proc tulkin::cells::line::fast_end_part {} {
    return {
* RANGE AT THE ENDS OF VCN
* The fast end runs at the line's own frequency, since the delay depends on
* how long the head and tail nodes rest between edges: the input period is
* set to the last measured line delay, four times over, and each run takes
* the fourth edge.
alter vvcn dc = $vcn_top
set cycle = "$&period"
set fast_ok = 1
repeat 4
  if $fast_ok > 0
    let half = $cycle / 2 - @EDGE@
    let fast_stop = @START@ + 5.25 * $cycle
    alter @vinp[pulse] = [ 0 $supply_v @START@ @EDGE@ @EDGE@ $&half $cycle ]
    alter @vinn[pulse] = [ $supply_v 0 @START@ @EDGE@ @EDGE@ $&half $cycle ]
    tran @STEP@ $&fast_stop
    let diff0 = v(tp0) - v(tn0)
    let diff8 = v(@LAST@) - v(@LASTN@)
    let fast_t0 = -1
    let fast_t8 = -1
    meas tran fast_t0 when diff0=0 rise=4
    meas tran fast_t8 when diff8=0 rise=4
    set fast_ok = 0
    if fast_t0 > 0
      if fast_t8 > fast_t0
        let line_cycle = fast_t8 - fast_t0
        set cycle = "$&line_cycle"
        set fast_ok = 1
      end
    end
    destroy all
  end
end
* A line that does not pass the edge at the fast end prints 0 MHz
let fmax_mhz = 0
if $fast_ok > 0
  let fmax_mhz = 1e-6 / $cycle
end
print fmax_mhz
let half = period / 2 - @EDGE@
alter @vinp[pulse] = [ 0 $supply_v @START@ @EDGE@ @EDGE@ $&half $&period ]
alter @vinn[pulse] = [ $supply_v 0 @START@ @EDGE@ @EDGE@ $&half $&period ]
}
}

# Slow end of the range
proc tulkin::cells::line::slow_end_part {} {
    return {
* The slow end runs longer. If tap 8 does not cross within it, fmin_mhz is
* printed as the inverse of the window after tap 0 (after the input edge if
* tap 0 does not cross either), which is an upper bound.
alter vvcn dc = @MARGIN@
tran @STEP@ @SLOW_STOP@
let diff0 = v(tp0) - v(tn0)
let diff8 = v(@LAST@) - v(@LASTN@)
let slow_t0 = -1
let slow_t8 = -1
meas tran slow_t0 when diff0=0 rise=2
meas tran slow_t8 when diff8=0 rise=2
let window = slow_stop - edge_time
if slow_t0 > 0
  let window = slow_stop - slow_t0
end
let fmin_mhz = 1e-6 / window
if slow_t8 > slow_t0
  if slow_t0 > 0
    let fmin_mhz = 1e-6 / (slow_t8 - slow_t0)
  end
end
if slow_t8 < 0
  echo note: tap 8 does not cross at the low end of VCN so fmin_mhz is an upper bound
end
print fmin_mhz
.endc
}
}
