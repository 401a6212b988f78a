# tclsh tests/kitglue.tcl BLOCK_MD KITDIR FILE...
# PASS when every kit cell that our flow finds unclean (KITDIR: the kit
# DRC of every cell alone, drc-cells.tsv; its KLayout LVS, klayout.tsv;
# Magic + netgen, netgen.tsv) and that the block uses (any sg13g2_ cell
# named in FILE...: block/config.mk, the block's netlists) has a row in
# BLOCK_MD (build/reports/block.md, this run's) that names it and says "unclean".
set md [lindex $argv 0]; set kit [lindex $argv 1]
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc need {f} { if {![file exists $f]} { puts "FAIL no $f"; exit 1 } }
set unclean [dict create]
set kitcells {}
foreach {f col ok} {drc-cells.tsv 1 {0} klayout.tsv 1 {match empty} netgen.tsv 1 {match empty}} {
    need [file join $kit $f]
    set n 0
    foreach l [split [string trim [slurp [file join $kit $f]]] \n] {
        set r [split $l \t]
        incr n
        lappend kitcells [lindex $r 0]
        if {[lindex $r $col] ni $ok} { dict lappend unclean [lindex $r 0] "[file rootname $f]: [lindex $r $col]" }
    }
    if {!$n} { puts "FAIL [file join $kit $f] is empty"; exit 1 }
}
set used [dict create]
foreach f [lrange $argv 2 end] {
    need $f
    foreach w [regexp -all -inline {\msg13g2_\w+} [slurp $f]] { if {$w in $kitcells} { dict lappend used $w [file tail $f] } }
}
need $md
set text [slurp $md]
set miss {}
dict for {c why} $unclean {
    if {![dict exists $used $c]} continue
    if {![regexp -line "^\\|\\s*$c\\s*\\|.*unclean" $text]} { lappend miss "$c ([join $why {, }]; in [join [lsort -unique [dict get $used $c]] {, }])" }
}
set nu [llength [lmap c [dict keys $used] {expr {[dict exists $unclean $c] ? $c : [continue]}}]]
if {[llength $miss]} { puts "FAIL [llength $miss] unclean kit cell(s) used in the block without $md saying so: [join $miss {; }]"; exit 1 }
puts "PASS [dict size $used] kit cells in the block, $nu of them unclean by our flow, each named unclean in [file tail $md]"
