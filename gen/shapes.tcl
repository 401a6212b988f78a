# shapes.tcl -- routed plan -> rectangles (part of the generator, sourced by orv.tcl).

# orv::shapes returns a dict: W H, shapes = {layer x1 y1 x2 y2 net} in Magic
# types (net "" for non-conducting or unassigned), labels = {text layer x1
# y1 x2 y2} and ports.  Each layer group is one named proc.
namespace eval orv { variable S {} }
proc orv::rect {layer x1 y1 x2 y2 {net ""}} {
    variable S
    lappend S [list $layer [orv::g $x1] [orv::g $y1] [orv::g $x2] [orv::g $y2] $net]
}

# Rails, ties under the rails, NWell.
proc orv::frame {W} {
    set H [orv::t height]
    set rw [expr {[orv::t rail_w]/2.0}]; set th [expr {[orv::t tap_h]/2.0}]; set hc [expr {[orv::t cont]/2.0}]
    orv::rect m1 0 -$rw $W $rw VSS
    orv::rect m1 0 [expr {$H-$rw}] $W [expr {$H+$rw}] VDD
    orv::rect psd 0 -$th $W $th VSS
    orv::rect nsd 0 [expr {$H-$th}] $W [expr {$H+$th}] VDD
    for {set x [orv::t tap_x0]} {$x < $W} {set x [expr {$x + [orv::t tap_pitch]}]} {
        orv::rect psc [expr {$x-$hc}] -$hc [expr {$x+$hc}] $hc VSS
        orv::rect nsc [expr {$x-$hc}] [expr {$H-$hc}] [expr {$x+$hc}] [expr {$H+$hc}] VDD
    }
    orv::rect nwell -[orv::t nwell_ovx] [orv::t nwell_y] [expr {$W+[orv::t nwell_ovx]}] [expr {$H+[orv::t nwell_ovy]}]
}

# Activ of both rows and the diffusion contacts.  A gate's Activ runs from
# the centre of one neighbour column to the other; a contact column adds a
# 0.30 wide piece (dog-bone for channels narrower than a contact).
proc orv::diffusion {plan} {
    set ac [orv::t act_cont]; set hc [expr {[orv::t cont]/2.0}]
    set gates [dict get $plan gates]
    foreach r {n p} {
        set dl [expr {$r eq "n" ? "ndiff" : "pdiff"}]
        set ct [expr {$r eq "n" ? "ndc" : "pdc"}]
        set toks [dict get $plan rows $r]
        for {set c 0} {$c < [dict get $plan nc]} {incr c} {
            set t [lindex $toks $c]
            if {$t eq "."} continue
            set x [orv::colx $plan $c]
            if {$c % 2 == 1} {
                lassign [orv::band $r [lindex [dict get $gates "$r,$c"] 1]] b tp
                orv::rect $dl [orv::colx $plan [expr {$c-1}]] $b [orv::colx $plan [expr {$c+1}]] $tp
                continue
            }
            lassign [orv::diffcol $plan $r $c] lo hi crow
            orv::rect $dl [expr {$x-$ac}] $lo [expr {$x+$ac}] $hi $t
            foreach row $crow {
                set y [orv::rowy $row]
                orv::rect $ct [expr {$x-$hc}] [expr {$y-$hc}] [expr {$x+$hc}] [expr {$y+$hc}] $t
            }
        }
    }
}

# Poly lines (shared, split or single) and one gate contact per line.
proc orv::gatepoly {plan contacts} {
    set gates [dict get $plan gates]; set rows [dict get $plan rows]
    set hl [expr {[orv::t l_gate]/2.0}]; set hp [expr {[orv::t pc_pad]/2.0}]
    set pe [orv::t poly_end]; set hc [expr {[orv::t cont]/2.0}]
    for {set c 1} {$c < [dict get $plan nc]} {incr c 2} {
        set x [orv::colx $plan $c]
        set gn [expr {[dict exists $gates "n,$c"] ? [lindex [dict get $rows n] $c] : ""}]
        set gp [expr {[dict exists $gates "p,$c"] ? [lindex [dict get $rows p] $c] : ""}]
        if {$gn ne ""} { lassign [orv::band n [lindex [dict get $gates "n,$c"] 1]] nb nt }
        if {$gp ne ""} { lassign [orv::band p [lindex [dict get $gates "p,$c"] 1]] pb pt }
        set lines {}
        if {$gn ne "" && $gn eq $gp} {
            lappend lines [list [expr {$nb-$pe}] [expr {$pt+$pe}] [dict get $contacts "both,$c"] $gn]
        } else {
            if {$gn ne ""} { lappend lines [list [expr {$nb-$pe}] [expr {$nt+$pe}] [dict get $contacts "n,$c"] $gn] }
            if {$gp ne ""} { lappend lines [list [expr {$pb-$pe}] [expr {$pt+$pe}] [dict get $contacts "p,$c"] $gp] }
        }
        foreach ln $lines {
            lassign $ln y1 y2 row net
            set y [orv::rowy $row]
            orv::rect poly [expr {$x-$hl}] [expr {min($y1, $y-$hp)}] [expr {$x+$hl}] [expr {max($y2, $y+$hp)}] $net
            orv::rect poly [expr {$x-$hp}] [expr {$y-$hp}] [expr {$x+$hp}] [expr {$y+$hp}] $net
            orv::rect pc [expr {$x-$hc}] [expr {$y-$hc}] [expr {$x+$hc}] [expr {$y+$hc}] $net
        }
    }
}

