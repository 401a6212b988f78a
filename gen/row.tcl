# row.tcl -- a row cell painted as its recipe draws it (recipes with `face row`;
# sourced by orv.tcl).
#
# The recipe is the designer's sketch, in grid units:
#   p {..} n {..}  the stick diagram of both rows, as for a slice (diffusion
#                  net, gate net, ...; `.` nothing, a repeated device fingers)
#   gap {COL STEPS ..}  least distance of a contact or gate column from the
#                  one before it, in 5 nm steps, where the metal needs more
#                  room than the devices (a diffusion column without contact
#                  sits midway between its gates)
#   poly {{NET COL ROW} ..}  gate contacts; COL is a column, COLn / COLp
#                  the NMOS / PMOS half of a split column; on an empty gate
#                  column, a contact on NET's poly run over it (a jog on a
#                  row beside ROW)
#   jog {{NET FROM TO ROW} ..}  a poly run on ROW joining two gates of NET
#                  (COLn / COLp a gate half, COL a whole gate line)
#   bridge {{NET COL ROW ROW} ..}  a poly line on an empty gate column (a
#                  diffusion break) with a contact on each row: Metal1 of
#                  other nets crosses NET between them
#   m1 {{NET {COL ROW} {COL ROW} ..} ..}  Metal1 wires as polylines
#   pins {{NET {COL ROW} {COL ROW}} ..}  one pin bar per signal port, along
#                  a row; an end at a column stops M1.b short of another
#                  net's metal there and flush with its own; W / E are the
#                  cell edges
#   sites N        the width in sites, when wider than the devices need
# Rows are the named levels of tech/slice.tcl (row face): nd ng nj ch pz pg
# pd tp tz.  Columns sit at the rules' pitches; diffusion contacts fill their
# column at r_cpitch; every Cont gets its Metal1 end caps, turned across the
# wire where along it would break M1.b.  Nothing is routed, and a recipe
# that breaks a rule the generator knows (M1.b/M1.e, Gat.b, Gat.d, Cnt.b,
# Cnt.e, Cnt.f, a short between nets) is refused naming the rule.

proc orv::rowy_named {cell name} {
    set k r_$name
    if {$name ni {nd ng nj ch pz pg pd tp tz} } { orv::die "$cell: recipe names row '$name'; rows are nd ng nj ch pz pg pd tp tz" }
    return [orv::t $k]
}

# Gate band {ybot ytop} of a finger in a row cell.
proc orv::rband {r w} {
    if {$r eq "n"} { return [list [orv::g [expr {[orv::t r_n_top] - $w}]] [orv::t r_n_top]] }
    return [list [orv::t r_p_bot] [orv::g [expr {[orv::t r_p_bot] + $w}]]]
}

# Contact rows and Activ extent {lo hi rows} of a contacted diffusion column.
proc orv::rdiffcol {plan r c} {
    set gates [dict get $plan gates]
    set lo 1e9; set hi -1e9
    foreach gc [list [expr {$c-1}] [expr {$c+1}]] {
        if {![dict exists $gates "$r,$gc"]} continue
        lassign [orv::rband $r [lindex [dict get $gates "$r,$gc"] 1]] b t
        set lo [expr {min($lo,$b)}]; set hi [expr {max($hi,$t)}]
    }
    set h [orv::t act_cont]
    set y [orv::t [expr {$r eq "n" ? "r_nd" : "r_pd"}]]
    set rows [list $y]
    while {[set y2 [orv::g [expr {$y + [orv::t r_cpitch]}]]] + $h <= $hi + 1e-9} { set y $y2; lappend rows $y }
    set lo [expr {min($lo, [lindex $rows 0] - $h)}]; set hi [expr {max($hi, [lindex $rows end] + $h)}]
    return [list [orv::g $lo] [orv::g $hi] $rows]
}

