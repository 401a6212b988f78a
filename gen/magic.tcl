# magic.tcl -- paint a slice in Magic (part of the generator; needs Magic).

# Paint order matters in Magic: a later paint on the same plane replaces the
# earlier type, so contacts and vias go last.
proc orv::draw {cell geo} {
    load $cell -silent
    box values 0 0 0 0
    select top cell
    erase *
    set order {nwell ndiff pdiff psd nsd poly m1 m2 m3 ndc pdc pc psc nsc via1 via2}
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
    orv::props $geo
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
proc orv::props {geo} {
    set W [dict get $geo W]; set H [dict get $geo H]
    # a row cell's pSD edge is its own (the kit's rows'); a slice's the template's
    set psd [expr {[dict exists $geo psd] ? [dict get $geo psd] : [list [orv::t psd_y0] [orv::t psd_y1]]}]
    # Magic reads these in the current units (microns)
    property FIXED_BBOX "0 0 $W $H"
    property LEFclass CORE
    property LEFsite [orv::t site]
    property LEFsymmetry "X Y"
    property MASKHINTS_PSD "0 [lindex $psd 0] $W [lindex $psd 1]"
}