# Consecutive integers -> runs {{a .. b} ...}
proc orv::runs {ints} {
    set runs {}; set cur {}
    foreach i [lsort -integer -unique $ints] {
        if {$cur ne "" && $i != [lindex $cur end] + 1} { lappend runs $cur; set cur {} }
        lappend cur $i
    }
    if {$cur ne ""} { lappend runs $cur }
    return $runs
}

# Metal1 end beyond a node: via pad, contact end cap, or a plain wire end.
proc orv::m1end {isvia iscont} {
    if {$isvia} { return [expr {[orv::t pad_h]/2.0}] }
    if {$iscont} { return [orv::t m1_cend] }
    return [orv::t m1_end]
}

# Metal1: vertical runs per column, horizontal bars, via pads and vias.
proc orv::metal1 {plan rt} {
    array set own [dict get $rt own]
    array set via [dict get $rt via]
    set H [orv::t height]; set top [expr {[orv::t rows]-1}]
    set cnode [dict create]
    foreach r {n p} {
        set toks [dict get $plan rows $r]
        for {set c 0} {$c < [dict get $plan nc]} {incr c 2} {
            if {[lindex $toks $c] eq "." || ![dict get $plan contact "$r,$c"]} continue
            foreach row [lindex [orv::diffcol $plan $r $c] 2] { dict set cnode "$c,$row" 1 }
        }
    }
    dict for {k row} [dict get $rt contacts] { dict set cnode "[lindex [split $k ,] 1],$row" 1 }
    set col [dict create]
    foreach k [array names own 1,*] {
        lassign [split $k ,] - c r
        dict lappend col [list $c $own($k)] $r
    }
    set hw [expr {[orv::t m1_w]/2.0}]
    dict for {cn rl} $col {
        lassign $cn c n
        set x [orv::colx $plan $c]
        foreach run [orv::runs $rl] {
            set a [lindex $run 0]; set b [lindex $run end]
            set y1 [expr {[orv::rowy $a] - [orv::m1end [info exists via($c,$a)] [dict exists $cnode "$c,$a"]]}]
            set y2 [expr {[orv::rowy $b] + [orv::m1end [info exists via($c,$b)] [dict exists $cnode "$c,$b"]]}]
            # supply contacts run into their rail
            if {$n eq "VSS" && $a == 0} { set y1 0 }
            if {$n eq "VDD" && $b == $top} { set y2 $H }
            orv::rect m1 [expr {$x-$hw}] $y1 [expr {$x+$hw}] $y2 $n
        }
    }
    foreach {k n} [dict get $rt bar] {
        lassign [split $k ,] c r
        set y [orv::rowy $r]
        orv::rect m1 [expr {[orv::colx $plan $c]-$hw}] [expr {$y-$hw}] [expr {[orv::colx $plan [expr {$c+1}]]+$hw}] [expr {$y+$hw}] $n
    }
    set pw [expr {[orv::t pad_w]/2.0}]; set ph [expr {[orv::t pad_h]/2.0}]; set hv [expr {[orv::t via]/2.0}]
    foreach k [array names via] {
        lassign [split $k ,] c r
        set x [orv::colx $plan $c]; set y [orv::rowy $r]
        orv::rect m1 [expr {$x-$pw}] [expr {$y-$ph}] [expr {$x+$pw}] [expr {$y+$ph}] $via($k)
        orv::rect via1 [expr {$x-$hv}] [expr {$y-$hv}] [expr {$x+$hv}] [expr {$y+$hv}] $via($k)
        # pads on neighbouring rows of one wire: fill between them, else
        # their overhang leaves a 0.13 notch (M1.b)
        set up [expr {$r+1}]
        if {[info exists via($c,$up)] && $via($c,$up) eq $via($k)} {
            orv::rect m1 [expr {$x-$pw}] $y [expr {$x+$pw}] [orv::rowy $up] $via($k)
        }
    }
}

