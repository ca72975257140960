namespace eval tulkin::benches {}
