# tclsh views/lef.tcl BUILD OUT CELL...
# The LEF view: one MACRO per slice, from the slice's drawn shapes (the
# .geo the generator painted in Magic) and the frame of tech/slice.tcl.
# A slice's signal pin is its labelled Metal2 run (the generator keeps
# Metal3 free above it), a drawn row cell's Metal1 of the net that its pin
# bar reaches in Metal1; everything else drawn in Metal1-3 is OBS.  Antenna areas
# from the schematic (gate W x L) and the extraction (drain/source area).
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root gen orv.tcl]
source [file join $root cells functions.tcl]
lassign $argv build out
set cells [lrange $argv 2 end]
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
# an extracted area (ad=/as=, in m^2 or with a p/f/a suffix) in um^2, or
# "" when it does not read as one
proc um2 {v} {
    if {![regexp {^([0-9.eE+-]+)([pfa]?)$} $v -> n u] || ![string is double -strict $n]} { return "" }
    expr {$n * [dict get {p 1.0 f 1e-3 a 1e-6 {} 1e12} $u]}
}
proc fail {msg} { puts stderr "orvane: $msg"; exit 1 }
set LAYER {m1 Metal1 m2 Metal2 m3 Metal3}
# the shapes of SHAPES joined to the rect SEED by touching each other
proc touching {shapes seed} {
    set in {}; set grow [list [list - {*}$seed]]
    while {[llength $grow]} {
        set next {}
        foreach g $grow {
            lassign $g - gx1 gy1 gx2 gy2
            foreach r $shapes {
                if {$r in $in} continue
                lassign $r - x1 y1 x2 y2
                if {$x1 <= $gx2 && $x2 >= $gx1 && $y1 <= $gy2 && $y2 >= $gy1} { lappend in $r; lappend next $r }
            }
        }
        set grow $next
    }
    return $in
}
set L {}
lappend L "# Orvane cell library: abstract views, written by views/lef.tcl from the drawn slices."
lappend L "# Site and layers: the kit's sg13g2_tech.lef (CoreSite [orv::t site_w] x [orv::t height])."
lappend L "VERSION 5.8 ;" "BUSBITCHARS \"\[\]\" ;" "DIVIDERCHAR \"/\" ;" ""
foreach cell $cells {
    set geo [slurp [file join $build layout $cell.geo]]
    set nl [orv::read_netlist [file join $build netlist $cell.spice] $cell]
    set pex [slurp [file join $build pex $cell.spice]]
    set W [dict get $geo W]; set H [dict get $geo H]
    set f [orv::function_of $cell]
    set outs {}
    dict for {o e} [dict get $orv::F $f outputs] { lappend outs $o ${o}n }
    lappend L "MACRO $cell" "  CLASS CORE ;" "  ORIGIN 0 0 ;" "  FOREIGN $cell 0 0 ;" \
        "  SIZE [format %.3f $W] BY [format %.3f $H] ;" "  SYMMETRY X Y ;" "  SITE [orv::t site] ;"
    set pinshapes {}
    foreach p [dict get $nl ports] {
        if {$p in {VDD VSS}} continue
        set isout [expr {$p in $outs}]
        lappend L "  PIN $p" "    DIRECTION [expr {$isout ? "OUTPUT" : "INPUT"}] ;" "    USE SIGNAL ;"
        if {$isout} {
            # a diffusion area that is missing or does not read would be
            # written as none: the router would take the pin for one that
            # discharges no antenna
            set a 0.0; set ndiff 0
            foreach line [split $pex \n] {
                if {![regexp {^(X\S+)\s+(\S+)\s+\S+\s+(\S+)\s+\S+\s+sg13_lv_[np]mos\s+(.*)$} $line -> dev d s rest]} continue
                foreach {term key} [list $d ad $s as] {
                    if {$term ne $p} continue
                    if {![regexp "\\m$key=(\\S+)" $rest -> v]} { fail "$cell: device $dev on output $p has no $key= in [file join $build pex $cell.spice]" }
                    set x [um2 $v]
                    if {$x eq ""} { fail "$cell: device $dev on output $p has $key=$v, not an area, in [file join $build pex $cell.spice]" }
                    set a [expr {$a + $x}]; incr ndiff
                }
            }
            if {!$ndiff} { fail "$cell: no device of [file join $build pex $cell.spice] has a drain or source on output $p" }
            lappend L "    ANTENNADIFFAREA [format %.4f $a] ;"
        } else {
            set a 0.0
            dict for {d dv} [dict get $nl devs] {
                if {[dict get $dv g] eq $p} { set a [expr {$a + [dict get $dv w] * [dict get $dv l]}] }
            }
            lappend L "    ANTENNAGATEAREA [format %.4f $a] ;"
        }
        # the port: a drawn row cell's pin is the Metal1 of its net that its
        # pin bar reaches in Metal1 (as the kit's cells; metal of the net
        # joined to it only through poly, a bridge, is OBS); a slice's, its
        # labelled Metal2 run (other metal of the net is OBS)
        set lab [lsearch -inline -index 0 -exact [dict get $geo labels] $p]
        lassign $lab - ply lx1 ly1 lx2 ly2
        lappend L "    PORT" "      LAYER [dict get $LAYER $ply] ;"
        set net [lsearch -all -inline -index 5 -exact [lsearch -all -inline -index 0 -exact [dict get $geo shapes] $ply] $p]
        if {$ply eq "m2"} {
            set port [lmap r $net { lassign $r - x1 y1 x2 y2; expr {$x1 > $lx2 || $x2 < $lx1 || $y1 > $ly2 || $y2 < $ly1 ? [continue] : $r} }]
        } else {
            set comp [touching $net [list $lx1 $ly1 $lx2 $ly2]]
            set port [lmap r $net {expr {$r in $comp ? $r : [continue]}}]
        }
        foreach r $port {
            lappend L "        RECT [join [lrange $r 1 4] { }] ;"
            lappend pinshapes $r
        }
        lappend L "    END" "  END $p"
    }
    foreach {p use y0 y1} [list VDD POWER [expr {$H - [orv::t rail_w]/2.0}] [expr {$H + [orv::t rail_w]/2.0}] \
                                VSS GROUND [expr {-[orv::t rail_w]/2.0}] [expr {[orv::t rail_w]/2.0}]] {
        lappend L "  PIN $p" "    DIRECTION INOUT ;" "    USE $use ;" "    SHAPE ABUTMENT ;" "    PORT" \
            "      LAYER Metal1 ;" "        RECT 0.000 [format %.3f $y0] [format %.3f $W] [format %.3f $y1] ;" "    END" "  END $p"
    }
    lappend L "  OBS"
    foreach ly {m1 m2 m3} {
        set rs {}
        foreach r [dict get $geo shapes] {
            if {[lindex $r 0] ne $ly || $r in $pinshapes} continue
            # the rails are the power pins
            if {$ly eq "m1" && ([lindex $r 2] < 0 || [lindex $r 4] > $H)} continue
            lappend rs [lrange $r 1 4]
        }
        if {$rs eq ""} continue
        lappend L "    LAYER [dict get $LAYER $ly] ;"
        foreach r [lsort -unique $rs] { lappend L "      RECT [join $r { }] ;" }
    }
    lappend L "  END" "END $cell" ""
}
lappend L "END LIBRARY"
file mkdir [file dirname $out]
set fh [open $out.tmp w]; puts $fh [join $L \n]; close $fh
file rename -force $out.tmp $out
puts "orvane: wrote $out ([llength $cells] macros)"
