# tclsh tests/tools.tcl TOOL...  -- one clear line per tool missing from PATH.
set missing {}
foreach t $argv { if {[auto_execok $t] eq ""} { lappend missing $t } }
foreach t $missing { puts stderr "orvane: required tool '$t' is not on PATH" }
exit [expr {[llength $missing] > 0}]
