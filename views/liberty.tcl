# tclsh views/liberty.tcl BUILD CORNER OUT CELL...
# The Liberty view of the library at one corner, from the project's own
# characterization (views/char.tcl) of the extracted cells.  Names, units,
# thresholds and table indices follow the kit's sg13g2_stdcell files so the
# two can be read side by side.  Per input/output pair: one timing group
# per sense with its `when` (the XOR-like arcs: sum, select), and, where
# both senses exist, an unconditional non_unate group with the worse of the
# two (what a tool uses when it does not evaluate `when`).  Values are
# rounded to fixed digits, so the file is byte-stable.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench lib.tcl]
lassign $argv build corner out
set cells [lrange $argv 3 end]
set cn [orv::corner $corner]
set lib orvane_[dict get $cn liberty]
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
# Simulated values keep n significant digits: ngspice's own tolerances
# (reltol 1e-3) make further digits noise, and the last digits of a
# converged solution differ between CPUs (the committed file must be what
# any machine regenerates).  Geometry (area) is exact: fixed decimals.
proc sig {x {n 4}} {
    if {$x == 0} { return 0.0 }
    format %.[expr {max(0, $n - 1 - int(floor(log10(abs($x)))))}]f $x
}
proc num {x} { sig $x 4 }
proc lt {x} { format %.4f $x }
# Liberty boolean of a condition list {pin v ...}; several joined by |
proc cond_expr {conds} {
    set terms {}
    foreach c $conds {
        lappend terms [join [lmap {p v} $c {expr {$v ? $p : "!$p"}}] "&"]
    }
    if {[llength $terms] == 1} { return [lindex $terms 0] }
    return [join [lmap t $terms {string cat "(" $t ")"}] "|"]
}
proc sdf_expr {conds} {
    set terms {}
    foreach c $conds { lappend terms "([join [lmap {p v} $c {string cat "$p == 1'b$v"}] { && }])" }
    join $terms " || "
}
# table {column(load) {row(slew) values}} -> Liberty values rows by slew
proc values {cols} {
    set rows {}
    set ns [llength [lindex $cols 0]]
    for {set i 0} {$i < $ns} {incr i} {
        lappend rows "\"[join [lmap col $cols {num [lindex $col $i]}] {, }]\""
    }
    return $rows
}
proc maxtab {a b} { lmap ca $a cb $b { lmap x $ca y $cb { expr {max($x,$y)} } } }

set L {}
lappend L "/* Orvane cell library, $lib."
lappend L "   Characterized with ngspice ([dict get $cn lib], [dict get $cn temp] C, [dict get $cn vdd] V) on Magic-extracted"
lappend L "   netlists by views/char.tcl; written by views/liberty.tcl.  Delay 50 %, transition 20-80 %."
lappend L "   Internal power: energy from VDD over an edge, less C_load * VDD^2 when the output rises. */"
lappend L "library ($lib) {"
foreach l [list "delay_model : table_lookup;" "capacitive_load_unit (1,pf);" "current_unit : \"1uA\";" \
        "leakage_power_unit : \"1pW\";" "pulling_resistance_unit : \"1kohm\";" "time_unit : \"1ns\";" "voltage_unit : \"1V\";" \
        "default_cell_leakage_power : 0;" "default_fanout_load : 1;" "default_inout_pin_cap : 0.002;" "default_input_pin_cap : 0.002;" \
        "default_output_pin_cap : 0;" "default_max_transition : 2.5074;" \
        "input_threshold_pct_fall : 50;" "input_threshold_pct_rise : 50;" "output_threshold_pct_fall : 50;" "output_threshold_pct_rise : 50;" \
        "slew_derate_from_library : 1;" "slew_lower_threshold_pct_fall : 20;" "slew_lower_threshold_pct_rise : 20;" \
        "slew_upper_threshold_pct_fall : 80;" "slew_upper_threshold_pct_rise : 80;" \
        "nom_process : 1;" "nom_temperature : [dict get $cn temp];" "nom_voltage : [dict get $cn vdd];"] {
    lappend L "  $l"
}
lappend L "  voltage_map (VDD, [dict get $cn vdd]);" "  voltage_map (VSS, 0);"
lappend L "  operating_conditions ($lib) {" "    process : 1;" "    temperature : [dict get $cn temp];" "    voltage : [dict get $cn vdd];" "  }"
lappend L "  default_operating_conditions : $lib;"
set first [slurp [file join $build char [lindex $cells 0] $corner.char]]
set si "\"[join [dict get $first slews] {, }]\""
set li "\"[join [dict get $first loads] {, }]\""
lappend L "  lu_table_template (TIMING_7x7) {" "    variable_1 : input_net_transition;" "    variable_2 : total_output_net_capacitance;" \
    "    index_1 ($si);" "    index_2 ($li);" "  }"
lappend L "  power_lut_template (POWER_7x7) {" "    variable_1 : input_transition_time;" "    variable_2 : total_output_net_capacitance;" \
    "    index_1 ($si);" "    index_2 ($li);" "  }"
foreach cell $cells {
    set ch [slurp [file join $build char $cell $corner.char]]
    set f [orv::function_of $cell]
    set fd [dict get $orv::F $f]
    set geo [slurp [file join $build layout $cell.geo]]
    set ports [dict get [orv::read_netlist [file join $build netlist $cell.spice] $cell] ports]
    set dual [expr {"[lindex [dict get $fd inputs] 0]n" in $ports}]
    lappend L "  cell ($cell) {"
    lappend L "    area : [lt [expr {[dict get $geo W] * [dict get $geo H]}]];"
    # leakage per input state
    set lk [dict get $ch leakage]
    set sum 0.0
    dict for {v p} $lk { set sum [expr {$sum + $p}] }
    lappend L "    cell_leakage_power : [sig [expr {$sum / [dict size $lk]}] 3];"
    dict for {v p} $lk {
        set vec [orv::vec [dict get $fd inputs] $v]
        lappend L "    leakage_power () {" "      when : \"[cond_expr [list $vec]]\";" "      value : [sig $p 3];" "    }"
    }
    lappend L "    pg_pin (VDD) {" "      pg_type : primary_power;" "      voltage_name : VDD;" "    }"
    lappend L "    pg_pin (VSS) {" "      pg_type : primary_ground;" "      voltage_name : VSS;" "    }"
    # input pins: capacitance from the charge into the pin on its own arcs
    set cin [dict create]
    foreach a [dict get $ch arcs] {
        set x [dict get $a from]
        dict set cin $x [expr {max([dict get $a cin], [expr {[dict exists $cin $x] ? [dict get $cin $x] : 0}])}]
    }
    foreach x [dict get $fd inputs] {
        foreach p [concat $x [expr {$dual ? "${x}n" : ""}]] {
            if {$p eq ""} continue
            lappend L "    pin ($p) {" "      direction : input;" "      related_power_pin : VDD;" "      related_ground_pin : VSS;" \
                "      capacitance : [num [dict get $cin $x]];" "    }"
        }
    }
    # output pins
    dict for {o e} [dict get $fd outputs] {
        foreach op [concat $o [expr {$dual ? "${o}n" : ""}]] {
            if {$op eq ""} continue
            set fn [expr {$op eq $o ? $e : "(!$e)"}]
            lappend L "    pin ($op) {" "      direction : output;" "      function : \"$fn\";" "      related_power_pin : VDD;" "      related_ground_pin : VSS;" \
                "      max_capacitance : [lindex [dict get $ch loads] end];"
            set groups {}
            foreach a [dict get $ch arcs] {
                if {[dict get $a to] ne $o} continue
                set x [dict get $a from]
                set sense [dict get $a sense]
                # the complement rail of a dual-rail output has the opposite sense
                if {$op ne $o} { set sense [expr {$sense eq "positive_unate" ? "negative_unate" : "positive_unate"}] }
                dict lappend groups $x [list $sense [dict get $a conds] [dict get $a tables]]
            }
            dict for {x gl} $groups {
                set rel [concat $x [expr {$dual ? "${x}n" : ""}]]
                foreach r $rel {
                    if {$r eq ""} continue
                    set flip [expr {$r ne $x}]
                    set all {}
                    foreach g $gl {
                        lassign $g sense conds tab
                        if {$flip} { set sense [expr {$sense eq "positive_unate" ? "negative_unate" : "positive_unate"}] }
                        set one [dict create sense $sense]
                        foreach k {delay_rise tran_rise delay_fall tran_fall} { dict set one $k [dict get $tab $op,$k] }
                        lappend all $one
                        if {[llength $gl] == 1} { set w "" } else { set w $conds }
                        lappend L "      timing () {" "        related_pin : \"$r\";" "        timing_sense : $sense;" "        timing_type : combinational;"
                        if {$w ne ""} { lappend L "        when : \"[cond_expr $w]\";" "        sdf_cond : \"[sdf_expr $w]\";" }
                        foreach {grp k} {cell_rise delay_rise rise_transition tran_rise cell_fall delay_fall fall_transition tran_fall} {
                            lappend L "        $grp (TIMING_7x7) {" "          values ( \\"
                            set rows [values [dict get $one $k]]
                            lappend L "            [join $rows ", \\\n            "] \\" "          );" "        }"
                        }
                        lappend L "      }"
                    }
                    if {[llength $all] > 1} {
                        lappend L "      timing () {" "        related_pin : \"$r\";" "        timing_sense : non_unate;" "        timing_type : combinational;"
                        foreach {grp k} {cell_rise delay_rise rise_transition tran_rise cell_fall delay_fall fall_transition tran_fall} {
                            set m [dict get [lindex $all 0] $k]
                            foreach one [lrange $all 1 end] { set m [maxtab $m [dict get $one $k]] }
                            lappend L "        $grp (TIMING_7x7) {" "          values ( \\"
                            lappend L "            [join [values $m] ", \\\n            "] \\" "          );" "        }"
                        }
                        lappend L "      }"
                    }
                }
                # internal power: the true rail of the first output switching
                # carries the cell's energy
                if {$op eq $o} {
                    foreach g $gl {
                        lassign $g sense conds tab
                        if {![dict exists $tab $op,energy_rise]} continue
                        lappend L "      internal_power () {" "        related_pin : \"$x\";"
                        if {[llength $gl] > 1} { lappend L "        when : \"[cond_expr $conds]\";" }
                        foreach {grp k} {rise_power energy_rise fall_power energy_fall} {
                            lappend L "        $grp (POWER_7x7) {" "          values ( \\"
                            lappend L "            [join [values [dict get $tab $op,$k]] ", \\\n            "] \\" "          );" "        }"
                        }
                        lappend L "      }"
                    }
                }
            }
            lappend L "    }"
        }
    }
    lappend L "  }"
}
lappend L "}"
file mkdir [file dirname $out]
set fh [open $out.tmp w]; puts $fh [join $L \n]; close $fh
file rename -force $out.tmp $out
puts "orvane: wrote $out ([llength $cells] cells)"
