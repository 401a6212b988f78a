# route.tcl -- the slice router (part of the generator, sourced by orv.tcl).
#
# Grid: layer L (1 = Metal1, vertical moves and short horizontal bars;
# 2 = Metal2 and 3 = Metal3, horizontal), column c, row r.  Nets are routed
# by negotiated congestion (PathFinder): every net is routed alone on costs
# that grow where nets overlap or break a spacing rule, and again, until no
# conflict is left.  The spacing rules kept (numbers from tech/slice.tcl):
#   a Via1 pad (0.21) beside Metal1 on the next column: 0.365-0.105-0.08
#     = 0.18 = M1.b, so Metal1 may run on every column;
#   two vias of one kind on neighbouring columns of a row: 0.175 < 0.22;
#   Via1 and Via2 never stacked;
#   two Metal1 ends of different nets on neighbouring rows of a column:
#     never both a contact or via (end extensions 0.13/0.145, 0.42-0.18 =
#     0.24 available);
#   Metal2/Metal3 runs of different nets on a row keep one empty column
#     (0.73 - 2 x 0.145 = 0.44 >= 0.21).

namespace eval orv::rt {
    # the converged routing as one occupancy: own(L,c,r) = net, heavy(c,r),
    # via(c,r), via2(c,r), bar(c,r) (Metal1 from column c to c+1), keep(c,r)
    variable own; variable heavy; variable via; variable via2; variable bar; variable keep
}
namespace eval orv::nr {
    variable nc; variable nr; variable carry; variable cnets
    variable fixed; variable fheavy; variable reserve
    variable use; variable vuse; variable v2use; variable huse; variable hist
    variable pres; variable R; variable mine
}

# Terminals of every net: diffusion straps, gate lines (with the rows their
# contact may take), carry edges and pins.
proc orv::terminals {plan} {
    set nc [dict get $plan nc]
    set rows [dict get $plan rows]
    set gates [dict get $plan gates]
    set terms [dict create]
    foreach r {p n} {
        set toks [dict get $rows $r]
        for {set c 0} {$c < $nc} {incr c 2} {
            set t [lindex $toks $c]
            if {$t eq "." || ![dict get $plan contact "$r,$c"]} continue
            dict lappend terms $t [list diff $r $c [lindex [orv::diffcol $plan $r $c] 2]]
        }
    }
    for {set c 1} {$c < $nc} {incr c 2} {
        set gp [expr {[dict exists $gates "p,$c"] ? [lindex [dict get $rows p] $c] : ""}]
        set gn [expr {[dict exists $gates "n,$c"] ? [lindex [dict get $rows n] $c] : ""}]
        if {$gp ne "" && $gp eq $gn} {
            dict lappend terms $gp [list gate both $c [orv::t g_shared]]
        } else {
            if {$gn ne ""} { dict lappend terms $gn [list gate n $c [orv::t [expr {$gp eq "" ? "g_nonly" : "g_nsplit"}]]] }
            if {$gp ne ""} { dict lappend terms $gp [list gate p $c [orv::t [expr {$gn eq "" ? "g_ponly" : "g_psplit"}]]] }
        }
    }
    dict for {net e} [dict get $plan edge] { dict lappend terms $net [list edge {*}$e] }
    foreach p [dict get $plan ports] {
        if {$p in {VDD VSS}} continue
        if {![dict exists $terms $p]} { orv::die "[dict get $plan cell]: port $p is not in the recipe" }
        if {[lsearch -index 0 [dict get $terms $p] edge] < 0} { dict lappend terms $p [list pin] }
    }
    return $terms
}

