# tclsh bench/rca8.tcl CHOICE PEX CORNER VDD NRAND SEED study|check BUILD OUT
# Extracted bench of an RCA8 macro (PEX: Magic, all parasitic C, of the
# tiled macro) at one corner and supply.  Every input A[i], B[i], Ci comes
# from an ideal source through two kit inverters (the shaper of the cell
# benches) and a typical wire (BUILD/bench/wire.tcl); every output S[i], Co
# drives a typical wire and the D pin of the kit flip-flop sg13g2_dfrbp_1
# (its capacitance from the kit's Liberty of the corner): the accumulator
# registers every sum bit.  Two transients:
#  1. the 16 all-carry-chain vectors: for k = Ci, A0 .. A6 the carry born
#     at bit k (B_k = 1, A_k toggling; Ci toggling for k = Ci) and
#     propagated by every bit above it (A_j = 1, B_j = 0), no carry from
#     below (A = B = 0): each vector pair 0 -> 1 -> 0 flips the whole chain
#     from bit k to Co, rising and falling (24 steps of 4 bench steps of the
#     corner).  Gives the worst carry-propagate delays Ci -> Co, Ci -> S7,
#     A0 -> S7, A0 -> Co (50 % to 50 %, at the macro's pins) and the
#     all-propagate energy per add (Ci toggling, every S and Co flipping).
#  2. NRAND seeded random (A, B, Ci) (a 32-bit LCG from SEED, the same
#     stream on every machine and corner), one add per step of length T:
#     1.5 x the worst chain delay plus 0.2 ns, rounded up to 0.1 ns (twice
#     that again if an output had not settled).  Energy per add: the DUT's
#     supply and every input pin (integral of v x i), per step.
# Every step of both is checked at 90 % of it against A + B + Ci (the Tcl
# model: S = sum mod 256, Co = sum / 256), an output right and within 10 %
# of its rail.  Writes OUT, a Tcl dict.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench lib.tcl]
lassign $argv choicef pex corner vdd nrand seed mode build out
# Time step: the chain run of `study` takes the characterizer's control
# (docs/pipeline.md: femtofarad nodes seen, chgtol=1e-17; truncation error
# twice as strict, trtol=2; a step of at most 1/20 of the add): its delays
# are the report's.  The random adds, and `check` throughout, take
# ngspice's default control with a step of at most 1/20 (chain) or 1/4
# (random) of the add: measured on orv_rca8_tg_min at tt 1.20 V, the
# default control moved the chain delays by 6 % and the all-propagate
# energy by 1 % at a sixth of the CPU.
if {$mode ni {study check}} { puts stderr "orvane: rca8 bench mode '$mode' is not study or check"; exit 1 }
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }

# the Tcl model and the vector streams
proc orv::rca_model {a b ci} { set s [expr {$a + $b + $ci}]; list [expr {$s & 255}] [expr {$s >> 8}] }
proc orv::chain_vectors {} {
    set out {}
    foreach k {-1 0 1 2 3 4 5 6} {
        foreach t {0 1 0} {
            set a 0; set b 0; set ci 0
            for {set j [expr {$k + 1}]} {$j < 8} {incr j} { set a [expr {$a | (1 << $j)}] }
            if {$k < 0} { set ci $t } else { set b [expr {1 << $k}]; if {$t} { set a [expr {$a | (1 << $k)}] } }
            lappend out [list $a $b $ci]
        }
    }
    return $out
}
proc orv::random_vectors {n seed} {
    set x [expr {$seed & 0xffffffff}]
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        set v {}
        foreach bits {8 8 1} {
            set x [expr {(1664525 * $x + 1013904223) & 0xffffffff}]
            lappend v [expr {($x >> 16) & ((1 << $bits) - 1)}]
        }
        lappend out $v
    }
    return $out
}

