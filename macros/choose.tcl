# tclsh macros/choose.tcl BUILD CLASS OUT CELL...
# Which full-adder slice an RCA8 macro of CLASS is tiled from, chosen from
# this run's extracted benches: the cells ranked by average EDP at tt 1.20 V
# (BUILD/bench/CELL/tt_1.20.res, the ranking of reports/logic-styles.md's
# full-adder table; every CELL given takes part, kit compositions too), and
# the best of our cells whose style is of CLASS:
#   cmos  complementary CMOS: every node driven by a pull-up and a pull-down
#         network (styles cmos, mirror)
#   pass  pass-transistor logic: inputs or internal signals on a source or
#         drain (styles tg, cpl, dpl, serf, 14t)
# Only single-rail slices are candidates: the macro's interface is A[i],
# B[i], Ci -> S[i], Co, what the accumulator's registers give and take; a
# dual-rail slice (its schematic has Cn) needs every input's complement from
# outside and leaves its complement outputs unused, so it is another macro.
# A dual-rail cell ranked above the choice is named in the result with that
# reason.  A cell that is not functional at tt 1.20 V is not a candidate,
# nor one whose Liberty (ORV_LIB) leaves it no load range (orv::noload).
# A style missing from the table stops the run: classify it here first.
# Writes OUT, a Tcl dict: class, title, slice, style, sizing, macro
# (orv_rca8_<style>_<sizing>), sch, rank, of, edp_fJns, energy_fJ,
# delay_ps, ranking {{cell edp_fJns class rail} ...}, skipped {{cell why}}.
#   tclsh macros/choose.tcl get CHOICE KEY   prints one field (for make)
if {[lindex $argv 0] eq "get"} {
    set fh [open [lindex $argv 1]]; set d [read $fh]; close $fh
    puts [dict get $d [lindex $argv 2]]
    exit 0
}
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root gen orv.tcl]
source [file join $root views noload.tcl]
lassign $argv build class out
set cells [lrange $argv 3 end]
set CLASS {cmos {cmos mirror} pass {tg cpl dpl serf 14t}}
set TITLE {cmos "complementary CMOS" pass "pass-transistor"}
proc fail {msg} { puts stderr "orvane: $msg"; exit 1 }
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
if {![dict exists $CLASS $class]} { fail "unknown adder class '$class' (known: [join [dict keys $CLASS] {, }])" }
# ORV_LIB (typ Liberty): cells that can drive no load are not candidates
if {[catch {orv::noload [expr {[info exists ::env(ORV_LIB)] ? $::env(ORV_LIB) : ""}]} noload]} { fail [regsub {^orvane: } $noload {}] }
set rows {}
foreach c $cells {
    set f [file join $build bench $c tt_1.20.res]
    if {![file exists $f]} { fail "no bench result $f: the ranking needs every full adder's" }
    set r [slurp $f]
    set cl -; set rail single; set style -; set sizing -
    if {[regexp {^orv_fa_([a-z0-9]+)_(min|le)$} $c -> style sizing]} {
        set cl ""
        dict for {k styles} $CLASS { if {$style in $styles} { set cl $k } }
        if {$cl eq ""} { fail "adder style '$style' ($c) is in no class of macros/choose.tcl (complementary CMOS or pass-transistor): classify it there" }
        set ports [dict get [orv::read_netlist [file join $build netlist $c.spice] $c] ports]
        if {"Cn" in $ports} { set rail dual }
    } elseif {![string match kit_* $c]} {
        fail "'$c' is not a full adder of ours (orv_fa_<style>_<min|le>) nor a kit composition"
    }
    # a cell whose edges all failed has no average EDP: it is not functional,
    # listed unranked
    if {![dict exists $r avg_edp] && [dict get $r functional]} { fail "bench result $f has no avg_edp" }
    lappend rows [list $c [expr {[dict exists $r avg_edp] ? [dict get $r avg_edp] : "-"}] $cl $rail $style $sizing [dict get $r avg_energy] [dict get $r worst_delay] [dict get $r functional]]
}
# a cell that does not work is listed after the ranked ones, unranked (as
# in reports/logic-styles.md)
set rows [concat [lsort -real -index 1 [lsearch -all -inline -index 8 $rows 1]] [lsearch -all -inline -index 8 -not $rows 1]]
set pick ""; set skipped {}; set rank 0
foreach row $rows {
    lassign $row c edp cl rail style sizing e d fn
    if {$fn} { incr rank }
    if {$cl ne $class} continue
    if {!$fn} { lappend skipped [list $c "not functional at tt 1.20 V"]; continue }
    if {$c in $noload} { lappend skipped [list $c "no load range in its Liberty (max_capacitance = min_capacitance): it cannot drive the next slice's carry and a register"]; continue }
    if {$rail eq "dual"} { lappend skipped [list $c "dual-rail (the macro is single-rail: A\[i\], B\[i\], Ci -> S\[i\], Co)"]; continue }
    set pick [list $c $rank $edp $style $sizing $e $d]
    break
}
if {$pick eq ""} { fail "no single-rail, functional [dict get $TITLE $class] full adder among [join $cells {, }]" }
lassign $pick c rank edp style sizing e d
set sch [glob -nocomplain [file join $root cells * $c.sch]]
if {[llength $sch] != 1} { fail "no single schematic cells/*/$c.sch" }
set res [dict create class $class title [dict get $TITLE $class] slice $c style $style sizing $sizing \
    macro orv_rca8_${style}_$sizing sch [file normalize [lindex $sch 0]] rank $rank of [llength [lsearch -all -index 8 $rows 1]] \
    edp_fJns [format %.3f [expr {$edp * 1e24}]] energy_fJ [format %.2f [expr {$e * 1e15}]] delay_ps [format %.0f [expr {$d * 1e12}]] \
    ranking [lmap r $rows {list [lindex $r 0] [if {[lindex $r 1] eq "-"} { string cat - } else { format %.3f [expr {[lindex $r 1] * 1e24}] }] [lindex $r 2] [lindex $r 3]}] \
    skipped $skipped]
file mkdir [file dirname $out]
set fh [open $out.tmp w]; puts $fh $res; close $fh
# the same choice as before keeps its file: the macros are not rebuilt
orv::settle $out.tmp $out
puts "orvane: rca8 [dict get $TITLE $class]: $c (EDP rank $rank of [dict get $res of] at tt 1.20 V) -> orv_rca8_${style}_$sizing"
