# Magic entry: plant one fault in a copy of a drawn slice.
#   set argv {CELL LAYDIR KIND ARGS OUTDIR}; source signoff/fault.tcl
# Writes OUTDIR/CELL__NAME.{mag,gds,geo} (NAME = KIND and ARGS); the slice
# in LAYDIR is only read.  Kinds (positions come from the slice's .geo,
# whose shapes carry their nets):
#   m1space          two Metal1 shapes brought to 0.15 apart (M1.b 0.18)
#   polyspace        a gate-contact poly pad (off Activ) grown to 0.12 from
#                    the next poly line (Gat.b 0.18)
#   nocont [NET [n|p]]  the only contact of a node removed: with no NET the
#                    first gate contact; with NET one of its diffusion contacts
#   swap A B         the labels of two pins exchanged
#   cut NET          a Metal2 run of NET cut in the middle (between its vias);
#                    in a drawn row cell (no Metal2) its longest Metal1 run,
#                    across its length
source [file join [file dirname [file normalize [info script]]] .. gen orv.tcl]
lassign $argv cell laydir kind args outdir
set name ${cell}__[join [concat $kind $args] _]
set tmp [file join $outdir .tmp.$name]

proc shapes_of {geo layer {net *}} {
    set out {}
    foreach s [dict get $geo shapes] {
        if {[lindex $s 0] eq $layer && [string match $net [lindex $s 5]]} { lappend out $s }
    }
    return $out
}
proc paintbox {layer x1 y1 x2 y2} { box values $x1 $y1 $x2 $y2; magic::paint $layer }
proc erasebox {layer x1 y1 x2 y2} { box values $x1 $y1 $x2 $y2; erase $layer }

# Grow shape a (at most maxh tall) towards shape b (same layer, side by
# side) until `gap` is left.
proc squeeze {geo layer gap lo hi {maxh 99}} {
    set sh [shapes_of $geo $layer]
    foreach a $sh {
        lassign $a - ax1 ay1 ax2 ay2
        if {$ay2 - $ay1 > $maxh} continue
        foreach b $sh {
            lassign $b - bx1 by1 bx2 by2
            set g [expr {$bx1 - $ax2}]
            set oy1 [expr {max($ay1,$by1)}]; set oy2 [expr {min($ay2,$by2)}]
            if {$g >= $lo && $g <= $hi && $oy2 - $oy1 >= 0.2} {
                paintbox $layer $ax2 $oy1 [orv::g [expr {$bx1 - $gap}]] $oy2
                return "grew $layer at x=$ax2 y=$oy1..$oy2 to [expr {$gap}] from its neighbour"
            }
        }
    }
    error "orvane: no $layer pair $lo..$hi apart in this slice"
}

# parallel jobs read the same .mag: Magic's file locks would make copies read-only
locking disable
if {[catch {
    set fh [open [file join $laydir $cell.geo]]; set geo [read $fh]; close $fh
    addpath $laydir
    load $cell -silent
    cellname rename $cell $name
    select top cell
    switch -- $kind {
        m1space   { set what [squeeze $geo m1 0.15 0.18 0.26] }
        polyspace { set what [squeeze $geo poly 0.12 0.18 0.80 [orv::t pc_pad]] }
        nocont {
            lassign $args net side
            if {$net eq ""} {
                set c [lindex [shapes_of $geo pc] 0]
            } else {
                set lays [expr {$side eq "p" ? "pdc" : ($side eq "n" ? "ndc" : "ndc pdc")}]
                set c ""
                foreach l $lays { if {$c eq ""} { set c [lindex [shapes_of $geo $l $net] 0] } }
            }
            if {$c eq ""} { error "orvane: $cell has no contact for '$args'" }
            lassign $c l x1 y1 x2 y2 n
            # take away only the cut: what the contact joined stays drawn
            set under [dict get {pc poly ndc ndiff pdc pdiff} $l]
            erasebox $l $x1 $y1 $x2 $y2
            paintbox $under $x1 $y1 $x2 $y2
            paintbox m1 $x1 $y1 $x2 $y2
            set what "removed $l of $n at $x1,$y1"
        }
        swap {
            lassign $args a b
            set labs [dict get $geo labels]
            foreach p [list $a $b] {
                if {[lsearch -index 0 $labs $p] < 0} { error "orvane: $cell has no pin $p to swap" }
            }
            set new {}
            foreach l $labs {
                set t [lindex $l 0]
                if {$t eq $a} { lset l 0 $b } elseif {$t eq $b} { lset l 0 $a }
                lappend new $l
            }
            erase labels
            dict set geo labels $new
            orv::labels $geo
            set what "pins $a and $b exchanged"
        }
        cut {
            set net [lindex $args 0]
            set runs [lsort -real -decreasing -index 0 [lmap s [shapes_of $geo m2 $net] {list [expr {[lindex $s 3]-[lindex $s 1]}] $s}]]
            if {$runs ne ""} {
                lassign [lindex $runs 0 1] l x1 y1 x2 y2
                set xm [orv::g [expr {($x1+$x2)/2.0}]]
                erasebox m2 [orv::g [expr {$xm-0.12}]] $y1 [orv::g [expr {$xm+0.12}]] $y2
                set what "cut Metal2 of $net at x=$xm"
            } elseif {[orv::layout_of $geo] eq "drawn"} {
                set runs [lsort -real -decreasing -index 0 [lmap s [shapes_of $geo m1 $net] {list [expr {max([lindex $s 3]-[lindex $s 1], [lindex $s 4]-[lindex $s 2])}] $s}]]
                if {$runs eq ""} { error "orvane: $cell has no Metal1 of net $net to cut" }
                lassign [lindex $runs 0 1] l x1 y1 x2 y2
                if {$x2 - $x1 >= $y2 - $y1} {
                    set xm [orv::g [expr {($x1+$x2)/2.0}]]
                    erasebox m1 [orv::g [expr {$xm-0.12}]] $y1 [orv::g [expr {$xm+0.12}]] $y2
                    set what "cut Metal1 of $net at x=$xm"
                } else {
                    set ym [orv::g [expr {($y1+$y2)/2.0}]]
                    erasebox m1 $x1 [orv::g [expr {$ym-0.12}]] $x2 [orv::g [expr {$ym+0.12}]]
                    set what "cut Metal1 of $net at y=$ym"
                }
            } else {
                error "orvane: $cell has no Metal2 of net $net to cut"
            }
        }
        default { error "orvane: unknown fault kind '$kind'" }
    }
    orv::props $geo
    file delete -force $tmp
    file mkdir $tmp
    set here [pwd]
    cd $tmp
    save $name
    gds write $name.gds
    cd $here
    set fh [open [file join $tmp $name.geo] w]; puts $fh $geo; close $fh
    foreach ext {mag gds geo} { file rename -force [file join $tmp $name.$ext] [file join $outdir $name.$ext] }
    file delete -force $tmp
    puts "orvane: planted $name: $what"
} err]} {
    file delete -force $tmp
    puts stderr [expr {[string match "orvane:*" $err] ? $err : "orvane: $name: $err"}]
    exit 1
}
quit -noprompt
