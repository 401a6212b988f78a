# tclsh tests/cpu.tcl TIMES START [LEDGER] > gate.work
# The gate's work as a Tcl dict {cpu S wall S [rows N analyses N runs N]}.
# TIMES holds the output of bash's `times` in the shell that ran the gate:
# its second line is the user and system time of every process that shell
# waited for (and, recursively, theirs).  LEDGER, the lines orv::ngspice
# appended (bench/lib.tcl: data rows, analyses, seconds, deck), summed: what
# the gate simulated, the count its budget holds (CPU and wall time vary
# with the machine's load; the count does not).  An absent ledger is a run
# that simulated nothing.
lassign $argv tfile start ledger
set fh [open $tfile]; set times [read $fh]; close $fh
set l [lindex [split [string trim $times] \n] 1]
set cpu 0.0
foreach t [regexp -all -inline {\d+m[\d.]+s} $l] {
    regexp {(\d+)m([\d.]+)s} $t -> m s
    set cpu [expr {$cpu + 60 * $m + $s}]
}
set out [list cpu [format %.1f $cpu] wall [expr {[clock seconds] - $start}]]
if {$ledger ne ""} {
    set rows 0; set n 0; set runs 0
    if {[file exists $ledger]} {
        set fh [open $ledger]; set lines [split [string trim [read $fh]] \n]; close $fh
        foreach line $lines {
            if {$line eq ""} continue
            if {[catch {lassign $line r a} ] || ![string is entier -strict $r] || ![string is entier -strict $a]} {
                puts stderr "orvane: bad ledger line in $ledger: $line"; exit 1
            }
            incr rows $r; incr n $a; incr runs
        }
    }
    lappend out rows $rows analyses $n runs $runs
}
puts $out
