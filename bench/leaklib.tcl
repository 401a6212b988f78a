# bench/leaklib.tcl -- standby leakage (the specification, Option: a table
# per input vector for each MUX2 style at 100 C against the stack-leakage
# model): what the leakage scripts share.  The conditions, the devices of
# an extracted netlist, the cell's vectors, the fitted subthreshold law
# (equation (1) of "Subthreshold leakage model for pass-transistor logic")
# and the stated error of the model.
# docs/leakage.md derives the model; bench/leakmodel.tcl applies it.
source [file join [file dirname [file normalize [info script]]] lib.tcl]

namespace eval orv::leak {
    # the study's supply: every condition at 1.20 V
    variable VDD 1.20
    # the model's stated error against ngspice (percent): the average of
    # |error| over a cell's vectors, and any one vector
    variable TOL [dict create avg 5.0 vector 10.0]
    # Boltzmann constant over the electron charge (V/K)
    variable KQ 8.617333262e-5
}

# A condition name CORNER_TEMP (tt_100, ss_100, ff_100, tt_25): the kit's
# corner library, the temperature (C), the supply and kT/q.
proc orv::leak::cond {name} {
    variable VDD; variable KQ
    if {![regexp {^(tt|ss|ff)_(-?\d+)$} $name -> corner temp]} {
        return -code error "orvane: bad leakage condition '$name' (CORNER_TEMP, CORNER tt|ss|ff, e.g. tt_100)"
    }
    set cn [orv::corner $corner]
    dict create name $name corner $corner lib [dict get $cn lib] temp $temp vdd $VDD \
        vt [expr {$KQ * ($temp + 273.15)}]
}

# The MOS devices of a cell's extracted netlist (capacitors are not needed
# at DC): {subckt ports devices}, each device {name type d g s b w l params},
# w and l in um, params the rest of the line as extracted.
proc orv::leak::netlist {file} {
    if {![file readable $file]} { return -code error "orvane: no extracted netlist $file" }
    set fh [open $file]; set text [read $fh]; close $fh
    regsub -all {\n\+} $text { } text
    if {![regexp -line {^\.subckt\s+(\S+)\s+(.*)$} $text -> name ports]} { return -code error "orvane: $file has no .subckt" }
    set devs {}
    foreach line [split $text \n] {
        set w [regexp -all -inline {\S+} $line]
        if {![string match -nocase X* [lindex $w 0]] || [llength $w] < 6} continue
        set type [lindex $w 5]
        if {$type ni {sg13_lv_nmos sg13_lv_pmos}} {
            return -code error "orvane: $file: device [lindex $w 0] is '$type', not sg13_lv_nmos/sg13_lv_pmos"
        }
        set d [dict create name [lindex $w 0] type [expr {$type eq "sg13_lv_nmos" ? "n" : "p"}] \
            d [lindex $w 1] g [lindex $w 2] s [lindex $w 3] b [lindex $w 4] params [lrange $w 6 end]]
        foreach k {w l} {
            set v ""
            foreach p [lrange $w 6 end] { if {[regexp "^$k=(\[0-9.eE+-\]+)u\$" $p -> v]} break }
            if {$v eq "" || ![string is double -strict $v] || $v <= 0} {
                return -code error "orvane: $file: device [lindex $w 0] has no $k=...u"
            }
            dict set d $k $v
        }
        lappend devs $d
    }
    if {![llength $devs]} { return -code error "orvane: $file has no sg13_lv devices" }
    dict create subckt $name ports [regexp -all -inline {\S+} $ports] devices $devs
}

# The cell's input vectors: {v {pin level ...}} with every physical input
# pin the cell has (a dual-rail cell's complements at the opposite level:
# its 8 valid vectors) and the logical vector string (S A1 A0).
proc orv::leak::vectors {cell ports} {
    set base [orv::base_cell $cell]
    set ins [dict get $orv::F [orv::function_of $cell] inputs]
    set out {}
    for {set v 0} {$v < (1 << [llength $ins])} {incr v} {
        set pins {}
        foreach {p b} [orv::vec $ins $v] {
            foreach {q x} [list $p $b ${p}n [expr {!$b}]] {
                set phys [orv::pin_of $base $q]
                if {$phys ne "" && $phys in $ports} { lappend pins $phys $x }
            }
        }
        lappend out [list $v [orv::vecstr [orv::vec $ins $v]] $pins]
    }
    return $out
}

# Reads a Tcl-dict result file written by the leakage scripts.
proc orv::leak::load {file what} {
    if {![file readable $file]} { return -code error "orvane: no $what $file (make builds it)" }
    set fh [open $file]; set t [read $fh]; close $fh
    if {[catch {dict size $t}]} { return -code error "orvane: $file is not a $what" }
    return $t
}
# Writes a result atomically (.tmp, then rename).
proc orv::leak::save {file data} {
    file mkdir [file dirname $file]
    set fh [open $file.tmp w]; puts $fh $data; close $fh
    file rename -force $file.tmp $file
}

# --- the subthreshold law (eq. 1) with the fitted parameters -----------------
# A fit (bench/leakfit.tcl) holds per type (n, p) and width W (um): n,
# eta, gamma, Vth0 (V) and I0 (A/um), and the currents that are not
# subthreshold (A/um): Ig_edge, Ib_edge at a terminal VDD away from an off
# gate (gate tunnelling; GIDL and junction), Ig_on the gate tunnelling of
# an on channel VDD away from its gate.  The parameters of a
# width between two fitted ones are interpolated linearly in W, beyond the
# ends held at the nearest (I0 stays per um: the current scales with W).
proc orv::leak::params {fit type w} {
    set t [dict get $fit $type]
    set ws [lsort -real [dict keys [dict get $t widths]]]
    set lo [lindex $ws 0]; set hi [lindex $ws end]
    foreach a $ws b [lrange $ws 1 end] {
        if {$b ne "" && $w >= $a && $w <= $b} { set lo $a; set hi $b; break }
    }
    if {$w <= [lindex $ws 0]} { set lo [set hi [lindex $ws 0]] }
    if {$w >= [lindex $ws end]} { set lo [set hi [lindex $ws end]] }
    set f [expr {$hi == $lo ? 0.0 : ($w - $lo) / double($hi - $lo)}]
    set out [dict create]
    foreach k {n eta gamma I0 Vth0 Ig_edge Ib_edge Ig_on} {
        set a [dict get $t widths $lo $k]; set b [dict get $t widths $hi $k]
        dict set out $k [expr {$a + ($b - $a) * $f}]
    }
    return $out
}
# Eq. 1: subthreshold current (A) of a device of width w (um) from its
# higher to its lower channel terminal, given magnitudes as for an NMOS
# (a PMOS is mirrored: vgs = Vs - Vg, vds = Vs - Vd, vsb = Vb - Vs with s
# its higher terminal).
proc orv::leak::isub {p w vt vgs vds vsb} {
    set nvt [expr {[dict get $p n] * $vt}]
    expr {[dict get $p I0] * $w * exp(($vgs - [dict get $p Vth0] + [dict get $p eta] * $vds - [dict get $p gamma] * $vsb) / $nvt) \
          * (1.0 - exp(-$vds / $vt))}
}
