# views/charlib.tcl -- the characterization procs (views/char.tcl, tests/resim.tcl).

# Table indices: those of the kit's NLDM templates (TIMING_DELAY_7x7),
# input transition (ns, 20-80 %) x output load (pF).
set SLEWS {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
set LOADS {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}

# One representative condition per input, output and sense (the others of
# the same sense share its tables in the Liberty `when`).
proc orv::char_arcs {f} {
    set seen {}; set out {}
    foreach a [orv::arcs $f] {
        lassign $a x o sense cond
        set k [list $x $o $sense]
        set i [lsearch -exact -index 0 $seen $k]
        if {$i < 0} { lappend seen [list $k [list $cond]]; lappend out $a } else {
            lset seen $i 1 [concat [lindex $seen $i 1] [list $cond]]
        }
    }
    return [list $out $seen]
}

# Node of a static logic level (and of its complement).
proc lvl {v} { expr {$v ? "vhi" : 0} }

# One column of an arc's tables: the seven slews at load c (pF), the
# related input rising at t1 and falling at t2 = t1 + window.  Doubles the
# window until every copy settles at its rail before the next edge.
# Returns {tables window span q}: tables {key {value per slew}} (keys
# OUT,delay_rise ... ns, OUT,tran_* ns, OUT,energy_* pJ), span = the time
# the slowest copy takes from its input edge to 98 % of its swing (s),
# q = the charge into the related pin on the fastest ramp (C).
proc orv::char_column {dut head run tag x o sense cond c win vdd} {
    global SLEWS
    for {set try 0} {$try < 8} {incr try} {
        set d $head
        set t1 0.2e-9
        set t2 [expr {$t1 + $win}]
        set tstop [expr {$t2 + $win}]
        set probes {}
        set i 0
        foreach s $SLEWS {
            set ramp [expr {$s / 0.6 * 1e-9}]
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
            foreach op [dict get $dut outpins] {
                lappend d "C_${op}_$i o_${op}_$i 0 ${c}p"
                lappend probes "v(o_${op}_$i)"
            }
            lappend probes "i(vdd_$i)"
            incr i
        }
        lappend probes "i(vin_0)"
        lappend d ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=7"
        lappend d "tran 10p [orv::sf $tstop] 0 [orv::sf [expr {$win / 40.0}]]"
        lappend d "wrdata [file join $run wave$tag.txt] [join $probes { }]" ".endc" ".end"
        set fh [open [file join $run arc$tag.cir] w]; puts $fh [join $d \n]; close $fh
        set tq [clock milliseconds]
        orv::ngspice $run arc$tag.cir
        if {[info exists ::env(ORV_TRACE)]} { puts "  run $tag win [orv::sf $win] [expr {[clock milliseconds]-$tq}] ms" }
        set W [orv::readwave [file join $run wave$tag.txt]]
        set ok 1; set tab [dict create]; set span 0
        set i 0
        # the arc's output and, on a dual-rail cell, its complement
        set ops [lsearch -all -inline -regexp [dict get $dut outpins] "^${o}n?\$"]
        foreach s $SLEWS {
            set ramp [expr {$s / 0.6 * 1e-9}]
            foreach op $ops {
                set pol [expr {($sense eq "positive_unate") == ($op eq $o)}]
                foreach {edge te tend} [list r $t1 $t2 f $t2 $tstop] {
                    set tin [expr {$te + $ramp / 2.0}]
                    set orise [expr {($edge eq "r") == $pol}]
                    set v0 [orv::at $W "v(o_${op}_$i)" [expr {$tend - 0.01e-9}]]
                    if {($orise && $v0 < 0.98 * $vdd) || (!$orise && $v0 > 0.02 * $vdd)} { set ok 0; break }
                    set t50 [orv::cross $W "v(o_${op}_$i)" [expr {$vdd/2}] $te $tend]
                    set ta [orv::cross $W "v(o_${op}_$i)" [expr {$vdd*($orise ? 0.2 : 0.8)}] $te $tend]
                    set tb [orv::cross $W "v(o_${op}_$i)" [expr {$vdd*($orise ? 0.8 : 0.2)}] $te $tend]
                    if {$t50 eq "" || $ta eq "" || $tb eq ""} { set ok 0; break }
                    set oedge [expr {$orise ? "rise" : "fall"}]
                    dict lappend tab "$op,delay_$oedge" [expr {($t50 - $tin) * 1e9}]
                    dict lappend tab "$op,tran_$oedge" [expr {($tb - $ta) * 1e9}]
                    set t98 [orv::cross $W "v(o_${op}_$i)" [expr {$vdd*($orise ? 0.98 : 0.02)}] $te $tend]
                    if {$t98 eq ""} { set ok 0; break }
                    set span [expr {max($span, $t98 - $te)}]
                    if {$op eq $o} {
                        # energy from this copy's supply over the edge; internal
                        # = that less the charge of the load when it rises
                        set e [expr {-$vdd * [orv::integ $W "i(vdd_$i)" $te $tend]}]
                        if {$orise} { set e [expr {$e - $c * 1e-12 * $vdd * $vdd}] }
                        dict lappend tab "$op,energy_$oedge" [expr {$e * 1e12}]
                    }
                }
                if {!$ok} break
            }
            if {!$ok} break
            incr i
        }
        if {$ok} {
            set q [expr {-[orv::integ $W "i(vin_0)" $t1 [expr {$t1 + 1e-9}]]}]
            return [list $tab $win $span $q]
        }
        set win [expr {$win * 2}]
    }
    return -code error "orvane: [dict get $dut cell]: arc $x -> $o ($sense) at [set c] pF does not settle in [orv::sf $win] s"
}

