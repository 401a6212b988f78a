# tclsh tests/routecheck.tcl ROUTE_METRICS_JSON
# The detailed router's own count of DRC violations, read from the flow's
# metrics: it must be there and be zero.
set f [lindex $argv 0]
if {![file exists $f]} { puts "FAIL no route metrics $f"; exit 1 }
set fh [open $f]; set t [read $fh]; close $fh
if {![regexp {"detailedroute__route__drc_errors": (\d+)} $t -> n]} { puts "FAIL no final router DRC count in $f"; exit 1 }
regexp {"detailedroute__route__wirelength": (\d+)} $t -> wl
if {$n != 0} { puts "FAIL the router left $n DRC violations"; exit 1 }
puts "PASS router: 0 DRC violations, [expr {[info exists wl] ? $wl : "?"}] um of wire"
