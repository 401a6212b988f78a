# tclsh tests/same.tcl COMMITTED REGENERATED
# PASS when the committed file is byte-equal to what `make` regenerates,
# FAIL (the first line that differs) when it is not.  UNDECIDED when
# either is missing, empty or not text (a NUL, or a byte that UTF-8 never
# holds): such a file cannot be compared line by line.
lassign $argv a b
# (one printable line: bytes of a garbled file stay out of the verdict)
proc undecided {msg} { puts "UNDECIDED [regsub -all {[^\x20-\x7e]} [regsub {^orvane: } $msg {}] ?]"; exit 2 }
if {[llength $argv] != 2} { undecided "usage: tclsh tests/same.tcl COMMITTED REGENERATED" }
foreach f [list $a $b] {
    if {![file isfile $f]} { undecided "$f does not exist" }
    set fh [open $f rb]; set d($f) [read $fh]; close $fh
    if {$d($f) eq ""} { undecided "$f is empty" }
    if {[regexp -indices {[\x00\xc0\xc1\xf5-\xff]} $d($f) at]} {
        undecided "$f is not text: byte [format 0x%02x [scan [string index $d($f) [lindex $at 0]] %c]] at line [expr {[regexp -all \n [string range $d($f) 0 [lindex $at 0]]] + 1}]"
    }
}
set da $d($a); set db $d($b)
if {$da eq $db} { puts "PASS $a is what make regenerates ([string length $da] bytes)"; exit 0 }
set la [split $da \n]; set lb [split $db \n]
for {set i 0} {$i < max([llength $la],[llength $lb])} {incr i} {
    if {[lindex $la $i] ne [lindex $lb $i]} { break }
}
puts "FAIL $a differs from its regenerated copy at line [expr {$i+1}]: '[string range [lindex $la $i] 0 60]' vs '[string range [lindex $lb $i] 0 60]'"
exit 1
