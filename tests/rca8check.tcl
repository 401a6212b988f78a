# tclsh tests/rca8check.tcl NRAND RES...
# The random check of an RCA8 macro: every bench result RES (bench/rca8.tcl,
# one per corner) must hold the 16 all-carry-chain vectors and at least
# NRAND seeded random adds, every step's S[0..7] and Co right against the
# Tcl model A + B + Ci and settled.  PASS with the count; FAIL naming the
# corner and what is short or wrong; UNDECIDED when a result is missing,
# empty or cut short, or is not a result dict of bench/rca8.tcl (a key
# that is no name, a key repeated, a key this check reads missing or not
# a number).
source [file join [file dirname [file normalize [info script]]] checker.tcl]
set nr [lindex $argv 0]
if {[llength $argv] < 2 || ![string is digit -strict $nr]} { undecided "usage: rca8check.tcl NRAND RES..." }
# a bench result: one dict, written by puts
proc result {f} {
    set r [textfile $f "bench result"]
    if {[catch {dict size $r} n]} { undecided "bench result $f is not a Tcl dict" }
    if {2 * $n != [llength $r]} { undecided "bench result $f repeats a key" }
    dict for {k -} $r { if {![regexp {^[a-z][a-z0-9_]*$} $k]} { undecided "bench result $f has a key '[string range $k 0 40]' that is no name" } }
    foreach k {corner vdd chain_vectors random_vectors nfails fails vectors} {
        if {![dict exists $r $k]} { undecided "bench result $f has no key $k" }
    }
    foreach k {chain_vectors random_vectors nfails vectors} {
        if {![string is digit -strict [dict get $r $k]]} { undecided "bench result $f: $k '[dict get $r $k]' is not a count" }
    }
    if {![string is double -strict [dict get $r vdd]]} { undecided "bench result $f: vdd '[dict get $r vdd]' is not a number" }
    if {[catch {llength [dict get $r fails]}]} { undecided "bench result $f: fails is not a list" }
    return $r
}
set tot 0; set bad {}; set where {}
foreach f [lrange $argv 1 end] {
    set r [result $f]
    set c "[dict get $r corner] [dict get $r vdd] V"
    lappend where $c
    if {[dict get $r chain_vectors] != 16} { lappend bad "$c: [dict get $r chain_vectors] carry-chain vectors, not 16" }
    if {[dict get $r random_vectors] < $nr} { lappend bad "$c: [dict get $r random_vectors] random adds, fewer than $nr" }
    if {[dict get $r nfails]} { lappend bad "$c: [dict get $r nfails] wrong steps, first [lindex [dict get $r fails] 0]" }
    incr tot [dict get $r vectors]
}
if {[llength $bad]} { puts "FAIL [join $bad {; }]"; exit 1 }
puts "PASS $tot vectors (16 carry-chain + $nr random, seeded, per corner) right at [join $where {, }]"
