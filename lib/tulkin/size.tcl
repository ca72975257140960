namespace eval tulkin::size {}
