namespace eval tulkin::tables {}
