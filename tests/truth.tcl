# tclsh tests/truth.tcl CELL VERILOG WORKDIR RESULT...
# The exhaustive check: the Verilog model, simulated in Icarus over every
# input vector, against the settled outputs of the extracted netlist in
# each truth-table run (bench/truth.tcl) or chain bench (bench/bench.tcl)
# result.  Outputs must be within 10 % of a rail, or within the levels the
# cell states (its recipe's `levels`); its stated-swing nodes within 10 %.
# PASS, or FAIL naming the first disagreement.  UNDECIDED when the model or
# a result is missing, Icarus cannot compile or run the model, or a result
# is not whole: not a dict with its corner, vdd and a static entry
# {vector outputs nodes} of numbers for every vector.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench lib.tcl]
lassign $argv cell vfile work
set results [lrange $argv 3 end]
# (one printable line: bytes of a garbled file stay out of the verdict)
proc undecided {msg} { puts "UNDECIDED [regsub -all {[^\x20-\x7e]} [regsub {^orvane: } $msg {}] ?]"; exit 2 }
if {![llength $results]} { undecided "usage: tclsh tests/truth.tcl CELL VERILOG WORKDIR RESULT..." }
set base [orv::base_cell $cell]
set f [orv::function_of $cell]
set fd [dict get $orv::F $f]
set ins [dict get $fd inputs]
set n [llength $ins]
# A bench result, read whole or refused.
proc readres {rf n} {
    if {![file isfile $rf]} { undecided "no bench result $rf" }
    set fh [open $rf]; set r [read $fh]; close $fh
    if {[catch {dict size $r} e]} { undecided "$rf is not a Tcl dict: [string range $e 0 80]" }
    foreach k {corner vdd static} { if {![dict exists $r $k]} { undecided "$rf has no '$k'" } }
    # (every key a word: a stray line pairs up into keys of anything)
    foreach k [dict keys $r] { if {![regexp {^[a-z_][a-z0-9_]*$} $k]} { undecided "$rf: '[string range $k 0 20]' is no key of a result" } }
    if {[catch {orv::corner [dict get $r corner]}]} { undecided "$rf: unknown corner '[string range [dict get $r corner] 0 20]'" }
    if {![string is double -strict [dict get $r vdd]]} { undecided "$rf: vdd '[string range [dict get $r vdd] 0 20]' is not a number" }
    if {[catch {llength [dict get $r static]}]} { undecided "$rf: its static entries are not a list" }
    set seen [dict create]
    foreach s [dict get $r static] {
        if {[catch {dict size $s}] || ![dict exists $s vector] || ![dict exists $s outputs] || ![dict exists $s nodes]} {
            undecided "$rf: a static entry that is not {vector outputs nodes}: [string range $s 0 60]"
        }
        set v [dict get $s vector]
        if {![string is integer -strict $v] || $v < 0 || $v >= (1 << $n)} { undecided "$rf: vector '[string range $v 0 20]' is not one of 0..[expr {(1 << $n) - 1}]" }
        foreach part {outputs nodes} {
            if {[catch {dict size [dict get $s $part]}]} { undecided "$rf vector $v: its $part are not a dict" }
            dict for {p x} [dict get $s $part] { if {![string is double -strict $x]} { undecided "$rf vector $v: $p = '[string range $x 0 20]' is not a number" } }
        }
        dict set seen $v 1
    }
    if {[dict size $seen] != (1 << $n)} { undecided "$rf holds [dict size $seen] of the [expr {1 << $n}] vectors" }
    return $r
}
set res [lmap rf $results {readres $rf $n}]
file mkdir $work
# --- Icarus: the model over all vectors --------------------------------------
if {![file isfile $vfile]} { undecided "no Verilog model $vfile" }
foreach t {iverilog vvp} { if {[auto_execok $t] eq ""} { undecided "$t is not on PATH" } }
# the whole file compiled first, with and without its power pins: a model
# Icarus cannot read (a cut or a stray line, wherever it falls) decides
# nothing of the cell
foreach def {{} -DUSE_POWER_PINS} {
    if {[catch {exec iverilog {*}$def -o [file join $work model.vvp] $vfile 2>@1} msg]} { undecided "iverilog cannot compile $vfile[expr {$def eq "" ? "" : " ($def)"}]: [lindex [split [string trim $msg] \n] 0]" }
}
set fh [open $vfile]; set vtext [read $fh]; close $fh
if {![regexp "module $base \\((\[^;\]*)\\);" $vtext -> plist]} { puts "FAIL no module $base in $vfile"; exit 1 }
set vports [regexp -all -inline {\w+} [regsub -all {`ifdef.*?`endif} $plist ""]]
set tb {}
lappend tb "`timescale 1ns/10ps" "module tb;"
foreach p $vports { lappend tb "  wire $p;" }
foreach i $ins { lappend tb "  reg r_$i;" }
foreach i $ins {
    lappend tb "  assign $i = r_$i;"
    if {"${i}n" in $vports} { lappend tb "  assign ${i}n = ~r_$i;" }
}
lappend tb "  $base dut ([join [lmap p $vports {string cat ".$p" "($p)"}] {, }]);"
lappend tb "  integer v;"
lappend tb "  initial begin"
lappend tb "    for (v = 0; v < [expr {1 << $n}]; v = v + 1) begin"
set k [expr {$n - 1}]
foreach i $ins { lappend tb "      r_$i = (v >> $k) & 1;"; incr k -1 }
set outs [lsearch -all -inline -not -regexp $vports "^([join $ins |])n?$"]
lappend tb "      #1 \$display(\"%0d[string repeat { %b} [llength $outs]]\", v, [join $outs {, }]);"
lappend tb "    end" "  end" "endmodule"
set fh [open [file join $work tb.v] w]; puts $fh [join $tb \n]; close $fh
if {[catch {exec iverilog -o [file join $work tb.vvp] $vfile [file join $work tb.v] 2>@1} msg]} { undecided "iverilog cannot compile $vfile with its bench: [lindex [split [string trim $msg] \n] 0]" }
if {[catch {exec vvp -n [file join $work tb.vvp]} sim]} { undecided "vvp on $vfile: [lindex [split [string trim $sim] \n] 0]" }
set model [dict create]
foreach l [split $sim \n] {
    set w [regexp -all -inline {\S+} $l]
    if {[llength $w] != [llength $outs] + 1 || ![string is integer [lindex $w 0]]} continue
    dict set model [lindex $w 0] [lrange $w 1 end]
}
if {[dict size $model] != (1 << $n)} { undecided "Icarus gave [dict size $model] of [expr {1 << $n}] vectors of $vfile" }
# --- every bench result against the model --------------------------------------
# A corner whose levels the cell states (orv::levels: the vectors it gets
# wrong, per output the lowest high and highest low) holds it to that
# statement; otherwise every output must agree with the model within 10 %
# of a rail.  Stated-swing internal nodes: within 10 % of a rail always.
set stated [orv::levels $base]
set bad {}; set checked 0
foreach r $res {
    set vdd [dict get $r vdd]
    set corner [dict get $r corner]
    set tag "$corner [dict get $r vdd] V"
    set st {}
    if {[dict exists $stated $corner] && abs($vdd - [dict get [orv::corner $corner] vdd]) < 1e-6} { set st [dict get $stated $corner] }
    set wrong [expr {[dict exists $st wrong] ? [dict get $st wrong] : {}}]
    foreach s [dict get $r static] {
        set v [dict get $s vector]
        set want [dict get $model $v]
        set vs [orv::vecstr [orv::vec $ins $v]]
        foreach o $outs w $want {
            if {![dict exists [dict get $s outputs] $o]} { lappend bad "$tag: no output $o"; continue }
            set x [dict get $s outputs $o]
            set got [expr {$x > $vdd / 2.0}]
            incr checked
            if {$w ni {0 1}} { lappend bad "$tag vector $v: model gives $o = $w"; continue }
            set sw [expr {[lsearch -exact [lmap {a b} $wrong {string cat $a/$b}] $vs/$o] >= 0}]
            if {$sw} {
                if {$got == $w} { lappend bad "$tag vector $vs: $o = [format %.3f $x] V is right, the cell states it wrong" }
                continue
            }
            if {$got != $w} { lappend bad "$tag vector $v: $o = [format %.3f $x] V, model $w"; continue }
            if {$st ne "" && [dict exists $st $o]} {
                lassign [dict get $st $o] hi lo
                if {$w && $x < $hi} { lappend bad "$tag vector $vs: $o = [format %.3f $x] V below its stated lowest high $hi V" }
                if {!$w && $x > $lo} { lappend bad "$tag vector $vs: $o = [format %.3f $x] V above its stated highest low $lo V" }
            } elseif {$x > 0.1 * $vdd && $x < 0.9 * $vdd} {
                lappend bad "$tag: not full swing: $o = [format %.3f $x] V at vector $v"
            }
        }
        foreach {p x} [dict get $s nodes] {
            if {$x > 0.1 * $vdd && $x < 0.9 * $vdd} { lappend bad "$tag: not full swing: $p = [format %.3f $x] V at vector $v" }
        }
    }
}
if {[llength $bad]} {
    puts "FAIL [llength $bad] disagreements; first: [lindex $bad 0]"
    exit 1
}
set how [expr {$stated eq "" ? "full swing" : "at its stated levels"}]
puts "PASS [dict size $model] vectors x [llength $results] corners agree with the Verilog model ($checked samples), $how"
