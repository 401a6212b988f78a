# tclsh bench/leakfit.tcl COND OUT NETLIST...
# Fits the subthreshold law (eq. 1 of the reference; docs/leakage.md)
#   I = I0 W exp((Vgs - Vth0 + eta Vds - gamma Vsb) / (n VT)) (1 - exp(-Vds/VT))
# to ngspice sweeps of single sg13_lv_nmos / sg13_lv_pmos devices of every
# width the given extracted netlists use, at condition COND (tt_100 ...).
#  - per width: n, eta, gamma by least squares of ln I over the region
#    where the cells' off devices work (REGION below), the law held to
#    the off device's measured current at Vgs = 0, Vds = VDD, Vsb = 0
#    (that point, where most of a cell's leakage flows, is exact);
#  - Vth0 per width: the linear extrapolation at the largest
#    transconductance of Id(Vgs) at Vds = 50 mV, Vsb = 0; I0 then follows
#    (I0 W exp(-Vth0 / n VT) is what the anchor fixes).
# Also measured per width, at Vgs = 0, Vds = VDD, Vsb = 0 (the off device),
# every terminal current (what of the drain current is not the channel's:
# gate, bulk = junction + GIDL), and the gate current of the on device
# (Vgs = VDD, Vds = 0): per um, Ig_edge and Ib_edge (a terminal at VDD
# from an off gate: overlap tunnelling; GIDL and junction to the body) and
# Ig_on (the on channel's gate tunnelling).  Writes OUT (a Tcl dict) with the fit, the sweep
# grid and the residual.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench leaklib.tcl]

# The sweep grid (gate, drain, body bias; V) and, inside it, the region
# fitted: where the cells' off devices work.  A single off device sits at
# Vgs = 0, Vds up to VDD, Vsb = 0; the top device of a two-stack at Vgs =
# Vsb = -Vx of its stack node (tens of mV) and Vds = VDD - Vx.  The
# residual is reported over both: outside the region eq. 1's straight
# lines (DIBL linear in Vds, body effect linear in Vsb, one slope n) no
# longer hold (docs/leakage.md).
set SWEEP [dict create vgs {-0.2 0.2 0.025} vds {0 1.2 0.05} vsb {0 0.05 0.1 0.2 0.4 0.7 1.0}]
set REGION [dict create vgs {-0.15 0.05} vds {0.05 1.2} vsb {0 0.2}]
# the operating points at which the law's error is reported: {what Vgs
# Vds Vsb}, on the grid
set CHECKS {single 0 1.2 0 "near VDD" 0 1.0 0 "stack top" -0.05 1.15 0.05 "stack top" -0.1 1.1 0.1 \
    "stack bottom" 0 0.05 0 "stack bottom" 0 0.1 0 "pass device" 0.2 0.2 1.0}
set FLOOR 1e-3

# The widths (um) of each type in the netlists; one channel length.
proc fit_widths {files} {
    set ws [dict create n {} p {}]; set ls {}
    foreach f $files {
        foreach dev [dict get [orv::leak::netlist $f] devices] {
            set type [dict get $dev type]; set w [dict get $dev w]; set l [dict get $dev l]
            if {$w ni [dict get $ws $type]} { dict lappend ws $type $w }
            if {$l ni $ls} { lappend ls $l }
        }
    }
    if {[llength $ls] != 1} { error "orvane: the cells use channel lengths [join $ls {, }] um; the fit takes one" }
    dict for {t l} $ws { dict set ws $t [lsort -real $l] }
    list $ws [lindex $ls 0]
}

