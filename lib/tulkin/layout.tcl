namespace eval tulkin::layout {}
