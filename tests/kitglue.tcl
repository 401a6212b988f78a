# tclsh tests/kitglue.tcl BLOCK_MD KITDIR FILE...
# PASS when every kit cell that our flow finds unclean (KITDIR: the kit
# DRC of every cell alone, drc-cells.tsv; its KLayout LVS, klayout.tsv;
# Magic + netgen, netgen.tsv) and that the block uses (any sg13g2_ cell
# named in FILE...: block/config.mk, the block's netlists) has a row in
# BLOCK_MD (build/reports/block.md, this run's: its section "Kit cells in
# the block") that names it and says "unclean"; FAIL names each that has
# none.  UNDECIDED when a file is missing, empty, holds a NUL byte or is
# cut short (its last line cut off, a netlist's module or subcircuit left
# open, a CDL line that is not SPICE), when a line of a kit table is not
# cell, verdict and detail, or when BLOCK_MD lacks that section or a line
# of its table is not a row.
source [file join [file dirname [file normalize [info script]]] checker.tcl]
if {[llength $argv] < 3} { undecided "usage: kitglue.tcl BLOCK_MD KITDIR FILE..." }
set md [lindex $argv 0]; set kit [lindex $argv 1]
# a text file, whole: each of these ends with a newline
if {![file isdirectory $kit]} { undecided "no kit findings folder $kit" }
set unclean [dict create]
set kitcells {}
foreach {f col ok} {drc-cells.tsv 1 {0} klayout.tsv 1 {match empty} netgen.tsv 1 {match empty}} {
    set p [file join $kit $f]
    set n 0
    foreach l [split [string trimright [textfile $p "kit table"] \n] \n] {
        set r [split $l \t]
        incr n
        # cell, verdict (the DRC: a count of markers), detail
        if {[llength $r] != 3 || ![regexp {^sg13g2_\w+$} [lindex $r 0]] || [lindex $r $col] eq ""
            || ($f eq "drc-cells.tsv" && ![string is digit -strict [lindex $r $col]])} {
            undecided "kit table $p line $n is not cell, verdict, detail: '[string range $l 0 60]'"
        }
        lappend kitcells [lindex $r 0]
        if {[lindex $r $col] ni $ok} { dict lappend unclean [lindex $r 0] "[file rootname $f]: [lindex $r $col]" }
    }
}
# the block's files: a netlist whole (a cut one loses its last instances:
# a module or subcircuit left open)
set used [dict create]
foreach f [lrange $argv 2 end] {
    set t [textfile $f "block file"]
    switch -- [file extension $f] {
        .v   { set re {^\s*(module|endmodule)\M}; set opener module }
        .cdl - .spice { set re {^\s*(\.subckt|\.ends)\M}; set opener .subckt }
        default { set re "" }
    }
    if {$re ne ""} {
        set depth 0; set n 0
        foreach l [split $t \n] {
            incr n
            # a SPICE line: a comment, a continuation, a dot card or an element
            if {$opener eq ".subckt" && [string trim $l] ne "" && ![regexp {^\s*([*+]|\.[A-Za-z]|[A-Za-z]\S*\s+\S)} $l]} {
                undecided "block file $f line $n is not SPICE: '[string range [string trim $l] 0 60]'"
            }
            if {![regexp -nocase $re $l -> kw]} continue
            incr depth [expr {[string equal -nocase $kw $opener] ? 1 : -1}]
            if {$depth < 0 || $depth > 1} { undecided "block file $f line $n: '[string trim $l]' where a [expr {$depth < 0 ? "$opener opens none" : "$opener is still open"}]" }
        }
        if {$depth} { undecided "block file $f ends inside a $opener (cut short)" }
    }
    foreach w [regexp -all -inline {\msg13g2_\w+} $t] { if {$w in $kitcells} { dict lappend used $w [file tail $f] } }
}
# BLOCK_MD's kit-cell table (block/report.tcl): its header, its rule, then
# one row per line, | sg13g2_<cell> | instances | findings |
set text [textfile $md "block report"]
set at [string first "\n## Kit cells in the block\n" $text]
if {$at < 0} { undecided "block report $md has no section '## Kit cells in the block' (cut short?)" }
set sec [split [string range $text $at end] \n]
set h [lsearch -exact $sec "| kit cell | instances | our flow's findings on the cell alone |"]
if {$h < 0 || ![regexp {^\|(-+\|){3}$} [lindex $sec [expr {$h + 1}]]]} { undecided "block report $md: its kit-cell section has no table" }
set line0 [expr {[regexp -all {\n} [string range $text 0 $at]] + 1}]
set rows [dict create]
for {set i [expr {$h + 2}]} {$i < [llength $sec] && [string index [lindex $sec $i] 0] eq "|"} {incr i} {
    set l [string trimright [lindex $sec $i]]
    if {![regexp {^\| (sg13g2_\w+) \| (\d+|named) \| (clean|\*\*unclean\*\*.*) \|$} $l -> c - why]} {
        undecided "block report $md line [expr {$line0 + $i}] is not a row of its kit-cell table: '[string range $l 0 60]'"
    }
    dict set rows $c $why
}
if {$i >= [llength $sec]} { undecided "block report $md ends inside its kit-cell table (cut short)" }
if {![dict size $rows]} { undecided "block report $md: its kit-cell table has no row" }
set miss {}
dict for {c why} $unclean {
    if {![dict exists $used $c]} continue
    if {![dict exists $rows $c] || ![string match "*unclean*" [dict get $rows $c]]} { lappend miss "$c ([join $why {, }]; in [join [lsort -unique [dict get $used $c]] {, }])" }
}
set nu [llength [lmap c [dict keys $used] {expr {[dict exists $unclean $c] ? $c : [continue]}}]]
if {[llength $miss]} { puts "FAIL [llength $miss] unclean kit cell(s) used in the block without $md saying so: [join $miss {; }]"; exit 1 }
puts "PASS [dict size $used] kit cells in the block, $nu of them unclean by our flow, each named unclean in [file tail $md]"
