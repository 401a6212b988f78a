# tclsh tests/resim.tcl CELL BUILD CORNER=LIBERTY...
# Re-simulates a cell's Liberty, independently of the characterizer: decks
# written here, measured by ngspice's own `.meas`, tight tolerances.  For
# the cell's first input x (an adder's A, a MUX2's S), every timing group
# related to x on every output rail, at every condition its `when` covers
# (no `when`: every condition of the others under which x moves that
# output; the unconditional group of several is their worst), at three
# table points: the two extreme corners of the table and the off-diagonal
# inner point (slew index 4, load index 2).  Delay (50 %) and transition
# (20-80 %) of both output edges within 10 % of the table, at every corner
# given: PASS, or FAIL naming the first entry out.  UNDECIDED when a Liberty
# file is missing or not Liberty (tests/libparse.tcl refuses it), the
# extracted netlist is missing, or ngspice fails on a deck.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench lib.tcl]
source [file join $root tests libparse.tcl]
set cell [lindex $argv 0]; set build [lindex $argv 1]
set POINTS {{0 0} {6 6} {4 2}}
set TOL 0.10
proc fail {msg} { puts "FAIL $msg"; exit 1 }
# (one printable line: bytes of a garbled file stay out of the verdict)
proc undecided {msg} { puts "UNDECIDED [regsub -all {[^\x20-\x7e]} [regsub {^orvane: } $msg {}] ?]"; exit 2 }
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
# A Liberty file read whole, or undecided.
proc readlib {libfile} {
    if {![file isfile $libfile]} { undecided "no Liberty $libfile" }
    if {[catch {lib::parse [slurp $libfile]} top]} { undecided "$libfile: $top" }
    if {[llength $top] != 1 || [lindex $top 0 0] ne "library"} { undecided "$libfile: not one library group" }
    return $top
}
if {[llength $argv] < 3} { undecided "usage: tclsh tests/resim.tcl CELL BUILD CORNER=LIBERTY..." }
proc lvl {v vdd} { expr {$v ? $vdd : 0} }

# The groups to check: {opin related sense conds tables}, conds the list
# of conditions ({pin v ...}) the group stands for.
proc groups_of {libfile cell x f} {
    set top [readlib $libfile]
    set c [lindex [lib::find [lindex $top 0 3] cell $cell] 0]
    if {$c eq ""} { fail "$libfile has no cell $cell" }
    set out {}
    foreach p [lib::find [lindex $c 3] pin] {
        set op [lindex $p 1]
        set tgs [lmap g [lib::find [lindex $p 3] timing] {expr {[dict get [lindex $g 2] related_pin] eq $x ? $g : [continue]}}]
        if {![llength $tgs]} continue
        # the conditions under which x moves this rail's logical output
        set base [string trimright $op n]
        if {![dict exists [dict get $orv::F $f outputs] $base]} { set base $op }
        set all [lmap a [orv::arcs $f] {expr {[lindex $a 0] eq $x && [lindex $a 1] eq $base ? [lindex $a 3] : [continue]}}]
        set nwhen [llength [lmap g $tgs {expr {[dict exists [lindex $g 2] when] ? 1 : [continue]}}]]
        foreach g $tgs {
            set a [lindex $g 2]
            if {[dict exists $a when]} {
                set cond {}
                foreach lit [split [dict get $a when] &] {
                    if {[string index $lit 0] eq "!"} { lappend cond [string range $lit 1 end] 0 } else { lappend cond $lit 1 }
                }
                # in the function's input order
                set cond [concat {*}[lmap i [dict get $orv::F $f inputs] {expr {[dict exists $cond $i] ? [list $i [dict get $cond $i]] : [continue]}}]]
                set conds [list $cond]
            } else {
                set conds $all
                if {$nwhen == 0 && [llength $all] > 1} { fail "$cell $op<-$x: one group without `when` stands for [llength $all] conditions" }
            }
            set tabs [dict create]
            foreach k {cell_rise cell_fall rise_transition fall_transition} {
                set tg [lindex [lib::find [lindex $g 3] $k] 0]
                if {$tg eq "" || ![dict exists [lindex $tg 2] values]} { fail "$cell $op<-$x in $libfile: no $k table" }
                set rows [lib::rows $tg]
                foreach pt $::POINTS { if {![string is double -strict [lindex $rows {*}$pt]]} { fail "$cell $op<-$x in $libfile: $k has no number at index [join $pt ,]" } }
                dict set tabs $k $rows
            }
            lappend out [list $op $x [dict get $a timing_sense] $conds $tabs]
        }
    }
    if {![llength $out]} { fail "$cell has no timing group related to $x in $libfile" }
    return $out
}