# ------------------------------------------------------------- bookkeeping ---
proc orv::nr::lget {a k} { upvar 1 $a arr; if {[info exists arr($k)]} { return $arr($k) }; return {} }
# other nets than n in a list
proc orv::nr::others {lst n} { llength [lsearch -all -inline -not -exact $lst $n] }
proc orv::nr::addhist {k d} { variable hist; set hist($k) [expr {([info exists hist($k)] ? $hist($k) : 0) + $d}] }
proc orv::nr::inside {c r} { variable nc; variable nr; expr {$c >= 0 && $c < $nc && $r >= 0 && $r < $nr} }
proc orv::nr::fixedby {L c r} { variable fixed; if {[info exists fixed($L,$c,$r)]} { return $fixed($L,$c,$r) }; return "" }

# May net n ever use node (L,c,r)?  (Hard limits only.)
proc orv::nr::allowed {n L c r} {
    variable carry; variable cnets
    if {![inside $c $r]} { return 0 }
    set f [fixedby $L $c $r]
    if {$f ne "" && $f ne $n} { return 0 }
    if {$L > 1 && $r == $carry && $n ni [dict get $cnets $L]} { return 0 }
    if {$L == 3 && $r in [orv::t bus_rows] && $n ni [dict get $cnets 3]} { return 0 }
    if {$L > 1} {
        # a fixed node of another net (a carry edge) next door on the row
        foreach dc {-1 1} {
            set f [fixedby $L [expr {$c+$dc}] $r]
            if {$f ne "" && $f ne $n} { return 0 }
        }
    }
    return 1
}
proc orv::nr::fixedheavyother {n c r} {
    variable fheavy
    foreach dr {-1 1} {
        set k $c,[expr {$r+$dr}]
        if {[info exists fheavy($k)] && $fheavy($k) ne $n} { return 1 }
    }
    return 0
}
# Conflicts net n would meet at node (L,c,r) with the other nets as routed now.
proc orv::nr::occ {n L c r} {
    variable use
    if {$L == 1} { return [others [lget use 1,$c,$r] $n] }
    set k 0
    foreach dc {-1 0 1} { incr k [others [lget use $L,[expr {$c+$dc}],$r] $n] }
    return $k
}
# ... and when node (c,r) of Metal1 ends in a contact or via
proc orv::nr::occheavy {n c r} {
    variable huse
    set k 0
    foreach dr {-1 1} { incr k [others [lget huse $c,[expr {$r+$dr}]] $n] }
    return $k
}
proc orv::nr::occvia {n kind c r} {
    variable vuse; variable v2use
    set arr [expr {$kind == 1 ? "vuse" : "v2use"}]
    set k 0
    foreach dc {-1 1} { incr k [llength [lget $arr [expr {$c+$dc}],$r]] }
    return $k
}
# vias the net being routed has laid so far (its earlier paths)
proc orv::nr::ownvia {kind c r} {
    variable mine
    foreach dc {-1 1} { if {[info exists mine($kind,[expr {$c+$dc}],$r)]} { return 1 } }
    return 0
}