# Solves the normal equations A x = r (Gaussian elimination, pivoting).
proc solve {A r} {
    set n [llength $r]
    for {set i 0} {$i < $n} {incr i} { lset A $i [concat [lindex $A $i] [lindex $r $i]] }
    for {set c 0} {$c < $n} {incr c} {
        set p $c
        for {set i [expr {$c + 1}]} {$i < $n} {incr i} {
            if {abs([lindex $A $i $c]) > abs([lindex $A $p $c])} { set p $i }
        }
        set tmp [lindex $A $c]; lset A $c [lindex $A $p]; lset A $p $tmp
        set piv [lindex $A $c $c]
        if {abs($piv) < 1e-300} { error "orvane: the leakage fit is singular" }
        for {set i 0} {$i < $n} {incr i} {
            if {$i == $c} continue
            set f [expr {[lindex $A $i $c] / $piv}]
            if {$f == 0} continue
            set row [lindex $A $i]
            for {set k $c} {$k <= $n} {incr k} { lset row $k [expr {[lindex $row $k] - $f * [lindex $A $c $k]}] }
            lset A $i $row
        }
    }
    lmap i [lsearch -all $r *] {expr {[lindex $A $i $n] / [lindex $A $i $i]}}
}

# Least squares of y - y0 = b vgs + c (vds - vdd) - d vsb over the points
# {w vgs vds vsb y in} of one width, y0 the anchor (ln I at the off
# point, less the drain term): returns {b c d a}, a = y0 - c vdd.
proc fit_law {pts y0 vdd} {
    set A [lrepeat 3 [lrepeat 3 0.0]]; set r [lrepeat 3 0.0]
    foreach pt $pts {
        lassign $pt w vgs vds vsb y
        set x [list $vgs [expr {$vds - $vdd}] [expr {-$vsb}]]
        for {set i 0} {$i < 3} {incr i} {
            set xi [lindex $x $i]
            lset r $i [expr {[lindex $r $i] + $xi * ($y - $y0)}]
            for {set j 0} {$j < 3} {incr j} { lset A $i $j [expr {[lindex $A $i $j] + $xi * [lindex $x $j]}] }
        }
    }
    lassign [solve $A $r] b c d
    list $b $c $d [expr {$y0 - $c * $vdd}]
}

# Vth0 by linear extrapolation at the largest gm of Id(Vgs).
proc vth_lin {vgs ids vds} {
    set best 0; set k 0
    for {set i 1} {$i < [llength $ids] - 1} {incr i} {
        set gm [expr {([lindex $ids $i+1] - [lindex $ids $i-1]) / ([lindex $vgs $i+1] - [lindex $vgs $i-1])}]
        if {$gm > $best} { set best $gm; set k $i }
    }
    expr {[lindex $vgs $k] - [lindex $ids $k] / $best - $vds / 2.0}
}