# x of every column: contact and gate columns at the rules' distances (or the
# recipe's gap), diffusion columns without contact midway between their gates.
proc orv::rcols {plan gap} {
    set cell [dict get $plan cell]; set nc [dict get $plan nc]
    set rows [dict get $plan rows]; set gates [dict get $plan gates]
    set anchor {}
    for {set c 0} {$c < $nc} {incr c} {
        if {$c % 2 == 1} { lappend anchor $c; continue }
        set con 0
        foreach r {n p} { if {[dict exists $plan contact "$r,$c"] && [dict get $plan contact "$r,$c"]} { set con 1 } }
        if {$con} { lappend anchor $c }
    }
    if {[lindex $anchor 0] != 0 || [lindex $anchor end] != $nc-1} { orv::die "$cell: a row cell starts and ends with a contacted diffusion column" }
    foreach {c s} $gap {
        if {![string is integer -strict $c] || ![string is integer -strict $s] || $s < 0} { orv::die "$cell: recipe gap '$c $s' is not a column and a number of 5 nm steps" }
        if {$c ni $anchor} { orv::die "$cell: recipe gap names column $c, which holds neither a contact nor a gate" }
    }
    set x [dict create 0 [orv::t r_edge]]
    set prev 0
    foreach c [lrange $anchor 1 end] {
        set d 0.0
        if {$c % 2 == 1 && $prev % 2 == 1} {
            set d [orv::t r_gg]
        } else {
            set g [expr {$c % 2 == 1 ? $c : $prev}]; set dc [expr {$c % 2 == 1 ? $prev : $c}]
            set any 0
            foreach r {n p} {
                if {![dict exists $gates "$r,$g"]} continue
                set any 1
                set dd [orv::t r_cg]
                if {[lindex [dict get $rows $r] $dc] ne "." && [dict get $plan contact "$r,$dc"]} {
                    lassign [orv::rdiffcol $plan $r $dc] lo hi
                    lassign [orv::rband $r [lindex [dict get $gates "$r,$g"] 1]] b t
                    if {$lo < $b - 1e-9 || $hi > $t + 1e-9} { set dd [orv::t r_cg_bone] }
                }
                set d [expr {max($d, $dd)}]
            }
            if {!$any} { set d [orv::t r_brk] }
        }
        if {[dict exists $gap $c]} { set d [expr {max($d, [dict get $gap $c] * [orv::t grid])}] }
        dict set x $c [orv::g [expr {[dict get $x $prev] + $d}]]
        set prev $c
    }
    for {set c 0} {$c < $nc} {incr c} {
        if {![dict exists $x $c]} { dict set x $c [orv::g [expr {([dict get $x [expr {$c-1}]] + [dict get $x [expr {$c+1}]]) / 2.0}]] }
    }
    return $x
}

# "5" / "5n" / "5p" -> {col rowsel}
proc orv::rgate {cell tok} {
    if {![regexp {^([0-9]+)([np]?)$} $tok -> c h]} { orv::die "$cell: recipe gate '$tok' is not COL, COLn or COLp" }
    return [list $c $h]
}

