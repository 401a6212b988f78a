# tclsh views/kitchar.tcl BUILD OUT CELL...
# Our characterization of kit cells (views/char.tcl on the cells as our
# flow extracts them: BUILD/char/CELL/CORNER.char) against the kit's own
# Liberty at the same slew/load points, at tt, ss and ff, and a direct
# ngspice run wherever the two differ by more than 10 %.
#   per arc      every arc condition we simulate against the kit's timing
#                and internal_power group of that condition (`when`), or
#                its unconditional group where it has none for it: the
#                largest relative difference over the 49 points of delay
#                (cell_rise/fall), transition and internal energy
#                (rise/fall_power; relative to the larger of the kit's
#                value and 5 % of its table's largest, as energies cross 0),
#                and the energy of a full cycle (rise + fall), which does
#                not depend on how either side splits it over the edges
#   per pin      rise and fall capacitance
#   per state    leakage of every input vector (the kit's `when` states)
# The direct run: a deck written here, independent of the characterizer
# (ngspice .meas, a tight step), at the point of the largest difference,
# on two netlists: the cell as our flow extracts it, and the kit's CDL
# netlist of the same cell (its devices as drawn in the schematic, with
# the models' own layout estimate, pre_layout=1).  Whichever side the
# direct run on the extracted cell is nearer to is the one it supports.
# Writes OUT: one Tcl list per row
#   {cell corner kind what ours kit rel point direct_pex direct_cdl}
# kind arc|cap|leak; what e.g. "A->Y !B delay_fall"; point {slew load}.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench lib.tcl]
source [file join $root views charlib.tcl]
source [file join $root tests libparse.tcl]
lassign $argv build out
set cells [lrange $argv 2 end]
set CORNERS {tt ss ff}
set TOL 0.10
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
set KITLIB [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]
set KITCDL [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell cdl sg13g2_stdcell.cdl]

# A kit `when` ("!B", "(!A0 * A1)", "A&!B&X") as {pin value ...}, output
# pins left out (they follow from the inputs).
proc when_cond {w ins} {
    set c {}
    foreach lit [regexp -all -inline {!?\w+} $w] {
        set p [string trimleft $lit !]
        if {$p in $ins} { lappend c $p [expr {[string index $lit 0] ne "!"}] }
    }
    return $c
}
proc same_cond {a b} { expr {[lsort -stride 2 $a] eq [lsort -stride 2 $b]} }

# The kit's group of `type` (timing | internal_power) on output pin kop
# related to kpin for our condition (in kit pin names): the one whose
# `when` is that condition, else the one without `when`.
proc kit_group {cellg kop kpin kcond type kins} {
    set op [lindex [lib::find [lindex $cellg 3] pin $kop] 0]
    set plain ""
    foreach g [lib::find [lindex $op 3] $type] {
        set a [lindex $g 2]
        if {[dict get $a related_pin] ne $kpin} continue
        if {![dict exists $a when]} { set plain $g; continue }
        if {[same_cond [when_cond [dict get $a when] $kins] $kcond]} { return [list $g [dict get $a when]] }
    }
    list $plain ""
}
proc tab_of {g name} { lib::rows [lindex [lib::find [lindex $g 3] $name] 0] }

# our condition (logical pins) in kit pin names
proc kcond {cell cond} { concat {*}[lmap {p v} $cond {list [orv::pin_of $cell $p] $v}] }
proc cond_str {cond} { expr {$cond eq "" ? "-" : [join [lmap {p v} $cond {expr {$v ? $p : "!$p"}}] "&"]} }

# The largest relative difference of our table (by load, then slew)
# against the kit's (by slew, then load): {rel si li ours kit}
proc worst {ours kit floor} {
    set best {0 0 0 0 0}
    for {set si 0} {$si < 7} {incr si} {
        for {set li 0} {$li < 7} {incr li} {
            set o [lindex $ours $li $si]; set k [lindex $kit $si $li]
            set r [expr {($o - $k) / max(abs($k), $floor)}]
            if {abs($r) > abs([lindex $best 0])} { set best [list $r $si $li $o $k] }
        }
    }
    return $best
}

