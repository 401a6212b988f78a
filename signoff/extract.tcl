# Magic entry: extract one slice.
#   set argv {CELL MAGDIR MODE OUT}; source signoff/extract.tcl
# MODE lvs: devices and connectivity only (for netgen).
# MODE pex: devices plus every parasitic capacitance (cthresh 0, coupling
#           and to substrate) for the benches.
# Extraction runs in a fresh directory so a stale .ext is never reused.
lassign $argv cell magdir mode out
set work [file normalize $out.ext.d]
# parallel jobs read the same .mag: Magic's file locks would make copies read-only
locking disable
if {[catch {
    if {$mode ni {lvs pex}} { error "orvane: extraction mode '$mode' is not lvs or pex" }
    if {![file exists [file join $magdir $cell.mag]]} { error "orvane: no layout $magdir/$cell.mag (draw it first)" }
    file delete -force $work
    file mkdir $work
    addpath $magdir
    load $cell -silent
    select top cell
    extract path $work
    if {$mode eq "pex"} { extract do capacitance; extract do coupling } 
    extract all
    if {$mode eq "lvs"} {
        ext2spice lvs
    } else {
        ext2spice hierarchy off
        ext2spice format ngspice
        ext2spice cthresh 0
        ext2spice merge none
    }
    ext2spice subcircuit top on
    ext2spice -p $work -o $out.tmp
    if {![file exists $out.tmp]} { error "orvane: $cell: ext2spice wrote nothing" }
    file rename -force $out.tmp $out
    file delete -force $work
} err]} {
    file delete -force $work $out.tmp
    puts stderr [expr {[string match "orvane:*" $err] ? $err : "orvane: $cell: $err"}]
    exit 1
}
quit -noprompt
