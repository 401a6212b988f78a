# tclsh views/datasheet.tcl BUILD CELL OUT
# One page per cell: function, truth table, transistors and area, pins,
# delay and energy at the three corners (from its characterization, at the
# table point slew 0.0966 ns, load 0.0234 pF), leakage, and its place in the
# logic-style ranking of the extracted benches (tt, 1.20 V).
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench lib.tcl]
lassign $argv build cell out
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
set f [orv::function_of $cell]
set fd [dict get $orv::F $f]
set nl [orv::read_netlist [file join $build netlist $cell.spice] $cell]
set geo [slurp [file join $build layout $cell.geo]]
set ports [dict get $nl ports]
set ins [dict get $fd inputs]
set dual [expr {"[lindex $ins 0]n" in $ports}]
regexp {^orv_[a-z0-9]+_([a-z]+)_(min|le)$} $cell -> style sizing
set L {}
lappend L "# $cell" ""
lappend L "[string totitle [dict get $fd title]] in **$style** style, **[expr {$sizing eq "min" ? "minimum" : "logical-effort"}]** sizing[expr {$dual ? ", dual rail (every input and output with its complement)" : ""}]."
set note [lindex [regexp -inline {T \{[^:]*: ([^\n]*)} [slurp [lindex [glob [file join $root cells * $cell.sch]] 0]]] 1]
lappend L "Topology: $note" ""
lappend L "| | |" "|---|---|"
dict for {o e} [dict get $fd outputs] { lappend L "| function | `$o = $e`[expr {$dual ? ", `${o}n = !$o`" : ""}] |" }
lappend L "| transistors | [dict size [dict get $nl devs]] (sg13_lv_nmos/pmos, L 0.13 um) |"
lappend L "| size | [format %.2f [dict get $geo W]] x [format %.2f [dict get $geo H]] um = [format %.2f [expr {[dict get $geo W]*[dict get $geo H]}]] um^2 ([expr {int(round([dict get $geo W]/[orv::t site_w]))}] CoreSites) |"
lappend L "| pins | [join [lsearch -all -inline -not -regexp $ports {^V(DD|SS)$}] {, }]; power VDD, VSS (Metal1 rails) |" ""
# truth table
set outs [dict keys [dict get $fd outputs]]
lappend L "| [join $ins { | }] | [join $outs { | }] |" "|[string repeat ---| [expr {[llength $ins]+[llength $outs]}]]"
for {set v 0} {$v < (1 << [llength $ins])} {incr v} {
    set vec [orv::vec $ins $v]
    lappend L "| [join [lmap {p b} $vec {set b}] { | }] | [join [lmap o $outs {orv::eval_fn [dict get $fd outputs $o] $vec}] { | }] |"
}
lappend L ""
# corners
set SI 1; set LI 1
lappend L "Delay (ns) and internal energy (fJ) at input slew 0.0966 ns, load 23.4 fF; leakage and pin capacitance:" ""
lappend L "| corner | arc | rise / fall delay | rise / fall energy | leakage (nW) | input cap (fF) |" "|---|---|---|---|---|---|"
foreach corner {tt ss ff} {
    set cf [file join $build char $cell $corner.char]
    if {![file exists $cf]} continue
    set ch [slurp $cf]
    set leak 0.0
    dict for {v p} [dict get $ch leakage] { set leak [expr {$leak + $p}] }
    set leak [expr {$leak / [dict size [dict get $ch leakage]] / 1000.0}]
    set cins {}
    foreach a [dict get $ch arcs] { lappend cins [expr {[dict get $a cin] * 1000}] }
    set first 1
    foreach a [dict get $ch arcs] {
        set o [dict get $a to]; set t [dict get $a tables]
        set dr [lindex [dict get $t $o,delay_rise] $LI $SI]; set df [lindex [dict get $t $o,delay_fall] $LI $SI]
        # outputs switching in one deck share one supply: the energy is on
        # the first one's arc (as in the Liberty), the others show "shared"
        if {[dict exists $t $o,energy_rise]} {
            set en [format "%.2f / %.2f" [expr {1000*[lindex [dict get $t $o,energy_rise] $LI $SI]}] [expr {1000*[lindex [dict get $t $o,energy_fall] $LI $SI]}]]
        } else { set en "shared" }
        set cname "[dict get [orv::corner $corner] liberty]"
        lappend L [format "| %s | %s->%s %s | %.3f / %.3f | %s | %s | %s |" [expr {$first ? $cname : ""}] \
            [dict get $a from] $o [string map {_unate ""} [dict get $a sense]] $dr $df $en \
            [expr {$first ? [format %.3f $leak] : ""}] [expr {$first ? [format %.2f [tcl::mathfunc::max {*}$cins]] : ""}]]
        set first 0
    }
}
lappend L ""
# ranking among the styles of its function
set rows {}
foreach rf [glob -nocomplain [file join $build bench * tt_1.20.res]] {
    set c [file tail [file dirname $rf]]
    if {[catch {orv::function_of $c} g] || $g ne $f} continue
    set r [slurp $rf]
    lappend rows [list $c [dict get $r avg_energy] [dict get $r avg_edp] [dict get $r worst_delay]]
}
if {[set i [lsearch -index 0 $rows $cell]] >= 0} {
    set me [lindex $rows $i]
    set re [expr {[lsearch -index 0 [lsort -real -index 1 $rows] $cell] + 1}]
    set rp [expr {[lsearch -index 0 [lsort -real -index 2 $rows] $cell] + 1}]
    lappend L [format "Extracted bench (chain arrangement, tt 1.20 V): %.2f fJ per transition, worst delay %.0f ps; rank %d of %d by energy, %d of %d by EDP among the %s cells (kit included), see reports/logic-styles.md." \
        [expr {[lindex $me 1]*1e15}] [expr {[lindex $me 3]*1e12}] $re [llength $rows] $rp [llength $rows] [string toupper $f]]
}
file mkdir [file dirname $out]
set fh [open $out.tmp w]; puts $fh [join $L \n]; close $fh
file rename -force $out.tmp $out
