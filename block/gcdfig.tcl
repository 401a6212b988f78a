# tclsh block/gcdfig.tcl run LOGDIR OUT | report REPORT OUT
# ORFS's gcd: one run's figures as a result dict for tests/cases/targets.txt
# (wire um, area um^2, power mW, iters): routed wire, standard-cell area,
# total power at typ and detailed-route iterations.
#   run     from OpenROAD-flow-scripts' metrics of a run (LOGDIR: its
#           logs folder): the `ours` run the gate routes.  The detailed
#           route's CPU seconds go to stderr (the build log), never into
#           the dict: a run time is no limit.
#   report  from the `kit alone` column of reports/gcd.md as committed:
#           `make` writes it from its kit-only run, which the gate does not
#           repeat (it depends on the kit, the flow, block/gcd.mk and the
#           fixture alone, none of them this library)
# Prints PASS with the figures and writes OUT; or UNDECIDED naming the
# file and what it cannot read there (a file missing, empty or cut short,
# a metric, a column or a row absent, a figure not in its unit, a table
# line that is not a row of the table), and writes nothing.  A figure it
# cannot read is no figure: it is never taken as 0.
lassign $argv mode src out
source [file join [file dirname [file dirname [file normalize [info script]]]] tests checker.tcl]
if {[llength $argv] != 3} { undecided "usage: gcdfig.tcl run LOGDIR OUT | report REPORT OUT" }
set d [dict create]
switch -- $mode {
    run {
        set json {}
        foreach file {5_2_route.json 6_report.json} {
            set f [file join $src $file]
            set t [textfile $f "metrics file" -partial]
            # one JSON object: a cut file does not close it
            if {[string index [string trim $t] 0] ne "\{" || [string index [string trim $t] end] ne "\}"} { undecided "gcd: metrics file $f is not one JSON object (cut short?)" }
            dict set json $file $t
        }
        foreach {key file metric scale} {
            wire  5_2_route.json  detailedroute__route__wirelength       1
            area  6_report.json   finish__design__instance__area__stdcell 1
            power 6_report.json   finish__power__total                    1e3
        } {
            set f [file join $src $file]
            if {![regexp "\"$metric\": (\[-0-9.eE+\]+)\\s*\[,\}\]" [dict get $json $file] -> v] || ![string is double -strict $v]} { undecided "gcd: $f has no number $metric" }
            dict set d $key [expr {$v * $scale}]
        }
        set its [regexp -all -inline {"detailedroute__route__drc_errors__iter:\d+"} [dict get $json 5_2_route.json]]
        if {![llength $its]} { undecided "gcd: [file join $src 5_2_route.json] names no detailed-route iteration" }
        dict set d iters [llength $its]
        set rl [file join $src 5_2_route.log]
        if {[file exists $rl] && [regexp {CPU time: user ([0-9.]+) sys ([0-9.]+)} [textfile $rl "route log" -partial] -> u s]} {
            puts stderr "orvane: [file tail [file dirname $src]]: detailed route [format %.0f [expr {$u + $s}]] s CPU"
        }
    }
    report {
        set t [textfile $src report -partial]
        if {[string index $t end] ne "\n"} { undecided "gcd: report $src ends in the middle of a line (cut short)" }
        # the figure table (block/gcdreport.tcl): its header (first cell
        # "figure"), a rule, then one row a line, each of the header's
        # width, ended by a blank line
        set lines [split $t \n]
        set h [lsearch -regexp $lines {^\|\s*figure\s*\|}]
        if {$h < 0} { undecided "gcd: report $src has no figure table (a header '| figure |')" }
        set cells {l {lmap x [split [string trim [string trim $l] |] |] {string trim $x}}}
        set head [apply $cells [lindex $lines $h]]
        set col [lsearch -exact $head "kit alone"]
        if {$col < 0} { undecided "gcd: report $src has no column 'kit alone'" }
        if {![regexp {^\|(-+\|)+$} [string trim [lindex $lines $h+1]]]} { undecided "gcd: report $src line [expr {$h + 2}]: no rule under the figure table's header" }
        set rows [dict create]
        for {set i [expr {$h + 2}]} {[string index [lindex $lines $i] 0] eq "|"} {incr i} {
            set f [apply $cells [lindex $lines $i]]
            if {[llength $f] != [llength $head] || [lindex $f 0] eq ""} { undecided "gcd: report $src line [expr {$i + 1}] is not a row of the figure table ([llength $f] cells, the header [llength $head])" }
            if {[dict exists $rows [lindex $f 0]]} { undecided "gcd: report $src line [expr {$i + 1}]: a second row '[lindex $f 0]'" }
            dict set rows [lindex $f 0] [lindex $f $col]
        }
        if {$i >= [llength $lines] - 1} { undecided "gcd: report $src ends inside its figure table (cut short)" }
        if {[string trim [lindex $lines $i]] ne ""} { undecided "gcd: report $src line [expr {$i + 1}]: the figure table does not end with a blank line: '[string range [lindex $lines $i] 0 60]'" }
        # (the figures in the table's order of rows)
        set found {}
        foreach {key row re} {
            wire  "routed wire length"                                      {^([0-9.]+) um$}
            area  "standard-cell area"                                      {^([0-9.]+) um\^2$}
            power "total power (typ 1.20 V 25 C)"                           {^([0-9.]+) mW$}
            iters "detailed-route iterations (violations after the first)"  {^([0-9]+) \(}
        } {
            if {![dict exists $rows $row]} { undecided "gcd: report $src has no row '$row' in its figure table" }
            if {![regexp $re [dict get $rows $row] -> v] || ![string is double -strict $v]} { undecided "gcd: report $src row '$row' reads '[dict get $rows $row]' in 'kit alone', not a figure in its unit" }
            lappend found [list [lsearch -exact [dict keys $rows] $row] $key $v]
        }
        foreach r [lsort -integer -index 0 $found] { dict set d [lindex $r 1] [lindex $r 2] }
    }
    default { undecided "gcd: mode '$mode' is not run or report" }
}
file mkdir [file dirname $out]
set fh [open $out.tmp w]; puts $fh $d; close $fh
file rename -force $out.tmp $out
puts "PASS gcd figures $d"
