namespace eval tulkin::devices {}

# Device models from the kit's gm/ID tables, shared by every cell's sizing

proc tulkin::devices::table {kit corner role} {
    return [tulkin::lookup::load $kit $corner $role]
}

proc tulkin::devices::corner_vdd {kit corner} {
    return [dict get [tulkin::kit::corner $kit $corner] vdd]
}

proc tulkin::devices::width {size} {
    return [expr {[dict get $size w] * [dict get $size nf]}]
}

# Saturated current at a gate voltage, with half the supply across the device
proc tulkin::devices::saturated_current {kit corner size vgs} {
    set vdd [corner_vdd $kit $corner]
    set table [table $kit $corner [dict get $size type]]
    set density [tulkin::lookup::value $table id_w l [dict get $size l] vgs $vgs vds [expr {$vdd / 2}]]
    return [expr {$density * [width $size]}]
}

proc tulkin::devices::gate_cap {kit corner size} {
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

proc tulkin::devices::drain_cap {kit corner size} {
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

# Resistance in the linear region, fully on
proc tulkin::devices::on_resistance {kit corner size} {
    set vdd [corner_vdd $kit $corner]
    set table [table $kit $corner [dict get $size type]]
    set vds [lindex [dict get $kit tables vds] 0]
    set l [dict get $size l]
    set current [expr {[tulkin::lookup::value $table id_w l $l vgs $vdd vds $vds] * [width $size]}]
    set conductance [expr {[tulkin::lookup::value $table gds_id l $l vgs $vdd vds $vds] * $current}]
    return [expr {1.0 / $conductance}]
}

proc tulkin::devices::current_sigma {kit corner size vgs} {
    set vdd [corner_vdd $kit $corner]
    set table [table $kit $corner [dict get $size type]]
    set gmid [tulkin::lookup::value $table gm_id l [dict get $size l] vgs $vgs vds [expr {$vdd / 2}]]
    return [expr {$gmid * [threshold_sigma $kit $size]}]
}

# Gate voltage of a saturated device that carries CURRENT, with half the
# supply across it
proc tulkin::devices::bias_voltage {kit corner size current} {
    set vdd [corner_vdd $kit $corner]
    set table [table $kit $corner [dict get $size type]]
    return [tulkin::lookup::vgs_for $table id_w [expr {$current / [width $size]}] l [dict get $size l] vds [expr {$vdd / 2}]]
}

# A column of the tables for that device at that bias
proc tulkin::devices::biased {kit corner size current column} {
    set vdd [corner_vdd $kit $corner]
    set table [table $kit $corner [dict get $size type]]
    set vgs [bias_voltage $kit $corner $size $current]
    return [tulkin::lookup::value $table $column l [dict get $size l] vgs $vgs vds [expr {$vdd / 2}]]
}

proc tulkin::devices::gm_id {kit corner size current} {
    return [biased $kit $corner $size $current gm_id]
}

# The kit's threshold mismatch over the whole gate area, times its own
# factor for short and narrow fingers where the kit has one. The factor
# takes the finger's width, because each finger draws its own offset.
proc tulkin::devices::threshold_sigma {kit size} {
    set device [tulkin::kit::device $kit [dict get $size type]]
    set avt [expr {[dict get $device avt_mv_um] * 1e-3}]
    set w [dict get $size w]
    set l [dict get $size l]
    set factor 1.0
    if {[dict exists $device avt_shape]} {
        set finger [dict create l $l w $w area [expr {$w * $l}]]
        foreach name {l w area} {
            lassign [dict get $device avt_shape $name] constant coefficient
            set factor [expr {$factor * ($constant + $coefficient / [dict get $finger $name])}]
        }
    }
    return [expr {$factor * $avt / sqrt([width $size] * $l)}]
}

# Fingers of at most the kit's finger width, on the kit's grid. A device of
# more than one finger gets an even count, so that its replica can take half.
proc tulkin::devices::fingers {kit type total l} {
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