lassign $argv condname out
set files [lrange $argv 2 end]
if {[catch {
    if {$out eq "" || ![llength $files]} { error "orvane: usage: tclsh bench/leakfit.tcl COND OUT NETLIST..." }
    set t0 [clock milliseconds]
    set cond [orv::leak::cond $condname]
    set vdd [dict get $cond vdd]; set vt [dict get $cond vt]
    lassign [fit_widths $files] widths L
    set run [file normalize $out.run]
    file delete -force $run; file mkdir $run
    orv::spiceinit $run
    # one deck: per type, width and body bias a device with a meter on its
    # source; PMOS mirrored (gate, drain by -1, body by +Vsb)
    set d [list "* orvane leakage fit at $condname" ".lib cornerMOSlv.lib [dict get $cond lib]" ".temp [dict get $cond temp]" \
        "Vg g 0 0" "Vd d 0 $vdd" "Egp gp 0 g 0 -1" "Edp dp 0 d 0 -1"]
    set meters {}; set k 0
    set vsbs [dict get $SWEEP vsb]
    foreach vsb $vsbs j [lsearch -all $vsbs *] {
        lappend d "Vbn$j bn$j 0 [expr {-$vsb}]" "Vbp$j bp$j 0 $vsb"
    }
    dict for {type ws} $widths {
        foreach w $ws {
            foreach vsb $vsbs j [lsearch -all $vsbs *] {
                set g [expr {$type eq "n" ? "g" : "gp"}]; set dr [expr {$type eq "n" ? "d" : "dp"}]
                lappend d "Vm$k s$k 0 0" "X$k $dr $g s$k b$type$j sg13_lv_${type}mos w=${w}u l=${L}u pre_layout=0"
                lappend meters [list $k $type $w $vsb]
                incr k
            }
            # the off and on devices, every terminal metered
            foreach {tag vg vdv} [list off 0 $vdd on $vdd 0] {
                set sg [expr {$type eq "n" ? 1 : -1}]
                set pre ${tag}_${type}_[string map {. p} $w]
                lappend d "V${pre}_g ${pre}_g 0 [expr {$sg * $vg}]" "V${pre}_d ${pre}_d 0 [expr {$sg * $vdv}]" \
                    "V${pre}_s ${pre}_s 0 0" "V${pre}_b ${pre}_b 0 0" \
                    "X$pre ${pre}_d ${pre}_g ${pre}_s ${pre}_b sg13_lv_${type}mos w=${w}u l=${L}u pre_layout=0"
            }
        }
    }
    lassign [dict get $SWEEP vgs] g0 g1 gs; lassign [dict get $SWEEP vds] d0 d1 ds
    set names [lmap m $meters {string cat i(vm [lindex $m 0] )}]
    set term {}
    dict for {type ws} $widths { foreach w $ws { foreach tag {off on} { foreach t {d g s b} { lappend term "i(v${tag}_${type}_[string map {. p} $w]_$t)" } } } }
    # every node is held by a source: the default reltol is exact enough
    lappend d ".option abstol=1e-16" ".control" "set wr_singlescale" "set wr_vecnames" \
        "op" "print [join $term { }]" \
        "dc Vg $g0 $g1 $gs Vd $d0 $d1 $ds" "wrdata sweep.txt [join $names { }]" \
        "alter Vd dc = 0.05" "dc Vg 0 $vdd 0.01" "wrdata lin.txt [join $names { }]" ".endc" ".end"
    set fh [open [file join $run fit.cir] w]; puts $fh [join $d \n]; close $fh
    set log [orv::ngspice $run fit.cir]
    # terminal currents of the off and on devices (A, out of each terminal;
    # a PMOS's negated, as its NMOS mirror's)
    set terms [dict create]
    dict for {type ws} $widths {
        foreach w $ws {
            foreach tag {off on} {
                foreach t {d g s b} {
                    set nm "i(v${tag}_${type}_[string map {. p} $w]_$t)"
                    if {![regexp -nocase "[string map {( \\( ) \\) . \\.} $nm] = (\\S+)" $log -> x]} { error "orvane: no $nm in the fit run" }
                    # a PMOS mirrored: currents of the opposite sign
                    dict set terms $type $w $tag $t [expr {($type eq "n" ? 1 : -1) * $x}]
                }
            }
        }
    }
    # the sweep: rows Vgs fastest, then Vds
    set W [orv::readwave [file join $run sweep.txt]]
    set vg [dict get $W v-sweep]
    set ng [expr {int(round(($g1 - $g0) / $gs)) + 1}]
    set pts [dict create n {} p {}]
    foreach m $meters {
        lassign $m k type w vsb
        set ys [orv::col $W i(vm$k)]
        foreach i [lsearch -all $ys *] {
            # the channel's current: the source's less what the source
            # passes with no drain voltage (its junction and overlap, which
            # matter where the channel is weak: a slow PMOS under body bias)
            set id [expr {($type eq "n" ? 1 : -1) * ([lindex $ys $i] - [lindex $ys [expr {$i % $ng}]])}]
            set vds [expr {$d0 + ($i / $ng) * $ds}]
            set vgs [lindex $vg $i]
            set ioff [dict get $terms $type $w off s]
            if {$vds <= 0 || $id < $FLOOR * $ioff} continue
            set in 1
            foreach {k v} [list vgs $vgs vds $vds vsb $vsb] {
                lassign [dict get $REGION $k] lo hi
                if {$v < $lo - 1e-9 || $v > $hi + 1e-9} { set in 0 }
            }
            dict lappend pts $type [list $w $vgs $vds $vsb [expr {log($id) - log(1.0 - exp(-$vds / $vt))}] $in]
        }
    }
    # the linear sweep for Vth0 (Vds = 50 mV, the Vsb = 0 devices)
    set L2 [orv::readwave [file join $run lin.txt]]
    set fit [dict create cond $condname temp [dict get $cond temp] vdd $vdd vt $vt l $L sweep $SWEEP region $REGION floor $FLOOR]
    dict for {type ws} $widths {
        set t [dict create widths {}]
        foreach w $ws {
            set ioff [dict get $terms $type $w off s]
            set y0 [expr {log($ioff) - log(1.0 - exp(-$vdd / $vt))}]
            set mine [lsearch -all -inline -exact -index 0 [dict get $pts $type] $w]
            lassign [fit_law [lsearch -all -inline -index 5 $mine 1] $y0 $vdd] b c dd a
            foreach m $meters { if {[lindex $m 1] eq $type && [lindex $m 2] == $w && [lindex $m 3] == 0} { set k [lindex $m 0] } }
            set ids [lmap x [orv::col $L2 i(vm$k)] {expr {($type eq "n" ? 1 : -1) * $x}}]
            set vth [vth_lin [dict get $L2 v-sweep] $ids 0.05]
            set p [dict create n [expr {1.0 / ($b * $vt)}] eta [expr {$c / $b}] gamma [expr {$dd / $b}] \
                Vth0 $vth I0 [expr {exp($a + $b * $vth) / $w}] off [dict get $terms $type $w off] on [dict get $terms $type $w on] \
                Ig_edge [expr {abs([dict get $terms $type $w off g]) / $w}] Ib_edge [expr {abs([dict get $terms $type $w off b]) / $w}] \
                Ig_on [expr {abs([dict get $terms $type $w on g]) / $w}]]
            # the residual of ln I in the fitted region and over the whole
            # grid: rms and largest, in percent of I
            foreach where {region grid} {
                set s 0.0; set mx 0.0; set cnt 0
                foreach pt $mine {
                    lassign $pt pw vgs vds vsb y in
                    if {$where eq "region" && !$in} continue
                    set e [expr {$y - ($a + $b * $vgs + $c * $vds - $dd * $vsb)}]
                    set s [expr {$s + $e * $e}]; incr cnt
                    if {abs($e) > abs($mx)} { set mx $e }
                }
                dict set p $where [dict create rms [expr {100.0 * (exp(sqrt($s / $cnt)) - 1.0)}] \
                    worst [expr {100.0 * (exp($mx) - 1.0)}] points $cnt]
            }
            # the law at the operating points of a cell's off devices
            set chk {}
            foreach {what vgs vds vsb} $CHECKS {
                foreach pt $mine {
                    lassign $pt - x y z lnI
                    if {abs($x - $vgs) > 1e-6 || abs($y - $vds) > 1e-6 || abs($z - $vsb) > 1e-6} continue
                    lappend chk [list $what $vgs $vds $vsb [expr {100.0 * (exp($a + $b * $vgs + $c * $vds - $dd * $vsb - $lnI) - 1.0)}]]
                }
            }
            dict set p checks $chk
            dict set t widths $w $p
        }
        dict set fit $type $t
    }
    dict set fit seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
    orv::leak::save $out $fit
    orv::tidy $run
    dict for {type ws} $widths {
        foreach w $ws {
            set t [dict get $fit $type widths $w]
            puts [format "orvane: leakage fit %s %smos W %s: n %.3f, eta %.4f, gamma %.4f, Vth0 %.3f V, I0 %.3g A/um; residual rms %.1f %% (region), %.1f %% (grid)" \
                $condname $type $w [dict get $t n] [dict get $t eta] [dict get $t gamma] [dict get $t Vth0] [dict get $t I0] \
                [dict get $t region rms] [dict get $t grid rms]]
        }
    }
} err]} {
    catch {file delete -force $out.tmp}
    puts stderr [expr {[string match "orvane:*" $err] ? $err : "orvane: leakfit $condname: $err\n$::errorInfo"}]
    exit 1
}
