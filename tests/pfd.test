source [file join [file dirname [file normalize [info script]]] common.tcl]

proc built {kitName} {
    set folder [file join $::project build $kitName dll500]
    return [dict create kit [tulkin::kit::load $kitName] sizing [tulkin::size::load [file join $folder sizing.tcl]] folder $folder]
}

# PRIMING AND SENSE
# rst is held for 1 ns while tap 0 runs, then released. The primed DN
# pairs with the first edge of tap 0 after it, and tap 8 starts one period
# later and 100 ps behind tap 0, so every later pair gives a wider UP.
proc primed_deck {vdd} {
    return [join [list \
        "xdut ref fb rst up dn vdd vss dll500_pfd" \
        "Vvdd vdd 0 {vdd}" "Vvss vss 0 0" \
        "Vrst rst vss pwl(0 {vdd} 1n {vdd} 1.05n 0)" \
        "Vref ref vss pulse(0 {vdd} 0.3n 50p 50p 0.95n 2n)" \
        "Vfb fb vss pulse(0 {vdd} 4.4n 50p 50p 0.95n 2n)" \
        "Cup up vss 3f" "Cdn dn vss 3f" \
        ".control" "set num_threads=1" "tran 1p 9n" \
        "meas tran up_held find v(up) at=0.95n" "meas tran dn_held find v(dn) at=0.95n" \
        "meas tran up_width trig v(up) val=[expr {$vdd / 2}] rise=1 td=6.2n targ v(up) val=[expr {$vdd / 2}] fall=1 td=6.2n" \
        "meas tran dn_width trig v(dn) val=[expr {$vdd / 2}] rise=1 td=6.2n targ v(dn) val=[expr {$vdd / 2}] fall=1 td=6.2n" \
        ".endc"] \n]
}

foreach kitName {sky130 sg13g2} {
    test pfd-1-$kitName "$kitName: while rst is held the tap-8 half is set and the tap-0 half cleared" -body {
        set built [built $kitName]
        set vdd [dict get [dict get $built kit] vdd]
        set values [run_deck [dict get $built kit] tt [list [file join [dict get $built folder] spice dll500_pfd.spice]] \
            [primed_deck $vdd] [scratch_folder pfd-primed-$kitName]]
        list [expr {[dict get $values up_held] < 0.1 * $vdd}] [expr {[dict get $values dn_held] > 0.9 * $vdd}] \
            [expr {[dict get $values up_width] - [dict get $values dn_width] > 80e-12}]
    } -result {1 1 1}
}

# RESET PULSE
test pfd-2 {the predicted reset pulse against the bench on the schematic at tt, within 30 %} -body {
    set result {}
    foreach kitName {sky130 sg13g2} {
        set built [built $kitName]
        set values [run_bench [dict get $built kit] tt [file join [dict get $built folder] benches pfd.spice] \
            [list [file join [dict get $built folder] spice dll500_pfd.spice]] [scratch_folder pfd-bench-$kitName]]
        set predicted [dict get $built sizing predict reset_ps]
        set error [expr {[dict get $values reset_ps] / $predicted - 1}]
        lappend result [expr {abs($error) <= 0.3}]
    }
    set result
} -result {1 1}

test pfd-3 {a hand calculation of one gate delay of the reset path: rstb at tt on SKY130} -body {
    # Two 10.08 um NMOS in series pull rstb, which carries both 11.34 um
    # pull-up gates, the NAND's own drains and 8 fF of wire, to half of 1.8 V.
    set kit [tulkin::kit::load sky130]
    set devices [tulkin::cells::pfd::sizes $kit]
    set stages [tulkin::cells::pfd::reset_stages $kit tt $devices 3e-15]
    set nand [dict get $devices pfd_nand_n]
    set pull [dict get $devices pfd_pull_p]
    set current [expr {[tulkin::devices::saturated_current $kit tt $nand 1.8] / 2}]
    set charge [expr {(2 * [tulkin::devices::gate_cap $kit tt $pull] + [tulkin::devices::drain_cap $kit tt $nand] \
        + 2 * [tulkin::devices::drain_cap $kit tt [dict get $devices pfd_nand_p]] + 8e-15) * 0.9}]
    list [tulkin::devices::width $nand] [tulkin::devices::width $pull] [expr {abs([dict get $stages rstb] / ($charge / $current) - 1) < 1e-9}]
} -result {10.08 11.34 1}

test pfd-4 {reset pulses just inside the window pass} -body {
    tulkin::cells::pfd::reset_check {tt 86e-12 ss 149.9e-12 ff 50.1e-12}
} -result {}

test pfd-5 {a reset pulse just over 150 ps is refused with its corner} -body {
    tulkin::cells::pfd::reset_check {tt 86e-12 ss 150.1e-12 ff 60e-12}
} -returnCodes error -result {predicted reset pulse 150.1 ps at ss is outside 50 to 150 ps}

test pfd-6 {a reset pulse just under 50 ps is refused with its corner} -body {
    tulkin::cells::pfd::reset_check {tt 86e-12 ss 140e-12 ff 49.9e-12}
} -returnCodes error -result {predicted reset pulse 49.9 ps at ff is outside 50 to 150 ps}

test pfd-7 {both halves carry the same devices in the same roles, so that they load their nodes alike} -body {
    set roles {}
    foreach {name role drain gate source bulk} [tulkin::cells::pfd::topology] {
        dict lappend roles [string range $name 0 1] $role
    }
    list [expr {[dict get $roles mu] eq [dict get $roles md]}] [llength [dict get $roles mu]]
} -result {1 13}

test pfd-8 {the bench needs the pump's input as its load} -body {
    tulkin::cells::pfd::benches {target dll500 bench {}} {fref 500e6} [tulkin::kit::load sky130] [scratch_folder pfd-missing]
} -returnCodes error -result {sizing has no bench.pfd_load_ff}

foreach folder $scratch {
    file delete -force $folder
}
cleanupTests
