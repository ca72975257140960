namespace eval tulkin::kd {
    # Stage delays in one period of a locked line
    variable stages 8
    # Bisection steps of the VCN search
    variable steps 13
    # Periods before the measured edge
    variable settle 6
    variable columns {vcn td_ps it_ua cl_ff kd slew_mv_ps}
}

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
proc tulkin::kd::deck {kit corner delays} {
    variable stages
    variable steps
    variable settle
    set values [tulkin::kit::corner $kit $corner]
    set vdd [dict get $values vdd]
    set stage [dict get $kit kd_stage]
    set external [expr {[node_load $kit] * 1e-15}]
    set first [expr {$stages * [lindex $delays 0] * 1e-12}]
    set lines [list "* k_d of one stage driving another at $corner" \
        [tulkin::netlist::model_library $kit $corner] \
        ".temp [dict get $values temp]" \
        [tulkin::netlist::stage $kit kd_stage $stage] \
        "vsupply vdd 0 $vdd" \
        "vground vss 0 0" \
        "vcontrol vcn 0 $vdd" \
        [tulkin::netlist::replica $kit $stage replica] \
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
    foreach delay $delays {
        set target [expr {$delay * 1e-12}]
        set cycle [expr {$stages * $target}]
        set width [expr {$cycle / 2 - 50e-12}]
        set risen [expr {0.5e-9 + $settle * $cycle}]
        set fallen [expr {0.5e-9 + ($settle - 0.5) * $cycle}]
        set stop [expr {0.5e-9 + ($settle + 1.5) * $cycle}]
        set step [expr {max(2e-12, $cycle / 1000)}]
        set run [list "tran $step $stop" \
            "let da = v(ap) - v(an)" "let db = v(bp) - v(bn)" \
            "let ar = -1" "let br = -1" "let af = -1" "let bf = -1" \
            "meas tran ar when da=0 rise=1 td=$risen" "meas tran br when db=0 rise=1 td=$risen" \
            "meas tran af when da=0 fall=1 td=$fallen" "meas tran bf when db=0 fall=1 td=$fallen"]
        lappend lines "alter @vinp\[pulse\] = \[ 0 $vdd 0.5n 50p 50p $width $cycle \]" \
            "alter @vinn\[pulse\] = \[ $vdd 0 0.5n 50p 50p $width $cycle \]" \
            "set vcn_low = 0" "set vcn_high = $vdd" \
            "repeat $steps" \
            "let vcn_try = (\$vcn_low + \$vcn_high) / 2" \
            "alter vcontrol dc = \$&vcn_try" \
            {*}$run \
            "let too_slow = 1" \
            "if ar > 0" "if br > ar" "if br - ar < $target" "if af > 0" "if bf > af" "if bf - af < $target" \
            "let too_slow = 0" "end" "end" "end" "end" "end" "end" \
            "if too_slow > 0" "set vcn_low = \$&vcn_try" "else" "set vcn_high = \$&vcn_try" "end" \
            "destroy all" \
            "end" \
            "let vcn_found = \$vcn_high" \
            "alter vcontrol dc = \$&vcn_found" \
            {*}$run \
            "let edge = -1" \
            "meas tran edge trig db val=[expr {-0.6 * $vdd}] rise=1 td=$risen targ db val=[expr {0.6 * $vdd}] rise=1 td=$risen" \
            "let rising = br - ar" "let falling = bf - af" \
            "echo point \$&vcn_found \$&rising \$&falling \$&edge" \
            "destroy all"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Load on a tap outside the line, in fF: the tap buffer, the multiplexer
# input and the tap wire to them. The testbench adds it as a capacitor.
proc tulkin::kd::external_load {kit} {
    set sizing [dict get $kit sizing]
    return [expr {[dict get $sizing tap_buffer_ff] + [dict get $sizing multiplexer_ff] + [dict get $sizing tap_wire_ff]}]
}

# Everything on a stage output but its devices, in fF: the external load and
# the stage's own wiring, which extraction adds to the drawn line.
proc tulkin::kd::node_load {kit} {
    return [expr {[external_load $kit] + [dict get $kit sizing stage_wire_ff]}]
}

proc tulkin::kd::delays {kit} {
    return [dict get $kit tables kd_delays_ps]
}

# VCN, delay and edge time (the differential output from -60 to +60 % of the
# supply, a 20 to 80 % edge on each side), in seconds, from the "point" lines
# of a run, sorted by VCN. Targets faster than the stage can go all end at the
# top of the search, and only one of them is kept.
proc tulkin::kd::parse {output where} {
    set result {}
    foreach line [split $output \n] {
        if {![string match "point *" $line]} continue
        if {[llength $line] != 5} {
            error "$where: unreadable line '$line'"
        }
        foreach value [lrange $line 1 end] {
            if {![string is double -strict $value]} {
                error "$where: unreadable line '$line'"
            }
        }
        lassign $line -> vcn rising falling edge
        if {$rising <= 0 || $falling <= 0 || $edge <= 0} {
            error "$where: a delay or edge time was not measured at vcn $vcn"
        }
        lappend result [list $vcn [expr {($rising + $falling) / 2.0}] $edge]
    }
    set sorted {}
    set last -Inf
    foreach point [lsort -real -index 0 $result] {
        if {[lindex $point 0] - $last > 1e-3} {
            lappend sorted {*}$point
            set last [lindex $point 0]
        }
    }
    if {[llength $sorted] < 6} {
        error "$where: fewer than two measured delay points in the run"
    }
    return $sorted
}

# k_d = t_d * I_T / (C_L * VDD), with I_T and C_L from the tables in the
# sizer's own terms, so that its prediction uses k_d exactly as measured.
proc tulkin::kd::row {kit corner vcn delay edge} {
    set vdd [dict get [tulkin::kit::corner $kit $corner] vdd]
    set stage [dict get $kit kd_stage]
    set current [tulkin::size::tail_current $kit $corner [dict get $stage tail] $vcn]
    set load [tulkin::size::output_load $kit $corner $stage [node_load $kit]]
    set kd [expr {$delay * $current / ($load * $vdd)}]
    set slew [expr {0.6 * $vdd / $edge * 1e-9}]
    return [list $vcn [expr {$delay * 1e12}] [expr {$current * 1e6}] [expr {$load * 1e15}] $kd $slew]
}

proc tulkin::kd::table_path {kit corner} {
    return [file join [tulkin::util::build_dir [dict get $kit name] tables] kd_$corner.tsv]
}

proc tulkin::kd::build {kit} {
    variable columns
    set runs [tulkin::util::build_dir [dict get $kit name] tables runs]
    set jobs {}
    foreach corner [dict keys [dict get $kit corners]] {
        lappend jobs [file join $runs kd_$corner] [deck $kit $corner [delays $kit]]
    }
    tulkin::util::ngspice_parallel $jobs 3
    foreach corner [dict keys [dict get $kit corners]] {
        set folder [file join $runs kd_$corner]
        set output [tulkin::util::read_file [file join $folder run.out]]
        set points [parse $output $folder]
        set lines [list "# generated by tulkin tables [dict get $kit name]: k_d of the kit's reference stage at $corner" [join $columns \t]]
        foreach {vcn delay edge} $points {
            lappend lines [join [lmap value [row $kit $corner $vcn $delay $edge] {format %.6g $value}] \t]
        }
        tulkin::util::write_file [table_path $kit $corner] "[join $lines \n]\n"
    }
}

# The table as a list of rows, each a dict of the columns.
proc tulkin::kd::read {path} {
    variable columns
    if {![file exists $path]} {
        error "no k_d table $path (run tulkin tables first)"
    }
    set rows {}
    set number 0
    set header 0
    foreach line [split [tulkin::util::read_file $path] \n] {
        incr number
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [split $line \t]
        if {!$header} {
            if {$fields ne $columns} {
                error "$path:$number: expected the column line '[join $columns]'"
            }
            set header 1
            continue
        }
        if {[llength $fields] != [llength $columns]} {
            error "$path:$number: expected [llength $columns] fields"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "$path:$number: '$field' is not a number"
            }
        }
        set row {}
        foreach column $columns field $fields {
            dict set row $column $field
        }
        if {[llength $rows] && [dict get $row it_ua] <= [dict get [lindex $rows end] it_ua]} {
            error "$path:$number: tail current does not rise"
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        error "$path: fewer than two rows"
    }
    return $rows
}

# Linear in the tail current between stored points, and an error outside
# them. k_d follows the current rather than VCN, so that it carries over to a
# tail of other width and length.
proc tulkin::kd::at {rows current {column kd}} {
    set microamps [expr {$current * 1e6}]
    set first [dict get [lindex $rows 0] it_ua]
    set last [dict get [lindex $rows end] it_ua]
    if {$microamps < $first || $microamps > $last} {
        error [format "%s asked at %.4g uA, outside the stored %.4g to %.4g uA" $column $microamps $first $last]
    }
    foreach low [lrange $rows 0 end-1] high [lrange $rows 1 end] {
        set x0 [dict get $low it_ua]
        set x1 [dict get $high it_ua]
        if {$microamps <= $x1} {
            set fraction [expr {($microamps - $x0) / ($x1 - $x0)}]
            return [expr {[dict get $low $column] + $fraction * ([dict get $high $column] - [dict get $low $column])}]
        }
    }
}

proc tulkin::kd::least {rows} {
    return [tcl::mathfunc::min {*}[lmap row $rows {dict get $row kd}]]
}