# one transient over a vector list, step T; returns {W samples energies}
proc orv::rca_run {run tag vecs T dut cn vdd cload full opts tmax} {
    global build
    set edge 20e-12
    set d {}
    lappend d "* orvane rca8 bench ($tag): [dict get $dut subckt] at [dict get $cn lib], $vdd V"
    lappend d ".lib cornerMOSlv.lib [dict get $cn lib]"
    lappend d ".include [dict get $dut pex]"
    lappend d ".include [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]"
    lappend d ".temp [dict get $cn temp]"
    lappend d ".option method=gear $opts"
    lappend d "Vdut vdut 0 $vdd"
    lappend d "Vaux vaux 0 $vdd"
    source [file join $build bench wire.tcl]
    set ins {}
    for {set i 0} {$i < 8} {incr i} { lappend ins a$i A\[$i\] 0 $i }
    for {set i 0} {$i < 8} {incr i} { lappend ins b$i B\[$i\] 1 $i }
    lappend ins ci Ci 2 0
    set map [dict create]
    foreach {n pin w bit} $ins {
        set pwl {}
        set k 0
        foreach v $vecs {
            set lvl [expr {(([lindex $v $w] >> $bit) & 1) ? $vdd : 0}]
            set tk [expr {$k * $T}]
            # 12 digits: at 20 us, %.6g would round the 20 ps edge away
            if {$k == 0} { set pwl [list 0 $lvl] } else { lappend pwl [format %.12g $tk] [lindex $pwl end] [format %.12g [expr {$tk + $edge}]] $lvl }
            incr k
        }
        lappend d "Vsrc_$n src_$n 0 PWL([join $pwl { }])"
        lappend d "Xsh1_$n s1_$n src_$n vaux 0 sg13g2_inv_1"
        lappend d "Xsh2_$n w_$n s1_$n vaux 0 sg13g2_inv_1"
        lappend d "Cw_$n w_$n 0 ${wire_ff}f"
        lappend d "Vm_$n w_$n d_$n 0"
        dict set map $pin d_$n
    }
    set outs {}
    for {set i 0} {$i < 8} {incr i} { lappend outs s$i S\[$i\] }
    lappend outs co Co
    foreach {n pin} $outs {
        lappend d "Cl_$n o_$n 0 [format %.4g [expr {$wire_ff + $cload}]]f"
        dict set map $pin o_$n
    }
    set nodes {}
    foreach p [dict get $dut ports] {
        if {[dict exists $map $p]} { lappend nodes [dict get $map $p]
        } elseif {$p eq "VDD"} { lappend nodes vdut
        } elseif {$p eq "VSS"} { lappend nodes 0
        } else { error "orvane: [dict get $dut subckt] has a port $p the bench does not know" }
    }
    lappend d "Xdut [join $nodes] [dict get $dut subckt]"
    set pw "-v(vdut)*i(vdut)"
    foreach {n pin w bit} $ins { append pw " + v(d_$n)*i(vm_$n)" }
    set tstop [expr {[llength $vecs] * $T}]
    set probes {}
    foreach {n pin} $outs { lappend probes v(o_$n) }
    lappend d ".control"
    lappend d "set wr_singlescale"
    lappend d "set wr_vecnames"
    lappend d "option numdgt=10"
    lappend d "tran [format %.12g [expr {$T / 10.0}]] [format %.12g $tstop] 0 [format %.12g [expr {$T * $tmax}]]"
    lappend d "let pw = $pw"
    lappend d "let etot = integ(pw)"
    if {$full} {
        lappend d "wrdata [file join $run $tag.full.txt] v(d_ci) [join [lmap i {0 1 2 3 4 5 6} {string cat "v(d_a" $i ")"}] { }] [join $probes { }]"
    }
    lappend d "linearize etot [join $probes { }]"
    lappend d "wrdata [file join $run $tag.txt] etot [join $probes { }]"
    lappend d ".endc"
    lappend d ".end"
    set fh [open [file join $run $tag.cir] w]; puts $fh [join $d \n]; close $fh
    orv::ngspice $run $tag.cir
    set L [orv::readwave [file join $run $tag.txt]]
    set F [expr {$full ? [orv::readwave [file join $run $tag.full.txt]] : ""}]
    # per step: outputs at 90 %, energy over the step
    set tl [dict get $L time]
    set steps {}
    set fails {}
    set unsettled 0
    for {set k 0} {$k < [llength $vecs]} {incr k} {
        lassign [lindex $vecs $k] a b ci
        lassign [orv::rca_model $a $b $ci] ws wco
        set ts [expr {($k + 0.9) * $T}]
        set got {}; set bad 0
        foreach {n pin} $outs {
            set x [orv::at $L v(o_$n) $ts]
            set want [expr {$n eq "co" ? $wco : (($ws >> [string range $n 1 end]) & 1)}]
            if {($x > $vdd / 2.0) != $want} { set bad 1 }
            if {$x > 0.1 * $vdd && $x < 0.9 * $vdd} { set bad 1; incr unsettled }
            lappend got [format %.3f $x]
        }
        set e [expr {[orv::at $L etot [expr {($k + 1) * $T}]] - [orv::at $L etot [expr {$k * $T}]]}]
        lappend steps [list $a $b $ci [format %.4e $e]]
        if {$bad} { lappend fails "$tag step $k: $a + $b + $ci = [expr {$a + $b + $ci}]: S\[0..7\] Co = {$got} V" }
    }
    list $F $steps $fails $unsettled
}