# --------------------------------------------------------------- search ----
# Dijkstra (integer costs, sorted bucket keys) from srcs ({node cost} pairs)
# to any node of targets (node -> extra cost for landing there).
proc orv::nr::search {n srcs targets} {
    variable hist; variable pres; variable reserve; variable vuse; variable v2use; variable mine
    array set dist {}; array set prev {}
    set keys {}; set buckets [dict create]
    foreach {s c0} $srcs {
        set dist($s) $c0; dict lappend buckets $c0 $s
        if {$c0 ni $keys} { set keys [lsort -integer [lappend keys $c0]] }
    }
    while {[llength $keys]} {
        set cost [lindex $keys 0]; set keys [lrange $keys 1 end]
        set lst [dict get $buckets $cost]; dict unset buckets $cost
        foreach u $lst {
            if {$dist($u) < $cost} continue
            if {[dict exists $targets $u]} {
                set path [list $u]
                while {[info exists prev($u)]} { set u $prev($u); set path [linsert $path 0 $u] }
                return $path
            }
            lassign $u L c r
            set nbrs {}
            if {$L == 1} {
                foreach dr {-1 1} { lappend nbrs [list 1 $c [expr {$r+$dr}]] 20 0 }
                foreach dc {-1 1} { lappend nbrs [list 1 [expr {$c+$dc}] $r] 30 0 }
                lappend nbrs [list 2 $c $r] 40 1
            } else {
                set step [expr {$L == 2 ? 10 : 12}]
                foreach dc {-1 1} { lappend nbrs [list $L [expr {$c+$dc}] $r] $step 0 }
                if {$L == 2} {
                    lappend nbrs [list 1 $c $r] 40 1
                    lappend nbrs [list 3 $c $r] 50 2
                } else {
                    lappend nbrs [list 2 $c $r] 50 2
                }
            }
            foreach {v base via} $nbrs {
                lassign $v vL vc vr
                if {![allowed $n $vL $vc $vr]} continue
                set k [occ $n $vL $vc $vr]
                if {$via && ([ownvia $via $vc $vr] || [pathvia prev $u $via $vc $vr])} continue
                # never Via1 and Via2 stacked, also not within the net itself
                if {$via && ([info exists mine([expr {3-$via}],$vc,$vr)] || ([info exists prev($u)] && [lrange $prev($u) 1 2] eq [list $vc $vr] && [lindex $prev($u) 0] != $L))} continue
                if {$via == 1} {
                    if {[fixedheavyother $n $vc $vr] || [llength [lget v2use $vc,$vr]]} continue
                    incr k [expr {[occheavy $n $vc $vr] + [occvia $n 1 $vc $vr]}]
                    if {![allowed $n [expr {3-$vL}] $vc $vr]} continue
                } elseif {$via == 2} {
                    if {[llength [lget vuse $vc,$vr]]} continue
                    incr k [occvia $n 2 $vc $vr]
                }
                set h [expr {[info exists hist($vL,$vc,$vr)] ? $hist($vL,$vc,$vr) : 0}]
                set w [expr {int(($base + $h) * (1.0 + $pres * $k))}]
                if {$vL == 1 && [info exists reserve($vc,$vr)] && $reserve($vc,$vr) ne $n} { incr w 120 }
                if {[dict exists $targets $v]} { incr w [dict get $targets $v] }
                set nd [expr {$cost + $w}]
                if {![info exists dist($v)] || $nd < $dist($v)} {
                    set dist($v) $nd; set prev($v) $u
                    if {![dict exists $buckets $nd]} {
                        set i [lsearch -sorted -integer -bisect $keys $nd]
                        set keys [linsert $keys [expr {$i+1}] $nd]
                    }
                    dict lappend buckets $nd $v
                }
            }
        }
    }
    return ""
}

# Has the path that reaches u already a via of this kind (1: Via1, 2: Via2)
# on a neighbouring column of row r?  (0.365 - 0.19 < V1.b/V2.b 0.22.)
proc orv::nr::pathvia {prevname u kind c r} {
    upvar 1 $prevname prev
    while {[info exists prev($u)]} {
        set p $prev($u)
        lassign $p L0 c0 r0; lassign $u L1 c1 r1
        if {$c0 == $c1 && $r0 == $r1 && $r1 == $r && abs($c1 - $c) == 1 && ($L0 + $L1 == 3 ? 1 : 2) == $kind && $L0 != $L1} { return 1 }
        set u $p
    }
    return 0
}

