namespace eval tulkin::benches {
    variable search_steps 8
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
    # Periods of settling before the edge that the line's figures are taken
    # on, and before the edge of each settled trim step
    variable settled 20
    variable trim_settled 20
    variable trim_steps 6

    # Figures that tb_line prints, in order
    variable line_figures {
        delay_ps tap4_deg delay_error_pct vcn_v fmax_mhz fmin_mhz rise_tap0_ps rise_tap8_ps
    }

    # Measures of tb_line that fail by design: a search step, a trim run,
    # either end of the range or the predicted VCN can leave tap 8 without a
    # crossing, and a tap that does not swing fully has no edge time.
    variable line_may_fail {step_t0 step_t8 trim_t0 trim_t8 rise0 rise8 fast_t0 fast_t8 slow_t0 slow_t8 predicted_t0 predicted_t8}
}

proc tulkin::benches::run {target kit} {
    set targetName [dict get $target name]
    set kitName [dict get $kit name]
    set sizing [tulkin::line::load_sizing [tulkin::schematic::sizing_path $targetName $kitName]]
    set folder [tulkin::util::build_dir $kitName $targetName]
    line $sizing $target $kit $folder
}

# Writes FOLDER/xschem/tb_line.sch and its netlist FOLDER/benches/line.spice.
proc tulkin::benches::line {sizing target kit folder} {
    tulkin::util::require_keys $sizing {target taps {bench tap_load_ff} {bench td_ps}} "sizing"
    search_range $sizing
    tulkin::util::require_keys $target {fref} "target"
    set cell [dict get $sizing target]_line
    set drawings [file join $folder xschem]
    set decks [file join $folder benches]
    if {![file exists [file join $drawings $cell.sym]]} {
        error "no symbol [file join $drawings $cell.sym] (run tulkin schematic first)"
    }
    file mkdir $decks

    set body [line_script $sizing $target $cell $drawings $decks]
    tulkin::schematic::run_xschem $kit $drawings tb_line $body
    set deck [file join $decks line.spice]
    if {![file exists $deck]} {
        error "xschem wrote no deck $deck (see [file join $drawings tb_line.log])"
    }
    title_deck $deck "* tb_line: [dict get $sizing target] line on [dict get $kit name], VCN searched for one period over eight stages"
    return $deck
}

