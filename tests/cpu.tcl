# tclsh tests/cpu.tcl TIMES START LEDGER > gate.work
# The gate's work as a Tcl dict {cpu S wall S rows N analyses N runs N}.
# TIMES holds the output of bash's `times` in the shell that ran the gate:
# its second line is the user and system time of every process that shell
# waited for (and, recursively, theirs).  LEDGER, the lines orv::ngspice
# appended (bench/lib.tcl: data rows, analyses, seconds, deck), summed: what
# the gate simulated, the count its budget holds (CPU and wall time vary
# with the machine's load; the count does not).  An absent or empty ledger
# is an error, never a count of 0: the gate always simulates, at least its
# probe (tests/ledgerprobe.tcl, first), so no ledger means ORV_LEDGER never
# reached ngspice (no gate.work is written, and the budget row is not
# computed).
lassign $argv tfile start ledger
proc refuse {msg} { puts stderr "orvane: gate work: $msg"; exit 1 }
if {[llength $argv] != 3} { refuse "usage: tclsh tests/cpu.tcl TIMES START LEDGER" }
if {![file exists $tfile]} { refuse "no times file $tfile" }
set fh [open $tfile]; set times [read $fh]; close $fh
set l [lindex [split [string trim $times] \n] 1]
if {![regexp {^\d+m[\d.]+s \d+m[\d.]+s$} $l]} { refuse "$tfile line 2 is not bash's 'times' of the children: '$l'" }
set cpu 0.0
foreach t [regexp -all -inline {\d+m[\d.]+s} $l] {
    regexp {(\d+)m([\d.]+)s} $t -> m s
    set cpu [expr {$cpu + 60 * $m + $s}]
}
set out [list cpu [format %.1f $cpu] wall [expr {[clock seconds] - $start}]]
if {![file exists $ledger]} { refuse "no ledger $ledger (ORV_LEDGER never reached ngspice)" }
set fh [open $ledger]; set lines [split [string trim [read $fh]] \n]; close $fh
set rows 0; set n 0; set runs 0
foreach line $lines {
    if {$line eq ""} continue
    if {[catch {lassign $line r a} ] || ![string is entier -strict $r] || ![string is entier -strict $a]} {
        refuse "bad ledger line in $ledger: $line"
    }
    incr rows $r; incr n $a; incr runs
}
if {!$runs} { refuse "the ledger $ledger counts no run" }
lappend out rows $rows analyses $n runs $runs
puts $out