# ------------------------------------------------------------- one net -----
proc orv::nr::ripup {n} {
    variable R; variable use; variable vuse; variable v2use; variable huse
    if {![info exists R($n)]} return
    foreach v [dict get $R($n) nodes] { lassign $v L c r; set use($L,$c,$r) [lsearch -all -inline -not -exact [lget use $L,$c,$r] $n] }
    foreach v [dict get $R($n) keep] { lassign $v c r; set use(3,$c,$r) [lsearch -all -inline -not -exact [lget use 3,$c,$r] $n] }
    foreach {a key} {vuse vias v2use via2s huse heavy} {
        foreach v [dict get $R($n) $key] { lassign $v c r; set ${a}($c,$r) [lsearch -all -inline -not -exact [lget $a $c,$r] $n] }
    }
    unset R($n)
}
proc orv::nr::commit {n route} {
    variable R; variable use; variable vuse; variable v2use; variable huse
    set R($n) $route
    foreach v [dict get $route nodes] { lassign $v L c r; lappend use($L,$c,$r) $n }
    foreach v [dict get $route keep] { lassign $v c r; lappend use(3,$c,$r) $n }
    foreach {a key} {vuse vias v2use via2s huse heavy} {
        foreach v [dict get $route $key] { lassign $v c r; lappend ${a}($c,$r) $n }
    }
}

# Route net n (terminal list tl) on the current costs; returns its route:
# nodes, vias, via2s, bars, heavy (Metal1 nodes ending in a contact or via,
# fixed ones excluded), contacts (gate line -> row), keep (Metal3 kept free
# over its pin).
proc orv::nr::route_net {n tl nc} {
    variable pres
    set nodes {}; set contacts [dict create]; set keep {}; set heavy {}
    set tree {}; set paths {}
    variable mine
    array unset mine; array set mine {}
    set pending {}
    foreach t $tl {
        switch -- [lindex $t 0] {
            diff { lassign $t - r c crow
                   set ns [lmap row [orv::t ${r}_rows] {list 1 $c $row}]
                   if {$tree eq ""} { set tree $ns } else { lappend pending [list fixed $ns] } }
            edge { lassign $t - side L
                   set c0 [expr {$side eq "left" ? 0 : $nc-2}]
                   set ns [list [list $L $c0 [orv::t carry_row]] [list $L [expr {$c0+1}] [orv::t carry_row]]]
                   if {$tree eq ""} { set tree $ns; lappend nodes {*}$ns } else { lappend pending [list fixed $ns] } }
            gate { lappend pending [list gate [lindex $t 1] [lindex $t 2] [lindex $t 3]] }
            pin  { lappend pending [list pin] }
        }
    }
    set pending [concat [lsearch -all -inline -not -index 0 $pending pin] [lsearch -all -inline -index 0 $pending pin]]
    foreach p $pending {
        set kind [lindex $p 0]
        set targets [dict create]
        switch -- $kind {
            fixed { foreach v [lindex $p 1] { dict set targets $v 0 } }
            gate {
                lassign $p - side c crows
                foreach row $crows {
                    if {![allowed $n 1 $c $row] || [fixedheavyother $n $c $row]} continue
                    dict set targets [list 1 $c $row] [expr {int(100 * $pres * [occheavy $n $c $row])}]
                    set srccost([list 1 $c $row]) [expr {int(100 * $pres * ([occheavy $n $c $row] + [occ $n 1 $c $row]))}]
                }
                if {[dict size $targets] == 0} { return -code error "$n: no contact row for its gate in column $c" }
            }
            pin {
                set k [orv::t pin_cols]
                for {set c0 0} {$c0 + $k <= $nc} {incr c0} {
                    for {set row 0} {$row < [orv::t rows]} {incr row} {
                        set ok 1; set o 0
                        for {set c $c0} {$c < $c0+$k} {incr c} {
                            if {![allowed $n 2 $c $row] || [fixedby 3 $c $row] ne ""} { set ok 0; break }
                            incr o [expr {[occ $n 2 $c $row] + [occ $n 3 $c $row]}]
                        }
                        if {!$ok} continue
                        # reaching any node of the window; the window's conflicts are its price
                        for {set c $c0} {$c < $c0+$k} {incr c} {
                            set v [list 2 $c $row]
                            set w [expr {int(100 * $pres * $o)}]
                            if {![dict exists $targets $v] || [dict get $targets $v] > $w} { dict set targets $v $w; dict set pinwin $v $c0 }
                        }
                    }
                }
            }
        }
        if {$tree eq "" && ![info exists first]} {
            # a net with no fixed start begins anywhere on its first terminal
            set first [list $kind [expr {$kind eq "gate" ? "[lindex $p 1],[lindex $p 2]" : ""}]]
            set firsttargets $targets
            continue
        }
        set srcs {}
        foreach v $tree { lappend srcs $v 0 }
        if {[info exists first]} {
            set srcs {}
            dict for {v w} $firsttargets { lappend srcs $v $srccost($v) }
        }
        set path [search $n $srcs $targets]
        if {$path eq ""} { return -code error "$n: no path to its $kind terminal" }
        if {[info exists first]} {
            lassign [lindex $path 0] L c0 r0
            dict set contacts [lindex $first 1] $r0
            lappend heavy [list $c0 $r0]
            unset first
        }
        set end [lindex $path end]
        if {$kind eq "gate"} {
            lassign $end L c1 r1
            dict set contacts "$side,$c" $r1
            lappend heavy [list $c1 $r1]
        }
        if {$kind eq "pin"} {
            lassign $end L c1 r1
            set c0 [dict get $pinwin $end]
            for {set c $c0} {$c < $c0 + [orv::t pin_cols]} {incr c} {
                lappend nodes [list 2 $c $r1]; lappend keep [list $c $r1]
            }
        }
        if {$kind eq "fixed"} { lappend tree {*}[dict keys $targets] }
        set p0 ""
        foreach u $path {
            if {$p0 ne "" && [lrange $p0 1 2] eq [lrange $u 1 2]} {
                set mine([expr {[lindex $p0 0] + [lindex $u 0] == 3 ? 1 : 2}],[lindex $u 1],[lindex $u 2]) 1
            }
            set p0 $u
        }
        lappend tree {*}$path
        set tree [lsort -unique $tree]
        lappend paths $path
    }
    set route [dict create nodes {} vias {} via2s {} bars {} heavy $heavy contacts $contacts keep $keep]
    return [orv::nr::finish $route $nodes $paths]
}