# --- the direct run ------------------------------------------------------
# A CDL's subcircuit: {ports body}, or {} when it has none.
proc cdl_subckt {text cell} {
    if {![regexp -nocase -indices -line "^\\.SUBCKT\\s+$cell\\s+(.*)$" $text all pi]} { return {} }
    set e [string first "\n.ENDS" [string toupper $text] [lindex $all 1]]
    list [string range $text {*}$pi] [string range $text [expr {[lindex $all 1] + 1}] $e]
}
# The two netlists of a kit cell: {subckt ports file}.
proc pex_dut {cell build} {
    set d [orv::benchcell $cell $build]
    list [dict get $d subckt] [dict get $d ports] [dict get $d pex]
}
proc cdl_dut {cell dir} {
    global KITCDL
    set f [file join $dir $cell.cdl.spice]
    if {![file exists $f]} {
        lassign [cdl_subckt [slurp $KITCDL] $cell] ports body
        if {$ports eq ""} { error "orvane: the kit's CDL has no $cell" }
        # the CDL's primitives are the models' subcircuits
        set lines [list ".subckt $cell $ports"]
        foreach l [split $body \n] { if {[regexp {^[Mm]\S*\s} $l]} { lappend lines "X$l" } }
        lappend lines ".ends"
        set fh [open $f w]; puts $fh [join $lines \n]; close $fh
    }
    list $cell [regexp -all -inline {\S+} $ports] $f
}
# Instance line of a netlist {subckt ports file} with kit pins -> nodes.
proc inst {name net map} {
    lassign $net sub ports
    set n [lmap p $ports {expr {[dict exists $map $p] ? [dict get $map $p] : ($p eq "VDD" ? "vdd" : ($p eq "VSS" ? "0" : "nc_${name}_$p"))}}]
    return "$name $n $sub"
}
# Delay, transition and internal energy of both output edges, and the
# charge into the input pin, for input x (kit pin kx) moving with the
# other inputs at kcond, ramp `slew` (20-80 %), load c (pF).  Returns a
# dict: delay_rise/fall, tran_rise/fall, energy_rise/fall (ns, pJ; by the
# output's edge), cap_rise/fall (pF, the input's edge).
proc direct {net cn vdd kx kcond kout slew c dir tag} {
    set ramp [expr {$slew / 0.6 * 1e-9}]
    # a window that fits the slowest edge: 3 ns per 100 fF past the ramp
    set win [expr {$ramp * 1.5 + 0.3e-9 + 30e-9 * $c}]
    set t1 0.1e-9; set t2 [expr {$t1 + $win}]; set t3 [expr {$t2 + $win}]
    set map [dict create $kx in $kout out]
    set d [list "* direct $tag" ".lib cornerMOSlv.lib [dict get $cn lib]" ".include [lindex $net 2]" ".temp [dict get $cn temp]"]
    lappend d "Vdd vdd 0 $vdd"
    lappend d "Vin in 0 PWL(0 0 $t1 0 [expr {$t1 + $ramp}] $vdd $t2 $vdd [expr {$t2 + $ramp}] 0)"
    foreach {p v} $kcond { dict set map $p s_$p; lappend d "V_$p s_$p 0 [expr {$v ? $vdd : 0}]" }
    lappend d "Cl out 0 ${c}p" [inst X0 $net $map]
    set h [expr {$vdd / 2}]
    foreach {e ts te} [list r $t1 $t2 f $t2 $t3] {
        set ie [expr {$e eq "r" ? "rise" : "fall"}]
        lappend d ".meas tran d_$e trig v(in) val=$h $ie=1 targ v(out) val=$h td=$ts cross=1"
        lappend d ".meas tran a_$e when v(out)=[expr {0.2 * $vdd}] td=$ts cross=1"
        lappend d ".meas tran b_$e when v(out)=[expr {0.8 * $vdd}] td=$ts cross=1"
        lappend d ".meas tran v0_$e find v(out) at=$ts"
        lappend d ".meas tran v1_$e find v(out) at=[expr {$te - 1e-12}]"
        lappend d ".meas tran q_$e integ i(vdd) from=$ts to=$te"
        lappend d ".meas tran qi_$e integ i(vin) from=$ts to=$te"
    }
    lappend d ".option reltol=1e-4 chgtol=1e-18 trtol=1"
    lappend d ".tran 1p $t3 0 [expr {$win / 200.0}]" ".end"
    set fh [open [file join $dir $tag.cir] w]; puts $fh [join $d \n]; close $fh
    set log [orv::ngspice $dir $tag.cir]
    set M [dict create]
    foreach l [split $log \n] { if {[regexp {^(\w+)\s*=\s*(\S+)} $l -> n v]} { dict set M [string tolower $n] $v } }
    set res [dict create]
    foreach e {r f} {
        foreach k {d a b v0 v1 q qi} { if {![dict exists $M ${k}_$e]} { error "orvane: direct run $tag: no $k ($e edge): output did not switch" } }
        set v1 [dict get $M v1_$e]
        set oe [expr {$v1 > $h ? "rise" : "fall"}]
        if {($oe eq "rise" && $v1 < 0.98 * $vdd) || ($oe eq "fall" && $v1 > 0.02 * $vdd)} { error "orvane: direct run $tag: output not settled" }
        dict set res delay_$oe [expr {[dict get $M d_$e] * 1e9}]
        dict set res tran_$oe [expr {abs([dict get $M b_$e] - [dict get $M a_$e]) * 1e9}]
        # the supply's energy less what it put on the load (rising output)
        set en [expr {-$vdd * [dict get $M q_$e]}]
        if {$oe eq "rise"} { set en [expr {$en - $c * 1e-12 * $vdd * ($v1 - [dict get $M v0_$e])}] }
        dict set res energy_$oe [expr {$en * 1e12}]
        dict set res cap_[expr {$e eq "r" ? "rise" : "fall"}] [expr {abs([dict get $M qi_$e]) / $vdd * 1e12}]
    }
    return $res
}
# Leakage (pW) of every input vector {kit pin value ...} in `vecs`.
proc direct_leak {net cn vdd vecs dir tag} {
    set d [list "* direct leakage $tag" ".lib cornerMOSlv.lib [dict get $cn lib]" ".include [lindex $net 2]" ".temp [dict get $cn temp]"]
    set i 0; set names {}
    foreach vec $vecs {
        set map [dict create]
        foreach {p v} $vec { dict set map $p [expr {$v ? "vdd_$i" : 0}] }
        lappend d "Vdd_$i vdd_$i 0 $vdd"
        set l [inst X_$i $net $map]
        # this copy's supply
        set l [regsub -all {\mvdd\M} $l vdd_$i]
        lappend d $l
        lappend names "i(vdd_$i)"
        incr i
    }
    lappend d ".option reltol=1e-6 abstol=1e-16 vntol=1e-9" ".control" "op" "print [join $names { }]" ".endc" ".end"
    set fh [open [file join $dir $tag.cir] w]; puts $fh [join $d \n]; close $fh
    set log [orv::ngspice $dir $tag.cir]
    set out {}
    for {set k 0} {$k < $i} {incr k} {
        if {![regexp -nocase "i\\(vdd_$k\\) = (\\S+)" $log -> iv]} { error "orvane: direct leakage $tag: no current of vector $k" }
        lappend out [expr {-$iv * $vdd * 1e12}]
    }
    return $out
}