set f [orv::function_of $cell]
set x [lindex [dict get $orv::F $f inputs] 0]
set SLEWS {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
set LOADS {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}
# a cell that does not work (it states wrong vectors): its Liberty must mark
# it dont_use and time nothing (not characterized as if it worked)
if {[set why [orv::notworking $cell]] ne ""} {
    foreach arg [lrange $argv 2 end] {
        lassign [split $arg =] corner libfile
        set top [readlib $libfile]
        set c [lindex [lib::find [lindex $top 0 3] cell $cell] 0]
        if {$c eq ""} { fail "$libfile has no cell $cell" }
        if {![dict exists [lindex $c 2] dont_use] || [dict get [lindex $c 2] dont_use] ne "true"} { fail "$cell does not work ($why) but $libfile does not mark it dont_use" }
        foreach p [lib::find [lindex $c 3] pin] {
            if {[llength [lib::find [lindex $p 3] timing]]} { fail "$cell does not work ($why) but $libfile times its pin [lindex $p 1]" }
        }
    }
    puts "PASS $cell does not work ($why): dont_use, untimed in [expr {[llength $argv] - 2}] Liberty files"
    exit 0
}
if {[catch {orv::benchcell $cell $build} dut]} { undecided $dut }
# every Liberty file read before anything is simulated
foreach arg [lrange $argv 2 end] {
    lassign [split $arg =] corner libfile
    if {[catch {orv::corner $corner} cn]} { undecided $cn }
    set GL($arg) [groups_of $libfile $cell $x $f]
}
set worst 0.0; set worstmsg ""; set nchk 0
foreach arg [lrange $argv 2 end] {
    lassign [split $arg =] corner libfile
    set cn [orv::corner $corner]
    set vdd [dict get $cn vdd]
    set gl $GL($arg)
    # every condition any group stands for, simulated once per point
    set conds [lsort -unique [concat {*}[lmap g $gl {lindex $g 3}]]]
    set run [file normalize [file join $build resim $cell.$corner]]
    file delete -force $run; file mkdir $run
    orv::spiceinit $run
    foreach pt $POINTS {
        lassign $pt si li
        set slew [lindex $SLEWS $si]; set c [lindex $LOADS $li]
        set ramp [expr {$slew / 0.6 * 1e-9}]
        # a window past the slowest edge the tables claim here, twice over
        set claim 0.0
        foreach g $gl {
            foreach k {cell_rise cell_fall} tk {rise_transition fall_transition} {
                set claim [expr {max($claim, [lindex [dict get [lindex $g 4] $k] $si $li] + 2 * [lindex [dict get [lindex $g 4] $tk] $si $li])}]
            }
        }
        set win [expr {$ramp + 2.0 * $claim * 1e-9 + 0.5e-9}]
        set t1 0.1e-9; set t2 [expr {$t1 + $win}]
        set d [list "* resim $cell $corner slew $slew load $c" ".lib cornerMOSlv.lib [dict get $cn lib]" ".include [dict get $dut pex]" ".temp [dict get $cn temp]"]
        set meas {}
        set k 0
        foreach cond $conds {
            set map [dict create]
            foreach {p v} $cond { dict set map $p n_${k}_$p; lappend d "V${k}_$p n_${k}_$p 0 [lvl $v $vdd]"
                if {[orv::haspin $dut ${p}n]} { dict set map ${p}n n_${k}_${p}n; lappend d "V${k}_${p}n n_${k}_${p}n 0 [lvl [expr {!$v}] $vdd]" } }
            dict set map $x in_$k
            lappend d "V${k}_in in_$k 0 PWL(0 0 $t1 0 [expr {$t1 + $ramp}] $vdd $t2 $vdd [expr {$t2 + $ramp}] 0)"
            if {[orv::haspin $dut ${x}n]} { dict set map ${x}n inn_$k; lappend d "V${k}_inn inn_$k 0 PWL(0 $vdd $t1 $vdd [expr {$t1 + $ramp}] 0 $t2 0 [expr {$t2 + $ramp}] $vdd)" }
            foreach op [dict get $dut outpins] { dict set map $op o_${k}_$op; lappend d "C${k}_$op o_${k}_$op 0 ${c}p" }
            lappend d "Vdd$k vdd$k 0 $vdd"
            lappend d "X$k [orv::instpins $dut $map vdd$k r$k] [dict get $dut subckt]"
            # per output rail that x moves here and input edge: 50 % delay,
            # 20-80 % transition
            foreach op [dict get $dut outpins] {
                set base [string trimright $op n]
                if {![dict exists [dict get $orv::F $f outputs] $base]} { set base $op }
                set fe [dict get $orv::F $f outputs $base]
                if {[orv::eval_fn $fe [concat $x 0 $cond]] == [orv::eval_fn $fe [concat $x 1 $cond]]} continue
                foreach {e td} [list r $t1 f $t2] {
                    set te [expr {$td + $win}]
                    set inedge [expr {$e eq "r" ? "rise" : "fall"}]
                    lappend d ".meas tran d_${k}_${op}_$e trig v(in_$k) val=[expr {$vdd/2}] $inedge=1 targ v(o_${k}_$op) val=[expr {$vdd/2}] td=$td cross=1"
                    lappend d ".meas tran a_${k}_${op}_$e when v(o_${k}_$op)=[expr {0.2*$vdd}] td=$td cross=1"
                    lappend d ".meas tran b_${k}_${op}_$e when v(o_${k}_$op)=[expr {0.8*$vdd}] td=$td cross=1"
                    lappend d ".meas tran v_${k}_${op}_$e find v(o_${k}_$op) at=[expr {$te - 1e-12}]"
                    lappend meas [list $k $cond $op $e]
                }
            }
            incr k
        }
        lappend d ".option reltol=1e-4 chgtol=1e-18 trtol=1"
        lappend d ".tran 1p [expr {$t2 + $win}] 0 [expr {$win / 200.0}]" ".end"
        set fh [open [file join $run resim$si$li.cir] w]; puts $fh [join $d \n]; close $fh
        if {[catch {orv::ngspice $run resim$si$li.cir} log]} { undecided $log }
        set M [dict create]
        foreach l [split $log \n] { if {[regexp {^(\w+)\s*=\s*(\S+)} $l -> n v]} { dict set M [string tolower $n] $v } }
        # the measured value of each rail, edge and condition
        set got [dict create]
        foreach m $meas {
            lassign $m k cond op e
            foreach q {d a b v} { if {![dict exists $M ${q}_${k}_[string tolower $op]_$e]} { fail "$cell $corner: $op did not switch ($x $e, [join $cond =], slew $slew, $c pF)" } }
            set v [dict get $M v_${k}_[string tolower $op]_$e]
            set orise [expr {$v > $vdd / 2}]
            if {($orise && $v < 0.98 * $vdd) || (!$orise && $v > 0.02 * $vdd)} { fail "$cell $corner: $op not settled ($x $e, [join $cond =], slew $slew, $c pF)" }
            set oe [expr {$orise ? "rise" : "fall"}]
            dict set got $op $cond cell_$oe [expr {[dict get $M d_${k}_[string tolower $op]_$e] * 1e9}]
            dict set got $op $cond ${oe}_transition [expr {abs([dict get $M b_${k}_[string tolower $op]_$e] - [dict get $M a_${k}_[string tolower $op]_$e]) * 1e9}]
        }
        foreach g $gl {
            lassign $g op rel sense gconds tabs
            foreach k {cell_rise cell_fall rise_transition fall_transition} {
                set want [lindex [dict get $tabs $k] $si $li]
                set have [tcl::mathfunc::max {*}[lmap cd $gconds {dict get $got $op $cd $k}]]
                set err [expr {abs($have - $want) / abs($want)}]
                incr nchk
                set msg [format "%s %s %s<-%s %s \[%s\] %s slew %s load %s: %.4f vs table %.4f ns (%.1f %%)" $cell $corner $op $rel $sense \
                    [join [lmap cd $gconds {join $cd =}] { / }] $k $slew $c $have $want [expr {100 * $err}]]
                if {$err > $worst} { set worst $err; set worstmsg $msg }
                if {$err > $TOL} { fail $msg }
            }
        }
    }
    orv::tidy $run
}
puts [format "PASS %d table entries of %s within %.0f %%; worst %s" $nchk $cell [expr {100 * $TOL}] $worstmsg]
