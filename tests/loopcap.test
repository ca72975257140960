source [file join [file dirname [file normalize [info script]]] common.tcl]

set sky130 [tulkin::kit::load sky130]
set sg13g2 [tulkin::kit::load sg13g2]
set work [file join $project build tests loopcap-[pid]]
file delete -force $work

# A sizing that holds only what the loop capacitor's views read
proc sized {kit capacitance} {
    set design [tulkin::cells::loopcap::size {} $kit [dict create loop [dict create capacitance $capacitance]]]
    return [dict create target dll500 taps 8 devices {} loopcap [dict get $design loopcap]]
}

proc femtofarads {value} {
    return [format %.3f [expr {$value * 1e15}]]
}

# The least footprint over every W on the grid and counts up to COUNTS,
# without the search's window: for each W the least L that reaches the
# capacitance is found by bisection.
proc exhaustive {kit capacitance counts} {
    set mim [dict get $kit mim]
    set grid [dict get $mim grid]
    set low [expr {int(round([dict get $mim side_min] / $grid))}]
    set high [expr {int(round([dict get $mim side_max] / $grid))}]
    set best Inf
    for {set count 1} {$count <= $counts} {incr count} {
        for {set k $low} {$k <= $high} {incr k} {
            set size [dict create w [expr {$k * $grid}] l [expr {$high * $grid}] count $count]
            if {[tulkin::cells::loopcap::capacitance $kit tt $size] < $capacitance} continue
            set below [expr {$low - 1}]
            set above $high
            while {$above - $below > 1} {
                set middle [expr {($above + $below) / 2}]
                dict set size l [expr {$middle * $grid}]
                if {[tulkin::cells::loopcap::capacitance $kit tt $size] >= $capacitance} {
                    set above $middle
                } else {
                    set below $middle
                }
            }
            dict set size l [expr {$above * $grid}]
            set best [expr {min($best, [tulkin::cells::loopcap::area $kit $size])}]
        }
    }
    return $best
}

# ARRAY
# SKY130 at tt: 2.0 fF/um2 and 0.15 fF/um, so a 30 um unit holds
# 2.0 * 900 + 0.3 * 60 = 1818 fF. For 1817 fF, 29.99 x 30 gives 1817.397 fF,
# while 29.98 x 30 and 29.99 x 29.99 give 1816.794 and 1816.790.
test loopcap-1 {just under one unit's largest capacitance takes one unit of the hand calculation} -body {
    set largest [tulkin::cells::loopcap::unit_capacitance $sky130 tt 30 30]
    list [femtofarads $largest] [tulkin::cells::loopcap::array $sky130 1817e-15]
} -result {1818.000 {w 29.99 l 30 count 1}}

# 1819 fF needs two units of at least 909.5 fF. A square one would be
# 21.18 um (909.893 fF), 2 * 22.78^2 = 1037.86 um2 with the spacing.
test loopcap-2 {just over one unit's largest capacitance takes two units, no larger than the square ones} -body {
    set size [tulkin::cells::loopcap::array $sky130 1819e-15]
    set area [tulkin::cells::loopcap::area $sky130 $size]
    list [dict get $size count] [expr {[tulkin::cells::loopcap::capacitance $sky130 tt $size] >= 1819e-15}] \
        [expr {$area <= 2 * 22.78 ** 2}] [expr {abs($area - [exhaustive $sky130 1819e-15 2]) < 1e-6}]
} -result {2 1 1 1}

# SG13G2 at tt: 1.5 fF/um2 and 0.04 fF/um, 1.5 * 900 + 0.08 * 60 = 1354.8 fF
# for a 30 um unit. For 1353.8 fF, 29.98 x 30 gives 1353.898 fF, 29.97 x 30
# and 29.98 x 29.99 give 1353.448.
test loopcap-3 {the count steps at one unit's largest capacitance on SG13G2 too} -body {
    set under [tulkin::cells::loopcap::array $sg13g2 1353.8e-15]
    set over [tulkin::cells::loopcap::array $sg13g2 1355.8e-15]
    list [femtofarads [tulkin::cells::loopcap::unit_capacitance $sg13g2 tt 30 30]] $under [dict get $over count] \
        [expr {abs([tulkin::cells::loopcap::area $sg13g2 $over] - [exhaustive $sg13g2 1355.8e-15 2]) < 1e-6}]
} -result {1354.800 {w 29.98 l 30 count 1} 2 1}