proc tulkin::benches::line_script {sizing target cell drawings decks} {
    variable edge
    variable start
    set taps [dict get $sizing taps]
    set period [expr {1.0 / [dict get $target fref]}]
    set load [dict get $sizing bench tap_load_ff]
    set ports [tulkin::line::line_ports $taps]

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

    # SUPPLY, CONTROL AND INPUT
    set high [expr {$period / 2 - $edge}]
    set pulse [format "pulse(%s %s %g %g %g %g %g)" 0 {{vdd}} $start $edge $edge $high $period]
    set inverse [format "pulse(%s %s %g %g %g %g %g)" {{vdd}} 0 $start $edge $edge $high $period]
    set sources [list \
        Vvdd vdd 0 "{vdd}" \
        Vvss vss 0 0 \
        Vvcn vcn vss [tulkin::schematic::decimal [dict get $sizing bench vcn_predicted]] \
        Vinp inp vss $pulse \
        Vinn inn vss $inverse]
    set x -600
    foreach {name plus minus value} $sources {
        append text [list xschem instance vsource.sym $x 400 0 0 "name=$name value=\"$value\""] \n
        append text [list label_pins $name $x [list p $plus m $minus]] \n
        incr x 200
    }

    # TAP LOADS
    set x 0
    for {set k 0} {$k <= $taps} {incr k} {
        foreach net [list tp$k tn$k] {
            append text [list xschem instance capa.sym $x 700 0 0 "name=C$net value=${load}f m=1"] \n
            append text [list label_pins C$net $x [list p $net m vss]] \n
            incr x 100
        }
    }

    set code [string map {\\ \\\\ \" \\\"} [control $sizing $target]]
    append text [list xschem instance code.sym -600 900 0 0 "name=control only_toplevel=false value=\"$code\""] \n
    append text [list xschem saveas [file join $drawings tb_line.sch] schematic] \n
    append text [list set netlist_dir $decks] \n
    append text "set top_is_subckt 0\n"
    append text [list xschem set netlist_name line.spice] \n
    append text "xschem netlist\n"
    return $text
}

# The VCN range searched runs from the compliance margin bench.vcn_margin
# to the supply less that margin. The deck takes the supply from the corner.
proc tulkin::benches::search_range {sizing} {
    tulkin::util::require_keys $sizing {{bench vcn_margin} {bench vcn_predicted}} "sizing"
    set margin [dict get $sizing bench vcn_margin]
    if {![string is double -strict $margin] || $margin <= 0} {
        error "sizing has a bad VCN margin '$margin'"
    }
    return [tulkin::schematic::decimal $margin]
}

# One bisection of VCN between the string variables vcn_low and vcn_high. A
# run whose last tap does not cross on the given edge, or crosses a period or
# more after tap 0, counts as too slow.
proc tulkin::benches::bisection {name steps step stop edge last lastn} {
    return [string map [list @NAME@ $name @STEPS@ $steps @STEP@ $step @STOP@ $stop @EDGE@ $edge @LAST@ $last @LASTN@ $lastn] {repeat @STEPS@
  let vcn_try = ($vcn_low + $vcn_high) / 2
  alter vvcn dc = $&vcn_try
  tran @STEP@ @STOP@
  let diff0 = v(tp0) - v(tn0)
  let diff8 = v(@LAST@) - v(@LASTN@)
  let @NAME@_t0 = -1
  let @NAME@_t8 = -1
  meas tran @NAME@_t0 when diff0=0 rise=@EDGE@
  meas tran @NAME@_t8 when diff8=0 rise=@EDGE@
  let too_slow = 1
  if @NAME@_t0 > 0
    if @NAME@_t8 > @NAME@_t0
      if @NAME@_t8 - @NAME@_t0 < period
        let too_slow = 0
      end
    end
  end
  if too_slow > 0
    set vcn_low = $&vcn_try
  else
    set vcn_high = $&vcn_try
  end
  destroy all
end
}]
}

# CONTROL SCRIPT
proc tulkin::benches::control {sizing target} {
    variable search_steps
    variable step
    variable start
    variable edge
    variable window
    variable slow_window
    variable settled
    variable trim_settled
    variable trim_steps
    set taps [dict get $sizing taps]
    set half [expr {$taps / 2}]
    set period [expr {1.0 / [dict get $target fref]}]
    set edge_time [expr {$start + $period}]
    set stop [expr {$edge_time + $window * $period}]
    set slow_stop [expr {$edge_time + $slow_window * $period}]
    set settled_stop [expr {$edge_time + ($settled + $window) * $period}]
    set trim_stop [expr {$edge_time + ($trim_settled + $window) * $period}]
    set margin [search_range $sizing]
    set values [dict create \
        @STEP@ [format %g $step] \
        @START@ [format %g $start] \
        @EDGE@ [format %g $edge] \
        @STOP@ [format %g $stop] \
        @SLOW_STOP@ [format %g $slow_stop] \
        @SETTLED_STOP@ [format %g $settled_stop] \
        @SETTLED_EDGE@ [expr {$settled + 2}] \
        @PERIOD@ [format %g $period] \
        @EDGE_TIME@ [format %g $edge_time] \
        @TAPS@ $taps \
        @LAST@ tp$taps \
        @LASTN@ tn$taps \
        @HALF@ tp$half \
        @HALFN@ tn$half \
        @TD_PS@ [dict get $sizing bench td_ps] \
        @MARGIN@ $margin \
        @VCN_PREDICTED@ [tulkin::schematic::decimal [dict get $sizing bench vcn_predicted]] \
        @SEARCH@ [bisection step $search_steps [format %g $step] [format %g $stop] 2 tp$taps tn$taps] \
        @TRIM@ [bisection trim $trim_steps [format %g $step] [format %g $trim_stop] [expr {$trim_settled + 2}] tp$taps tn$taps]]
    return [string map $values {
.control
* The search takes its crossings on the rising edge of inp that starts the
* second period. The inputs are complementary pulses with 50 ps edges.
let period = @PERIOD@
let edge_time = @EDGE_TIME@
let slow_stop = @SLOW_STOP@
let td_predicted_ps = @TD_PS@
save v(vdd) v(tp0) v(tn0) v(@HALF@) v(@HALFN@) v(@LAST@) v(@LASTN@)

* VCN SEARCH
* A step without a tap-8 crossing inside the run counts as too slow. The run
* ends well after tap 8 is due, so a later crossing is too slow anyway.
op
let supply = v(vdd)
let vcn_top = supply - @MARGIN@
set vcn_top = "$&vcn_top"
set supply_v = "$&supply"
destroy all
set vcn_low = @MARGIN@
set vcn_high = $vcn_top
@SEARCH@
* LINE TRIMMED AFTER SETTLING
* The heads' channel charge kicks vcp when the line starts from its operating
* point, and the replica restores it over tens of periods, so the delay that
* the short search above sees is not the settled one. The settled delay falls
* steeply just below lock, so a second bisection of settled runs takes VCN
* from 5 mV under to 30 mV over the VCN found. The line's figures are taken
* after 20 periods at the fast end of its last bracket, because a line
* longer than one period runs with uneven stage delays.
let vcn_found = ($vcn_low + $vcn_high) / 2
let trim_low = vcn_found - 0.005
let trim_high = vcn_found + 0.03
set vcn_low = "$&trim_low"
set vcn_high = "$&trim_high"
@TRIM@let vcn_v = $vcn_high
if vcn_v > $vcn_top
  let vcn_v = $vcn_top
end
alter vvcn dc = $&vcn_v
tran @STEP@ @SETTLED_STOP@
let supply = v(vdd)[0]
let level_low = 0.2 * supply
let level_high = 0.8 * supply
let diff0 = v(tp0) - v(tn0)
let diff4 = v(@HALF@) - v(@HALFN@)
let diff8 = v(@LAST@) - v(@LASTN@)
meas tran line_t0 when diff0=0 rise=@SETTLED_EDGE@
meas tran line_t4 when diff4=0 rise=@SETTLED_EDGE@
meas tran line_t8 when diff8=0 rise=@SETTLED_EDGE@
let rise0 = -1
let rise8 = -1
meas tran rise0 trig v(tp0) val=$&level_low rise=@SETTLED_EDGE@ targ v(tp0) val=$&level_high rise=@SETTLED_EDGE@
meas tran rise8 trig v(@LAST@) val=$&level_low rise=@SETTLED_EDGE@ targ v(@LAST@) val=$&level_high rise=@SETTLED_EDGE@
let delay_ps = 1e12 * (line_t8 - line_t0) / @TAPS@
let tap4_deg = 360 * (line_t4 - line_t0) / (line_t8 - line_t0) - 180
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
destroy all

* PREDICTION
* The sizer predicts that the stage delays td_predicted_ps at its VCN. The
* error is taken on the delay simulated there, and is 100 % when tap 8 does
* not cross inside the run.
alter vvcn dc = @VCN_PREDICTED@
tran @STEP@ @STOP@
let diff0 = v(tp0) - v(tn0)
let diff8 = v(@LAST@) - v(@LASTN@)
let predicted_t0 = -1
let predicted_t8 = -1
meas tran predicted_t0 when diff0=0 rise=2
meas tran predicted_t8 when diff8=0 rise=2
let delay_error_pct = 100
if predicted_t0 > 0
  if predicted_t8 > predicted_t0
    let simulated_ps = 1e12 * (predicted_t8 - predicted_t0) / @TAPS@
    let delay_error_pct = 100 * abs(td_predicted_ps - simulated_ps) / simulated_ps
  end
end
print delay_error_pct
destroy all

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
  echo note: tap 8 does not cross at the low end of VCN, fmin_mhz is an upper bound
end
print fmin_mhz
.endc
}]
}

# xschem heads the deck with the schematic's path. A testbench's first line
# is its title, so it gets one that names the bench.
proc tulkin::benches::title_deck {path title} {
    set lines [split [tulkin::util::read_file $path] \n]
    if {[string match {\*\* sch_path:*} [lindex $lines 0]]} {
        set lines [lreplace $lines 0 0 $title]
    } else {
        set lines [linsert $lines 0 $title]
    }
    tulkin::util::write_file $path [join $lines \n]
}
