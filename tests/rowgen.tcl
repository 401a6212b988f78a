# tclsh tests/rowgen.tcl CELL NETLIST RECIPE RULE
# The row-cell generator (gen/row.tcl) on a recipe, a damaged copy: FAIL when
# it refuses the recipe naming RULE (a planted fault caught for its reason),
# PASS when it draws it or refuses it for another reason (not caught).  RULE
# `-` (a control): FAIL on any refusal, PASS when it draws the cell.
# UNDECIDED when NETLIST or RECIPE cannot be read whole: missing, empty, cut
# short (no newline at its end, braces left open), a NUL byte, a netlist
# line that is not SPICE or no subcircuit CELL, a recipe that is not a dict
# of named keys or a line inside a recipe's block that is not one entry
# (the recipes keep one entry a line); or when the generator stops on an
# error of its own (not a refusal).
source [file join [file dirname [file normalize [info script]]] checker.tcl]
lassign $argv cell netlist recipe rule
if {[llength $argv] != 4 || ![regexp {_([a-z0-9]+)$} $cell -> sizing]} { undecided "usage: rowgen.tcl CELL NETLIST RECIPE RULE" }
# the netlist: read whole and strictly, CELL's subcircuit in it
spicecheck [textfile $netlist netlist] $netlist $cell netlist
# the recipe: a Tcl dict once its comment lines are gone (as gen/orv.tcl
# reads it), its keys names; inside a block over several lines, each line
# one entry (or the block's closing brace)
set rt [textfile $recipe recipe]
set body [regsub -all -line {^\s*#.*$} $rt {}]
if {![info complete $body]} { undecided "recipe $recipe leaves a brace or quote open (cut short?)" }
if {[catch {dict size $body} nk] || 2 * $nk != [llength $body]} { undecided "recipe $recipe is not a Tcl dict of distinct keys" }
dict for {k -} $body { if {![regexp {^[a-z][a-z0-9_]*$} $k]} { undecided "recipe $recipe: key '[string range $k 0 40]' is no name" } }
set cmd ""; set n 0
foreach l [split $rt \n] {
    incr n
    if {[regexp {^\s*#} $l]} continue
    if {$cmd ne "" && [string trim $l] ne "" && ![regexp {^\s*\}\s*$} $l]} {
        if {[catch {llength [string trim $l]} k] || $k != 1} { undecided "recipe $recipe line $n is not one entry of its block: '[string range [string trim $l] 0 60]'" }
    }
    append cmd $l \n
    if {[info complete $cmd]} { set cmd "" }
}
source [file join [file dirname [file normalize [info script]]] .. gen orv.tcl]
if {[catch {orv::build $cell $netlist $recipe $sizing} err eo]} {
    # the generator's own refusals carry the error code ORVANE
    if {[lindex [dict get $eo -errorcode] 0] ne "ORVANE"} { undecided "the generator stopped on $recipe: [lindex [split $err \n] 0]" }
    if {$rule eq "-" || [string match "*breaks $rule *" $err]} { puts "FAIL refused: $err"; exit 1 }
    puts "PASS refused, but not for $rule: $err"
    exit 0
}
puts "PASS drawn: $cell [dict get $err W] x [dict get $err H] um"