# Vias and bars from consecutive nodes of each path.
proc orv::nr::finish {route nodes paths} {
    set vias {}; set via2s {}; set bars {}; set heavy [dict get $route heavy]
    foreach path $paths {
        lappend nodes {*}$path
        set p0 ""
        foreach u $path {
            if {$p0 ne ""} {
                lassign $p0 L0 c0 r0; lassign $u L c r
                if {$c0 == $c && $r0 == $r && $L0 + $L == 3} { lappend vias [list $c $r]; lappend heavy [list $c $r] }
                if {$c0 == $c && $r0 == $r && $L0 + $L == 5} { lappend via2s [list $c $r] }
                if {$L0 == 1 && $L == 1 && $r0 == $r && abs($c0-$c) == 1} { lappend bars [list [expr {min($c,$c0)}] $r] }
            }
            set p0 $u
        }
    }
    dict set route nodes [lsort -unique $nodes]
    dict set route vias [lsort -unique $vias]
    dict set route via2s [lsort -unique $via2s]
    dict set route bars [lsort -unique $bars]
    dict set route heavy [lsort -unique $heavy]
    return $route
}

# --------------------------------------------------------------- conflicts ---
# Nodes in conflict after an iteration (with the nets involved).
proc orv::nr::conflicts {} {
    variable use; variable vuse; variable v2use; variable huse; variable fheavy
    set bad [dict create]
    foreach k [array names use] {
        set nets [lsort -unique $use($k)]
        if {[llength $nets] > 1} { dict set bad $k $nets }
        lassign [split $k ,] L c r
        if {$L > 1 && [llength $nets]} {
            set m [lsort -unique [lget use $L,[expr {$c+1}],$r]]
            foreach x $m { foreach y $nets { if {$x ne $y} { dict set bad $k [list $x $y] } } }
        }
    }
    foreach {a L} {vuse 2 v2use 3} {
        foreach k [array names $a] {
            lassign [split $k ,] c r
            set here [lget $a $k]
            if {[llength $here] == 0} continue
            if {[llength [lget $a [expr {$c+1}],$r]]} { dict set bad v$L,$c,$r $here }
            if {[llength $here] > 1} { dict set bad v$L,$c,$r $here }
        }
    }
    foreach k [array names vuse] {
        if {[llength $vuse($k)] && [llength [lget v2use $k]]} { dict set bad v2,$k $vuse($k) }
    }
    foreach k [array names huse] {
        lassign [split $k ,] c r
        set here [lsort -unique $huse($k)]
        if {[llength $here] == 0} continue
        set up [lsort -unique [concat [lget huse $c,[expr {$r+1}]] [lget fheavy $c,[expr {$r+1}]]]]
        set dn [lsort -unique [lget fheavy $c,[expr {$r-1}]]]
        foreach x [concat $up $dn] { foreach y $here { if {$x ne $y} { dict set bad h,$c,$r [list $x $y] } } }
    }
    return $bad
}

