# tclsh tests/datasheet.tcl CELL PAGE
# PASS when PAGE is CELL's one-page datasheet: its title, the whole truth
# table (2^inputs rows), a delay row at each of the three Liberty corners
# with numbers in it (a cell that does not work: a row saying so), its
# output levels at each corner and its stated swing, the cell's place in the style ranking, and no more
# than a printed page (60 lines); FAIL naming what is not.  UNDECIDED when
# the page is missing, empty or not text (a NUL, or a byte that UTF-8 never
# holds): its rows cannot be read.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench lib.tcl]
lassign $argv cell page
# (one printable line: bytes of a garbled file stay out of the verdict)
proc undecided {msg} { puts "UNDECIDED [regsub -all {[^\x20-\x7e]} [regsub {^orvane: } $msg {}] ?]"; exit 2 }
if {![file isfile $page]} { undecided "no datasheet $page" }
set fh [open $page rb]; set raw [read $fh]; close $fh
if {[string trim $raw] eq ""} { undecided "$page is empty" }
if {[regexp -indices {[\x00\xc0\xc1\xf5-\xff]} $raw at]} {
    undecided "$page is not text: byte [format 0x%02x [scan [string index $raw [lindex $at 0]] %c]] at line [expr {[regexp -all \n [string range $raw 0 [lindex $at 0]]] + 1}]"
}
set lines [split [string trimright [encoding convertfrom utf-8 $raw] \n] \n]
proc fail {msg} { puts "FAIL $::page: $msg"; exit 1 }
if {[lindex $lines 0] ne "# $cell"} { fail "first line is not '# $cell'" }
if {[llength $lines] > 60} { fail "[llength $lines] lines, more than one page (60)" }
set fd [dict get $orv::F [orv::function_of $cell]]
set n [llength [dict get $fd inputs]]
set rows [llength [lsearch -all -regexp $lines {^\| [01]( \| [01])+ \|$}]]
if {$rows != (1 << $n)} { fail "truth table has $rows rows, not [expr {1 << $n}]" }
foreach c {tt ss ff} {
    set lib [dict get [orv::corner $c] liberty]
    if {[orv::notworking $cell] ne ""} {
        # a cell that does not work: a row that says so, and its swing row
        if {![llength [lsearch -all -regexp $lines "^\\| $lib \\| not characterized: does not work"]]} { fail "no not-characterized row at $lib" }
    } elseif {![llength [lsearch -all -regexp $lines "^\\| $lib \\| \\S+->\\S+ \\S+ \\| \[0-9.\]+ / \[0-9.\]+ \\|"]]} { fail "no delay row at $lib" }
    if {![llength [lsearch -all -regexp $lines "^\\| $lib \\| \[0-9.\]+ / "]]} { fail "no output levels at $lib" }
}
if {![llength [lsearch -all -regexp $lines {^Stated swing, held by the gate}]]} { fail "no stated swing" }
if {![llength [lsearch -all -regexp $lines {^Extracted bench .* (rank [0-9]+ of [0-9]+ by energy|it fails .* not ranked)}]]} { fail "no place in the style ranking" }
puts "PASS $page: one page ([llength $lines] lines), $rows truth-table rows, three corners, levels and stated swing, ranked"
