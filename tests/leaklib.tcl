# tclsh tests/leaklib.tcl CELL LIBERTY SIM
# The characterizer's leakage by a second route: every leakage_power of
# CELL in LIBERTY (views/char.tcl: VDD x the current drawn from the supply
# pin and the inputs held at VDD, at a DC operating point) against the same
# total of this run's own operating points SIM at the Liberty's condition
# (bench/leaksim.tcl, tt 25 C): within 5 % on every input state.  PASS, or
# FAIL naming the states out (or a state the Liberty lacks).  UNDECIDED
# when SIM is missing or not whole (a dict of word keys with its cond, vdd
# and a total for every input state) or LIBERTY is missing or not Liberty
# (tests/libparse.tcl refuses it).
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench leaklib.tcl]
source [file join $root tests libparse.tcl]
set TOL 5.0
lassign $argv cell libfile simfile
# (one printable line: bytes of a garbled file stay out of the verdict)
proc undecided {msg} { puts "UNDECIDED [regsub -all {[^\x20-\x7e]} [regsub {^orvane: } $msg {}] ?]"; exit 2 }
proc fail {msg} { puts "FAIL $msg"; exit 1 }
if {$simfile eq ""} { undecided "usage: tclsh tests/leaklib.tcl CELL LIBERTY SIM" }
set ins [dict get $orv::F [orv::function_of $cell] inputs]
# the simulation read whole: every key a word (a stray line pairs up into
# keys of anything), a number for every input state
if {[catch {orv::leak::load $simfile "leakage simulation"} sim]} { undecided $sim }
foreach k [dict keys $sim] { if {![regexp {^[A-Za-z_]\w*$} $k]} { undecided "$simfile: '[string range $k 0 20]' is no key of a leakage simulation" } }
foreach k {cond vdd vectors} { if {![dict exists $sim $k]} { undecided "$simfile: a leakage simulation without '$k'" } }
if {![string is double -strict [dict get $sim vdd]]} { undecided "$simfile: vdd '[dict get $sim vdd]' is not a number" }
set total [dict create]
if {[catch {
    foreach s [dict get $sim vectors] {
        set t [dict get $s total]
        if {![string is double -strict $t]} { error "a total '$t'" }
        dict set total [dict get $s inputs_str] $t
    }
} err]} { undecided "$simfile: a vector that is not read: [string range $err 0 60]" }
set states {}
for {set v 0} {$v < (1 << [llength $ins])} {incr v} { lappend states [orv::vecstr [orv::vec $ins $v]] }
if {[lsort [dict keys $total]] ne [lsort $states]} {
    undecided "$simfile holds the states [dict keys $total], not every state of [join $ins {, }]"
}
if {![file isfile $libfile]} { undecided "no Liberty $libfile" }
set fh [open $libfile]; set lt [read $fh]; close $fh
if {[catch {lib::parse $lt} lg]} { undecided "$libfile: $lg" }
set lk [lib::leakage $lg $cell $ins]
if {[dict size $lk] != (1 << [llength $ins])} { fail "$libfile has [dict size $lk] of [expr {1 << [llength $ins]}] leakage_power states of $cell" }
set worst 0.0; set at ""; set bad {}
dict for {v tot} $total {
    set p [expr {$tot * [dict get $sim vdd] * 1e12}]
    set l [dict get $lk $v]
    if {![string is double -strict $l] || $l <= 0} { fail "$libfile: leakage_power of $cell at $v is '$l' pW" }
    set e [expr {100.0 * ($l - $p) / $p}]
    if {abs($e) > abs($worst)} { set worst $e; set at $v }
    if {abs($e) > $TOL} { lappend bad "$v: $l against [format %.3g $p] pW" }
}
set msg [format "%s: leakage_power against ngspice at %s, largest deviation %+.2f %% at %s (<= %.0f %%)" $cell [dict get $sim cond] $worst $at $TOL]
if {[llength $bad]} { fail "$msg; [join $bad {, }]" }
puts "PASS $msg"