test loopcap-4 {the largest array is drawn, and just past it is refused with the largest} -body {
    set most [expr {8 * 1818e-15}]
    list [tulkin::cells::loopcap::array $sky130 $most] \
        [catch {tulkin::cells::loopcap::array $sky130 [expr {$most * 1.0001}]} message] $message
} -result {{w 30 l 30 count 8} 1 {loop capacitance 14.55 pF is over the largest array of kit sky130, 8 units of 30 um at 14.54 pF}}

test loopcap-5 {zero, negative and garbled capacitances are refused} -body {
    lmap value {0 -1e-12 2pF NaN {}} {
        catch {tulkin::cells::loopcap::array $sg13g2 $value} message
        set message
    }
} -result {{loop capacitance 0 F is not positive} {loop capacitance -1e-12 F is not positive} {loop capacitance '2pF' is not a number} {loop capacitance 'NaN' is not a number} {loop capacitance '' is not a number}}

test loopcap-6 {a kit without a MIM block fails} -body {
    tulkin::cells::loopcap::array [dict remove $sky130 mim] 1e-12
} -returnCodes error -result {kit sky130 has no mim.model}

test loopcap-7 {a garbled spacing in the kit fails} -body {
    set broken $sg13g2
    dict set broken mim spacing 1.8um
    tulkin::cells::loopcap::array $broken 1e-12
} -returnCodes error -result {kit sg13g2 has mim.spacing '1.8um', which is not a length}

# PREDICTION
# Three units of 20 x 10 um: area 200 um2 and perimeter 60 um each. On
# SG13G2 the model's TC1 and TC2 add 3.6e-6 * 98 + 2e-9 * 98^2 at 125 C and
# -3.6e-6 * 67 + 2e-9 * 67^2 at -40 C.
test loopcap-8 {the predictions at every corner are the hand calculation's} -body {
    set size {w 20 l 10 count 3}
    lmap kit [list $sky130 $sg13g2] {
        lmap corner {tt ss ff} {femtofarads [tulkin::cells::loopcap::capacitance $kit $corner $size]}
    }
} -result [list {1227.000 1387.176 1076.811} \
    [list 907.200 [format %.3f [expr {997.2 * (1 + 3.6e-6 * 98 + 2e-9 * 98 * 98)}]] \
        [format %.3f [expr {817.2 * (1 - 3.6e-6 * 67 + 2e-9 * 67 * 67)}]]]]

test loopcap-9 {a corner that the kit's MIM block does not hold fails} -body {
    tulkin::cells::loopcap::capacitance $sky130 sf {w 20 l 10 count 1}
} -returnCodes error -result {kit sky130 has no MIM capacitance at corner sf}

test loopcap-10 {an array without a count or with a garbled side fails} -body {
    list [catch {tulkin::cells::loopcap::capacitance $sky130 tt {w 20 l 10}} one] $one \
        [catch {tulkin::cells::loopcap::capacitance $sky130 tt {w 20u l 10 count 1}} two] $two
} -result {1 {the loop capacitor's array has no count} 1 {the loop capacitor's w '20u' is not a positive number}}

# SIZING
# 29.99 x 30 um has 899.7 um2 and 119.98 um of perimeter: at ss
# 2.23 * 899.7 + 0.2732 * 119.98 = 2039.11 fF, at ff
# 1.78 * 899.7 + 0.04895 * 119.98 = 1607.34 fF.
test loopcap-11 {the sizing stores the array, the capacitance asked for and each corner's prediction} -body {
    set design [tulkin::cells::loopcap::size {} $sky130 {devices {} predict {} loop {capacitance 1817e-15}}]
    list [dict get $design loopcap] [format %.1f [dict get $design predict loopcap_pf]]
} -result {{w 29.99 l 30 count 1 capacitance 1817e-15 predicted {tt 1.8174e-12 ss 2.03911e-12 ff 1.60734e-12}} 1.8}

