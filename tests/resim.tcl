# tclsh tests/resim.tcl CELL CORNER BUILD LIBERTY
# Re-simulates one arc of a cell (its Liberty's first timing group, at the
# inner table point slew 4 x load 4 of 7) on the extracted netlist and
# compares the 50 % rise and fall delays with the table: within 10 %.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench lib.tcl]
source [file join $root views charlib.tcl]
lassign $argv cell corner build lib
set SI 3; set LI 3
if {![file exists $lib]} { puts "FAIL no Liberty $lib"; exit 1 }
set fh [open $lib]; set txt [read $fh]; close $fh
set at [string first "cell ($cell)" $txt]
if {$at < 0} { puts "FAIL $lib has no cell $cell"; exit 1 }
set t [string first "timing ()" $txt $at]
set blk [string range $txt $t [string first "\n      \}" $txt $t]]
regexp {related_pin : "(\w+)"} $blk -> rel
regexp {timing_sense : (\w+)} $blk -> sense
set when ""
regexp {when : "([^"]*)"} $blk -> when
# the output pin whose block holds that timing group
set opin [lindex [regexp -all -inline {pin \((\w+)\) \{\s+direction : output;} [string range $txt $at $t]] end]
proc row {blk grp i j} {
    set s [string first "$grp (" $blk]
    set v [string range $blk $s [string first ");" $blk $s]]
    set rows [regexp -all -inline {"[^"]*"} $v]
    lindex [split [string trim [lindex $rows $i] {"}] ,] $j
}
set want_r [string trim [row $blk cell_rise $SI $LI]]
set want_f [string trim [row $blk cell_fall $SI $LI]]
# the condition: the first term of `when`, else the arc's own
set f [orv::function_of $cell]
set base [string trimright $opin n]
if {$when ne ""} {
    set cond {}
    foreach lit [split [lindex [split [string map {( "" ) ""} $when] |] 0] &] {
        if {[string index $lit 0] eq "!"} { lappend cond [string range $lit 1 end] 0 } else { lappend cond $lit 1 }
    }
} else {
    set cond [lindex [lsearch -all -inline -index 0 [lindex [orv::char_arcs $f] 0] [string trimright $rel n]] 0 3]
}
if {[string index $rel end] eq "n" && "[string range $rel 0 end-1]" in [dict get $orv::F $f inputs]} {
    puts "FAIL first arc is from a complement pin ($rel)"; exit 1
}
set cn [orv::corner $corner]
set vdd [dict get $cn vdd]
set dut [orv::benchcell $cell $build]
set run [file normalize [file join $build resim $cell.$corner]]
file delete -force $run; file mkdir $run
orv::spiceinit $run
set head [list "* orvane re-simulation: $cell $corner" ".lib cornerMOSlv.lib [dict get $cn lib]" ".include [dict get $dut pex]" ".temp [dict get $cn temp]" "Vhi vhi 0 $vdd"]
# the arc as characterized: sense of the true rail
set tsense $sense
if {$opin ne $base} { set tsense [expr {$sense eq "positive_unate" ? "negative_unate" : "positive_unate"}] }
set c [lindex $LOADS $LI]
# a fixed 1 ps step, finer than the characterization's, so the check does
# not share its time-step choice
lassign [orv::char_deck $dut $head $run resim $rel $cond [list [list $base $tsense]] [list $SI] $c [expr {[lindex $SLEWS $SI]/0.6*1e-9 + 4e-9}] $vdd 1e-12] tab
set got_r [lindex [dict get $tab $opin,delay_rise] 0]
set got_f [lindex [dict get $tab $opin,delay_fall] 0]
set er [expr {abs($got_r - $want_r) / $want_r}]
set ef [expr {abs($got_f - $want_f) / $want_f}]
set msg [format "%s->%s %s at slew %s ns, load %s pF: rise %.4f vs table %.4f ns (%.1f %%), fall %.4f vs %.4f ns (%.1f %%)" \
    $rel $opin $sense [lindex $SLEWS $SI] $c $got_r $want_r [expr {100*$er}] $got_f $want_f [expr {100*$ef}]]
if {$er <= 0.10 && $ef <= 0.10} { puts "PASS $msg"; exit 0 }
puts "FAIL $msg"
exit 1
