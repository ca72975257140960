# usage: tclsh studies/mismatch_weights.tcl KIT TARGET
# Prints the mismatch_weights that make the sizer's terms equal those that
# tulkin offsets measured on the target's extracted line, for the kit file.
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require tulkin

# The weight of each device: its measured share of the stage delay over its
# form and threshold sigma. A stage's delay moves tap N/2 by 180/N deg per
# unit, and the table holds deg per mV.
proc weights {kit sizing kdRows offsets} {
    set taps [dict get $sizing taps]
    set devices [dict get $sizing devices]
    set lock [dict create current [expr {[dict get $sizing predict it_ua] * 1e-6}] delay [expr {[dict get $sizing predict td_ps] * 1e-12}]]
    set result {}
    foreach {name role drain gate source bulk} $tulkin::cells::stage::topology {
        if {![dict exists $offsets $name]} {
            error "the offset table has no device $name"
        }
        set perVolt [expr {abs([dict get $offsets $name deg_per_mv]) * 1e3 * $taps / 180.0}]
        set form [tulkin::cells::stage::form $kit $role $devices $lock $kdRows]
        dict set result $name [expr {$perVolt / $form}]
    }
    return $result
}

if {[info script] ne $::argv0} return

lassign $argv kitName targetName
set kit [tulkin::kit::load $kitName]
set folder [file join $tulkin::home build $kitName $targetName]
set sizing [tulkin::size::load [file join $folder sizing.tcl]]
set kdRows [tulkin::kd::read [tulkin::kd::table_path $kit $targetName tt]]
set offsets [tulkin::offsets::read [tulkin::offsets::path $kit $targetName]]
puts "mismatch_weights \{"
dict for {name weight} [weights $kit $sizing $kdRows $offsets] {
    puts [format "    %-5s %.3g" $name $weight]
}
puts "\}"