# A row cell from its netlist and recipe (orv::read_netlist, orv::load_recipe).
proc orv::rowcell {nl rc} {
    set cell [dict get $nl cell]
    set plan [orv::plan $nl $rc]
    set nc [dict get $plan nc]; set gates [dict get $plan gates]; set rows [dict get $plan rows]
    dict for {k v} $gates {
        lassign [split $k ,] r c
        set wmax [orv::t [expr {$r eq "n" ? "r_n_max" : "r_p_max"}]]
        if {[lindex $v 1] > $wmax + 1e-9} { orv::die "$cell: [lindex $v 0] finger width [lindex $v 1] above the row cell's [string toupper $r]MOS band ($wmax); split it into fingers in the recipe" }
    }
    foreach k [dict keys $rc] {
        if {$k ni {face p n gap poly jog bridge m1 pins sites min le swing levels}} { orv::die "$cell: recipe key '$k' is not part of a row cell" }
    }
    set gap [expr {[dict exists $rc gap] ? [dict get $rc gap] : {}}]
    set X [orv::rcols $plan $gap]
    set need [expr {int(ceil(([dict get $X [expr {$nc-1}]] + [orv::t r_edge]) / [orv::t site_w] - 1e-9))}]
    set sites $need
    if {[dict exists $rc sites]} {
        set sites [dict get $rc sites]
        if {$sites < $need} { orv::die "$cell: recipe asks for $sites sites; the devices need $need" }
    }
    set W [orv::g [expr {$sites * [orv::t site_w]}]]
    dict set plan X $X; dict set plan W $W
    # gate contacts and jogs, checked against the stick diagram
    set jogs {}
    foreach e [expr {[dict exists $rc jog] ? [dict get $rc jog] : {}}] {
        lassign $e net a b row
        set ends {}
        foreach tok [list $a $b] {
            lassign [orv::rgate $cell $tok] c h
            set ok 1
            foreach r [expr {$h eq "" ? {n p} : [list $h]}] {
                if {![dict exists $gates "$r,$c"] || [lindex [dict get $rows $r] $c] ne $net} { set ok 0 }
            }
            if {!$ok} { orv::die "$cell: recipe jog of $net from $a to $b: $tok is not a $net gate (COL a whole gate line, COLn or COLp a half)" }
            lappend ends [list $c $h]
        }
        lappend jogs [list $net {*}$ends [orv::rowy_named $cell $row]]
    }
    # gate contacts; on an empty gate column (a diffusion break) a contact
    # on a poly run of the net that passes over it, its pad touching the run
    set pcs {}
    foreach e [expr {[dict exists $rc poly] ? [dict get $rc poly] : {}}] {
        lassign $e net tok row
        lassign [orv::rgate $cell $tok] c h
        set y [orv::rowy_named $cell $row]
        if {$h eq "" && ![dict exists $gates "n,$c"] && ![dict exists $gates "p,$c"]} {
            set ok 0
            foreach j $jogs {
                lassign $j jn ja jb jy
                set lo [expr {min([lindex $ja 0], [lindex $jb 0])}]; set hi [expr {max([lindex $ja 0], [lindex $jb 0])}]
                if {$jn eq $net && $lo < $c && $c < $hi && abs($jy - $y) <= ([orv::t pc_pad] + [orv::t l_gate]) / 2.0 + 1e-9} { set ok 1 }
            }
            if {!$ok} { orv::die "$cell: recipe puts a contact of $net on column $tok, which has no gate and no poly run of $net beside that row" }
            lappend pcs [list $net $c run $y]
            continue
        }
        set halves [expr {$h eq "" ? {n p} : [list $h]}]
        set ok 0
        foreach r $halves { if {[dict exists $gates "$r,$c"] && [lindex [dict get $rows $r] $c] eq $net} { set ok 1 } }
        if {!$ok} { orv::die "$cell: recipe puts a gate contact of $net on column $tok, whose gate is not $net" }
        lappend pcs [list $net $c $h $y]
    }
    # bridges: a poly line on an empty gate column (a diffusion break), a
    # contact at each end, so Metal1 crosses the net between them
    set bridges {}
    foreach e [expr {[dict exists $rc bridge] ? [dict get $rc bridge] : {}}] {
        lassign $e net c ra rb
        if {![string is integer -strict $c] || $c % 2 != 1 || $c >= $nc || [dict exists $gates "n,$c"] || [dict exists $gates "p,$c"]} {
            orv::die "$cell: recipe bridge of $net on column $c: a bridge stands on an empty gate column (a diffusion break)"
        }
        set ya [orv::rowy_named $cell $ra]; set yb [orv::rowy_named $cell $rb]
        if {$ya == $yb} { orv::die "$cell: recipe bridge of $net on column $c runs from row $ra to row $rb: it needs two rows" }
        lappend bridges [list $net $c $ya $yb]
    }
    dict set plan pcs $pcs; dict set plan jogs $jogs; dict set plan bridges $bridges
    # Metal1: pads turn across their wire where M1.b asks for it
    set turned {}
    for {set round 0} {$round < 8} {incr round} {
        set geo [orv::rowshapes $plan $rc $turned]
        set bad [orv::rowcheck $geo]
        if {$bad eq ""} { return $geo }
        set flip {}
        foreach v $bad {
            lassign $v rule a b
            foreach s [list $a $b] { if {[llength $s] > 6 && [lindex $s 6] ni $turned} { lappend flip [lindex $s 6] } }
        }
        if {![llength $flip]} break
        lappend turned {*}[lsort -unique $flip]
    }
    # a short between two nets first: a spacing beside it may only follow
    # from a pad turned away from it
    set shorts [lsearch -all -inline -index 0 -exact $bad short]
    lassign [lindex [expr {[llength $shorts] ? $shorts : $bad}] 0] rule a b what
    orv::die "$cell: the drawn recipe breaks $rule ($what) between [orv::rdesc $a] and [orv::rdesc $b]"
}

