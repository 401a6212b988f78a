# tclsh bench/bench.tcl CELL CORNER VDD BUILD OUT
# One extracted-netlist bench of a cell at one corner and supply, in the
# chain arrangement of Zimmermann & Fichtner (Figs. 2, 3):
#   ideal source -> two kit inverters (input shaper) -> a cell of the same
#   kind wired as a buffer (the "previous gate") -> wire -> DUT -> wire ->
#   fan-out of 2 (gates) or 1 (adders) cells of the same kind.
# Dual-rail cells get both rails: the shaper's two inverters give a signal
# and its complement, and every driving and loading cell is dual-rail too.
# Every ordered pair of input vectors is applied once (an Euler circuit
# over the vectors: 12 transitions for 2 inputs, 56 for 3); for each, the
# 50 % delay from the last input that changed to each output that changes,
# and the energy into the DUT from its own supply and through its input
# pins.  At the end of every step the outputs, the stated-swing nodes and
# the DUT's static supply current are sampled.  Writes OUT (a Tcl dict).
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench lib.tcl]

lassign $argv cell corner vdd build out
if {[catch {
    set t0 [clock milliseconds]
    lassign [orv::bench_start $cell $corner $vdd $build $out] cn fd dut run
    set inputs [dict get $fd inputs]
    set n [llength $inputs]
    set seq [orv::euler [expr {1 << $n}]]
    # a step too short for a slow cell would read as a failure: lengthen it
    # (x2, x4, x8) until every output has switched and settled
    foreach mult {1 2 4 8} {
    set T [expr {$mult * [dict get $cn step] * 1e-9}]
    set edge 20e-12
    # ------------------------------------------------------------ deck ---
    set d {}
    lappend d "* orvane bench: $cell at $corner, $vdd V"
    lappend d ".lib cornerMOSlv.lib [dict get $cn lib]"
    lappend d ".include [dict get $dut pex]"
    lappend d ".include [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]"
    lappend d ".temp [dict get $cn temp]"
    lappend d ".option method=gear"
    lappend d "Vdut vdut 0 $vdd"
    lappend d "Vaux vaux 0 $vdd"
    set wf [file join $build bench wire.tcl]
    if {![file exists $wf]} { error "orvane: no wire load $wf (make builds it)" }
    source $wf
    set cw [expr {$wire_ff}]f
    # the buffer configuration: which input carries the signal, the rest static
    lassign [dict get $fd buffer] sigpin statics
    set outs [dict keys [dict get $fd outputs]]
    set firstout [lindex $outs 0]
    set inv [expr {![orv::eval_fn [dict get $fd outputs $firstout] [concat [list $sigpin 1] $statics [orv::zeros $inputs]]]}]
    # one stimulus per logical input: source, shaper, driver cell, wire, meter
    foreach i $inputs {
        set bits {}
        set pwl [list 0 0]
        set k 0
        foreach v $seq {
            set bit [expr {($v >> ($n - 1 - [lsearch $inputs $i])) & 1}]
            # the driver inverts for an inverting cell: pre-invert its source
            set lvl [expr {($bit ^ $inv) ? $vdd : 0}]
            set tk [expr {$k * $T}]
            if {$k == 0} { set pwl [list 0 $lvl] } else { lappend pwl [orv::sf $tk] [lindex $pwl end] [orv::sf [expr {$tk + $edge}]] $lvl }
            incr k
        }
        lappend d "Vsrc_$i src_$i 0 PWL([join $pwl { }])"
        lappend d "Xsh1_$i s1_$i src_$i vaux 0 sg13g2_inv_1"
        lappend d "Xsh2_$i s2_$i s1_$i vaux 0 sg13g2_inv_1"
        # driver: the same cell as a buffer of s2 (s1 is the complement)
        set conn [orv::bufconn $dut $fd $sigpin s2_$i s1_$i w_$i wn_$i drv_$i]
        lappend d "Xdrv_$i $conn"
        foreach {pin node} [list $i w_$i ${i}n wn_$i] {
            if {![orv::haspin $dut $pin]} continue
            lappend d "Cw_$pin $node 0 $cw"
            lappend d "Vm_$pin $node d_$pin 0"
        }
    }
    # DUT
    set map {}
    foreach i $inputs {
        lappend map $i d_$i
        if {[orv::haspin $dut ${i}n]} { lappend map ${i}n d_${i}n }
    }
    foreach o $outs {
        lappend map $o o_$o
        if {[orv::haspin $dut ${o}n]} { lappend map ${o}n o_${o}n }
    }
    lappend d "Xdut [orv::instpins $dut $map vdut] [dict get $dut subckt]"
    # loads: fan-out 2 (gates) or 1 (adders) cells of the same kind per output
    set fo [expr {[dict get $fd gate] ? 2 : 1}]
    foreach o $outs {
        lappend d "Cw_o_$o o_$o 0 $cw"
        if {[orv::haspin $dut ${o}n]} { lappend d "Cw_o_${o}n o_${o}n 0 $cw" }
        # an adder's carry-out loads the next adder's carry-in
        set lin $sigpin
        if {[dict exists $fd carry] && $o eq [lindex [dict get $fd carry] 1]} { set lin [lindex [dict get $fd carry] 0] }
        for {set j 0} {$j < $fo} {incr j} {
            set conn [orv::bufconn $dut $fd $lin o_$o o_${o}n l_${o}_$j ln_${o}_$j ld_${o}_$j]
            lappend d "Xld_${o}_$j $conn"
            lappend d "Cw_l_${o}_$j l_${o}_$j 0 $cw"
        }
    }
    # what to write: DUT pins, stated-swing nodes, currents
    set probes {}
    dict for {p node} $map { lappend probes "v($node)" }
    foreach s [dict get $dut swing] { lappend probes "v(xdut.$s)" }
    lappend probes "i(vdut)"
    foreach i $inputs {
        lappend probes "i(vm_$i)"
        if {[orv::haspin $dut ${i}n]} { lappend probes "i(vm_${i}n)" }
    }
    set tstop [expr {[llength $seq] * $T}]
    lappend d ".control"
    lappend d "set wr_singlescale"
    lappend d "set wr_vecnames"
    lappend d "option numdgt=7"
    lappend d "tran 20p [orv::sf $tstop] 0 20p"
    lappend d "wrdata [file join $run wave.txt] [join $probes { }]"
    lappend d ".endc"
    lappend d ".end"
    set fh [open [file join $run bench.cir] w]; puts $fh [join $d \n]; close $fh
    # ------------------------------------------------------------- run ---
    orv::ngspice $run bench.cir
    set W [orv::readwave [file join $run wave.txt]]
    # ---------------------------------------------------------- analyse ---
    set half [expr {$vdd / 2.0}]
    set trans {}
    set static {}
    set fails {}
    for {set k 0} {$k < [llength $seq]} {incr k} {
        set v [lindex $seq $k]
        set vec [orv::vec $inputs $v]
        set t1 [expr {($k + 1) * $T}]
        # settled sample at the end of the step
        set tS [expr {$t1 - 0.02 * $T}]
        set outv {}
        foreach o $outs {
            foreach p [list $o ${o}n] {
                if {![orv::haspin $dut $p]} continue
                set x [orv::at $W "v(o_$p)" $tS]
                set want [orv::eval_fn [dict get $fd outputs $o] $vec]
                if {$p ne $o} { set want [expr {!$want}] }
                lappend outv $p [format %.4f $x]
                if {($x > $half) != $want} { lappend fails "vector [orv::vecstr $vec]: $p = [format %.3f $x] V, expected $want" }
            }
        }
        set nodev {}
        foreach s [dict get $dut swing] { lappend nodev $s [format %.4f [orv::at $W "v(xdut.$s)" $tS]] }
        set idd [expr {-[orv::at $W "i(vdut)" $tS]}]
        lappend static [dict create vector $v outputs $outv nodes $nodev idd [format %.4e $idd]]
        if {$k == 0} continue
        # the transition from the previous vector
        set u [lindex $seq [expr {$k - 1}]]
        set uvec [orv::vec $inputs $u]
        set t0k [expr {$k * $T}]
        set tref ""
        foreach i $inputs {
            if {[dict get $vec $i] == [dict get $uvec $i]} continue
            set tc [orv::cross $W "v(d_$i)" $half $t0k $t1]
            if {$tc eq ""} { lappend fails "step [orv::vecstr $uvec] -> [orv::vecstr $vec]: input $i did not switch"; continue }
            if {$tref eq "" || $tc > $tref} { set tref $tc }
        }
        set dl {}
        foreach o $outs {
            set a [orv::eval_fn [dict get $fd outputs $o] $uvec]
            set b [orv::eval_fn [dict get $fd outputs $o] $vec]
            if {$a == $b} continue
            foreach p [list $o ${o}n] {
                if {![orv::haspin $dut $p]} continue
                set tc [orv::cross $W "v(o_$p)" $half $t0k $t1]
                if {$tc eq "" || $tref eq ""} { lappend dl $p fail; lappend fails "step [orv::vecstr $uvec] -> [orv::vecstr $vec]: $p did not switch"; continue }
                lappend dl $p [format %.4e [expr {$tc - $tref}]]
            }
        }
        # energy into the DUT: its supply, and through every input pin
        set e [expr {-$vdd * [orv::integ $W "i(vdut)" $t0k $t1]}]
        foreach i $inputs {
            foreach p [list $i ${i}n] {
                if {![orv::haspin $dut $p]} continue
                set e [expr {$e + [orv::integprod $W "v(d_$p)" "i(vm_$p)" $t0k $t1]}]
            }
        }
        lappend trans [dict create from $u to $v delays $dl energy [format %.4e $e]]
    }
    set settled 1
    foreach s $static {
        foreach {p x} [dict get $s outputs] { if {$x > 0.1 * $vdd && $x < 0.9 * $vdd} { set settled 0 } }
    }
    if {![llength $fails] && $settled} break
    }
    set res [dict create cell $cell corner $corner vdd $vdd temp [dict get $cn temp] lib [dict get $cn lib] \
        step $T wire_ff $wire_ff fanout $fo transitions $trans static $static fails $fails \
        inputs $inputs outputs [dict get $dut outpins] swing [dict get $dut swing] \
        seconds [expr {([clock milliseconds] - $t0) / 1000.0}]]
    set res [dict merge $res [orv::summary $res]]
    set fh [open $out.tmp w]; puts $fh $res; close $fh
    file rename -force $out.tmp $out
    orv::tidy $run
    puts [format "orvane: bench %-20s %s %.2f V: %2d transitions of %.0f ns, worst %s ps, avg %.2f fJ, %s (%.1f s)" \
        $cell $corner $vdd [llength $trans] [expr {$T * 1e9}] [expr {[dict get $res worst_delay] eq "fail" ? "FAIL" : [format %.0f [expr {[dict get $res worst_delay]*1e12}]]}] \
        [expr {[dict get $res avg_energy]*1e15}] [expr {[llength $fails] ? "[llength $fails] failures" : "functional"}] [dict get $res seconds]]
} err]} {
    catch {file delete -force $out.tmp}
    puts stderr [expr {[string match "orvane:*" $err] ? $err : "orvane: bench $cell $corner $vdd: $err\n$::errorInfo"}]
    exit 1
}