test loopcap-12 {a design without the pump's loop capacitance fails and says where it comes from} -body {
    tulkin::cells::loopcap::size {} $sky130 {devices {} predict {}}
} -returnCodes error -result {the design holds no loop capacitance (loop.capacitance), which the charge pump's sizing sets}

test loopcap-13 {a negative or too large loop capacitance in the design fails} -body {
    lmap value {-2e-12 20e-12} {
        catch {tulkin::cells::loopcap::size {} $sg13g2 [dict create loop [dict create capacitance $value]]} message
        set message
    }
} -result {{loop capacitance -2e-12 F is not positive} {loop capacitance 20 pF is over the largest array of kit sg13g2, 8 units of 30 um at 10.84 pF}}

test loopcap-14 {the sizing file keeps the array for a target that lists the cell, and only then} -body {
    set design [tulkin::cells::loopcap::size {} $sky130 {devices {} predict {} bench {} loop {capacitance 2e-12}}]
    set target {name dll500 fref 500e6 taps 8 bits 3 cells loopcap}
    set path [file join [scratch_folder sizingfile] sizing.tcl]
    tulkin::util::write_file $path [tulkin::size::sizing_file $target $sky130 $design]
    set read [tulkin::size::load $path]
    dict set target cells stage
    list [expr {[dict get $read loopcap] eq [dict get $design loopcap]}] \
        [string first loopcap\ \{ [tulkin::size::sizing_file $target $sky130 $design]]
} -result {1 -1}

test loopcap-15 {the report gives the unit, count, area and each corner's capacitance} -body {
    set design [tulkin::cells::loopcap::size {} $sky130 {devices {} predict {} loop {capacitance 1817e-15}}]
    lindex [tulkin::cells::loopcap::report {} $sky130 $design] end
} -result {| 29.99 x 30 | 1 | 998 | 1.817 pF | 2.039 pF | 1.607 pF |}

# CORNER OF A DECK
proc picked {kit supply values} {
    set lines [list "* by corner" "v1 a 0 1" "r1 a 0 1k" ".control" "op" "let supply = $supply" \
        {*}[tulkin::benches::by_corner $kit picked $values] "print picked" ".endc" ".end"]
    set output [tulkin::util::ngspice [scratch_folder corner-[clock clicks]] [join $lines \n]]
    set value [expr {[regexp -line {^picked = (\S+)$} $output -> found] ? [format %g $found] : "none"}]
    return [list $value [regexp -line {^(error:|Error:)} $output]]
}

test loopcap-16 {the value of each corner is picked by its supply} -body {
    set values {tt 1 ss 2 ff 3}
    lmap kit [list $sky130 $sg13g2] {
        lmap corner {tt ss ff} {picked $kit [dict get $kit corners $corner vdd] $values}
    }
} -result {{{1 0} {2 0} {3 0}} {{1 0} {2 0} {3 0}}}

test loopcap-17 {a supply 0.9 mV off a corner picks it, and one 1.1 mV off every corner voids the run} -body {
    set values {tt 1 ss 2 ff 3}
    set result {}
    foreach corner {tt ss ff} {
        set vdd [dict get $sky130 corners $corner vdd]
        lappend result [picked $sky130 [expr {$vdd - 0.0009}] $values] \
            [picked $sky130 [expr {$vdd + 0.0011}] $values] [picked $sky130 [expr {$vdd - 0.0011}] $values]
    }
    set result
} -result {{1 0} {none 1} {none 1} {2 0} {none 1} {none 1} {3 0} {none 1} {none 1}}

test loopcap-18 {a missing, unknown or garbled corner value fails before the deck is written} -body {
    lmap values {{tt 1 ss 2} {tt 1 ss 2 ff 3 sf 4} {tt 1 ss 2 ff 3pF}} {
        catch {tulkin::benches::by_corner $sky130 picked $values} message
        set message
    }
} -result {{no value of picked at corner ff} {kit sky130 has no corner 'sf' for picked} {the value of picked at corner ff, '3pF', is not a number}}

test loopcap-19 {corners whose supplies a deck cannot tell apart fail} -body {
    set broken $sky130
    dict set broken corners ff vdd 1.801
    tulkin::benches::by_corner $broken picked {tt 1 ss 2 ff 3}
} -returnCodes error -result {corners tt and ff of kit sky130 have supplies within 2 mV, so a deck cannot tell them apart}

# SCHEMATIC AND BENCH
set folders {}
foreach kit [list $sky130 $sg13g2] {
    set name [dict get $kit name]
    set sizing [sized $kit 2e-12]
    set folder [scratch_folder schematic-$name]
    tulkin::schematic::build $sizing $kit $folder loopcap
    dict set folders $name [dict create folder $folder sizing $sizing \
        deck [lindex [tulkin::cells::loopcap::benches $sizing {} $kit $folder] 0]]
}

test loopcap-20 {the schematic holds one instance of the kit's MIM with its top plate on vcn} -body {
    lmap kit [list $sky130 $sg13g2] {
        set entry [dict get $folders [dict get $kit name]]
        set netlist [tulkin::xschem::read_netlist [file join [dict get $entry folder] spice dll500_loopcap.spice]]
        set elements [dict get $netlist dll500_loopcap elements]
        lassign [lindex $elements 0] element nodes model parameters
        list [dict get $netlist dll500_loopcap ports] [llength $elements] $nodes $model \
            [dict get $parameters m] [expr {$model eq [dict get $kit mim model]}]
    }
} -result {{{vcn vss} 1 {vcn vss} sky130_fd_pr__cap_mim_m3_1 2 1} {{vcn vss} 1 {vcn vss} cap_cmim 2 1}}

test loopcap-21 {the schematic's device line is the kit's instance template} -body {
    set entry [dict get $folders sg13g2]
    set text [tulkin::util::read_file [file join [dict get $entry folder] spice dll500_loopcap.spice]]
    set line [lsearch -inline -regexp [split $text \n] {^Xcloop }]
    list $line [tulkin::cells::loopcap::spice $sg13g2 cloop [tulkin::cells::loopcap::unit [dict get $entry sizing]] {vcn vss}]
} -result {{Xcloop vcn vss cap_cmim w=25.36e-6 l=26.18e-6 m=2} {xcloop vcn vss cap_cmim w=25.36u l=26.18u m=2}}

test loopcap-22 {the deck has its title, takes the supply from vdd, runs one thread and prints both figures} -body {
    set lines [split [tulkin::util::read_file [dict get $folders sky130 deck]] \n]
    list [string match "\\* tb_loopcap: dll500 loop capacitor on sky130,*" [lindex $lines 0]] \
        [lsearch -inline -glob $lines {Vvdd *}] [lsearch -inline -glob $lines {xdut *}] \
        [expr {[lsearch -exact $lines {set num_threads=1}] >= 0}] \
        [lsearch -all -inline -glob $lines {print *}] \
        [lsearch -all -inline -regexp $lines {(?i)^\s*\.(lib|temp|include|inc|subckt|options)\M}]
} -result {1 {Vvdd vdd 0 {vdd}} {xdut vcn vss dll500_loopcap} 1 {{print cap_pf} {print cap_error_pct}} {}}

test loopcap-23 {a sizing without the array or its predictions fails} -body {
    set sizing [dict get $folders sky130 sizing]
    set folder [scratch_folder nobench]
    list [catch {tulkin::cells::loopcap::benches [dict remove $sizing loopcap] {} $sky130 $folder} one] $one \
        [catch {tulkin::cells::loopcap::benches [dict set sizing loopcap predicted ss -1] {} $sky130 $folder} two] $two
} -result {1 {sizing has no loopcap (run tulkin size with the charge pump's loop capacitance)} 1 {sizing has a bad loopcap prediction '-1' at ss}}

# SECOND SIMULATION
# The bench on the schematic netlist, with the kit's capacitor models at
# each corner: at tt its error against the prediction is the test, at ss
# and ff it shows which way the passives move.
set runs {}
foreach kit [list $sky130 $sg13g2] {
    set name [dict get $kit name]
    set entry [dict get $folders $name]
    set body [join [lrange [split [tulkin::util::read_file [dict get $entry deck]] \n] 1 end] \n]
    foreach corner {tt ss ff} {
        set settings [tulkin::kit::corner $kit $corner]
        set header [list "* loop capacitor bench on the schematic at $corner" \
            ".lib [dict get $kit mim models library] [dict get $kit mim models sections $corner]" \
            ".temp [dict get $settings temp]" ".param vdd=[dict get $settings vdd]" \
            ".include [file join [dict get $entry folder] spice dll500_loopcap.spice]"]
        lappend runs [file join [dict get $entry folder] runs $corner] "[join $header \n]\n$body\n"
    }
}
tulkin::util::ngspice_parallel $runs 3
set simulated {}
foreach kit [list $sky130 $sg13g2] {
    foreach corner {tt ss ff} {
        set output [tulkin::util::read_file [file join [dict get $folders [dict get $kit name] folder] runs $corner run.out]]
        foreach figure {cap_pf cap_error_pct} {
            if {[regexp -line "^$figure = (\\S+)$" $output -> value]} {
                dict set simulated [dict get $kit name] $corner $figure $value
            }
        }
    }
}

test loopcap-24 {at tt the schematic's simulated capacitance is the prediction within 3 %} -body {
    lmap kit {sky130 sg13g2} {
        set error [dict get $simulated $kit tt cap_error_pct]
        expr {abs($error) < 3 ? "ok" : "$kit $error %"}
    }
} -result {ok ok}

test loopcap-25 {ss holds more than ff, in the prediction as in the kit's models} -body {
    lmap kit [list $sky130 $sg13g2] {
        set name [dict get $kit name]
        set size [tulkin::cells::loopcap::unit [dict get $folders $name sizing]]
        list [expr {[dict get $simulated $name ss cap_pf] > [dict get $simulated $name ff cap_pf]}] \
            [expr {[tulkin::cells::loopcap::capacitance $kit ss $size] > [tulkin::cells::loopcap::capacitance $kit ff $size]}] \
            [expr {abs([dict get $simulated $name ss cap_error_pct]) < 3 && abs([dict get $simulated $name ff cap_error_pct]) < 3}]
    }
} -result {{1 1 1} {1 1 1}}

# LAYOUT
proc drawn {kit capacitance} {
    set folder [file join $::work [dict get $kit name]]
    set cells [tulkin::layout::draw [sized $kit $capacitance] $kit $folder loopcap]
    set devices {}
    foreach line [split [tulkin::layout::extract $kit $folder dll500_loopcap] \n] {
        if {[regexp {^X\S* (\S+) (\S+) (\S+) l=(\S+) w=(\S+)$} $line -> top bottom model l w]} {
            lappend devices [list $top $bottom $model [tulkin::layout::um $w] [tulkin::layout::um $l]]
        }
    }
    return [list [dict keys $cells] [lsort -unique $devices] [llength $devices]]
}

test loopcap-26 {the drawn units extract with the sizing's sides, top plate on vcn, on both kits} -body {
    list [drawn $sky130 2e-12] [drawn $sg13g2 2e-12]
} -result {{dll500_loopcap {{vcn vss sky130_fd_pr__cap_mim_m3_1 21.81 22.62}} 2} {dll500_loopcap {{vcn vss cap_cmim 25.36 26.18}} 2}}

test loopcap-27 {a side off the grid, past the kit's largest or a count over the largest array fails} -body {
    set view {name dll500_loopcap cell loopcap}
    lmap size {{w 21.815 l 22.62 count 2} {w 30.01 l 30 count 1} {w 30 l 30 count 9}} {
        catch {tulkin::cells::loopcap::layout $view [dict create target dll500 loopcap $size] $sky130} message
        set message
    }
} -result {{loop capacitor w 21.815 is off the 0.01 um grid} {loop capacitor w 30.01 is outside the kit's 2.0 to 30.0 um} {loop capacitor count '9' is not a count from 1 to 8}}

file delete -force $work {*}$scratch
cleanupTests