proc orv::rdesc {s} {
    lassign $s ly x1 y1 x2 y2 net
    set n [dict get {m1 Metal1 poly GatPoly ndiff Activ pdiff Activ ndc Cont pdc Cont pc Cont} $ly]
    return "$n of [expr {$net eq "" ? "no net" : $net}] at ($x1 $y1 $x2 $y2)"
}

# Every shape of the cell.  turned: contact pads to draw across their wire.
proc orv::rowshapes {plan rc turned} {
    variable S
    set S {}
    set cell [dict get $plan cell]; set nc [dict get $plan nc]; set X [dict get $plan X]; set W [dict get $plan W]
    set gates [dict get $plan gates]; set rows [dict get $plan rows]
    set H [orv::t height]
    set hg [expr {[orv::t l_gate]/2.0}]; set pe [orv::t poly_end]; set hp [expr {[orv::t pc_pad]/2.0}]
    set hc [expr {[orv::t cont]/2.0}]; set ac [orv::t act_cont]; set hw [expr {[orv::t m1_w]/2.0}]
    set cap [expr {$hc + [orv::t r_m1c1]}]
    orv::frame $W
    # Activ and diffusion contacts; the Metal1 pad over each contact column
    set dcon [dict create]   ;# "col,row y" -> net (diffusion contacts)
    set pads {}              ;# {net x1 y1 x2 y2 id}
    foreach r {n p} {
        set dl [expr {$r eq "n" ? "ndiff" : "pdiff"}]; set ct [expr {$r eq "n" ? "ndc" : "pdc"}]
        set toks [dict get $rows $r]
        for {set c 0} {$c < $nc} {incr c} {
            set t [lindex $toks $c]
            if {$t eq "."} continue
            set x [dict get $X $c]
            if {$c % 2 == 1} {
                lassign [orv::rband $r [lindex [dict get $gates "$r,$c"] 1]] b tp
                orv::rect $dl [dict get $X [expr {$c-1}]] $b [dict get $X [expr {$c+1}]] $tp
                continue
            }
            if {![dict get $plan contact "$r,$c"]} continue
            lassign [orv::rdiffcol $plan $r $c] lo hi crows
            orv::rect $dl [expr {$x-$ac}] $lo [expr {$x+$ac}] $hi $t
            foreach y $crows {
                orv::rect $ct [expr {$x-$hc}] [expr {$y-$hc}] [expr {$x+$hc}] [expr {$y+$hc}] $t
                dict set dcon "$c,$y" $t
            }
            set y1 [expr {[lindex $crows 0] - $cap}]; set y2 [expr {[lindex $crows end] + $cap}]
            # supply contacts run into their rail
            if {$t eq "VSS" && $r eq "n"} { set y1 0 }
            if {$t eq "VDD" && $r eq "p"} { set y2 $H }
            orv::rect m1 [expr {$x-$hw}] $y1 [expr {$x+$hw}] $y2 $t
        }
    }
    # poly: gate lines, stretched to their contacts and jogs
    set ext [dict create]   ;# "c,half" -> {lo hi}
    set pcs [dict get $plan pcs]; set jogs [dict get $plan jogs]
    for {set c 1} {$c < $nc} {incr c 2} {
        set gn [expr {[dict exists $gates "n,$c"] ? [lindex [dict get $rows n] $c] : ""}]
        set gp [expr {[dict exists $gates "p,$c"] ? [lindex [dict get $rows p] $c] : ""}]
        if {$gn ne ""} { lassign [orv::rband n [lindex [dict get $gates "n,$c"] 1]] nb nt }
        if {$gp ne ""} { lassign [orv::rband p [lindex [dict get $gates "p,$c"] 1]] pb pt }
        if {$gn ne "" && $gn eq $gp} {
            dict set ext "$c," [list $gn [expr {$nb-$pe}] [expr {$pt+$pe}]]
        } else {
            if {$gn ne ""} { dict set ext "$c,n" [list $gn [expr {$nb-$pe}] [expr {$nt+$pe}]] }
            if {$gp ne ""} { dict set ext "$c,p" [list $gp [expr {$pb-$pe}] [expr {$pt+$pe}]] }
        }
    }
    set key {{c h} {
        upvar ext ext
        if {[dict exists $ext "$c,$h"]} { return "$c,$h" }
        if {[dict exists $ext "$c,"]} { return "$c," }
        return ""
    }}
    foreach e $pcs {
        lassign $e net c h y
        if {$h eq "run"} continue
        set k [apply $key $c $h]
        lassign [dict get $ext $k] n lo hi
        dict set ext $k [list $n [expr {min($lo, $y-$hp)}] [expr {max($hi, $y+$hp)}]]
    }
    foreach e $jogs {
        lassign $e net a b y
        foreach end [list $a $b] {
            set k [apply $key {*}$end]
            lassign [dict get $ext $k] n lo hi
            dict set ext $k [list $n [expr {min($lo, $y-$hg)}] [expr {max($hi, $y+$hg)}]]
        }
        set xa [dict get $X [lindex $a 0]]; set xb [dict get $X [lindex $b 0]]
        orv::rect poly [expr {min($xa,$xb)-$hg}] [expr {$y-$hg}] [expr {max($xa,$xb)+$hg}] [expr {$y+$hg}] $net
    }
    dict for {k v} $ext {
        lassign $v n lo hi
        set x [dict get $X [lindex [split $k ,] 0]]
        orv::rect poly [expr {$x-$hg}] $lo [expr {$x+$hg}] $hi $n
    }
    set pcon [dict create]   ;# "col,y" -> net (gate contacts)
    foreach e $pcs {
        lassign $e net c h y
        set x [dict get $X $c]
        orv::rect poly [expr {$x-$hp}] [expr {$y-$hp}] [expr {$x+$hp}] [expr {$y+$hp}] $net
        orv::rect pc [expr {$x-$hc}] [expr {$y-$hc}] [expr {$x+$hc}] [expr {$y+$hc}] $net
        dict set pcon "$c,$y" $net
    }
    foreach e [dict get $plan bridges] {
        lassign $e net c ya yb
        set x [dict get $X $c]
        orv::rect poly [expr {$x-$hg}] [expr {min($ya,$yb)}] [expr {$x+$hg}] [expr {max($ya,$yb)}] $net
        foreach y [list $ya $yb] {
            orv::rect poly [expr {$x-$hp}] [expr {$y-$hp}] [expr {$x+$hp}] [expr {$y+$hp}] $net
            orv::rect pc [expr {$x-$hc}] [expr {$y-$hc}] [expr {$x+$hc}] [expr {$y+$hc}] $net
            dict set pcon "$c,$y" $net
        }
    }
    # Metal1 wires; each gate contact gets its end caps along the wire (or
    # across it, when turned)
    set along [dict create]
    foreach w [expr {[dict exists $rc m1] ? [dict get $rc m1] : {}}] {
        set net [lindex $w 0]
        set pts {}
        foreach p [lrange $w 1 end] {
            lassign $p c row
            if {![dict exists $X $c]} { orv::die "$cell: recipe wire of $net names column $c; the cell has 0..[expr {$nc-1}]" }
            lappend pts [list $c [dict get $X $c] [orv::rowy_named $cell $row]]
        }
        if {[llength $pts] < 2} { orv::die "$cell: recipe wire of $net has fewer than two points" }
        foreach a [lrange $pts 0 end-1] b [lrange $pts 1 end] {
            lassign $a ca xa ya; lassign $b cb xb yb
            if {$xa != $xb && $ya != $yb} { orv::die "$cell: recipe wire of $net from ($ca $ya) to ($cb $yb) is neither along a column nor along a row" }
            set dir [expr {$xa == $xb ? "v" : "h"}]
            foreach {c y} [list $ca $ya $cb $yb] { if {[dict exists $pcon "$c,$y"] && ![dict exists $along "$c,$y"]} { dict set along "$c,$y" $dir } }
            orv::rect m1 [expr {min($xa,$xb)-$hw}] [expr {min($ya,$yb)-$hw}] [expr {max($xa,$xb)+$hw}] [expr {max($ya,$yb)+$hw}] $net
        }
    }
    dict for {k net} $pcon {
        lassign [split $k ,] c y
        set x [dict get $X $c]
        set d [expr {[dict exists $along $k] ? [dict get $along $k] : "h"}]
        if {"pc:$k" in $turned} { set d [expr {$d eq "v" ? "h" : "v"}] }
        if {$d eq "v"} {
            lappend pads [list $net [expr {$x-$hw}] [expr {$y-$cap}] [expr {$x+$hw}] [expr {$y+$cap}] "pc:$k"]
        } else {
            lappend pads [list $net [expr {$x-$cap}] [expr {$y-$hw}] [expr {$x+$cap}] [expr {$y+$hw}] "pc:$k"]
        }
    }
    foreach p $pads {
        lassign $p net x1 y1 x2 y2 id
        lappend S [list m1 [orv::g $x1] [orv::g $y1] [orv::g $x2] [orv::g $y2] $net $id]
    }
    # pin bars: an end at a column stops M1.b short of another net's metal and
    # flush with its own
    set labels {}
    set hb [expr {[orv::t r_pin_h]/2.0}]
    set m1now [lsearch -all -inline -index 0 -exact $S m1]
    set pinned {}
    foreach pn [expr {[dict exists $rc pins] ? [dict get $rc pins] : {}}] {
        lassign $pn net a b
        if {$net ni [dict get $plan ports] || $net in {VDD VSS}} { orv::die "$cell: recipe pin $net is not a signal port" }
        if {[lindex $a 1] ne [lindex $b 1]} { orv::die "$cell: pin bar of $net runs from row [lindex $a 1] to row [lindex $b 1]; a pin bar runs along one row" }
        set y [orv::rowy_named $cell [lindex $a 1]]
        set ends {}
        foreach p [list $a $b] side {l r} {
            set c [lindex $p 0]
            if {$c eq "W"} { lappend ends [orv::t r_m1_edge]; continue }
            if {$c eq "E"} { lappend ends [expr {$W - [orv::t r_m1_edge]}]; continue }
            if {![dict exists $X $c]} { orv::die "$cell: pin bar of $net names column $c" }
            set x [dict get $X $c]
            set own {}; set other {}
            foreach s $m1now {
                lassign $s - x1 y1 x2 y2 n
                if {$x1 > $x + 1e-9 || $x2 < $x - 1e-9} continue
                if {$n eq $net && $y1 <= $y + $hb + 1e-9 && $y2 >= $y - $hb - 1e-9} { lappend own $s }
                if {$n ne $net && $y1 < $y + $hb + [orv::t r_m1b] - 1e-9 && $y2 > $y - $hb - [orv::t r_m1b] + 1e-9} { lappend other $s }
            }
            if {[llength $other]} {
                set e [expr {$side eq "l" ? -1e9 : 1e9}]
                foreach s $other { set e [expr {$side eq "l" ? max($e, [lindex $s 3] + [orv::t r_m1b]) : min($e, [lindex $s 1] - [orv::t r_m1b])}] }
            } elseif {[llength $own]} {
                set e [expr {$side eq "l" ? 1e9 : -1e9}]
                foreach s $own { set e [expr {$side eq "l" ? min($e, [lindex $s 1]) : max($e, [lindex $s 3])}] }
            } else {
                set e [expr {$side eq "l" ? $x - $hw : $x + $hw}]
            }
            lappend ends $e
        }
        lassign $ends x1 x2
        if {$x2 - $x1 < [orv::t m1_w] - 1e-9} { orv::die "$cell: pin bar of $net from [lindex $a 0] to [lindex $b 0] has no room ([orv::g [expr {$x2-$x1}]] um)" }
        orv::rect m1 $x1 [expr {$y-$hb}] $x2 [expr {$y+$hb}] $net
        lappend labels [list $net m1 [orv::g $x1] [orv::g [expr {$y-$hb}]] [orv::g $x2] [orv::g [expr {$y+$hb}]]]
        lappend pinned $net
    }
    foreach p [dict get $plan ports] {
        if {$p ni {VDD VSS} && $p ni $pinned} { orv::die "$cell: port $p has no pin bar in the recipe" }
    }
    set rw [expr {[orv::t rail_w]/2.0}]
    lappend labels [list VSS m1 0 [orv::g -$rw] $W [orv::g $rw]] [list VDD m1 0 [orv::g [expr {$H-$rw}]] $W [orv::g [expr {$H+$rw}]]]
    # internal nets: a plain label on a diffusion contact keeps the schematic's names
    set named [dict get $plan ports]
    foreach k [lsort -dictionary [dict keys $dcon]] {
        set n [dict get $dcon $k]
        if {$n in $named} continue
        lassign [split $k ,] c y
        set x [dict get $X $c]
        lappend labels [list $n m1 $x $y $x $y]
        lappend named $n
    }
    return [dict create W $W H $H shapes $S labels $labels ports [dict get $plan ports] face row \
        psd [list [orv::t r_psd_y0] [orv::t psd_y1]]]
}