# ------------------------------------------------------------------ driver ---
proc orv::route {plan} {
    set terms [orv::terminals $plan]
    set ::orv::nr::nc [dict get $plan nc]
    set ::orv::nr::nr [orv::t rows]
    set ::orv::nr::carry [orv::t carry_row]
    # an edge net on the Metal3 carry row comes down through the Metal2 one
    set cn [dict create 2 {} 3 {}]
    dict for {n e} [dict get $plan edge] {
        dict lappend cn 2 $n
        if {[lindex $e 1] == 3} { dict lappend cn 3 $n }
    }
    set ::orv::nr::cnets $cn
    foreach a {fixed fheavy reserve use vuse v2use huse hist R} { array unset ::orv::nr::$a; array set ::orv::nr::$a {} }
    # fixed: every contacted diffusion column owns its two rows; a gate with a
    # single possible contact row owns that node; carry edges own theirs
    dict for {n tl} $terms {
        foreach t $tl {
            switch -- [lindex $t 0] {
                diff {
                    lassign $t - r c crow
                    foreach row [orv::t ${r}_rows] { set ::orv::nr::fixed(1,$c,$row) $n }
                    foreach row $crow { set ::orv::nr::fheavy($c,$row) $n }
                }
                gate {
                    lassign $t - side c rows
                    if {[llength $rows] == 1} {
                        set ::orv::nr::fixed(1,$c,$rows) $n; set ::orv::nr::fheavy($c,$rows) $n
                    } else {
                        foreach row $rows { set ::orv::nr::reserve($c,$row) $n }
                    }
                }
                edge {
                    # two columns: a carry stub to the edge then meets M2.d 0.144
                    lassign $t - side L
                    set c0 [expr {$side eq "left" ? 0 : [dict get $plan nc]-2}]
                    foreach c [list $c0 [expr {$c0+1}]] { set ::orv::nr::fixed($L,$c,[orv::t carry_row]) $n }
                }
            }
        }
    }
    set nets {}
    foreach n [dict get $plan order] { if {[dict exists $terms $n] && $n ni {VDD VSS}} { lappend nets $n } }
    foreach n [lsort [dict keys $terms]] { if {$n ni {VDD VSS} && $n ni $nets} { lappend nets $n } }
    set ::orv::nr::pres 0.5
    set iters 200
    for {set it 1} {$it <= $iters} {incr it} {
        foreach n $nets {
            orv::nr::ripup $n
            if {[catch {orv::nr::route_net $n [dict get $terms $n] [dict get $plan nc]} route]} {
                orv::die "[dict get $plan cell]: cannot route: $route"
            }
            orv::nr::commit $n $route
        }
        set bad [orv::nr::conflicts]
        if {[dict size $bad] == 0} {
            set res [orv::nr::result $plan $terms $nets]
            if {[lindex $res 0] eq "ok"} { return [lindex $res 1] }
            set bad [lindex $res 1]
        }
        # history: a node conflict on its layer, a via conflict on the Metal2
        # (Metal3) of the via, a contact/via end conflict on the Metal1 node
        dict for {k v} $bad {
            lassign [split $k ,] L c r
            switch -- $L { v2 { set L 2 } v3 { set L 3 } h { set L 1 } }
            orv::nr::addhist $L,$c,$r 10
        }
        set ::orv::nr::pres [expr {min($::orv::nr::pres * 1.5, 100.0)}]
    }
    if {[info exists ::env(ORV_DEBUG)]} { orv::nr::dump [dict get $plan nc] }
    orv::die "[dict get $plan cell]: cannot route without conflicts after $iters rounds (left: [lrange $bad 0 11]); change the recipe"
}

