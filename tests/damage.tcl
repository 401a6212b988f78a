# tclsh tests/damage.tcl KIND CELL SRC OUT
# A damaged copy of a committed view (never the committed file itself):
#   libhalve  the delay at a re-simulated point (cell_rise, slew index 4,
#             load index 2) of CELL's first timing group halved
#   libcondswap  the tables of CELL's S<-A group for B&C written over
#             those of its group for !B&!C (an adder table of the wrong
#             condition)
#   libdrop   CELL renamed away (a Liberty without that cell)
#   lefmove   CELL's first pin rectangle moved 1 um up (off its shape)
#   docedit   the first number of the page changed
#   sheetcut  a datasheet's rows of the slow corner removed
#   cdlswap   the first two nets of the first XOR2 instance of a CDL swapped
#             (the accumulator's u_x*, else the first of our orv_xor2_*)
#   vswap     the A0 and A1 connections of the first MUX2 of a netlist swapped
#   jsonbump  the router's final DRC count set to 3
#   sdcfast   the clock period set to 1 ns
#   tgtmet    every bound of a targets table made trivially met
#   tgtunreach  ARG ROW: the same, but ROW's bound made unreachable
#   tgtedge   ARG {ROW past|inside}: the same, but ROW's bound set at this
#             run's value of it (inside) or just past it (past)
#   netadd    ARG {CELL...}: an instance of each cell added to a netlist
#   stale     a report older than the run: the first number of its first
#             table row moved by one in its last digit
#   verdictfail  a gate verdict with one failed check
#   stray     a file outside the documented folders added to a file list
#   libleak   the leakage_power of CELL's first state raised by 10 %
#   leakwide  DEVICE's width doubled in an extracted netlist (the leakage
#             model's input)
#   kitstale  the first row of a kit-findings report's cell table given
#             another DRC verdict (a report older than the run)
#   glueadd   an instance of kit cell CELL added to a block's CDL
#   lefobs    CELL's first signal pin enclosed by an OBS on its own layer
#             (the bounding box of its port's shapes on that layer, grown
#             by 0.1 um): a pin no router can reach
#   rowgap    ARG {COL DELTA}: in a copy of a drawn row cell's recipe, the
#             gap before column COL moved by DELTA 5 nm steps
#   rowswap   ARG {A B}: in a copy of a drawn row cell's recipe, two input
#             ports exchanged in its pins (each bar drawn where the other's
#             was, on the other net's metal)
#   issuenum  a line citing a bound's source by a tracker number appended
#             to a copy of a tracked text file (tests/tracked.tcl's
#             issue-number)
#   issuesays the same with "the issue" and 's (issue-possessive)
#   hexname   the same with a reference document's old file name, three
#             digits, an underscore and 16 hex digits (ref-file-name)
#   nearmiss  a control: a line of words just outside those patterns (the
#             kit's tracker, a plural without a number, "tissue" and a
#             number, 15 hex digits), which the check must pass
#             (the words of these four are built from pieces below, so
#             that this file does not hold them)
#   bump      (the spec check) ARG {REGEX DELTA}: the number REGEX captures
#             at its first match moved by DELTA
#   respell   ARG {REGEX TEXT}: what REGEX captures at its first match
#             replaced by TEXT
#   append    ARG {TEXT}: TEXT added as the last line
#   staletracks  a pin-access result (a Tcl dict) with tracks and tracks0 0,
#             to be read as the result of another cell's sweep
#   noedp     a bench result (a Tcl dict) without avg_edp, as the bench
#             writes it when no delay was valid
# Beside each copy, OUT.bug.txt says that it is a deliberate test bug and
# what was changed (the copy itself keeps its format: a report compared
# byte for byte, a Tcl dict, a GDS have no place for a header); a copy of a
# Tcl dict also starts with a key deliberate_test_bug.
lassign $argv kind cell src out arg
set fh [open $src]; set t [read $fh]; close $fh
switch -- $kind {
    rowswap {
        lassign $arg a b
        # the pins list: from its opening brace to the one that closes it
        set at [string first "\npins \{" $t]
        if {$at < 0} { puts stderr "orvane: no pins in $src"; exit 1 }
        set open [expr {$at + 6}]
        set end $open
        while {$end < [string length $t] && ![info complete [string range $t $open $end]]} { incr end }
        if {$end >= [string length $t]} { puts stderr "orvane: the pins of $src do not close"; exit 1 }
        set pi [list [expr {$open + 1}] [expr {$end - 1}]]
        set pl [string range $t {*}$pi]
        set nets [lmap e $pl {lindex $e 0}]
        foreach n [list $a $b] { if {$n ni $nets} { puts stderr "orvane: $src has no pin bar of $n"; exit 1 } }
        set pl [lmap e $pl {lreplace $e 0 0 [string map [list $a $b $b $a] [lindex $e 0]]}]
        set t [string replace $t {*}$pi "\n    [join [lmap e $pl {list $e}] "\n    "]\n"]
        set what "pins $a and $b of $cell exchanged in its recipe"
    }
    rowgap {
        lassign $arg col delta
        if {![regexp -indices {\ngap \{([^\}]*)\}} $t -> gi]} { puts stderr "orvane: no gap in $src"; exit 1 }
        set g [string range $t {*}$gi]
        if {![dict exists $g $col]} { puts stderr "orvane: $src has no gap for column $col"; exit 1 }
        dict set g $col [expr {[dict get $g $col] + $delta}]
        set t [string replace $t {*}$gi $g]
        set what "gap before column $col of $cell moved by $delta steps"
    }
    libhalve {
        set at [string first "cell ($cell)" $t]
        set g [string first "cell_rise (" $t [string first "timing ()" $t $at]]
        set rows [regexp -all -inline -indices {"[^"]*"} [string range $t $g [string first ");" $t $g]]]
        lassign [lindex $rows 4] r0 r1
        set r0 [expr {$g + $r0}]; set r1 [expr {$g + $r1}]
        set vals [split [string trim [string range $t $r0 $r1] {"}] ,]
        set v [string trim [lindex $vals 2]]
        lset vals 2 " [format %.5f [expr {$v / 2.0}]]"
        set t [string replace $t $r0 $r1 "\"[string trimleft [join $vals ,]]\""]
        set what "cell_rise of $cell at slew index 4, load index 2: $v -> [format %.5f [expr {$v / 2.0}]]"
    }
    libcondswap {
        set at [string first "cell ($cell)" $t]
        set ps [string first "pin (S)" $t $at]
        # a group's tables: from its first table to its closing brace
        proc tables {t ps when} {
            set re [string map [list WHEN $when] {timing \(\) \x7b\s+related_pin : "A";[^\x7d]*?when : "WHEN";[^\n]*\n[^\n]*\n}]
            if {![regexp -start $ps -indices $re $t m]} { puts stderr "orvane: no S<-A group for $when"; exit 1 }
            set s [expr {[lindex $m 1] + 1}]
            list $s [expr {[string first "\n      \x7d" $t $s] - 1}]
        }
        lassign [tables $t $ps "B&C"] s2 e2
        lassign [tables $t $ps "!B&!C"] s1 e1
        set t [string replace $t $s1 $e1 [string range $t $s2 $e2]]
        set what "$cell S<-A tables of B&C written over !B&!C"
    }
    libdrop {
        set t [string map [list "cell ($cell)" "cell (${cell}_gone)"] $t]
        set what "$cell renamed ${cell}_gone"
    }
    lefmove {
        set at [string first "MACRO $cell\n" $t]
        set r [string first "RECT " $t [string first "  PIN " $t $at]]
        set e [string first ";" $t $r]
        lassign [string range $t [expr {$r + 5}] [expr {$e - 1}]] x1 y1 x2 y2
        set t [string replace $t $r $e "RECT $x1 [format %.3f [expr {$y1 + 1}]] $x2 [format %.3f [expr {$y2 + 1}]] ;"]
        set what "$cell first pin rect moved 1 um up"
    }
    docedit {
        regexp -indices {\d+\.\d+} $t idx
        set t [string replace $t [lindex $idx 0] [lindex $idx 1] 9.999]
        set what "first number of the page changed to 9.999"
    }
    sheetcut {
        set t [join [lsearch -all -inline -not -regexp [split $t \n] {^\| slow_}] \n]
        set what "rows of the slow corner removed"
    }
    cdlswap {
        # (the accumulator's XOR2 instances are u_x*; elsewhere the first
        # instance of one of our XOR2 cells)
        if {![regexp -line -indices {^Xu_x\d+ (\S+) (\S+) } $t all a b] &&
            ![regexp -line -indices {^X\S+ (\S+) (\S+) [^\n]*\morv_xor2_\w+\s*$} $t all a b]} {
            puts stderr "orvane: no XOR2 instance in $src"; exit 1
        }
        set na [string range $t {*}$a]; set nb [string range $t {*}$b]
        set t [string replace $t [lindex $a 0] [lindex $b 1] "$nb $na"]
        set what "nets $na and $nb of the first XOR2 instance swapped"
    }
    vswap {
        set i [string first "orv_mux2" $t]
        set e [string first ";" $t $i]
        set inst [string range $t $i $e]
        set new [string map {.A0( .TMP( .A1( .A0( } $inst]
        set new [string map {.TMP( .A1(} $new]
        set t [string replace $t $i $e $new]
        set what "A0 and A1 of the first MUX2 swapped"
    }
    jsonbump {
        set t [regsub {"detailedroute__route__drc_errors": \d+} $t {"detailedroute__route__drc_errors": 3}]
        set what "router DRC count set to 3"
    }
    sdcfast {
        set t [regsub {\-period \S+} $t {-period 1.0}]
        set what "clock period 1 ns"
    }
    tgtmet - tgtunreach - tgtedge {
        # every bound trivially met but ROW's (tgtunreach ARG ROW: made
        # unreachable; tgtedge ARG {ROW past|inside}: set at this run's value
        # of ROW, inside: met with no margin, past: unmet by a hair, 1e-6 of
        # the value and 1e-9)
        lassign $arg row side
        if {$kind eq "tgtedge"} {
            if {$side ni {past inside}} { puts stderr "orvane: tgtedge side '$side' is not past or inside"; exit 1 }
            exec tclsh [file join [file dirname [file normalize [info script]]] targets.tcl] $src $out.eval
            set fh [open $out.eval]; set evs [split [string trim [read $fh]] \n]; close $fh
            set m [lindex [lsearch -inline -index 0 $evs $row] 2]
            if {![string is double -strict $m]} { puts stderr "orvane: target $row has no value this run ($m)"; exit 1 }
        }
        set out_rows {}; set what ""
        foreach l [split $t \n] {
            if {[string trim $l] ne "" && [string index [string trim $l] 0] ne "#"} {
                set up [expr {[lindex $l 2] eq "<="}]
                set b [expr {$up ? 1e300 : -1e300}]
                if {$kind ne "tgtmet" && [lindex $l 0] eq $row} {
                    if {$kind eq "tgtunreach"} {
                        set b [expr {-$b}]; set what "bounds trivially met, $row unreachable"
                    } else {
                        set step [expr {abs($m) * 1e-6 + 1e-9}]
                        set b [format %.17g [expr {$side eq "inside" ? $m : ($up ? $m - $step : $m + $step)}]]
                        set what "bounds trivially met, $row ([lindex $l 2]) bound $b $side its value $m"
                    }
                }
                set l [lreplace $l 3 3 $b]
            }
            lappend out_rows $l
        }
        if {$kind ne "tgtmet" && $what eq ""} { puts stderr "orvane: no target row $row in $src"; exit 1 }
        if {$kind eq "tgtmet"} { set what "every bound trivially met" }
        set t [join $out_rows \n]
    }
    netadd {
        # ARG {CELL...}: an instance of each added to a copy of a routed
        # netlist (a deliverable row read as built)
        set at [string last "endmodule" $t]
        if {$at < 0} { puts stderr "orvane: no endmodule in $src"; exit 1 }
        set add ""
        set k 0
        foreach c $arg { append add " $c u_planted_[incr k] ();\n" }
        set t "[string range $t 0 [expr {$at - 1}]]$add[string range $t $at end]"
        set what "instances of [join $arg {, }] added"
    }
    stale {
        # a committed report older than the run: the first number of its
        # first table row moved by one in its last digit
        set at [string first "\n|---" $t]
        if {$at < 0} { puts stderr "orvane: no table in $src"; exit 1 }
        set at [string first "\n| " $t [expr {$at + 1}]]
        if {$at < 0 || ![regexp -start $at -indices {\d+\.\d+} $t idx]} { puts stderr "orvane: no number in the first table row of $src"; exit 1 }
        set old [string range $t {*}$idx]
        set d [string length [lindex [split $old .] 1]]
        set new [format %.${d}f [expr {$old + pow(10, -$d)}]]
        set t [string replace $t {*}$idx $new]
        set what "first table row's $old -> $new"
    }
    verdictfail {
        dict set t failed 1
        set t "$t\n"
        set what "the gate verdict says one check failed"
    }
    stray {
        append t "1\n"
        set what "a stray root file '1' listed"
    }
    libleak {
        set at [string first "cell ($cell)" $t]
        if {$at < 0} { puts stderr "orvane: no cell $cell in $src"; exit 1 }
        set g [string first "leakage_power ()" $t $at]
        if {![regexp -start $g -indices {value : ([0-9.eE+-]+);} $t all vi]} { puts stderr "orvane: no leakage_power of $cell in $src"; exit 1 }
        set v [string range $t {*}$vi]
        set t [string replace $t {*}$vi [format %.3g [expr {1.1 * $v}]]]
        set what "$cell first leakage_power $v -> [format %.3g [expr {1.1 * $v}]] pW"
    }
    leakwide {
        if {![regexp -line -indices "^[string map {# \\#} $arg] \[^\n\]* w=(\[0-9.\]+)u" $t all wi]} {
            puts stderr "orvane: no device $arg with w=...u in $src"; exit 1
        }
        set w [string range $t {*}$wi]
        set t [string replace $t {*}$wi [format %g [expr {2 * $w}]]]
        set what "$cell device $arg: w $w -> [format %g [expr {2 * $w}]] um"
    }
    kitstale {
        if {![regexp -line -indices {^\| sg13g2_\w+ \| ([^|]*) \|} $t all d]} { puts stderr "orvane: no kit-cell row in $src"; exit 1 }
        set old [string trim [string range $t {*}$d]]
        set new [expr {$old eq "0" ? "**1** (M1.b x1)" : "0"}]
        set t [string replace $t {*}$d " $new "]
        set what "first kit-cell row's DRC '$old' -> '$new'"
    }
    glueadd {
        # inside the last subcircuit, before its .ENDS
        set at [string last "\n.ENDS" [string toupper $t]]
        if {$at < 0} { puts stderr "orvane: no .ENDS in $src"; exit 1 }
        set t "[string range $t 0 $at]Xorv_fault_glue n_fault VDD VSS $cell\n[string range $t [expr {$at + 1}] end]"
        set what "an instance of $cell added"
    }
    lefobs {
        set at [string first "MACRO $cell\n" $t]
        set end [string first "\nEND $cell" $t $at]
        if {$at < 0 || $end < 0} { puts stderr "orvane: no MACRO $cell in $src"; exit 1 }
        set m [string range $t $at $end]
        # the first signal pin, its port's first layer and that layer's rects
        if {![regexp -indices {\n  PIN (\S+)\n(?:(?!\n  END ).)*?USE SIGNAL ;.*?\n  END \1\n} $m pin]} { puts stderr "orvane: no signal pin in $cell"; exit 1 }
        set p [string range $m {*}$pin]
        regexp {\n  PIN (\S+)} $p -> pn
        regexp {LAYER (\S+) ;} $p -> ly
        set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
        set inly 0
        foreach l [split $p \n] {
            if {[regexp {LAYER (\S+) ;} $l -> l2]} { set inly [expr {$l2 eq $ly}]; continue }
            if {$inly && [regexp {RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ;} $l -> a b c d]} {
                set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]; set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
            }
        }
        set obs [format "    LAYER %s ;\n      RECT %.3f %.3f %.3f %.3f ;" $ly [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]]
        set o [string first "\n  OBS\n" $m]
        if {$o >= 0} {
            set m [string replace $m $o [expr {$o + 6}] "\n  OBS\n$obs\n"]
        } else {
            # (m ends with the newline before END CELL)
            set m "${m}  OBS\n$obs\n  END\n"
        }
        set t [string replace $t $at $end $m]
        set what "$cell pin $pn enclosed by an OBS on $ly"
    }
    issuenum - issuesays - hexname - nearmiss {
        set w [string cat iss ue]
        set hex [string repeat c0ffee0b 2]
        set add [dict get [list \
            issuenum  "Four rows of the targets hold these to $w 14's goals." \
            issuesays "At least 2 tracks per pin, with the cell origin on a track (the $w's measure)." \
            hexname   "The model of shared/refs/[format %03d 1]_$hex.txt, its equations (1)-(6)." \
            nearmiss  "What the kit's $w tracker knows (the ${w}s corpus; the $w tracker's rows), t$w 3, [format %03d 1]_[string range $hex 0 14]."] $kind]
        set t "[string trimright $t \n]\n$add\n"
        set what "line [llength [split [string trimright $t \n] \n]] added: $add"
    }
    bump - respell {
        lassign $arg re val
        if {![regexp -indices -- $re $t - at]} { puts stderr "orvane: no match of {$re} in $src"; exit 1 }
        set old [string range $t {*}$at]
        set new [expr {$kind eq "bump" ? [format %.10g [expr {$old + $val}]] : $val}]
        set t [string replace $t {*}$at $new]
        set what "$old -> $new at the first match of {$re}"
    }
    append {
        set t "[string trimright $t \n]\n[lindex $arg 0]\n"
        set what "appended: [lindex $arg 0]"
    }
    staletracks - noedp {
        if {[catch {dict size $t}]} { puts stderr "orvane: $src is not a Tcl dict"; exit 1 }
        if {$kind eq "staletracks"} {
            if {![dict exists $t tracks] || ![dict exists $t tracks0]} { puts stderr "orvane: $src has no tracks or tracks0"; exit 1 }
            dict set t tracks 0; dict set t tracks0 0
            set what "tracks and tracks0 set to 0, for $cell"
        } else {
            if {![dict exists $t avg_edp]} { puts stderr "orvane: $src has no avg_edp"; exit 1 }
            dict unset t avg_edp
            set what "avg_edp removed (no valid delay)"
        }
        set t "[list deliberate_test_bug $what]\n$t\n"
    }
    default { puts stderr "orvane: unknown damage '$kind'"; exit 1 }
}
file mkdir [file dirname $out]
set fh [open $out w]; puts -nonewline $fh $t; close $fh
set fh [open $out.bug.txt w]; puts $fh "deliberate test bug (tests/damage.tcl $kind): a damaged copy of $src: $what"; close $fh
puts "orvane: planted [file tail $out]: $what"
