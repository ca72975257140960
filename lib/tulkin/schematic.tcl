namespace eval tulkin::schematic {}