# The converged routes as one occupancy (orv::rt arrays), then the last
# checks: Metal1 area and the whole-grid spacing re-check.
proc orv::nr::result {plan terms nets} {
    variable R; variable fixed; variable fheavy
    foreach a {own heavy via via2 bar keep} { array unset ::orv::rt::$a; array set ::orv::rt::$a {} }
    set contacts [dict create]
    foreach k [array names fixed] { set ::orv::rt::own($k) $fixed($k) }
    foreach k [array names fheavy] { set ::orv::rt::heavy($k) 1 }
    foreach n $nets {
        set rt $R($n)
        foreach v [dict get $rt nodes] { lassign $v L c r; set ::orv::rt::own($L,$c,$r) $n }
        foreach v [dict get $rt vias] { lassign $v c r; set ::orv::rt::via($c,$r) $n }
        foreach v [dict get $rt via2s] { lassign $v c r; set ::orv::rt::via2($c,$r) $n }
        foreach v [dict get $rt heavy] { lassign $v c r; set ::orv::rt::heavy($c,$r) 1 }
        foreach v [dict get $rt bars] { lassign $v c r; set ::orv::rt::bar($c,$r) $n }
        foreach v [dict get $rt keep] { lassign $v c r; set ::orv::rt::keep($c,$r) $n }
        set contacts [dict merge $contacts [dict get $rt contacts]]
    }
    # fixed single-row gate contacts
    dict for {n tl} $terms {
        foreach t $tl {
            if {[lindex $t 0] eq "gate" && [llength [lindex $t 3]] == 1} { dict set contacts "[lindex $t 1],[lindex $t 2]" [lindex $t 3] }
        }
    }
    foreach n $nets {
        if {![orv::fix_m1_area $n]} { return [list fail [dict create [orv::lonely $n] $n]] }
    }
    set bad [orv::check_grid]
    if {$bad ne ""} { return [list fail [dict create [lindex $bad 2] [lindex $bad 0]]] }
    return [list ok [dict create contacts $contacts own [array get ::orv::rt::own] \
        heavy [array get ::orv::rt::heavy] via [array get ::orv::rt::via] via2 [array get ::orv::rt::via2] \
        bar [array get ::orv::rt::bar]]]
}

proc orv::rt::o {L c r} { variable own; if {[info exists own($L,$c,$r)]} { return $own($L,$c,$r) }; return "" }
proc orv::rt::isheavy {c r} { variable heavy; info exists heavy($c,$r) }
proc orv::rt::hasvia {c r} { variable via; info exists via($c,$r) }
proc orv::rt::hasvia2 {c r} { variable via2; info exists via2($c,$r) }

# A one-node Metal1 piece of net n (contact or via pad alone), if any.
proc orv::lonely {n} {
    foreach k [array names ::orv::rt::own 1,*] {
        if {$::orv::rt::own($k) ne $n} continue
        lassign [split $k ,] L c r
        if {[orv::rt::o 1 $c [expr {$r-1}]] eq $n || [orv::rt::o 1 $c [expr {$r+1}]] eq $n} continue
        if {[info exists ::orv::rt::bar($c,$r)] || [info exists ::orv::rt::bar([expr {$c-1}],$r)]} continue
        return $k
    }
    return ""
}

