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
regexp {^orv_[a-z0-9]+_([a-z0-9]+)_(min|le)$} $cell -> style sizing
set L {}
lappend L "# $cell" ""
lappend L "[string totitle [dict get $fd title]] in **$style** style, **[expr {$sizing eq "min" ? "minimum" : "logical-effort"}]** sizing[expr {$dual ? ", dual rail (every input and output with its complement)" : ""}]."
set note [lindex [regexp -inline {T \{[^:]*: ([^\n]*)} [slurp [lindex [glob [file join $root cells * $cell.sch]] 0]]] 1]
lappend L "Topology: $note" ""
lappend L "| | |" "|---|---|"
dict for {o e} [dict get $fd outputs] { lappend L "| function | `$o = $e`[expr {$dual ? ", `${o}n = !$o`" : ""}] |" }
lappend L "| transistors | [dict size [dict get $nl devs]] (sg13_lv_nmos/pmos, L 0.13 um) |"
lappend L "| size | [format %.2f [dict get $geo W]] x [format %.2f [dict get $geo H]] um = [format %.2f [expr {[dict get $geo W]*[dict get $geo H]}]] um^2 ([expr {int(round([dict get $geo W]/[orv::t site_w]))}] CoreSites) |"
set drawn [expr {[orv::layout_of $geo] eq "drawn"}]
lappend L "| pins | [join [lsearch -all -inline -not -regexp $ports {^V(DD|SS)$}] {, }] [expr {$drawn ? "on Metal1 (a drawn row cell, gen/row.tcl; no Metal2)" : "on Metal2 (a generated slice, gen/orv.tcl)"}]; power VDD, VSS (Metal1 rails) |" ""
# truth table
set outs [dict keys [dict get $fd outputs]]
lappend L "| [join $ins { | }] | [join $outs { | }] |" "|[string repeat ---| [expr {[llength $ins]+[llength $outs]}]]"
for {set v 0} {$v < (1 << [llength $ins])} {incr v} {
    set vec [orv::vec $ins $v]
    lappend L "| [join [lmap {p b} $vec {set b}] { | }] | [join [lmap o $outs {orv::eval_fn [dict get $fd outputs $o] $vec}] { | }] |"
}
lappend L ""
# output levels: settled, per corner, from the extracted truth-table runs
set rails [lsearch -all -inline -not -regexp $ports {^V(DD|SS)$}]
set orails [lmap o $rails {expr {$o ni $ins && [string trimright $o n] ni $ins ? $o : [continue]}}]
lappend L "Output levels (V, settled; extracted truth-table run, each output on the inter-cell wire and two kit inverters): lowest high / highest low:" ""
lappend L "| corner | [join $orails { | }] | wrong |" "|---|[string repeat ---| [expr {[llength $orails] + 1}]]"
foreach {corner vdd} {tt 1.20 ss 1.08 ff 1.32} {
    set tf [file join $build truth $cell ${corner}_$vdd.res]
    if {![file exists $tf]} continue
    set r [slurp $tf]
    set hi [dict create]; set lo [dict create]; set wr {}
    foreach s [dict get $r static] {
        set vec [orv::vec $ins [dict get $s vector]]
        foreach {o x} [dict get $s outputs] {
            set base [expr {[dict exists [dict get $fd outputs] $o] ? $o : [string range $o 0 end-1]}]
            set w [orv::eval_fn [dict get $fd outputs $base] $vec]
            if {$o ne $base} { set w [expr {!$w}] }
            if {($x > $vdd / 2.0) != $w} { lappend wr "$o at [orv::vecstr $vec] ([format %.2f $x] V)"; continue }
            if {$w} { if {![dict exists $hi $o] || $x < [dict get $hi $o]} { dict set hi $o $x } } elseif {![dict exists $lo $o] || $x > [dict get $lo $o]} { dict set lo $o $x }
        }
    }
    set cols {}
    foreach o $orails {
        set h -; set l -
        if {[dict exists $hi $o]} { set h [format %.3f [dict get $hi $o]] }
        if {[dict exists $lo $o]} { set l [format %.3f [dict get $lo $o]] }
        # (a level a hair below zero prints as zero, the same on every machine)
        if {$l eq "-0.000"} { set l 0.000 }
        lappend cols "$h / $l"
    }
    lappend L "| [dict get [orv::corner $corner] liberty] | [join $cols { | }] | [expr {[llength $wr] ? [join [lsort -unique $wr] {, }] : "-"}] |"
}
set stated [orv::levels $cell]
set st {}
foreach c {tt ss} {
    if {![dict exists $stated $c]} { lappend st "$c full swing (within 10 % of the rails)"; continue }
    set d [dict get $stated $c]
    set parts [lmap o $orails {expr {[dict exists $d $o] ? "$o high >= [lindex [dict get $d $o] 0], low <= [lindex [dict get $d $o] 1]" : [continue]}}]
    if {[dict exists $d wrong] && [llength [dict get $d wrong]]} { lappend parts "wrong: [join [lmap {v o} [dict get $d wrong] {string cat $o " at " $v}] {, }]" }
    lappend st "$c [join $parts {; }]"
}
lappend L "" "Stated swing, held by the gate's truth check at tt 1.20 V and ss 1.08 V: [join $st {. }]."
if {[set why [orv::notworking $cell]] ne ""} {
    lappend L "**Does not work** ($why): not characterized; `dont_use : true` in every Liberty corner."
}
lappend L ""
# corners: per arc (input -> true output rail) the mean over the
# conditions that make it, and the worst condition where it is more than
# 20 % slower than that mean
set SI 1; set LI 1
lappend L "Delay (ns) and internal energy (fJ) at input slew 0.0966 ns, load 23.4 fF, the mean over every condition of the other inputs (the energy of an edge that moves two outputs shared between them); the worst condition where it is over 20 % slower:" ""
lappend L "| corner | arc | rise / fall delay | worst condition | rise / fall energy | leakage (nW) | input cap (fF) |" "|---|---|---|---|---|---|---|"
set negative {}
foreach corner {tt ss ff} {
    set cf [file join $build char $cell $corner.char]
    if {![file exists $cf]} continue
    set ch [slurp $cf]
    set cname [dict get [orv::corner $corner] liberty]
    if {[dict exists $ch notworking]} { lappend L "| $cname | not characterized: does not work | | | | | |"; continue }
    set leak 0.0
    dict for {v p} [dict get $ch leakage] { set leak [expr {$leak + $p}] }
    set leak [expr {$leak / [dict size [dict get $ch leakage]] / 1000.0}]
    set cins {}
    foreach e [dict get $ch entries] { dict for {p cc} [dict get $e caps] { dict for {d v} $cc { lappend cins [expr {$v * 1000}] } } }
    # {x o} -> {sense cond tables} per condition
    set arcs [dict create]
    foreach e [dict get $ch entries] {
        foreach os [dict get $e outs] {
            lassign $os o sense
            dict lappend arcs [list [dict get $e from] $o] [list $sense [dict get $e cond] [dict get $e tables]]
            dict for {k cols} [dict get $e tables] {
                if {![string match *energy* $k]} continue
                foreach col $cols { foreach v $col { if {$v < 0 && [list $corner [dict get $e from] $o] ni $negative} { lappend negative [list $corner [dict get $e from] $o] } } }
            }
        }
    }
    set first 1
    dict for {xo gl} $arcs {
        lassign $xo x o
        set senses [lsort -unique [lmap g $gl {lindex $g 0}]]
        set sense [expr {[llength $senses] == 1 ? [string map {_unate ""} [lindex $senses 0]] : "non"}]
        set mean {}; set worst ""
        foreach k {delay_rise delay_fall energy_rise energy_fall} {
            set vs [lmap g $gl {lindex [dict get [lindex $g 2] $o,$k] $LI $SI}]
            dict set mean $k [expr {[tcl::mathop::+ {*}$vs] / [llength $vs]}]
        }
        # the slowest condition (by its slower edge)
        set wv 0; set wg ""
        foreach g $gl {
            set t [lindex $g 2]
            set d [expr {max([lindex [dict get $t $o,delay_rise] $LI $SI], [lindex [dict get $t $o,delay_fall] $LI $SI])}]
            if {$d > $wv} { set wv $d; set wg $g }
        }
        if {$wv > 1.2 * max([dict get $mean delay_rise], [dict get $mean delay_fall])} {
            set t [lindex $wg 2]
            set worst [format "%.3f / %.3f at %s" [lindex [dict get $t $o,delay_rise] $LI $SI] [lindex [dict get $t $o,delay_fall] $LI $SI] [join [lmap {p v} [lindex $wg 1] {string cat $p = $v}] " "]]
        }
        lappend L [format "| %s | %s->%s %s | %.3f / %.3f | %s | %.2f / %.2f | %s | %s |" [expr {$first ? $cname : ""}] $x $o $sense \
            [dict get $mean delay_rise] [dict get $mean delay_fall] $worst \
            [expr {1000 * [dict get $mean energy_rise]}] [expr {1000 * [dict get $mean energy_fall]}] \
            [expr {$first ? [format %.3f $leak] : ""}] [expr {$first ? [format %.2f [tcl::mathfunc::max {*}$cins]] : ""}]]
        set first 0
    }
}
lappend L ""
if {[llength $negative]} {
    lappend L "Negative internal energy: some table entries of [join [lsort -unique [lmap n $negative {string cat [lindex $n 1] -> [lindex $n 2]}]] {, }] are below zero (simulated: the input driver, not VDD, charges part of the load through the pass transistors; the Liberty keeps the value)." ""
}
# ranking among the styles of its function
set rows {}
foreach rf [glob -nocomplain [file join $build bench * tt_1.20.res]] {
    set c [file tail [file dirname $rf]]
    if {[catch {orv::function_of $c} g] || $g ne $f} continue
    set r [slurp $rf]
    # (a cell whose delays all failed has no avg_edp: it is not functional
    # and is not ranked)
    lappend rows [list $c [dict get $r avg_energy] [expr {[dict exists $r avg_edp] ? [dict get $r avg_edp] : "-"}] [dict get $r worst_delay] [dict get $r functional]]
}
# a cell whose bench fails is not ranked
set me [lsearch -inline -index 0 $rows $cell]
set rows [lmap r $rows {expr {[lindex $r 4] ? $r : [continue]}}]
if {$me ne "" && ![lindex $me 4]} {
    lappend L [format "Extracted bench (chain arrangement, tt 1.20 V): %.2f fJ per transition over the edges that switched; it fails (an output does not switch or settles on the wrong side), so it is not ranked among the %d %s cells that work (kit included), see reports/logic-styles.md." \
        [expr {[lindex $me 1]*1e15}] [llength $rows] [string toupper $f]]
} elseif {[set i [lsearch -index 0 $rows $cell]] >= 0} {
    set me [lindex $rows $i]
    set re [expr {[lsearch -index 0 [lsort -real -index 1 $rows] $cell] + 1}]
    set rp [expr {[lsearch -index 0 [lsort -real -index 2 $rows] $cell] + 1}]
    set wd [expr {[lindex $me 3] eq "fail" ? "fail (an output does not switch)" : [format "%.0f ps" [expr {[lindex $me 3]*1e12}]]}]
    lappend L [format "Extracted bench (chain arrangement, tt 1.20 V): %.2f fJ per transition, worst delay %s; rank %d of %d by energy, %d of %d by EDP among the %s cells (kit included), see reports/logic-styles.md." \
        [expr {[lindex $me 1]*1e15}] $wd $re [llength $rows] $rp [llength $rows] [string toupper $f]]
}
file mkdir [file dirname $out]
set fh [open $out.tmp w]; puts $fh [join $L \n]; close $fh
file rename -force $out.tmp $out
