# tclsh tests/same.tcl COMMITTED REGENERATED
# PASS when the committed file is byte-equal to what `make` regenerates.
lassign $argv a b
foreach f [list $a $b] { if {![file exists $f]} { puts "FAIL $f does not exist"; exit 1 } }
set fa [open $a rb]; set da [read $fa]; close $fa
set fb [open $b rb]; set db [read $fb]; close $fb
if {$da eq $db} { puts "PASS $a is what make regenerates ([string length $da] bytes)"; exit 0 }
set la [split $da \n]; set lb [split $db \n]
for {set i 0} {$i < max([llength $la],[llength $lb])} {incr i} {
    if {[lindex $la $i] ne [lindex $lb $i]} { break }
}
puts "FAIL $a differs from its regenerated copy at line [expr {$i+1}]: '[string range [lindex $la $i] 0 60]' vs '[string range [lindex $lb $i] 0 60]'"
exit 1