# M1.d: a one-node Metal1 piece (contact/via pad only) grows by one row.
proc orv::fix_m1_area {n} {
    while {[set k [orv::lonely $n]] ne ""} {
        lassign [split $k ,] L c r
        set grown 0
        foreach dr {1 -1} {
            set rr [expr {$r+$dr}]
            # the new end is plain (0.08): beside a heavy end of another net 0.08+0.145 <= 0.24
            if {$rr >= 0 && $rr < [orv::t rows] && [orv::rt::o 1 $c $rr] eq ""} {
                set ::orv::rt::own(1,$c,$rr) $n; set grown 1; break
            }
        }
        if {!$grown} { return 0 }
    }
    return 1
}

# Whole-grid re-check of the spacing rules on the final occupancy.
# Returns {net message node} of the first violation, or "".
proc orv::check_grid {} {
    foreach k [array names ::orv::rt::via] {
        lassign [split $k ,] c r
        if {[orv::rt::hasvia [expr {$c+1}] $r]} { return [list $::orv::rt::via($k) "vias at $c,$r and [expr {$c+1}],$r" 1,$c,$r] }
    }
    foreach k [array names ::orv::rt::via2] {
        lassign [split $k ,] c r
        if {[orv::rt::hasvia2 [expr {$c+1}] $r]} { return [list $::orv::rt::via2($k) "via2s at $c,$r and [expr {$c+1}],$r" 1,$c,$r] }
        if {[orv::rt::hasvia $c $r]} { return [list $::orv::rt::via2($k) "stacked vias at $c,$r" 1,$c,$r] }
    }
    foreach k [array names ::orv::rt::heavy] {
        lassign [split $k ,] c r
        set n [orv::rt::o 1 $c $r]
        set m [orv::rt::o 1 $c [expr {$r+1}]]
        if {$m ne "" && $m ne $n && [orv::rt::isheavy $c [expr {$r+1}]]} { return [list $n "heavy ends $c,$r and $c,[expr {$r+1}]" 1,$c,$r] }
    }
    foreach k [array names ::orv::rt::own {[23],*}] {
        lassign [split $k ,] L c r
        set n $::orv::rt::own($k)
        set m [orv::rt::o $L [expr {$c+1}] $r]
        if {$m ne "" && $m ne $n} { return [list $n "Metal$L $n and $m touch at row $r" $k] }
    }
    return ""
}

# Debug view of the routing state (rows top-down): Metal1 | Metal2 | Metal3;
# a letter per net ('#' where nets overlap), '*' a via.
proc orv::nr::dump {nc} {
    variable use; variable vuse; variable v2use
    set nets [lsort -unique [concat {*}[lmap k [array names use] {set use($k)}]]]
    set key {}; set i 0
    foreach n $nets { dict set key $n [string index "abcdefghijklmnopqrstuvwxyz0123456789ABCDEFGHIJKLMNOPQRSTUVWXYZ" $i]; incr i }
    for {set r [expr {[orv::t rows]-1}]} {$r >= 0} {incr r -1} {
        set line "$r "
        foreach L {1 2 3} {
            append line "  "
            for {set c 0} {$c < $nc} {incr c} {
                set u [lsort -unique [lget use $L,$c,$r]]
                set via [expr {$L == 2 ? [llength [lget vuse $c,$r]] : ($L == 3 ? [llength [lget v2use $c,$r]] : 0)}]
                append line [expr {[llength $u] > 1 ? "#" : ($via ? "*" : ([llength $u] ? [dict get $key [lindex $u 0]] : "."))}]
            }
        }
        puts $line
    }
    puts "   $key"
}
