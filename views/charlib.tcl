# views/charlib.tcl -- the characterization procs (views/char.tcl, tests/resim.tcl).

# Table indices: those of the kit's NLDM templates (TIMING_DELAY_7x7),
# input transition (ns, 20-80 %) x output load (pF).
set SLEWS {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
set LOADS {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}

# The decks of a function: per input, the fewest conditions of the other
# inputs that make every output switch in each sense it can (an adder's sum
# and carry often in one deck).  Returns {decks groups}: decks = {input
# condition {{output sense} ...}}, groups = {{input output sense} {all its
# conditions}} (for the Liberty `when`).
proc orv::char_plan {f} {
    set groups {}
    foreach a [orv::arcs $f] {
        lassign $a x o sense cond
        set k [list $x $o $sense]
        set i [lsearch -exact -index 0 $groups $k]
        if {$i < 0} { lappend groups [list $k [list $cond]] } else { lset groups $i 1 [concat [lindex $groups $i 1] [list $cond]] }
    }
    set decks {}
    foreach x [dict get $orv::F $f inputs] {
        set need [lmap g $groups {expr {[lindex $g 0 0] eq $x ? [lrange [lindex $g 0] 1 2] : [continue]}}]
        while {[llength $need]} {
            # the condition covering most of what is left (first in order on a tie)
            set best ""; set bestn 0
            foreach g $groups {
                if {[lindex $g 0 0] ne $x} continue
                foreach c [lindex $g 1] {
                    set cov [lmap a [orv::arcs $f] {
                        expr {[lindex $a 0] eq $x && [lindex $a 3] eq $c && [lrange $a 1 2] in $need ? [lrange $a 1 2] : [continue]}}]
                    if {[llength $cov] > $bestn} { set bestn [llength $cov]; set best [list $c $cov] }
                }
            }
            lassign $best c cov
            lappend decks [list $x $c $cov]
            set need [lmap n $need {expr {$n in $cov ? [continue] : $n}}]
        }
    }
    return [list $decks $groups]
}

# Node of a static logic level (and of its complement).
proc lvl {v} { expr {$v ? "vhi" : 0} }

# One deck: the copies of slew indices `si` at load c (pF), the related
# input x rising at t1 and falling at t2 = t1 + window, the other inputs at
# `cond`.  Doubles the window until every copy settles at its rail before
# the next edge.  `outs` = {{output sense} ...}; each output and its
# complement rail is measured; the cell's energy is given to the first
# output (several switching together share one supply).  Returns
# {tables window span q fastest}: tables {KEY {value per slew of si}},
# KEY = PIN,delay_rise|delay_fall|tran_rise|tran_fall (ns) and
# PIN,energy_rise|energy_fall (pJ); span = input edge to 98 % of the
# slowest swing (s); q = charge into x on the first copy's rising ramp (C);
# fastest = the fastest 20-80 % output edge (s).
proc orv::char_deck {dut head run tag x cond outs si c win vdd {tmax ""}} {
    global SLEWS
    set ramps [lmap i $si {expr {[lindex $SLEWS $i] / 0.6 * 1e-9}}]
    set ops {}
    foreach os $outs {
        lassign $os o sense
        foreach op [list $o ${o}n] {
            if {![orv::haspin $dut $op]} continue
            # does this rail rise when x rises?
            lappend ops $op [expr {($sense eq "positive_unate") == ($op eq $o)}] [expr {$o eq [lindex $outs 0 0] && $op eq $o}]
        }
    }
    for {set try 0} {$try < 8} {incr try} {
        # time step: a fifth of the fastest output edge (known from the
        # previous column), at most 1/50 of the window; a first coarse pass
        # at 1/200 of the window finds that edge.  Against a step ten times
        # finer both the 1/50 and a 1/200 cap stay within about 2 % on a
        # full adder and an XOR2; 1/50 spares the heavy loads' long flat
        # tails and a quarter of the library's simulation time.
        set tm [expr {$tmax eq "" ? $win / 200.0 : min($win / 50.0, $tmax)}]
        set d $head
        set t1 0.2e-9
        set t2 [expr {$t1 + $win}]
        set tstop [expr {$t2 + $win}]
        set probes {}
        foreach i $si ramp $ramps {
            set pw "0 0 [orv::sf $t1] 0 [orv::sf [expr {$t1+$ramp}]] $vdd [orv::sf $t2] $vdd [orv::sf [expr {$t2+$ramp}]] 0"
            set map [dict create $x in_$i ${x}n inn_$i]
            foreach {p v} $cond { dict set map $p [lvl $v]; dict set map ${p}n [lvl [expr {!$v}]] }
            foreach op [dict get $dut outpins] { dict set map $op o_${op}_$i }
            set keep {}
            dict for {p nd} $map { if {[orv::haspin $dut $p]} { lappend keep $p $nd } }
            lappend d "Vin_$i in_$i 0 PWL($pw)"
            if {[orv::haspin $dut ${x}n]} { lappend d "Einv_$i inn_$i 0 vhi in_$i 1" }
            lappend d "Vdd_$i vdd_$i 0 $vdd"
            lappend d "X_$i [orv::instpins $dut $keep vdd_$i c$i] [dict get $dut subckt]"
            foreach op [dict get $dut outpins] { lappend d "C_${op}_$i o_${op}_$i 0 ${c}p" }
            foreach {op r e} $ops { lappend probes "v(o_${op}_$i)" }
            lappend probes "i(vdd_$i)"
        }
        lappend probes "i(vin_[lindex $si 0])"
        lappend d ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=7"
        lappend d "tran 1p [orv::sf $tstop] 0 [orv::sf $tm]"
        lappend d "wrdata [file join $run wave$tag.txt] [join $probes { }]" ".endc" ".end"
        set fh [open [file join $run deck$tag.cir] w]; puts $fh [join $d \n]; close $fh
        set tq [clock milliseconds]
        orv::ngspice $run deck$tag.cir
        if {[info exists ::env(ORV_TRACE)]} { puts "  deck $tag slews $si win [orv::sf $win] step [orv::sf $tm] [expr {[clock milliseconds]-$tq}] ms" }
        set W [orv::readwave [file join $run wave$tag.txt]]
        set ok 1; set tab [dict create]; set span 0; set fastest 1
        foreach i $si ramp $ramps {
            foreach {op rise_on_rise energy} $ops {
                foreach {edge te tend} [list r $t1 $t2 f $t2 $tstop] {
                    set tin [expr {$te + $ramp / 2.0}]
                    set orise [expr {($edge eq "r") == $rise_on_rise}]
                    set v0 [orv::at $W "v(o_${op}_$i)" [expr {$tend - 0.01e-9}]]
                    if {($orise && $v0 < 0.98 * $vdd) || (!$orise && $v0 > 0.02 * $vdd)} { set ok 0; break }
                    set lv [expr {$orise ? {0.2 0.8 0.98} : {0.8 0.2 0.02}}]
                    set t50 [orv::cross $W "v(o_${op}_$i)" [expr {$vdd/2}] $te $tend]
                    set ta [orv::cross $W "v(o_${op}_$i)" [expr {$vdd*[lindex $lv 0]}] $te $tend]
                    set tb [orv::cross $W "v(o_${op}_$i)" [expr {$vdd*[lindex $lv 1]}] $te $tend]
                    set t98 [orv::cross $W "v(o_${op}_$i)" [expr {$vdd*[lindex $lv 2]}] $te $tend]
                    if {$t50 eq "" || $ta eq "" || $tb eq "" || $t98 eq ""} { set ok 0; break }
                    set oedge [expr {$orise ? "rise" : "fall"}]
                    dict lappend tab "$op,delay_$oedge" [expr {($t50 - $tin) * 1e9}]
                    dict lappend tab "$op,tran_$oedge" [expr {($tb - $ta) * 1e9}]
                    set fastest [expr {min($fastest, $tb - $ta)}]
                    set span [expr {max($span, $t98 - $te)}]
                    if {$energy} {
                        # energy from this copy's supply over the edge; internal =
                        # that less the charge of the loads of the outputs that rise
                        set e [expr {-$vdd * [orv::integ $W "i(vdd_$i)" $te $tend]}]
                        foreach {op2 r2 e2} $ops {
                            # the charge the supply put on a rising output's load
                            # within the same window (not the full swing: the
                            # window ends at 98 %)
                            if {(($edge eq "r") == $r2)} {
                                set dv [expr {[orv::at $W "v(o_${op2}_$i)" $tend] - [orv::at $W "v(o_${op2}_$i)" $te]}]
                                set e [expr {$e - $c * 1e-12 * $vdd * $dv}]
                            }
                        }
                        dict lappend tab "$op,energy_$oedge" [expr {$e * 1e12}]
                    }
                }
                if {!$ok} break
            }
            if {!$ok} break
        }
        if {$ok && $tmax eq ""} {
            # first pass of a cell: now the edge rate is known, redo it finely
            set tmax [expr {max(1e-12, $fastest / 5.0)}]
            if {$tmax < $tm} continue
        }
        if {$ok} {
            set q [expr {-[orv::integ $W "i(vin_[lindex $si 0])" $t1 [expr {$t1 + 1e-9}]]}]
            return [list $tab $win $span $q $fastest]
        }
        set win [expr {$win * 2}]
    }
    return -code error "orvane: [dict get $dut cell]: $x at [set c] pF ([join $cond {=}]) does not settle in [orv::sf $win] s"
}
