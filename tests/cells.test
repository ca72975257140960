source [file join [file dirname [file normalize [info script]]] common.tcl]

set sizing [tulkin::size::load [file join $cases sizing_dll500_sky130.tcl]]

test cells-1 {the stage and the line emit the stage cell and the line, in the target's order} -body {
    lmap view [tulkin::cells::views $sizing {stage line}] {list [dict get $view name] [dict get $view cell]}
} -result {{dll500_stage stage} {dll500_line line}}

test cells-2 {a cell named twice in the list fails} -body {
    tulkin::cells::views $sizing {stage line stage}
} -returnCodes error -result {cell dll500_stage is emitted twice, the second time by stage}

test cells-3 {a stage at the sizing's devices is the stage cell, and one at other sizes a cell of its own} -body {
    set cells [dict create dll500_stage [tulkin::cells::stage::pick [dict get $sizing devices]]]
    set halved [dict get $sizing devices]
    dict set halved tail w 4.000
    list [tulkin::cells::line::cell_name dll500 [dict get $sizing devices] cells] \
        [tulkin::cells::line::cell_name dll500 $halved cells] \
        [tulkin::cells::line::cell_name dll500 $halved cells] [dict keys $cells]
} -result {dll500_stage dll500_stage_v1 dll500_stage_v1 {dll500_stage dll500_stage_v1}}

test cells-4 {every stage of the row is the stage cell when all share the sizing's devices} -body {
    lsort -unique [lmap instance [tulkin::cells::line::instances $sizing] {dict get $instance cell}]
} -result dll500_stage

test cells-5 {every cell file defines the procedures that the steps call} -body {
    set missing {}
    foreach cell [tulkin::cells::known] {
        foreach procedure {size report views schematic layout benches} {
            if {[info commands ::tulkin::cells::${cell}::$procedure] eq ""} {
                lappend missing ${cell}::$procedure
            }
        }
    }
    set missing
} -result {}

cleanupTests
