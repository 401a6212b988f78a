# tclsh tests/rowgen.tcl CELL NETLIST RECIPE RULE
# The row-cell generator (gen/row.tcl) on a recipe, a damaged copy: FAIL when
# it refuses the recipe naming RULE (a planted fault caught for its reason),
# PASS when it draws it or refuses it for another reason (not caught).  RULE
# `-` (a control): FAIL on any refusal, PASS when it draws the cell.
source [file join [file dirname [file normalize [info script]]] .. gen orv.tcl]
lassign $argv cell netlist recipe rule
if {[llength $argv] != 4 || ![regexp {_([a-z0-9]+)$} $cell -> sizing]} { puts "FAIL usage: rowgen.tcl CELL NETLIST RECIPE RULE"; exit 1 }
if {[catch {orv::build $cell $netlist $recipe $sizing} err]} {
    if {$rule eq "-" || [string match "*breaks $rule *" $err]} { puts "FAIL refused: $err"; exit 0 }
    puts "PASS refused, but not for $rule: $err"
    exit 0
}
puts "PASS drawn: $cell [dict get $err W] x [dict get $err H] um"
