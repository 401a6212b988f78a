# tclsh bench/truth.tcl CELL CORNER VDD BUILD OUT
# The exhaustive truth-table run of one extracted cell: every input vector
# once (Gray order, so each step is a real transition), inputs through the
# kit-inverter shaper (both rails for a dual-rail cell), each output loaded
# with the inter-cell wire and two kit inverters.  At the end of every step
# the outputs, the cell's stated-swing nodes and its supply current are
# sampled.  Writes OUT in the bench result form that tests/truth.tcl reads.
# (The chain benches of bench/bench.tcl measure delay and energy; this is
# the light run the gate makes at tt and ss for every cell.)
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench lib.tcl]
lassign $argv cell corner vdd build out
if {[catch {
    set t0 [clock milliseconds]
    lassign [orv::bench_start $cell $corner $vdd $build $out] cn fd dut run
    set wf [file join $build bench wire.tcl]
    if {![file exists $wf]} { error "orvane: no wire load $wf (make builds it)" }
    source $wf
    set ins [dict get $fd inputs]
    set n [llength $ins]
    # Gray order, back to the start
    set seq {}
    for {set i 0} {$i <= (1 << $n)} {incr i} { lappend seq [expr {($i % (1 << $n)) ^ (($i % (1 << $n)) >> 1)}] }
    foreach mult {1 2 4 8} {
        set T [expr {$mult * [dict get $cn step] * 1e-9}]
        set d [list "* orvane truth table: $cell at $corner, $vdd V" ".lib cornerMOSlv.lib [dict get $cn lib]" \
            ".include [dict get $dut pex]" \
            ".include [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]" \
            ".temp [dict get $cn temp]" "Vdut vdut 0 $vdd" "Vaux vaux 0 $vdd"]
        set map {}
        foreach i $ins {
            set pwl {}
            set k 0
            foreach v $seq {
                set lvl [expr {(($v >> ($n - 1 - [lsearch $ins $i])) & 1) ? $vdd : 0}]
                set tk [expr {$k * $T}]
                if {$k == 0} { set pwl [list 0 $lvl] } else { lappend pwl [orv::sf $tk] [lindex $pwl end] [orv::sf [expr {$tk + 20e-12}]] $lvl }
                incr k
            }
            lappend d "Vsrc_$i src_$i 0 PWL([join $pwl { }])"
            lappend d "Xsh1_$i s1_$i src_$i vaux 0 sg13g2_inv_1" "Xsh2_$i d_$i s1_$i vaux 0 sg13g2_inv_1"
            lappend map $i d_$i
            if {[orv::haspin $dut ${i}n]} { lappend map ${i}n s1_$i }
        }
        foreach o [dict get $dut outpins] {
            lappend map $o o_$o
            lappend d "Cw_$o o_$o 0 ${wire_ff}f" "Xl1_$o l1_$o o_$o vaux 0 sg13g2_inv_1" "Xl2_$o l2_$o o_$o vaux 0 sg13g2_inv_1"
        }
        lappend d "Xdut [orv::instpins $dut $map vdut] [dict get $dut subckt]"
        set probes [lmap o [dict get $dut outpins] {string cat "v(o_$o)"}]
        foreach s [dict get $dut swing] { lappend probes "v(xdut.$s)" }
        lappend probes "i(vdut)"
        lappend d ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=7" \
            "tran 10p [orv::sf [expr {[llength $seq] * $T}]] 0 20p" "wrdata [file join $run wave.txt] [join $probes { }]" ".endc" ".end"
        set fh [open [file join $run truth.cir] w]; puts $fh [join $d \n]; close $fh
        orv::ngspice $run truth.cir
        set W [orv::readwave [file join $run wave.txt]]
        set static {}; set fails {}; set settled 1
        for {set k 0} {$k < [llength $seq]} {incr k} {
            set v [lindex $seq $k]
            set vec [orv::vec $ins $v]
            set tS [expr {($k + 1) * $T - 0.02 * $T}]
            set outv {}
            foreach o [dict get $dut outpins] {
                set x [orv::at $W "v(o_$o)" $tS]
                set base [expr {[dict exists [dict get $fd outputs] $o] ? $o : [string range $o 0 end-1]}]
                set want [orv::eval_fn [dict get $fd outputs $base] $vec]
                if {$o ne $base} { set want [expr {!$want}] }
                lappend outv $o [format %.4f $x]
                if {($x > $vdd / 2.0) != $want} { lappend fails "vector [orv::vecstr $vec]: $o = [format %.3f $x] V, expected $want" }
                if {$x > 0.1 * $vdd && $x < 0.9 * $vdd} { set settled 0 }
            }
            set nodev {}
            foreach s [dict get $dut swing] { lappend nodev $s [format %.4f [orv::at $W "v(xdut.$s)" $tS]] }
            lappend static [dict create vector $v outputs $outv nodes $nodev idd [format %.4e [expr {-[orv::at $W "i(vdut)" $tS]}]]]
        }
        if {![llength $fails] && $settled} break
    }
    set res [dict create cell $cell corner $corner vdd $vdd temp [dict get $cn temp] lib [dict get $cn lib] step $T \
        transitions {} static $static fails $fails inputs $ins outputs [dict get $dut outpins] swing [dict get $dut swing] \
        seconds [expr {([clock milliseconds] - $t0) / 1000.0}]]
    # swing findings as the chain bench reports them
    set sw {}
    foreach s $static {
        foreach {p x} [concat [dict get $s outputs] [dict get $s nodes]] {
            if {$x > 0.1 * $vdd && $x < 0.9 * $vdd} { lappend sw "$p = [format %.3f $x] V at vector [dict get $s vector]" }
        }
    }
    dict set res swing_fails $sw
    dict set res functional [expr {![llength $fails]}]
    set fh [open $out.tmp w]; puts $fh $res; close $fh
    file rename -force $out.tmp $out
    orv::tidy $run
    puts [format "orvane: truth table %-20s %s %.2f V: %d vectors, %s%s (%.1f s)" $cell $corner $vdd [expr {1 << $n}] \
        [expr {[llength $fails] ? "[llength $fails] wrong" : "all right"}] [expr {[llength $sw] ? ", [llength $sw] not full swing" : ""}] [dict get $res seconds]]
} err]} {
    catch {file delete -force $out.tmp}
    puts stderr [expr {[string match "orvane:*" $err] ? $err : "orvane: truth $cell $corner $vdd: $err\n$::errorInfo"}]
    exit 1
}