# Rect distance (0 when they touch or overlap) and parallel run.
proc orv::rdist {a b} {
    lassign $a - ax1 ay1 ax2 ay2; lassign $b - bx1 by1 bx2 by2
    set dx [expr {max(0.0, max($bx1 - $ax2, $ax1 - $bx2))}]
    set dy [expr {max(0.0, max($by1 - $ay2, $ay1 - $by2))}]
    return [expr {hypot($dx, $dy)}]
}
proc orv::rrun {a b} {
    lassign $a - ax1 ay1 ax2 ay2; lassign $b - bx1 by1 bx2 by2
    return [expr {max(min($ax2,$bx2) - max($ax1,$bx1), min($ay2,$by2) - max($ay1,$by1))}]
}
# The box between two rects that do not touch.
proc orv::rgapbox {a b} {
    lassign $a - ax1 ay1 ax2 ay2; lassign $b - bx1 by1 bx2 by2
    set x1 [expr {$ax2 < $bx1 ? $ax2 : ($bx2 < $ax1 ? $bx2 : max($ax1,$bx1))}]
    set x2 [expr {$ax2 < $bx1 ? $bx1 : ($bx2 < $ax1 ? $ax1 : min($ax2,$bx2))}]
    set y1 [expr {$ay2 < $by1 ? $ay2 : ($by2 < $ay1 ? $by2 : max($ay1,$by1))}]
    set y2 [expr {$ay2 < $by1 ? $by1 : ($by2 < $ay1 ? $ay1 : min($ay2,$by2))}]
    return [list $x1 $y1 $x2 $y2]
}
# Is the box covered by the union of the rects?  (subtract them one by one)
proc orv::rcovered {box rects} {
    set left [list $box]
    foreach r $rects {
        lassign $r - rx1 ry1 rx2 ry2
        set next {}
        foreach b $left {
            lassign $b x1 y1 x2 y2
            if {$rx1 >= $x2 || $rx2 <= $x1 || $ry1 >= $y2 || $ry2 <= $y1} { lappend next $b; continue }
            if {$y1 < $ry1} { lappend next [list $x1 $y1 $x2 $ry1] }
            if {$ry2 < $y2} { lappend next [list $x1 $ry2 $x2 $y2] }
            set cy1 [expr {max($y1,$ry1)}]; set cy2 [expr {min($y2,$ry2)}]
            if {$x1 < $rx1} { lappend next [list $x1 $cy1 $rx1 $cy2] }
            if {$rx2 < $x2} { lappend next [list $rx2 $cy1 $x2 $cy2] }
        }
        set left $next
        if {![llength $left]} { return 1 }
    }
    expr {![llength $left]}
}
proc orv::rwide {a} { lassign $a - x1 y1 x2 y2; expr {min($x2-$x1, $y2-$y1) > 0.30 + 1e-9} }

