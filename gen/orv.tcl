# orv.tcl -- Orvane slice generator: schematic netlist + placement recipe -> slice.
#
# Pure Tcl up to orv::shapes (so tclsh can test it); orv::draw needs Magic.
# Stages: netlist + recipe -> plan (here) -> route.tcl -> shapes.tcl -> magic.tcl.
# Layout style: one NMOS and one PMOS diffusion row, columns at col_pitch
# (even = diffusion, odd = gate), Metal1 vertical, Metal2/Metal3 horizontal
# on a grid of columns x rows.  A negotiated-congestion router connects the
# nets; the rules it keeps are written next to each check (numbers in
# tech/slice.tcl).

namespace eval orv {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $orv::root tech slice.tcl]

proc orv::die {msg} { return -code error -errorcode ORVANE "orvane: $msg" }

# TMP in place of OUT, unless OUT already holds the same text: a result
# that did not change keeps its time, so make rebuilds nothing after it.
# Returns 1 when OUT was replaced.
proc orv::settle {tmp out} {
    if {[file exists $out]} {
        set a [open $tmp]; set b [open $out]
        set same [expr {[read $a] eq [read $b]}]
        close $a; close $b
        if {$same} { file delete $tmp; return 0 }
    }
    file rename -force $tmp $out
    return 1
}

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
            if {[dict exists $devs $name]} { orv::die "$cell: two devices are named $name" }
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
    # a slice recipe's keys (a row cell's are checked by orv::rowcell): a
    # misspelt one would be dropped unread, and its default drawn instead
    if {![dict exists $r face]} {
        set known {p n edge order swing levels min le}
        foreach k [dict keys $r] {
            if {$k ni $known} { orv::die "recipe $path: key '$k' is not part of a slice recipe (known: [join $known {, }])" }
        }
        foreach z {min le} {
            if {![dict exists $r $z]} continue
            if {[catch {dict size [dict get $r $z]}]} { orv::die "recipe $path: '$z' is not a Tcl dict" }
            foreach k [dict keys [dict get $r $z]] {
                if {$k ni $known || $k in {min le}} { orv::die "recipe $path: key '$k' of '$z' is not part of a slice recipe (known: [join [lrange $known 0 end-2] {, }])" }
            }
        }
    }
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
    # edge {NET SIDE ...}: SIDE left/right on the Metal2 carry row, left3/right3
    # on the Metal3 carry row (the complement carry of a dual-rail adder)
    set edge [dict create]
    foreach {net side} [expr {[dict exists $recipe edge] ? [dict get $recipe edge] : {}}] {
        switch -- $side {
            left - right   { dict set edge $net [list $side 2] }
            left3 - right3 { dict set edge $net [list [string range $side 0 end-1] 3] }
            default { orv::die "$cell: edge side '$side' for $net is not left, right, left3 or right3" }
        }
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

# A cell's layout as a report names it: drawn (a row cell painted from its
# recipe, gen/row.tcl) or generated (a slice), from its painted shapes (.geo).
proc orv::layout_of {geo} {
    expr {[dict exists $geo face] && [dict get $geo face] eq "row" ? "drawn" : "generated"}
}

# ---------------------------------------------------------------- stages ----
source [file join $orv::root gen route.tcl]
source [file join $orv::root gen shapes.tcl]
source [file join $orv::root gen magic.tcl]
source [file join $orv::root gen row.tcl]

# Whole pipeline up to shapes (pure Tcl).
proc orv::build {cell netlist recipe sizing} {
    set nl [orv::read_netlist $netlist $cell]
    set rc [orv::load_recipe $recipe $sizing]
    if {[dict exists $rc face]} {
        if {[dict get $rc face] ne "row"} { orv::die "$cell: recipe face '[dict get $rc face]' is not row" }
        return [orv::rowcell $nl $rc]
    }
    set plan [orv::plan $nl $rc]
    set rt [orv::route $plan]
    return [orv::shapes $plan $rt]
}