if {[catch {
    set run [file normalize $out.run]
    file delete -force $run; file mkdir $run
    orv::spiceinit $run
    set rows {}
    foreach cell $cells {
        set f [orv::function_of $cell]
        set ins [dict get $orv::F $f inputs]
        set kins [lmap p $ins {orv::pin_of $cell $p}]
        set pexnet [pex_dut $cell $build]
        set cdlnet [cdl_dut $cell $run]
        foreach corner $CORNERS {
            set cn [orv::corner $corner]
            set vdd [dict get $cn vdd]
            set ch [slurp [file join $build char $cell $corner.char]]
            set libf [file join $KITLIB sg13g2_stdcell_[dict get $cn liberty].lib]
            set top [lib::parse [slurp $libf]]
            set cg [lindex [lib::find [lindex $top 0 3] cell $cell] 0]
            if {$cg eq ""} { error "orvane: $libf has no cell $cell" }
            set slews [dict get $ch slews]; set loads [dict get $ch loads]
            # per arc condition and output: timing and power tables
            set n 0
            foreach e [dict get $ch entries] {
                set x [dict get $e from]; set cond [dict get $e cond]
                set kx [orv::pin_of $cell $x]; set kc [kcond $cell $cond]
                foreach os [dict get $e outs] {
                    set o [lindex $os 0]; set ko [orv::pin_of $cell $o]
                    lassign [kit_group $cg $ko $kx $kc timing $kins] tg tw
                    lassign [kit_group $cg $ko $kx $kc internal_power $kins] pg pw
                    set arc "$kx->$ko [cond_str $kc]"
                    set todo {}
                    set tabs [dict create]
                    foreach {ours kitname g floor} {delay_rise cell_rise t 0 delay_fall cell_fall t 0 tran_rise rise_transition t 0 tran_fall fall_transition t 0 energy_rise rise_power p 1 energy_fall fall_power p 1} {
                        set grp [expr {$g eq "t" ? $tg : $pg}]
                        if {$grp eq ""} { lappend rows [list $cell $corner arc "$arc $ours" - - - - - - "no kit group"]; continue }
                        set kt [tab_of $grp $kitname]
                        set ot [dict get $e tables $o,$ours]
                        set fl [expr {$floor ? 0.05 * [tcl::mathfunc::max {*}[lmap v [concat {*}$kt] {expr {abs($v)}}]] : 1e-9}]
                        lassign [worst $ot $kt $fl] rel si li ov kv
                        lappend todo [list $ours $rel $si $li $ov $kv]
                        dict set tabs $ours [list $ot $kt]
                    }
                    # the energy of a full cycle (rise + fall): free of how
                    # either side splits it between the two edges
                    if {[dict exists $tabs energy_rise] && [dict exists $tabs energy_fall]} {
                        lassign [dict get $tabs energy_rise] or kr; lassign [dict get $tabs energy_fall] of kf
                        set ot [lmap a $or b $of {lmap x $a y $b {expr {$x + $y}}}]
                        set kt [lmap a $kr b $kf {lmap x $a y $b {expr {$x + $y}}}]
                        set fl [expr {0.05 * [tcl::mathfunc::max {*}[lmap v [concat {*}$kt] {expr {abs($v)}}]]}]
                        lassign [worst $ot $kt $fl] rel si li ov kv
                        lappend todo [list energy_cycle $rel $si $li $ov $kv]
                    }
                    # one direct run per table point where some table differs by more than TOL
                    set pts [lsort -unique [lmap t $todo {expr {abs([lindex $t 1]) > $::TOL ? [lrange $t 2 3] : [continue]}}]]
                    set dres [dict create]
                    foreach pt $pts {
                        lassign $pt si li
                        set tag [string map {! n & _ " " _ > _ - _} "$cell.$corner.$arc.$si$li"]
                        dict set dres $pt [list \
                            [direct $pexnet $cn $vdd $kx $kc $ko [lindex $slews $si] [lindex $loads $li] $run $tag.pex] \
                            [direct $cdlnet $cn $vdd $kx $kc $ko [lindex $slews $si] [lindex $loads $li] $run $tag.cdl]]
                        incr n
                    }
                    foreach t $todo {
                        lassign $t q rel si li ov kv
                        set dp -; set dc -
                        if {[dict exists $dres [list $si $li]]} {
                            lassign [dict get $dres [list $si $li]] rp rc
                            if {$q eq "energy_cycle"} {
                                set dp [expr {[dict get $rp energy_rise] + [dict get $rp energy_fall]}]
                                set dc [expr {[dict get $rc energy_rise] + [dict get $rc energy_fall]}]
                            } else { set dp [dict get $rp $q]; set dc [dict get $rc $q] }
                        }
                        lappend rows [list $cell $corner arc "$arc $q" $ov $kv $rel [list [lindex $slews $si] [lindex $loads $li]] $dp $dc $tw]
                    }
                }
            }
            # pin capacitance: ours the largest over the conditions, as our Liberty
            set caps [dict create]
            foreach e [dict get $ch entries] {
                dict for {p qq} [dict get $e caps] {
                    dict for {d v} $qq { if {![dict exists $caps $p $d] || $v > [dict get $caps $p $d]} { dict set caps $p $d $v } }
                }
            }
            foreach x $ins {
                set kx [orv::pin_of $cell $x]
                set pg [lindex [lib::find [lindex $cg 3] pin $kx] 0]
                set a [lindex $pg 2]
                foreach d {rise fall} {
                    set ov [dict get $caps $x $d]; set kv [dict get $a ${d}_capacitance]
                    set rel [expr {($ov - $kv) / $kv}]
                    set dp -; set dc -
                    if {abs($rel) > $TOL} {
                        # the direct run: every condition under which x moves the output, mid slew, lightest load
                        set dp 0; set dc 0
                        foreach e [dict get $ch entries] {
                            if {[dict get $e from] ne $x} continue
                            set kc [kcond $cell [dict get $e cond]]
                            set ko [orv::pin_of $cell [lindex [dict get $e outs] 0 0]]
                            set tag [string map {! n & _ " " _} "$cell.$corner.cap.$kx.[cond_str $kc]"]
                            set dp [expr {max($dp, [dict get [direct $pexnet $cn $vdd $kx $kc $ko [lindex $slews 3] [lindex $loads 0] $run $tag.pex] cap_$d])}]
                            set dc [expr {max($dc, [dict get [direct $cdlnet $cn $vdd $kx $kc $ko [lindex $slews 3] [lindex $loads 0] $run $tag.cdl] cap_$d])}]
                            incr n
                        }
                    }
                    lappend rows [list $cell $corner cap "$kx ${d}_capacitance" $ov $kv $rel - $dp $dc ""]
                }
            }
            # leakage per input state: the kit's `when` states
            set vecs {}; set ovs {}; set kvs {}; set whens {}
            foreach lg [lib::find [lindex $cg 3] leakage_power] {
                set a [lindex $lg 2]
                if {![dict exists $a when]} continue
                set kc [when_cond [dict get $a when] $kins]
                # our vector index: the function's inputs, first most significant
                set v 0
                foreach p $ins { set v [expr {2 * $v + [dict get $kc [orv::pin_of $cell $p]]}] }
                lappend vecs $kc; lappend ovs [dict get [dict get $ch leakage] $v]; lappend kvs [dict get $a value]; lappend whens [dict get $a when]
            }
            set dps [direct_leak $pexnet $cn $vdd $vecs $run $cell.$corner.leak.pex]
            set dcs [direct_leak $cdlnet $cn $vdd $vecs $run $cell.$corner.leak.cdl]
            foreach w $whens ov $ovs kv $kvs dp $dps dc $dcs {
                lappend rows [list $cell $corner leak "[cond_str [when_cond $w $kins]]" $ov $kv [expr {($ov - $kv) / $kv}] - $dp $dc ""]
            }
            puts "orvane: kitchar $cell $corner: compared with the kit's Liberty, $n direct runs"
        }
    }
    set fh [open $out.tmp w]; foreach r $rows { puts $fh $r }; close $fh
    file rename -force $out.tmp $out
    orv::tidy $run
} err]} {
    catch {file delete -force $out.tmp}
    puts stderr [expr {[string match "orvane:*" $err] ? $err : "orvane: kitchar: $err\n$::errorInfo"}]
    exit 1
}
