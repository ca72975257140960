namespace eval tulkin::benches {}

proc tulkin::benches::run {target kit} {
    set targetName [dict get $target name]
    set kitName [dict get $kit name]
    set sizing [tulkin::size::load [tulkin::size::path $targetName $kitName]]
    build $sizing $target $kit [tulkin::util::build_dir $kitName $targetName]
}

# Every cell writes its own benches, and the deck paths are returned.
proc tulkin::benches::build {sizing target kit folder} {
    set cells [dict get $target cells]
    tulkin::cells::check $cells
    set decks {}
    foreach cell $cells {
        lappend decks {*}[tulkin::cells::${cell}::benches $sizing $target $kit $folder]
    }
    return $decks
}
