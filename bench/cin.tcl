# tclsh bench/cin.tcl CELL BUILD OUT
# Carry-in capacitance of an extracted adder against its output load (the
# input-capacitance variation of Lappas et al., Table III): at tt, 25 C,
# 1.20 V, every output (both rails of a dual-rail cell) drives an inverter
# k times the reference inverter (Wn 0.24 / Wp 0.36 um, L 0.13 um; the one
# the logical-effort sizings use) for k = 1, 4, 8, which drives one four
# times its own size (the load-on-load).  A and B are held in each of
# their four states while C (and Cn) rises and falls, from ideal sources
# with 50 ps ramps; the carry-in capacitance of an edge is the charge the
# C source delivers over the edge's window, less its settled current over
# the same window, divided by VDD.  The reference inverter's input
# capacitance is measured the same way (its output on the four-times
# inverter), and every value is given in units of it.  Writes OUT (a Tcl
# dict): cinv (F), per k the eight edges {AB edge C/Cinv}.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench lib.tcl]
lassign $argv cell build out
set WN 0.24; set WP 0.36
proc inv {name in outn k} {
    global WN WP
    list "Xn_$name $outn $in 0 0 sg13_lv_nmos w=[format %.3f [expr {$k * $WN}]]u l=0.13u" \
         "Xp_$name $outn $in vdd vdd sg13_lv_pmos w=[format %.3f [expr {$k * $WP}]]u l=0.13u"
}
if {[catch {
    set t0 [clock milliseconds]
    set corner tt; set vdd 1.20
    lassign [orv::bench_start $cell $corner $vdd $build $out] cn fd dut run
    if {![dict exists $fd carry]} { error "orvane: $cell is not an adder (no carry-in)" }
    lassign [dict get $fd carry] cin cout
    set ins [dict get $fd inputs]
    set others [lsearch -all -inline -not -exact $ins $cin]
    set T 2e-9; set tr 50e-12
    # segments: per state of the others, settle, C rises, C falls
    set states {}
    for {set v 0} {$v < (1 << [llength $others])} {incr v} { lappend states [orv::vec $others $v] }
    set res [dict create cell $cell corner $corner vdd $vdd]
    foreach k {0 1 4 8} {
        set d [list "* orvane carry-in capacitance: $cell, load ${k}x" ".lib cornerMOSlv.lib [dict get $cn lib]" ".temp [dict get $cn temp]" "Vdd vdd 0 $vdd"]
        set map {}
        # the input sources: levels per segment of three windows
        set pw [dict create]
        set edges {}
        set seg 0
        foreach st $states {
            set ts [expr {$seg * 3 * $T}]
            foreach p $others { dict lappend pw $p [list $ts [expr {[dict get $st $p] ? $vdd : 0}]] }
            dict lappend pw $cin [list $ts 0]
            dict lappend pw $cin [list [expr {$ts + $T}] $vdd]
            dict lappend pw $cin [list [expr {$ts + 2 * $T}] 0]
            lappend edges [list $st rise [expr {$ts + $T}]] [list $st fall [expr {$ts + 2 * $T}]]
            incr seg
        }
        set tstop [expr {$seg * 3 * $T}]
        foreach p $ins {
            set pwl {}
            set last 0
            foreach e [dict get $pw $p] {
                lassign $e t lv
                if {$pwl eq ""} { set pwl [list 0 $lv]; set last $lv; continue }
                if {$lv == $last} continue
                lappend pwl [orv::sf $t] $last [orv::sf [expr {$t + $tr}]] $lv
                set last $lv
            }
            lappend d "V_$p n_$p 0 PWL([join $pwl { }])"
            lappend map $p n_$p
            if {[orv::haspin $dut ${p}n]} {
                set cpl {}
                foreach {t lv} $pwl { lappend cpl $t [expr {$vdd - $lv}] }
                lappend d "V_${p}n n_${p}n 0 PWL([join $cpl { }])"
                lappend map ${p}n n_${p}n
            }
        }
        if {$k == 0} {
            # the reference inverter itself, on the carry-in's source
            lappend d {*}[inv ref n_$cin r_out 1] {*}[inv lol r_out r_lol 4]
            set probe "i(v_$cin)"
        } else {
            foreach o [dict get $dut outpins] {
                lappend map $o o_$o
                lappend d {*}[inv l_$o o_$o l_$o $k] {*}[inv ll_$o l_$o ll_$o [expr {4 * $k}]]
            }
            lappend d "Xdut [orv::instpins $dut $map vdd] [dict get $dut subckt]" ".include [dict get $dut pex]"
            set probe "i(v_$cin)"
        }
        lappend d ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=7" \
            "tran 2p [orv::sf $tstop] 0 10p" "wrdata [file join $run wave$k.txt] $probe" ".endc" ".end"
        set fh [open [file join $run cin$k.cir] w]; puts $fh [join $d \n]; close $fh
        orv::ngspice $run cin$k.cir
        set W [orv::readwave [file join $run wave$k.txt]]
        set vals {}
        foreach e $edges {
            lassign $e st dir te
            set ta [expr {$te - 0.05e-9}]; set tb [expr {$te + $T - 0.05e-9}]
            # the settled current: its mean over the window's last 10 %
            set tail [expr {[orv::integ $W $probe [expr {$tb - 0.1 * $T}] $tb] / (0.1 * $T)}]
            set q [expr {[orv::integ $W $probe $ta $tb] - $tail * ($tb - $ta)}]
            lappend vals [list [orv::vecstr $st] $dir [expr {abs($q) / $vdd}]]
        }
        if {$k == 0} {
            set cs [lmap v $vals {lindex $v 2}]
            dict set res cinv [expr {[tcl::mathop::+ {*}$cs] / [llength $cs]}]
        } else {
            dict set res load$k [lmap v $vals {lreplace $v 2 2 [format %.4f [expr {[lindex $v 2] / [dict get $res cinv]}]]}]
        }
    }
    dict set res seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
    set fh [open $out.tmp w]; puts $fh $res; close $fh
    file rename -force $out.tmp $out
    orv::tidy $run
    set s {}
    foreach k {1 4 8} {
        set cs [lmap v [dict get $res load$k] {lindex $v 2}]
        lappend s "${k}x [format %.2f [expr {[tcl::mathop::+ {*}$cs] / [llength $cs]}]]"
    }
    puts [format "orvane: carry-in capacitance %-20s (reference inverter %.3f fF): %s (%.1f s)" $cell [expr {[dict get $res cinv] * 1e15}] [join $s {, }] [dict get $res seconds]]
} err]} {
    catch {file delete -force $out.tmp}
    puts stderr [expr {[string match "orvane:*" $err] ? $err : "orvane: cin $cell: $err\n$::errorInfo"}]
    exit 1
}
