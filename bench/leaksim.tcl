# tclsh bench/leaksim.tcl CELL COND NETLIST OUT
# Standby leakage of one extracted cell by ngspice DC operating point, at
# condition COND (tt_100, ss_100, ff_100, tt_25; 1.20 V): every input
# vector (a dual-rail cell's complements at the opposite level) on a copy
# of its own, with a supply, a ground and every input on sources of their
# own and a meter on every terminal of every device.  Per vector:
#   idd     the current drawn from VDD (what the characterizer's
#           leakage_power reads: views/char.tcl)
#   total   the current drawn from the high level: VDD and the inputs held
#           at VDD (the power is VDD x total; a pass-transistor cell's
#           inputs feed part of its leakage)
#   stacks  the off devices that carry it, grouped into stacks (off devices
#           joined by nodes that no on device holds), each with its current
#   gate, bulk  the gate current of every device and the bulk current
#           (junction, GIDL) of every device, summed
# Writes OUT (a Tcl dict).
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench leaklib.tcl]

proc sane {n} { regsub -all {[^A-Za-z0-9_]} $n _ }
# the representative of n's group (union-find over a dict)
proc find {grpv n} { upvar $grpv g; while {[dict get $g $n] ne $n} { set n [dict get $g $n] }; return $n }

lassign $argv cell condname netfile out
if {[catch {
    if {$out eq ""} { error "orvane: usage: tclsh bench/leaksim.tcl CELL COND NETLIST OUT" }
    set t0 [clock milliseconds]
    set cond [orv::leak::cond $condname]
    set vdd [dict get $cond vdd]
    set nl [orv::leak::netlist $netfile]
    set ports [dict get $nl ports]
    foreach p {VDD VSS} { if {$p ni $ports} { error "orvane: $netfile: no $p port" } }
    set vecs [orv::leak::vectors $cell $ports]
    set devs [dict get $nl devices]
    set run [file normalize $out.run]
    file delete -force $run; file mkdir $run
    orv::spiceinit $run
    set d [list "* orvane leakage: $cell at $condname" ".lib cornerMOSlv.lib [dict get $cond lib]" ".temp [dict get $cond temp]"]
    set prints {}
    foreach vec $vecs {
        lassign $vec v str pins
        # the copy's nodes: ports on their sources, the rest its own
        set node [dict create VDD v${v}_vdd VSS v${v}_vss]
        lappend d "Vdd_$v v${v}_vdd 0 $vdd" "Vss_$v v${v}_vss 0 0"
        lappend prints "i(vdd_$v)" "i(vss_$v)"
        foreach {p b} $pins {
            dict set node $p v${v}_in_[sane $p]
            lappend d "Vin_${v}_[sane $p] v${v}_in_[sane $p] 0 [expr {$b ? $vdd : 0}]"
            lappend prints "i(vin_${v}_[sane $p])"
        }
        foreach dev $devs {
            set nm [sane [dict get $dev name]]
            set terms {}
            foreach t {d g s b} {
                set n [dict get $dev $t]
                if {![dict exists $node $n]} { dict set node $n v${v}_n_[sane $n] }
                lappend d "Vt${v}_${nm}_$t [dict get $node $n] t${v}_${nm}_$t 0"
                lappend prints "i(vt${v}_${nm}_$t)"
                lappend terms t${v}_${nm}_$t
            }
            lappend d "X${v}_$nm [join $terms] sg13_lv_[dict get $dev type]mos [join [dict get $dev params]]"
        }
        dict for {n x} $node { lappend prints "v($x)" }
        set nodes($v) $node
    }
    # tight tolerances: the currents are pA (as the characterizer's)
    lappend d ".option reltol=1e-6 abstol=1e-16 vntol=1e-9" ".control" "op"
    for {set i 0} {$i < [llength $prints]} {incr i 40} { lappend d "print [join [lrange $prints $i [expr {$i + 39}]] { }]" }
    lappend d ".endc" ".end"
    set fh [open [file join $run leak.cir] w]; puts $fh [join $d \n]; close $fh
    set log [orv::ngspice $run leak.cir]
    set val [dict create]
    foreach l [split $log \n] {
        if {[regexp {^\s*([iv]\([^)]+\))\s*=\s*(\S+)} $l -> k x]} { dict set val [string tolower $k] $x }
    }
    proc get {val k} {
        set k [string tolower $k]
        if {![dict exists $val $k]} { error "orvane: the operating point gave no $k" }
        dict get $val $k
    }
    set res {}
    foreach vec $vecs {
        lassign $vec v str pins
        set node $nodes($v)
        # node voltages by the netlist's names
        set V [dict create]
        dict for {n x} $node { dict set V $n [get $val v($x)] }
        set idd [expr {-[get $val i(vdd_$v)]}]
        set total $idd; set inputs {}
        foreach {p b} $pins {
            set i [expr {-[get $val i(vin_${v}_[sane $p])]}]
            lappend inputs $p $i
            if {$b} { set total [expr {$total + $i}] }
        }
        # per device: currents into each terminal; on/off by its gate level
        set dv [dict create]; set gate 0.0; set bulk 0.0
        foreach dev $devs {
            set nm [dict get $dev name]
            set c [dict create]
            foreach t {d g s b} { dict set c $t [get $val i(vt${v}_[sane $nm]_$t)] }
            set vg [dict get $V [dict get $dev g]]
            set on [expr {[dict get $dev type] eq "n" ? $vg > $vdd / 2 : $vg < $vdd / 2}]
            dict set dv $nm [dict merge $c [dict create on $on ch [expr {([dict get $c d] - [dict get $c s]) / 2.0}]]]
            set gate [expr {$gate + abs([dict get $c g])}]
            set bulk [expr {$bulk + abs([dict get $c b])}]
        }
        # driven nodes: joined to a source through on devices
        set grp [dict create]
        dict for {n x} $node { dict set grp $n $n }
        foreach dev $devs {
            if {![dict get $dv [dict get $dev name] on]} continue
            set a [find grp [dict get $dev d]]; set b [find grp [dict get $dev s]]
            if {$a ne $b} { dict set grp $a $b }
        }
        set driven [dict create]
        foreach n [concat VDD VSS [dict keys [dict create {*}$pins]]] { dict set driven [find grp $n] 1 }
        # stacks: off devices joined through undriven nodes; a stack's
        # current is what enters it from its highest driven end
        set stacks {}; set seen [dict create]
        foreach dev $devs {
            set nm [dict get $dev name]
            if {[dict get $dv $nm on] || [dict exists $seen $nm]} continue
            set members [list $nm]; dict set seen $nm 1
            set todo [list $dev]; set ends [dict create]
            while {[llength $todo]} {
                set x [lindex $todo 0]; set todo [lrange $todo 1 end]
                foreach t {d s} {
                    set n [dict get $x $t]
                    if {[dict exists $driven [find grp $n]]} { dict lappend ends $n [list [dict get $x name] $t]; continue }
                    foreach y $devs {
                        set ny [dict get $y name]
                        if {[dict get $dv $ny on] || [dict exists $seen $ny]} continue
                        if {[dict get $y d] eq $n || [dict get $y s] eq $n} { lappend members $ny; dict set seen $ny 1; lappend todo $y }
                    }
                }
            }
            if {[dict size $ends] < 2} continue
            set hi ""; set lo ""
            dict for {n l} $ends {
                if {$hi eq "" || [dict get $V $n] > [dict get $V $hi]} { set hi $n }
                if {$lo eq "" || [dict get $V $n] < [dict get $V $lo]} { set lo $n }
            }
            set cur 0.0
            foreach e [dict get $ends $hi] {
                lassign $e nm t
                set cur [expr {$cur + [dict get $dv $nm ch] * ($t eq "d" ? 1 : -1)}]
            }
            lappend stacks [dict create devices $members from $hi to $lo vfrom [dict get $V $hi] vto [dict get $V $lo] current $cur]
        }
        set stacks [lsort -decreasing -command {apply {{a b} {expr {[dict get $a current] < [dict get $b current] ? -1 : 1}}}} $stacks]
        lappend res [dict create vector $v inputs_str $str pins $pins idd $idd total $total inputs $inputs \
            stacks $stacks gate $gate bulk $bulk nodes $V devices $dv]
    }
    set r [dict create cell $cell cond $condname temp [dict get $cond temp] vdd $vdd netlist [file normalize $netfile] \
        vectors $res seconds [expr {([clock milliseconds] - $t0) / 1000.0}]]
    orv::leak::save $out $r
    orv::tidy $run
    puts [format "orvane: leakage %s at %s: %s nA per vector (total), %.1f s" $cell $condname \
        [join [lmap x $res {format %.3f [expr {[dict get $x total] * 1e9}]}] { }] [dict get $r seconds]]
} err]} {
    catch {file delete -force $out.tmp}
    puts stderr [expr {[string match "orvane:*" $err] ? $err : "orvane: leaksim $cell $condname: $err\n$::errorInfo"}]
    exit 1
}
