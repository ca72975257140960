namespace eval tulkin::lookup {}
