# orv.tcl -- Orvane slice generator: schematic netlist + placement recipe -> slice.
#
# Pure Tcl up to orv::shapes (so tclsh can test it); orv::paint needs Magic.
# Layout style: one NMOS and one PMOS diffusion row, columns at col_pitch
# (even = diffusion, odd = gate), Metal1 vertical and Metal2 horizontal on a
# grid of columns x rows. A small maze router connects the nets; the rules
# it keeps are written next to each check (see tech/slice.tcl for numbers).

namespace eval orv {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $orv::root tech slice.tcl]

proc orv::t {key} { variable T; dict get $T $key }
proc orv::die {msg} { return -code error -errorcode ORVANE "orvane: $msg" }

# Snap to the 5 nm grid; all geometry passes through here.
proc orv::g {v} { format %.3f [expr {round($v / 0.005) * 0.005}] }

# ---------------------------------------------------------------- netlist ---
# Reads one .subckt of an xschem netlist: ports and MOS devices.
proc orv::read_netlist {path cell} {
    if {![file readable $path]} { orv::die "no netlist $path for cell $cell" }
    set fh [open $path]; set text [read $fh]; close $fh
    # join SPICE continuation lines
    regsub -all {\n\+} $text { } text
    set in 0; set ports {}; set devs [dict create]; set order {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set w [regexp -all -inline {\S+} $line]
        set k [string tolower [lindex $w 0]]
        if {$k eq ".subckt"} {
            if {[string equal -nocase [lindex $w 1] $cell]} { set in 1; set ports [lrange $w 2 end] }
            continue
        }
        if {!$in} continue
        if {$k eq ".ends"} { set in 0; continue }
        if {[string match -nocase x* $k] || [string match -nocase m* $k]} {
            set model [lindex $w 5]
            switch -- $model {
                sg13_lv_nmos { set ty n }
                sg13_lv_pmos { set ty p }
                default { orv::die "$cell: device [lindex $w 0] has model '$model'; only sg13_lv_nmos/sg13_lv_pmos are drawn" }
            }
            set p [dict create]
            foreach kv [lrange $w 6 end] {
                if {[regexp {^(\w+)=(.*)$} $kv -> pk pv]} { dict set p [string tolower $pk] $pv }
            }
            foreach need {w l} {
                if {![dict exists $p $need]} { orv::die "$cell: device [lindex $w 0] has no $need=" }
            }
            set name [lindex $w 0]
            regsub -nocase {^X} $name {} name
            dict set devs $name [dict create type $ty d [lindex $w 1] g [lindex $w 2] \
                s [lindex $w 3] b [lindex $w 4] w [orv::um [dict get $p w]] l [orv::um [dict get $p l]] \
                m [expr {[dict exists $p m] ? [dict get $p m] : 1}] ng [expr {[dict exists $p ng] ? [dict get $p ng] : 1}]]
            lappend order $name
        }
    }
    if {$ports eq ""} { orv::die "netlist $path has no .subckt $cell" }
    if {[dict size $devs] == 0} { orv::die "$cell: netlist $path has no MOS devices" }
    return [dict create cell $cell ports $ports devs $devs order $order]
}

