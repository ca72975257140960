# The line bench's former search of VCN, a bisection over many runs, kept to
# check the one-run loop against a second simulation.
namespace eval line_search {
    variable search_steps 8
    variable trim_steps 6
    variable settled 20
    variable step 10e-12
    variable edge 50e-12
    variable start 100e-12
    variable window 1.75
}

# Sources, tap loads and the search, for a line cell CELL that the caller
# supplies with its models and the parameter vdd
proc line_search::deck {sizing target cell} {
    variable edge
    variable start
    set taps [dict get $sizing taps]
    set period [expr {1.0 / [dict get $target fref]}]
    set high [expr {$period / 2 - $edge}]
    set nets [tulkin::cells::line::loaded_outputs $taps]
    set lines [list "xdut inp inn vcn vdd vss [join $nets] $cell" \
        "Vvdd vdd 0 {vdd}" \
        "Vvss vss 0 0" \
        "Vvcn vcn vss [dict get $sizing bench vcn_predicted]" \
        [format "Vinp inp vss pulse(0 {vdd} %g %g %g %g %g)" $start $edge $edge $high $period] \
        [format "Vinn inn vss pulse({vdd} 0 %g %g %g %g %g)" $start $edge $edge $high $period]]
    foreach net $nets {
        lappend lines "C$net $net vss [dict get $sizing bench tap_load_ff]f"
    }
    lappend lines [control $sizing $target] ".end"
    return [join $lines \n]
}

# One bisection of VCN between the string variables vcn_low and vcn_high. A
# run whose last tap does not cross on the given edge, or crosses a period or
# more after tap 0, counts as too slow.
proc line_search::bisection {name steps step stop edge last lastn} {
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
end}]
}

proc line_search::control {sizing target} {
    variable search_steps
    variable trim_steps
    variable settled
    variable step
    variable start
    variable window
    set taps [dict get $sizing taps]
    set half [expr {$taps / 2}]
    set period [expr {1.0 / [dict get $target fref]}]
    set edge_time [expr {$start + $period}]
    set stop [expr {$edge_time + $window * $period}]
    set settled_stop [expr {$edge_time + ($settled + $window) * $period}]
    set margin [dict get $sizing bench vcn_margin]
    set values [dict create \
        @STEP@ [format %g $step] \
        @SETTLED_STOP@ [format %g $settled_stop] \
        @SETTLED_EDGE@ [expr {$settled + 2}] \
        @PERIOD@ [format %g $period] \
        @TAPS@ $taps \
        @LAST@ tp$taps \
        @LASTN@ tn$taps \
        @HALF@ tp$half \
        @HALFN@ tn$half \
        @MARGIN@ $margin \
        @SEARCH@ [bisection step $search_steps [format %g $step] [format %g $stop] 2 tp$taps tn$taps] \
        @TRIM@ [bisection trim $trim_steps [format %g $step] [format %g $settled_stop] [expr {$settled + 2}] tp$taps tn$taps]]
    return [string map $values {
.control
let period = @PERIOD@
save v(vdd) v(tp0) v(tn0) v(@HALF@) v(@HALFN@) v(@LAST@) v(@LASTN@)

* VCN SEARCH
* A short search on the second period, then a bisection of settled runs from
* 5 mV under to 30 mV over the VCN found. The figures are taken at the fast
* end of the last bracket.
op
let supply = v(vdd)
let vcn_top = supply - @MARGIN@
set vcn_top = "$&vcn_top"
destroy all
set vcn_low = @MARGIN@
set vcn_high = $vcn_top
@SEARCH@
let vcn_found = ($vcn_low + $vcn_high) / 2
let trim_low = vcn_found - 0.005
let trim_high = vcn_found + 0.03
set vcn_low = "$&trim_low"
set vcn_high = "$&trim_high"
@TRIM@
let vcn_v = $vcn_high
if vcn_v > $vcn_top
  let vcn_v = $vcn_top
end

* FIGURES
alter vvcn dc = $&vcn_v
tran @STEP@ @SETTLED_STOP@
let diff0 = v(tp0) - v(tn0)
let diff4 = v(@HALF@) - v(@HALFN@)
let diff8 = v(@LAST@) - v(@LASTN@)
meas tran line_t0 when diff0=0 rise=@SETTLED_EDGE@
meas tran line_t4 when diff4=0 rise=@SETTLED_EDGE@
meas tran line_t8 when diff8=0 rise=@SETTLED_EDGE@
let delay_ps = 1e12 * (line_t8 - line_t0) / @TAPS@
let tap4_deg = 360 * (line_t4 - line_t0) / (line_t8 - line_t0) - 180
print delay_ps
print tap4_deg
print vcn_v
.endc}]
}