# Space between the shapes of two nets on one layer: shorts, RULE (key: its
# value), and for Metal1 M1.e beside a wide shape over a long run.
proc orv::rspace {shapes what rule key} {
    set bad {}
    set n [llength $shapes]
    for {set i 0} {$i < $n} {incr i} {
        set a [lindex $shapes $i]
        for {set j [expr {$i+1}]} {$j < $n} {incr j} {
            set b [lindex $shapes $j]
            if {[lindex $a 5] eq [lindex $b 5]} continue
            set d [orv::rdist $a $b]
            if {$d < 1e-9} { lappend bad [list short $a $b "$what of two nets touch"]; continue }
            set need [orv::t $key]; set r $rule
            if {$what eq "Metal1" && ([orv::rwide $a] || [orv::rwide $b]) && [orv::rrun $a $b] > 1.0} { set need [orv::t r_m1e]; set r M1.e }
            if {$d < $need - 1e-6} { lappend bad [list $r $a $b "$what space [format %.3f $d] < $need"] }
        }
    }
    return $bad
}

# The rules the generator knows, over the shapes; returns {rule a b what}...
proc orv::rowcheck {geo} {
    set by [dict create]
    foreach s [dict get $geo shapes] { dict lappend by [lindex $s 0] $s }
    set get {{l} { upvar by by; expr {[dict exists $by $l] ? [dict get $by $l] : {}} }}
    set bad {}
    lappend bad {*}[orv::rspace [apply $get m1] Metal1 M1.b r_m1b]
    set poly [apply $get poly]
    lappend bad {*}[orv::rspace $poly GatPoly Gat.b r_gatb]
    set act [concat [apply $get ndiff] [apply $get pdiff]]
    foreach p $poly {
        foreach a $act {
            set d [orv::rdist $p $a]
            # a gap that Activ fills is one diffusion under the gate
            if {$d > 1e-9 && $d < [orv::t r_gatd] - 1e-6 && ![orv::rcovered [orv::rgapbox $p $a] $act]} {
                lappend bad [list Gat.d $p $a "GatPoly space to Activ [format %.3f $d] < [orv::t r_gatd]"]
            }
        }
    }
    foreach p [apply $get pc] {
        foreach a $act {
            set d [orv::rdist $p $a]
            if {$d < [orv::t r_cnte] - 1e-6} { lappend bad [list Cnt.e $p $a "Cont on GatPoly space to Activ [format %.3f $d] < [orv::t r_cnte]"] }
        }
    }
    set dc [concat [apply $get ndc] [apply $get pdc]]
    foreach c $dc {
        foreach p $poly {
            set d [orv::rdist $c $p]
            if {$d < [orv::t r_cntf] - 1e-6} { lappend bad [list Cnt.f $c $p "Cont on Activ space to GatPoly [format %.3f $d] < [orv::t r_cntf]"] }
        }
    }
    set cn [concat $dc [apply $get pc]]
    set n [llength $cn]
    for {set i 0} {$i < $n} {incr i} {
        for {set j [expr {$i+1}]} {$j < $n} {incr j} {
            set d [orv::rdist [lindex $cn $i] [lindex $cn $j]]
            if {$d < [orv::t r_cntb] - 1e-6} { lappend bad [list Cnt.b [lindex $cn $i] [lindex $cn $j] "Cont space [format %.3f $d] < [orv::t r_cntb]"] }
        }
    }
    return $bad
}