# the worse of a rising and a falling delay ("fail" when either failed)
proc worse {rf} { expr {"fail" in [dict values $rf] ? "fail" : max([dict get $rf rise], [dict get $rf fall])} }
proc psf {x} { expr {$x eq "fail" ? "FAIL" : [format %.0f [expr {$x * 1e12}]]} }
if {[catch {
    set t0 [clock milliseconds]
    set cn [orv::corner $corner]
    if {![string is double -strict $vdd] || $vdd < 0.5 || $vdd > 2.0} { error "orvane: supply '$vdd' V is not a number between 0.5 and 2.0" }
    if {![string is integer -strict $nrand] || $nrand < 1} { error "orvane: NRAND '$nrand' is not a positive count" }
    set ch [slurp $choicef]
    set txt [slurp $pex]
    if {![regexp -line {^\.subckt\s+(\S+)\s+(.*)$} $txt -> name ports]} { error "orvane: $pex has no .subckt" }
    regsub -all {\n\+} $txt { } txt
    regexp -line {^\.subckt\s+(\S+)\s+(.*)$} $txt -> name ports
    set dut [dict create subckt $name pex [file normalize $pex] ports [regexp -all -inline {\S+} $ports]]
    # the flip-flop's D pin at this corner, from the kit's Liberty
    set lib [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_[dict get $cn liberty].lib]
    set lt [slurp $lib]
    set at [string first "cell (\"sg13g2_dfrbp_1\")" $lt]
    if {$at < 0} { set at [string first "cell (sg13g2_dfrbp_1)" $lt] }
    if {$at < 0 || ![regexp -start [string first "pin (D)" $lt $at] {capacitance : ([0-9.eE+-]+);} $lt -> cpf]} { error "orvane: no D-pin capacitance of sg13g2_dfrbp_1 in $lib" }
    set cload [expr {$cpf * 1000.0}]
    set run [file normalize $out.run]
    file delete -force $run; file mkdir $run
    orv::spiceinit $run
    # 1. the carry chains
    set cv [orv::chain_vectors]
    set Tc [expr {4 * [dict get $cn step] * 1e-9}]
    lassign [orv::rca_run $run chain $cv $Tc $dut $cn $vdd $cload 1 [expr {$mode eq "study" ? "chgtol=1e-17 trtol=2" : ""}] 0.05] F csteps cfails cuns
    set half [expr {$vdd / 2.0}]
    set delays {}
    set worst 0.0
    set ei {}
    foreach k {-1 0 1 2 3 4 5 6} {
        set kk [expr {$k + 1}]
        set src [expr {$k < 0 ? "ci" : "a$k"}]
        foreach step [list [expr {3 * $kk + 1}] [expr {3 * $kk + 2}]] dir {rise fall} {
            set ta [expr {$step * $Tc}]; set tb [expr {$ta + $Tc}]
            set tin [orv::cross $F v(d_$src) $half $ta $tb]
            foreach o {s7 co} {
                set to [orv::cross $F v(o_$o) $half $ta $tb]
                set dl [expr {$tin eq "" || $to eq "" ? "fail" : [format %.4e [expr {$to - $tin}]]}]
                dict set delays $src $o $dir $dl
                if {$dl eq "fail"} { lappend cfails "chain from $src ($dir): $o did not switch" } elseif {$dl > $worst} { set worst $dl }
            }
            if {$k < 0} { lappend ei [lindex $csteps $step 3] }
        }
    }
    set eprop [expr {([lindex $ei 0] + [lindex $ei 1]) / 2.0}]
    # 2. the random adds
    set rv [orv::random_vectors $nrand $seed]
    set T [expr {ceil((1.5 * $worst + 0.2e-9) / 0.1e-9) * 0.1e-9}]
    if {[llength $cfails]} { set T $Tc }
    foreach mult {1 2} {
        set Tr [expr {$mult * $T}]
        lassign [orv::rca_run $run random $rv $Tr $dut $cn $vdd $cload 0 "" 0.25] - rsteps rfails runs
        if {!$runs || [llength $cfails]} break
    }
    # energy per add: every step after the first (which starts from rest)
    set es [lmap s [lrange $rsteps 1 end] {lindex $s 3}]
    set n1000 [expr {min(1000, [llength $es])}]
    set mean {x {expr {[llength $x] ? [tcl::mathop::+ {*}$x] / double([llength $x]) : 0}}}
    set fails [concat $cfails $rfails]
    source [file join $build bench wire.tcl]
    set res [dict create macro [dict get $ch macro] slice [dict get $ch slice] corner $corner vdd $vdd temp [dict get $cn temp] lib [dict get $cn lib] \
        seed $seed nrand $nrand mode $mode chain_step $Tc step $Tr wire_ff $wire_ff cload_ff [format %.4f $cload] \
        delays $delays worst_delay [format %.4e $worst] \
        d_ci_co [worse [dict get $delays ci co]] d_ci_s7 [worse [dict get $delays ci s7]] \
        d_a0_s7 [worse [dict get $delays a0 s7]] d_a0_co [worse [dict get $delays a0 co]] \
        e_prop [format %.4e $eprop] e_add [format %.4e [apply $mean $es]] e_add_1000 [format %.4e [apply $mean [lrange $es 0 [expr {$n1000 - 1}]]]] \
        n_energy $n1000 e_max [format %.4e [tcl::mathfunc::max {*}$es]] \
        vectors [expr {[llength $cv] + [llength $rv]}] chain_vectors [llength [lsort -unique $cv]] random_vectors [llength $rv] \
        fails [lrange $fails 0 19] nfails [llength $fails] functional [expr {![llength $fails]}] \
        seconds [expr {([clock milliseconds] - $t0) / 1000.0}]]
    set fh [open $out.tmp w]; puts $fh $res; close $fh
    file rename -force $out.tmp $out
    orv::tidy $run
    puts [format "orvane: rca8 %s %s %.2f V: Ci->Co %s ps, A0->S7 %s ps, %.1f fJ/add (%d random), %.1f fJ all-propagate, step %.1f ns, %s (%.0f s)" \
        [dict get $ch macro] $corner $vdd [psf [dict get $res d_ci_co]] [psf [dict get $res d_a0_s7]] \
        [expr {[dict get $res e_add_1000]*1e15}] $n1000 [expr {$eprop*1e15}] [expr {$Tr*1e9}] \
        [expr {[llength $fails] ? "[llength $fails] FAILURES" : "[dict get $res vectors] vectors right"}] [dict get $res seconds]]
} err]} {
    catch {file delete -force $out.tmp}
    puts stderr [expr {[string match "orvane:*" $err] ? $err : "orvane: rca8 bench $corner $vdd: $err\n$::errorInfo"}]
    exit 1
}