# Metal2 / Metal3: horizontal runs per row (carry nets run to their edge).
# For Metal2, returns the pin of each port: its longest run of at least
# pin_cols columns (a carry's run to the edge).
proc orv::metalh {plan rt L} {
    array set own [dict get $rt own]
    set W [dict get $plan W]; set nc [dict get $plan nc]
    set edges [dict get $plan edge]
    set mw [expr {[orv::t m2_w]/2.0}]
    set row [dict create]
    foreach k [array names own $L,*] {
        lassign [split $k ,] - c r
        dict lappend row [list $r $own($k)] $c
    }
    set pins [dict create]
    dict for {rn cl} $row {
        lassign $rn r n
        set y [orv::rowy $r]
        set side ""
        if {[dict exists $edges $n] && $r == [orv::t carry_row] && [lindex [dict get $edges $n] 1] == $L} {
            set side [lindex [dict get $edges $n] 0]
        }
        foreach run [orv::runs $cl] {
            set a [lindex $run 0]; set b [lindex $run end]
            set e [expr {$b - $a == 1 ? [orv::t m2_end_short] : [orv::t m2_end]}]
            set x1 [expr {[orv::colx $plan $a] - $e}]; set x2 [expr {[orv::colx $plan $b] + $e}]
            if {$side eq "left" && $a == 0} { set x1 0 }
            if {$side eq "right" && $b == $nc-1} { set x2 $W }
            orv::rect m$L $x1 [expr {$y-$mw}] $x2 [expr {$y+$mw}] $n
            if {$L != 2 || $n ni [dict get $plan ports] || !($side ne "" || $b - $a + 1 >= [orv::t pin_cols])} continue
            set len [expr {$x2 - $x1}]
            if {![dict exists $pins $n] || $len > [lindex [dict get $pins $n] 0]} {
                dict set pins $n [list $len [list $n m2 $x1 [expr {$y-$mw}] $x2 [expr {$y+$mw}]]]
            }
        }
    }
    set hv [expr {[orv::t via]/2.0}]
    if {$L == 3} {
        foreach {k n} [dict get $rt via2] {
            lassign [split $k ,] c r
            set x [orv::colx $plan $c]; set y [orv::rowy $r]
            orv::rect via2 [expr {$x-$hv}] [expr {$y-$hv}] [expr {$x+$hv}] [expr {$y+$hv}] $n
        }
    }
    return $pins
}

proc orv::shapes {plan rt} {
    variable S
    set S {}
    set W [dict get $plan W]; set H [orv::t height]
    orv::frame $W
    orv::diffusion $plan
    orv::gatepoly $plan [dict get $rt contacts]
    orv::metal1 $plan $rt
    set pins [orv::metalh $plan $rt 2]
    orv::metalh $plan $rt 3
    set L {}
    foreach p [dict get $plan ports] {
        if {$p in {VDD VSS}} continue
        if {![dict exists $pins $p]} { orv::die "[dict get $plan cell]: port $p got no Metal2 pin" }
        lappend L [lindex [dict get $pins $p] 1]
    }
    set rw [expr {[orv::t rail_w]/2.0}]
    lappend L [list VSS m1 0 -$rw $W $rw] [list VDD m1 0 [expr {$H-$rw}] $W [expr {$H+$rw}]]
    # internal nets get a plain (non-port) label so extracted netlists keep
    # the schematic's names (x, xn, An, ...) for the swing reports
    set named [dict get $plan ports]
    foreach r {n p} {
        set toks [dict get $plan rows $r]
        for {set c 0} {$c < [dict get $plan nc]} {incr c 2} {
            set t [lindex $toks $c]
            if {$t eq "." || $t in $named || ![dict get $plan contact "$r,$c"]} continue
            set x [orv::colx $plan $c]; set y [orv::rowy [lindex [orv::diffcol $plan $r $c] 2 0]]
            lappend L [list $t m1 $x $y $x $y]
            lappend named $t
        }
    }
    set lo [lmap l $L { lassign $l t ly x1 y1 x2 y2; list $t $ly [orv::g $x1] [orv::g $y1] [orv::g $x2] [orv::g $y2] }]
    return [dict create W $W H $H shapes $S labels $lo ports [dict get $plan ports]]
}