# "0.15u" / "150n" / "0.15e-6" -> um
proc orv::um {v} {
    set v [string tolower [string trim $v {'"{} }]]
    if {[regexp {^([0-9.eE+-]+)(u|n|m|p)?$} $v -> num suf]} {
        switch -- $suf { u {return [expr {$num*1.0}]} n {return [expr {$num/1000.0}]}
                         m {return [expr {$num*1000.0}]} p {return [expr {$num/1.0e6}]}
                         default {return [expr {$num*1.0e6}]} }
    }
    orv::die "cannot read length '$v'"
}

# ---------------------------------------------------------------- recipe ----
# A recipe is a Tcl dict: p/n = stick diagram of each row (diffusion net,
# gate net, diffusion net, ...; "." = empty); optional order (routing order),
# edge {net left|right} (carry on the reserved row), and per-sizing overrides
# under the keys min / le.
proc orv::load_recipe {path sizing} {
    if {![file readable $path]} { orv::die "no placement recipe $path" }
    set fh [open $path]; set r [read $fh]; close $fh
    regsub -all -line {^\s*#.*$} $r {} r
    if {[catch {dict size $r}]} { orv::die "recipe $path is not a Tcl dict" }
    if {[dict exists $r $sizing]} { set r [dict merge $r [dict get $r $sizing]] }
    foreach k {p n} { if {![dict exists $r $k]} { orv::die "recipe $path has no '$k' row" } }
    return $r
}

# ---------------------------------------------------------------- plan ------
# Matches recipe tokens to schematic devices and decides every column.
proc orv::plan {nl recipe} {
    set cell [dict get $nl cell]
    set devs [dict get $nl devs]
    set rows [dict create p [dict get $recipe p] n [dict get $recipe n]]
    set nc [expr {max([llength [dict get $rows p]], [llength [dict get $rows n]])}]
    if {$nc % 2 == 0} { incr nc }
    foreach r {p n} {
        set toks [dict get $rows $r]
        while {[llength $toks] < $nc} { lappend toks . }
        dict set rows $r $toks
    }
    foreach d [dict keys $devs] {
        set dv [dict get $devs $d]
        set want [expr {[dict get $dv type] eq "n" ? "VSS" : "VDD"}]
        if {[dict get $dv b] ne $want} { orv::die "$cell: $d body is [dict get $dv b], the slice ties it to $want" }
        if {abs([dict get $dv l] - [orv::t l_gate]) > 1e-6} { orv::die "$cell: $d has l=[dict get $dv l]u, the slice draws [orv::t l_gate]u" }
        if {[dict get $dv m] != 1 || [dict get $dv ng] != 1} { orv::die "$cell: $d has m/ng != 1; use fingers in the recipe instead" }
    }
    # group gate tokens by signature (type gate {s d}) and match to devices
    set sig [dict create]
    foreach r {p n} {
        set toks [dict get $rows $r]
        for {set c 1} {$c < $nc} {incr c 2} {
            set g [lindex $toks $c]
            if {$g eq "."} continue
            set a [lindex $toks [expr {$c-1}]]; set b [lindex $toks [expr {$c+1}]]
            if {$a eq "." || $b eq "."} { orv::die "$cell: recipe row $r column $c: gate $g needs diffusion on both sides" }
            dict lappend sig [list $r $g [lsort [list $a $b]]] $c
        }
    }
    set dsig [dict create]
    foreach d [dict keys $devs] {
        set dv [dict get $devs $d]
        dict lappend dsig [list [dict get $dv type] [dict get $dv g] [lsort [list [dict get $dv s] [dict get $dv d]]]] $d
    }
    set gates [dict create]   ;# "r,c" -> {dev w}
    dict for {s cols} $sig {
        if {![dict exists $dsig $s]} {
            lassign $s r g sd
            orv::die "$cell: recipe row $r has gate $g between [join $sd { and }] (column [lindex $cols 0]) but no such [string toupper $r]MOS in the schematic"
        }
        set ds [dict get $dsig $s]
        if {[llength $ds] == [llength $cols]} {
            foreach c $cols d $ds { dict set gates "[lindex $s 0],$c" [list $d [dict get $devs $d w]] }
        } elseif {[llength $ds] == 1} {
            set d [lindex $ds 0]
            set wf [orv::g [expr {[dict get $devs $d w] / [llength $cols]}]]
            if {abs($wf * [llength $cols] - [dict get $devs $d w]) > 1e-6} {
                orv::die "$cell: $d w=[dict get $devs $d w] does not split into [llength $cols] fingers on the 5 nm grid"
            }
            foreach c $cols { dict set gates "[lindex $s 0],$c" [list $d $wf] }
        } else {
            orv::die "$cell: [llength $ds] devices ([join $ds ,]) match [llength $cols] recipe gates of signature $s"
        }
        dict unset dsig $s
    }
    if {[dict size $dsig]} {
        set miss {}
        dict for {s ds} $dsig { lappend miss {*}$ds }
        orv::die "$cell: recipe places no gate for device(s) [join [lsort $miss] {, }]"
    }
    dict for {k v} $gates {
        lassign $v d w
        if {$w < [orv::t w_min] - 1e-9} { orv::die "$cell: $d finger width $w below [orv::t w_min]" }
        if {$w > [orv::t w_max] + 1e-9} { orv::die "$cell: $d finger width $w above [orv::t w_max]; split it into fingers in the recipe" }
    }
    # terminal counts per net, to find diffusion nodes that need no contact
    set uses [dict create]
    foreach r {p n} {
        set toks [dict get $rows $r]
        for {set c 0} {$c < $nc} {incr c} {
            set t [lindex $toks $c]
            if {$t ne "."} { dict incr uses $t }
        }
    }
    set ports [dict get $nl ports]
    set contact [dict create]
    foreach r {p n} {
        set toks [dict get $rows $r]
        for {set c 0} {$c < $nc} {incr c 2} {
            set t [lindex $toks $c]
            if {$t eq "."} continue
            set inner [expr {$c > 0 && $c < $nc-1 && [lindex $toks [expr {$c-1}]] ne "." && [lindex $toks [expr {$c+1}]] ne "."}]
            set need [expr {!$inner || [lsearch -exact $ports $t] >= 0 || [dict get $uses $t] > 1}]
            dict set contact "$r,$c" $need
        }
    }
    # every port and every device net must appear
    foreach net [lsort -unique [concat {*}[lmap {d dv} $devs {list [dict get $dv d] [dict get $dv g] [dict get $dv s]}]]] {
        if {![dict exists $uses $net]} { orv::die "$cell: net $net is in the schematic but not in the recipe" }
    }
    set edge [expr {[dict exists $recipe edge] ? [dict get $recipe edge] : {}}]
    foreach {net side} $edge {
        if {$side ni {left right}} { orv::die "$cell: edge side '$side' for $net is not left or right" }
        if {[lsearch -exact $ports $net] < 0} { orv::die "$cell: edge net $net is not a port" }
    }
    # width: columns centred in a whole number of sites
    set span [expr {($nc - 1) * [orv::t col_pitch]}]
    set sites [expr {int(ceil(($span + 2*[orv::t margin]) / [orv::t site_w] - 1e-9))}]
    set W [orv::g [expr {$sites * [orv::t site_w]}]]
    set x0 [orv::g [expr {($W - $span) / 2.0}]]
    return [dict create cell $cell nl $nl rows $rows nc $nc gates $gates contact $contact \
        ports $ports W $W x0 $x0 edge $edge \
        order [expr {[dict exists $recipe order] ? [dict get $recipe order] : {}}]]
}

proc orv::colx {plan c} { orv::g [expr {[dict get $plan x0] + $c * [orv::t col_pitch]}] }
proc orv::rowy {r} { orv::g [expr {[orv::t row_y0] + $r * [orv::t row_pitch]}] }

# Band of a gate finger: {ybot ytop}
proc orv::band {r w} {
    if {$r eq "n"} { return [list [orv::g [expr {[orv::t n_top] - $w}]] [orv::t n_top]] }
    return [list [orv::t p_bot] [orv::g [expr {[orv::t p_bot] + $w}]]]
}

# Diffusion column: y extent and contact rows.
proc orv::diffcol {plan r c} {
    set nc [dict get $plan nc]
    set gates [dict get $plan gates]
    set lo 1e9; set hi -1e9
    foreach gc [list [expr {$c-1}] [expr {$c+1}]] {
        if {[dict exists $gates "$r,$gc"]} {
            lassign [orv::band $r [lindex [dict get $gates "$r,$gc"] 1]] b t
            set lo [expr {min($lo,$b)}]; set hi [expr {max($hi,$t)}]
        }
    }
    set rowsok {}
    if {[dict get $plan contact] ne "" && [dict exists [dict get $plan contact] "$r,$c"] && [dict get [dict get $plan contact] "$r,$c"]} {
        set h [orv::t act_cont]
        foreach row [orv::t ${r}_rows] {
            set y [orv::rowy $row]
            if {$y - $h >= $lo - 1e-9 && $y + $h <= $hi + 1e-9} { lappend rowsok $row }
        }
        if {$rowsok eq ""} {
            # narrow device: one dog-bone contact on the row next to the band edge
            set row [expr {$r eq "n" ? [lindex [orv::t n_rows] end] : [lindex [orv::t p_rows] 0]}]
            set rowsok [list $row]
            set y [orv::rowy $row]
            set lo [expr {min($lo, $y - $h)}]; set hi [expr {max($hi, $y + $h)}]
        }
    }
    return [list [orv::g $lo] [orv::g $hi] $rowsok]
}

# ---------------------------------------------------------------- router ----
# Grid: layer L (1 = Metal1, vertical moves; 2 = Metal2, horizontal moves),
# column c, row r.  own(L,c,r) = net.  heavy(c,r) = M1 node ends in a contact
# or via.  Rules kept (numbers from tech/slice.tcl):
#   a via pad (0.21) beside Metal1 on the next column: 0.365-0.105-0.08 = 0.18 (M1.b);
#   vias on neighbouring columns of one row: 0.175 < V1.b 0.22 -> forbidden;
#   two M1 ends of different nets on neighbouring rows: the sum of their end
#   extensions must stay <= 0.42-0.18 = 0.24 -> never two heavy ends;
#   M2 runs of different nets on one row keep one empty column (0.44 >= M2.b).
namespace eval orv::rt {
    variable own; variable heavy; variable via; variable reserve; variable bar
    variable nc; variable nr; variable carry; variable carrynets
}

proc orv::rt::reset {ncols nrows carryrow cnets} {
    variable own; variable heavy; variable via; variable reserve; variable bar
    variable nc; variable nr; variable carry; variable carrynets
    array unset own; array unset heavy; array unset via; array unset reserve; array unset bar
    array set own {}; array set heavy {}; array set via {}; array set reserve {}; array set bar {}
    set nc $ncols; set nr $nrows; set carry $carryrow; set carrynets $cnets
}
proc orv::rt::o {L c r} { variable own; if {[info exists own($L,$c,$r)]} { return $own($L,$c,$r) }; return "" }
proc orv::rt::isheavy {c r} { variable heavy; info exists heavy($c,$r) }
proc orv::rt::hasvia {c r} { variable via; info exists via($c,$r) }
proc orv::rt::inside {c r} { variable nc; variable nr; expr {$c >= 0 && $c < $nc && $r >= 0 && $r < $nr} }

proc orv::rt::ok1 {n c r} {
    if {![inside $c $r]} { return 0 }
    set x [o 1 $c $r]
    if {$x ne "" && $x ne $n} { return 0 }
    return 1
}
proc orv::rt::ok2 {n c r} {
    variable carry; variable carrynets
    if {![inside $c $r]} { return 0 }
    if {$r == $carry && $n ni $carrynets} { return 0 }
    foreach dc {-1 0 1} {
        set x [o 2 [expr {$c+$dc}] $r]
        if {$x ne "" && $x ne $n} { return 0 }
    }
    return 1
}
# may node (c,r) of net n end in a contact or via?
proc orv::rt::okheavy {n c r} {
    foreach dr {-1 1} {
        set x [o 1 $c [expr {$r+$dr}]]
        if {$x ne "" && $x ne $n && [isheavy $c [expr {$r+$dr}]]} { return 0 }
    }
    return 1
}
proc orv::rt::okvia {n c r} {
    if {![ok1 $n $c $r] || ![ok2 $n $c $r] || ![okheavy $n $c $r]} { return 0 }
    # two vias on neighbouring columns: 0.365 - 0.19 < V1.b 0.22
    foreach dc {-1 1} { if {[hasvia [expr {$c+$dc}] $r]} { return 0 } }
    return 1
}

# Dijkstra from the net's current nodes (or from srcs) to any node in targets.
# Nodes are "L c r".  Returns the path (list of nodes) or "".
proc orv::rt::search {n srcs targets} {
    variable nc; variable nr; variable reserve
    array set dist {}; array set prev {}; array set tgt {}
    foreach t $targets { set tgt($t) 1 }
    set buckets [dict create]
    foreach s $srcs { set dist($s) 0; dict lappend buckets 0 $s }
    set cost 0; set maxc [expr {($nc + $nr) * 12 + 50}]
    while {$cost <= $maxc} {
        if {![dict exists $buckets $cost]} { incr cost; continue }
        set lst [dict get $buckets $cost]; dict unset buckets $cost
        foreach u $lst {
            if {$dist($u) < $cost} continue
            if {[info exists tgt($u)]} {
                set path [list $u]
                while {[info exists prev($u)]} { set u $prev($u); set path [linsert $path 0 $u] }
                return $path
            }
            lassign $u L c r
            set nbrs {}
            if {$L == 1} {
                foreach dr {-1 1} {
                    set rr [expr {$r+$dr}]
                    if {[ok1 $n $c $rr]} { lappend nbrs [list 1 $c $rr] 2 }
                }
                foreach dc {-1 1} {
                    set cc [expr {$c+$dc}]
                    if {[ok1 $n $cc $r]} { lappend nbrs [list 1 $cc $r] 3 }
                }
                if {[okvia $n $c $r]} { lappend nbrs [list 2 $c $r] 4 }
            } else {
                foreach dc {-1 1} {
                    set cc [expr {$c+$dc}]
                    if {[ok2 $n $cc $r]} { lappend nbrs [list 2 $cc $r] 1 }
                }
                if {[okvia $n $c $r] && ![uplink prev $u $c]} { lappend nbrs [list 1 $c $r] 4 }
            }
            foreach {v w} $nbrs {
                set nd [expr {$cost + $w}]
                # soft reservation: contact rows still needed by other nets' gates
                lassign $v vL vc vr
                if {$vL == 1 && [info exists reserve($vc,$vr)] && $reserve($vc,$vr) ne $n} { incr nd 12 }
                if {![info exists dist($v)] || $nd < $dist($v)} {
                    set dist($v) $nd; set prev($v) $u; dict lappend buckets $nd $v
                }
            }
        }
        incr cost
    }
    return ""
}

# Did the Metal2 run that reaches u come up through a via on a neighbouring
# column?  (Two vias of one run 0.365 apart break V1.b.)
proc orv::rt::uplink {prevname u c} {
    upvar 1 $prevname prev
    while {[info exists prev($u)]} {
        set p $prev($u)
        if {[lindex $p 0] == 1} { return [expr {abs([lindex $u 1] - $c) == 1}] }
        set u $p
    }
    return 0
}

# bar(c,r) = net of a horizontal Metal1 bar from column c to c+1 on row r
proc orv::rt::claim {n path} {
    variable own; variable heavy; variable via; variable bar
    set p0 ""
    foreach u $path {
        lassign $u L c r
        set own($L,$c,$r) $n
        if {$p0 ne ""} {
            lassign $p0 L0 c0 r0
            if {$L0 != $L} { set via($c,$r) $n; set heavy($c,$r) 1 }
            if {$L0 == 1 && $L == 1 && $r0 == $r} { set bar([expr {min($c,$c0)}],$r) $n }
        }
        set p0 $u
    }
}

# ---------------------------------------------------------------- routing ---
# Terminals of every net, then route nets in order; retried with other orders.
proc orv::terminals {plan} {
    set nc [dict get $plan nc]
    set rows [dict get $plan rows]
    set gates [dict get $plan gates]
    set terms [dict create]   ;# net -> list of {kind data}
    foreach r {p n} {
        set toks [dict get $rows $r]
        for {set c 0} {$c < $nc} {incr c 2} {
            set t [lindex $toks $c]
            if {$t eq "." || ![dict get [dict get $plan contact] "$r,$c"]} continue
            lassign [orv::diffcol $plan $r $c] lo hi crow
            dict lappend terms $t [list diff $r $c $crow]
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
    foreach {net side} [dict get $plan edge] {
        dict lappend terms $net [list edge $side]
    }
    foreach p [dict get $plan ports] {
        if {$p in {VDD VSS}} continue
        if {![dict exists $terms $p]} { orv::die "[dict get $plan cell]: port $p is not in the recipe" }
        if {[lsearch -index 0 [dict get $terms $p] edge] < 0} { dict lappend terms $p [list pin] }
    }
    return $terms
}

proc orv::route {plan} {
    set terms [orv::terminals $plan]
    set nets {}
    foreach n [dict get $plan order] { if {[dict exists $terms $n] && $n ni {VDD VSS}} { lappend nets $n } }
    set rest {}
    dict for {n tl} $terms {
        if {$n in {VDD VSS} || $n in $nets} continue
        lappend rest [list $n [llength $tl]]
    }
    foreach x [lsort -integer -decreasing -index 1 [lsort -index 0 $rest]] { lappend nets [lindex $x 0] }
    set seed 12345
    set tries 400
    set lastfail ""
    for {set try 0} {$try < $tries} {incr try} {
        set res [orv::route_once $plan $terms $nets]
        if {[lindex $res 0] eq "ok"} { return [lindex $res 1] }
        set lastfail [lindex $res 1]
        # move the failed net to the front, then shuffle the rest (fixed seed)
        set bad [lindex $res 2]
        set others [lsearch -all -inline -not -exact $nets $bad]
        if {$try % 2 == 1} {
            set sh {}
            foreach x $others { set seed [expr {($seed * 1103515245 + 12345) % 2147483648}]; lappend sh [list $x $seed] }
            set others [lmap x [lsort -integer -index 1 $sh] {lindex $x 0}]
        }
        set nets [linsert $others 0 $bad]
    }
    orv::die "[dict get $plan cell]: cannot route ($lastfail) after $tries orders; change the recipe"
}

proc orv::route_once {plan terms nets} {
    set nc [dict get $plan nc]
    set carrynets [lmap {n s} [dict get $plan edge] {set n}]
    orv::rt::reset $nc [orv::t rows] [orv::t carry_row] $carrynets
    set contacts [dict create]   ;# gate terminal "side,c" -> row
    # fixed terminals first: every contacted diffusion column owns its two
    # rows; a gate with a single possible contact row owns that node
    dict for {n tl} $terms {
        foreach t $tl {
            if {[lindex $t 0] eq "diff"} {
                lassign $t - r c crow
                foreach row [orv::t ${r}_rows] {
                    set orv::rt::own(1,$c,$row) $n
                    if {$row in $crow} { set orv::rt::heavy($c,$row) 1 }
                }
            } elseif {[lindex $t 0] eq "gate" && [llength [lindex $t 3]] == 1} {
                lassign $t - side c row
                set orv::rt::own(1,$c,$row) $n
                set orv::rt::heavy($c,$row) 1
            } elseif {[lindex $t 0] eq "gate"} {
                foreach row [lindex $t 3] { set orv::rt::reserve([lindex $t 2],$row) $n }
            }
        }
    }
    foreach n $nets {
        set tl [dict get $terms $n]
        set tree {}
        set pending {}
        foreach t $tl {
            switch -- [lindex $t 0] {
                diff { lassign $t - r c crow
                       set nodes [lmap row [orv::t ${r}_rows] {list 1 $c $row}]
                       if {$tree eq ""} { set tree $nodes } else { lappend pending [list fixed $nodes] } }
                edge { set c [expr {[lindex $t 1] eq "left" ? 0 : $nc-1}]
                       set nodes [list [list 2 $c [orv::t carry_row]]]
                       if {![orv::rt::ok2 $n $c [orv::t carry_row]]} { return [list fail "$n: carry edge blocked" $n] }
                       if {$tree eq ""} { set tree $nodes; orv::rt::claim $n $nodes } else { lappend pending [list fixed $nodes] } }
                gate { lappend pending [list gate [lindex $t 1] [lindex $t 2] [lindex $t 3]] }
                pin  { lappend pending [list pin] }
            }
        }
        # keep pins last; gates before pins
        set pending [concat [lsearch -all -inline -not -index 0 $pending pin] [lsearch -all -inline -index 0 $pending pin]]
        foreach p $pending {
            set kind [lindex $p 0]
            set targets {}
            switch -- $kind {
                fixed { set targets [lindex $p 1] }
                gate {
                    lassign $p - side c crows
                    foreach row $crows {
                        if {[orv::rt::ok1 $n $c $row] && [orv::rt::okheavy $n $c $row]} { lappend targets [list 1 $c $row] }
                    }
                    if {$targets eq ""} { return [list fail "$n: no free contact row for gate in column $c" $n] }
                }
                pin {
                    if {[orv::pin_in_place $n]} continue
                    for {set c 1} {$c < $nc-1} {incr c} {
                        for {set row 0} {$row < [orv::t rows]} {incr row} {
                            if {[orv::rt::ok2 $n [expr {$c-1}] $row] && [orv::rt::ok2 $n $c $row] && [orv::rt::ok2 $n [expr {$c+1}] $row]} {
                                lappend targets [list 2 $c $row]
                            }
                        }
                    }
                }
            }
            if {$tree eq ""} {
                # net without a fixed start: start anywhere on the first terminal
                set tree $targets
                if {$kind eq "gate"} { set starting [list $side $c] }
                continue
            }
            set path [orv::rt::search $n $tree $targets]
            if {$path eq ""} { return [list fail "$n: no path to its $kind terminal" $n] }
            set end [lindex $path end]
            set beg [lindex $path 0]
            if {[info exists starting]} {
                # first gate of a gate-only net: fix its contact where the path began
                lassign $beg L c0 r0
                if {$L != 1} { return [list fail "$n: bad start" $n] }
                dict set contacts "[lindex $starting 0],[lindex $starting 1]" $r0
                set orv::rt::heavy($c0,$r0) 1
                set tree [list $beg]
                unset starting
            }
            orv::rt::claim $n $path
            lappend tree {*}$path
            if {$kind eq "fixed"} { lappend tree {*}$targets }
            if {$kind eq "gate"} {
                lassign $end L c1 r1
                dict set contacts "$side,$c" $r1
                set orv::rt::heavy($c1,$r1) 1
            }
            if {$kind eq "pin"} {
                lassign $end L c1 r1
                foreach dc {-1 1} { set orv::rt::own(2,[expr {$c1+$dc}],$r1) $n; lappend tree [list 2 [expr {$c1+$dc}] $r1] }
            }
            set tree [lsort -unique $tree]
        }
        if {[info exists starting]} {
            # a single-terminal net (a gate-only input with one gate and a pin handled above)
            unset starting
        }
        if {![orv::fix_m1_area $n]} { return [list fail "$n: a Metal1 piece is too small (M1.d) and cannot grow" $n] }
    }
    set bad [orv::check_grid]
    if {$bad ne ""} { return [list fail $bad [lindex $bad 0]] }
    return [list ok [dict create contacts $contacts own [array get orv::rt::own] \
        heavy [array get orv::rt::heavy] via [array get orv::rt::via] bar [array get orv::rt::bar]]]
}

# An existing Metal2 run of the net can become the pin if it spans 3 columns
# (or can grow to it).
proc orv::pin_in_place {n} {
    foreach k [array names orv::rt::own 2,*] {
        if {$orv::rt::own($k) ne $n} continue
        lassign [split $k ,] L c r
        if {$r == [orv::t carry_row]} continue
        foreach w {{-2 -1 0} {-1 0 1} {0 1 2}} {
            set ok 1
            foreach dc $w { if {![orv::rt::ok2 $n [expr {$c+$dc}] $r]} { set ok 0; break } }
            if {$ok} {
                foreach dc $w { set orv::rt::own(2,[expr {$c+$dc}],$r) $n }
                return 1
            }
        }
    }
    return 0
}

# M1.d: a one-node Metal1 piece (contact/via pad only) grows by one row.
proc orv::fix_m1_area {n} {
    foreach k [array names orv::rt::own 1,*] {
        if {$orv::rt::own($k) ne $n} continue
        lassign [split $k ,] L c r
        if {[orv::rt::o 1 $c [expr {$r-1}]] eq $n || [orv::rt::o 1 $c [expr {$r+1}]] eq $n} continue
        if {[info exists orv::rt::bar($c,$r)] || [info exists orv::rt::bar([expr {$c-1}],$r)]} continue
        set grown 0
        foreach dr {1 -1} {
            set rr [expr {$r+$dr}]
            if {[orv::rt::ok1 $n $c $rr] && [orv::rt::o 1 $c $rr] eq ""} {
                # the new end is plain (0.08); next to a heavy end of another net 0.08+0.145 <= 0.24
                set orv::rt::own(1,$c,$rr) $n; set grown 1; break
            }
        }
        if {!$grown} { return 0 }
    }
    return 1
}

# Whole-grid re-check of the spacing rules (catches conflicts inside one path).
proc orv::check_grid {} {
    foreach k [array names orv::rt::via] {
        lassign [split $k ,] c r
        if {[orv::rt::hasvia [expr {$c+1}] $r]} { return [list $orv::rt::via($k) "vias at $c,$r and [expr {$c+1}],$r"] }
    }
    foreach k [array names orv::rt::heavy] {
        lassign [split $k ,] c r
        set n [orv::rt::o 1 $c $r]
        set m [orv::rt::o 1 $c [expr {$r+1}]]
        if {$m ne "" && $m ne $n && [orv::rt::isheavy $c [expr {$r+1}]]} { return [list $n "heavy ends $c,$r and $c,[expr {$r+1}]"] }
    }
    foreach k [array names orv::rt::own 2,*] {
        lassign [split $k ,] L c r
        set n $orv::rt::own($k)
        set m [orv::rt::o 2 [expr {$c+1}] $r]
        if {$m ne "" && $m ne $n} { return [list $n "Metal2 $n and $m touch at row $r"] }
    }
    return ""
}

# ---------------------------------------------------------------- shapes ----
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
    }
}

# Metal2: horizontal runs per row.  Returns the pin of each port: its
# longest run of at least pin_cols columns (the carry runs to the edge).
proc orv::metal2 {plan rt} {
    array set own [dict get $rt own]
    set W [dict get $plan W]; set nc [dict get $plan nc]
    set edges [dict get $plan edge]
    set mw [expr {[orv::t m2_w]/2.0}]
    set row [dict create]
    foreach k [array names own 2,*] {
        lassign [split $k ,] - c r
        dict lappend row [list $r $own($k)] $c
    }
    set pins [dict create]
    dict for {rn cl} $row {
        lassign $rn r n
        set y [orv::rowy $r]
        set carry [expr {[dict exists $edges $n] && $r == [orv::t carry_row]}]
        foreach run [orv::runs $cl] {
            set a [lindex $run 0]; set b [lindex $run end]
            set e [expr {$b - $a == 1 ? [orv::t m2_end_short] : [orv::t m2_end]}]
            set x1 [expr {[orv::colx $plan $a] - $e}]; set x2 [expr {[orv::colx $plan $b] + $e}]
            if {$carry && [dict get $edges $n] eq "left" && $a == 0} { set x1 0 }
            if {$carry && [dict get $edges $n] eq "right" && $b == $nc-1} { set x2 $W }
            orv::rect m2 $x1 [expr {$y-$mw}] $x2 [expr {$y+$mw}] $n
            if {$n ni [dict get $plan ports] || !($carry || $b - $a + 1 >= [orv::t pin_cols])} continue
            set len [expr {$x2 - $x1}]
            if {![dict exists $pins $n] || $len > [lindex [dict get $pins $n] 0]} {
                dict set pins $n [list $len [list $n m2 $x1 [expr {$y-$mw}] $x2 [expr {$y+$mw}]]]
            }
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
    set pins [orv::metal2 $plan $rt]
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

# Whole pipeline up to shapes (pure Tcl).
proc orv::build {cell netlist recipe sizing} {
    set nl [orv::read_netlist $netlist $cell]
    set rc [orv::load_recipe $recipe $sizing]
    set plan [orv::plan $nl $rc]
    set rt [orv::route $plan]
    return [orv::shapes $plan $rt]
}

# Debug view of the routing grid (rows top-down): Metal1 | Metal2, one
# character per node; '*' marks a via, upper case a contact/via end.
proc orv::dump {nc} {
    set nets [lsort -unique [lmap k [array names orv::rt::own] {set orv::rt::own($k)}]]
    set key {}; set i 0
    foreach n $nets { dict set key $n [string index "abcdefghijklmnopqrstuvwxyz0123456789" $i]; incr i }
    for {set r [expr {[orv::t rows]-1}]} {$r >= 0} {incr r -1} {
        set l1 ""; set l2 ""
        for {set c 0} {$c < $nc} {incr c} {
            set n [orv::rt::o 1 $c $r]
            set ch [expr {$n eq "" ? "." : [dict get $key $n]}]
            if {[orv::rt::isheavy $c $r]} { set ch [string toupper $ch] }
            append l1 $ch
            set n [orv::rt::o 2 $c $r]
            append l2 [expr {[orv::rt::hasvia $c $r] ? "*" : ($n eq "" ? "." : [dict get $key $n])}]
        }
        puts "$r  $l1   $l2"
    }
    puts "   $key"
}

# ---------------------------------------------------------------- Magic -----
# Paint order matters in Magic: a later paint on the same plane replaces the
# earlier type, so contacts and vias go last.
proc orv::draw {cell geo} {
    load $cell -silent
    box values 0 0 0 0
    select top cell
    erase *
    set order {nwell ndiff pdiff psd nsd poly m1 m2 ndc pdc pc psc nsc via1}
    foreach ly $order {
        foreach s [dict get $geo shapes] {
            lassign $s l x1 y1 x2 y2
            if {$l ne $ly} continue
            box values $x1 $y1 $x2 $y2
            magic::paint $l
        }
    }
    set W [dict get $geo W]; set H [dict get $geo H]
    orv::labels $geo
    orv::props $W $H
    box values 0 0 $W $H
}

# Pin labels (ports numbered in label order) and plain internal labels.
proc orv::labels {geo} {
    set i 0
    foreach l [dict get $geo labels] {
        lassign $l text ly x1 y1 x2 y2
        box values $x1 $y1 $x2 $y2
        label $text c $ly
        if {$text ni [dict get $geo ports]} continue
        incr i
        port make $i
        switch -- $text {
            VDD { port use power; port class inout }
            VSS { port use ground; port class inout }
        }
    }
}

# Cell properties: frame, LEF class/site, and pSD as a full-width stripe (a
# mask hint) so any slice abuts any other slice or kit cell without a pSD
# gap below pSD.b.  Magic keeps the hint only in memory: whoever writes GDS
# from a reloaded .mag calls this again.
proc orv::props {W H} {
    # Magic reads these in the current units (microns)
    property FIXED_BBOX "0 0 $W $H"
    property LEFclass CORE
    property LEFsite [orv::t site]
    property LEFsymmetry "X Y"
    property MASKHINTS_PSD "0 [orv::t psd_y0] $W [orv::t psd_y1]"
}
