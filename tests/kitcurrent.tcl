# tclsh tests/kitcurrent.tcl REPORT TABLE
# PASS when the per-cell table of REPORT (reports/kit-findings.md, as
# committed) says what this run found: every row of TABLE (the table
# regenerated from this run's kit DRC and LVS, signoff/kitreport.tcl
# table) is in REPORT with the same DRC, KLayout LVS, netgen and
# agreement columns, and REPORT has no row TABLE lacks.  FAIL names the
# first difference.  UNDECIDED when either file is missing, empty or cut
# short, when REPORT lacks a section signoff/kitreport.tcl writes, or when
# a line of either table is not a row of its five columns.
lassign $argv report table
source [file join [file dirname [file normalize [info script]]] checker.tcl]
if {[llength $argv] != 2} { undecided "usage: kitcurrent.tcl REPORT TABLE" }
# a text file, whole: written by puts, so it ends with a newline
set HEAD "| cell | DRC markers by rule | KLayout LVS | netgen LVS | LVS tools agree |"
# the cell table of text t (of file f): its header, its rule, then one row
# per line, | sg13g2_<cell> | drc | klayout | netgen | agree |, and nothing
# else that starts with "|"
proc rows {t f what {n 0}} {
    global HEAD
    set out [dict create]
    set state before
    foreach l [split $t \n] {
        incr n
        set l [string trimright $l]
        if {$state eq "before"} {
            if {$l eq $HEAD} { set state rule } elseif {[string index $l 0] eq "|"} { undecided "$what $f line $n: a table line before the cell table's header: '[string range $l 0 60]'" }
            continue
        }
        if {$state eq "rule"} {
            if {![regexp {^\|(-+\|){5}$} $l]} { undecided "$what $f line $n: no rule line under the cell table's header" }
            set state rows; continue
        }
        if {$state eq "rows" && [string index $l 0] ne "|"} { set state after; continue }
        if {$state eq "after"} {
            if {[string index $l 0] eq "|"} { undecided "$what $f line $n: a table line after the cell table ended: '[string range $l 0 60]'" }
            continue
        }
        if {![regexp {^\| (sg13g2_\w+|\(\S.*?\)) \|(.*)\|$} $l -> c rest] || [llength [set cols [lmap x [split $rest |] {string trim $x}]]] != 4 || "" in $cols} {
            undecided "$what $f line $n is not a row of the cell table: '[string range $l 0 60]'"
        }
        if {[dict exists $out $c]} { undecided "$what $f line $n: cell $c has a second row" }
        dict set out $c $cols
    }
    if {$state in {before rule}} { undecided "$what $f has no cell table (its header '$HEAD')" }
    if {![dict size $out]} { undecided "$what $f: the cell table has no row" }
    return $out
}
# the report: every section signoff/kitreport.tcl writes, in its order;
# the table is the first section's
set gen [file join [file dirname [file dirname [file normalize [info script]]]] signoff kitreport.tcl]
set heads [lmap {- h} [regexp -all -inline -line {^\s*puts "(## [^"\\]*)} [textfile $gen "report generator"]] {set h}]
if {![llength $heads]} { undecided "the report generator $gen writes no '## ' section" }
set rt [textfile $report report]
set at 0
foreach h $heads {
    set i [string first "\n$h\n" $rt $at]
    if {$i < 0} { undecided "report $report lacks its section '$h' (cut short, or not written by $gen)" }
    lappend where $i
    set at [expr {$i + 1}]
}
set sec [string range $rt [lindex $where 0] [expr {[llength $where] > 1 ? [lindex $where 1] : "end"}]]
set want [rows [textfile $table "regenerated table"] $table "regenerated table"]
set have [rows $sec $report "report" [regexp -all {\n} [string range $rt 0 [lindex $where 0]]]]
set bad {}
dict for {c cols} $want {
    if {![dict exists $have $c]} { lappend bad "$c: not in the report"; continue }
    set old [dict get $have $c]
    foreach name {"DRC markers" "KLayout LVS" "netgen LVS" "LVS tools agree"} a $cols b $old {
        if {$a ne $b} { lappend bad "$c $name: the report says '$b', this run '$a'" }
    }
}
dict for {c cols} $have { if {![dict exists $want $c]} { lappend bad "$c: in the report, not in this run" } }
if {[llength $bad]} { puts "FAIL [llength $bad] differences, [lindex $bad 0] (make rewrites reports/kit-findings.md)"; exit 1 }
puts "PASS the report's [dict size $want] kit-cell rows (DRC, KLayout LVS, netgen, agreement) are this run's"
