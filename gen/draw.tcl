# Magic entry: draw one slice.
#   set argv {CELL NETLIST RECIPE SIZING OUTDIR}; source gen/draw.tcl
# Writes OUTDIR/CELL.mag and OUTDIR/CELL.gds, or nothing (exit 1) on error.
# The GDS is written in this Magic run: Magic keeps the pSD mask hint only in
# memory (it does not survive a .mag reload), so GDS is never re-derived.
source [file join [file dirname [file normalize [info script]]] orv.tcl]
lassign $argv cell netlist recipe sizing outdir
set tmp [file join $outdir .tmp.$cell]
# parallel jobs read the same .mag: Magic's file locks would make copies read-only
locking disable
if {[catch {
    set t0 [::tcl::clock::milliseconds]
    set geo [orv::build $cell $netlist $recipe $sizing]
    file delete -force $tmp
    file mkdir $tmp
    orv::draw $cell $geo
    # save/gds write by plain name: a path would become the cell's name
    set here [pwd]
    cd $tmp
    save $cell
    gds write $cell.gds
    cd $here
    # the plan (width, pins) for the LEF writer and reports
    set fh [open [file join $tmp $cell.geo] w]
    puts $fh $geo
    close $fh
    foreach ext {mag gds geo} {
        file rename -force [file join $tmp $cell.$ext] [file join $outdir $cell.$ext]
    }
    file delete -force $tmp
    puts "orvane: drew $cell ([dict get $geo W] x [dict get $geo H] um) in [expr {[::tcl::clock::milliseconds]-$t0}] ms"
} err]} {
    file delete -force $tmp
    puts stderr [expr {[string match "orvane:*" $err] ? $err : "orvane: $cell: $err\n$::errorInfo"}]
    exit 1
}
quit -noprompt
