# A deliberate test bug: tclsh tests/cases/bad/lef_no_ad.tcl BUILD W CELL DEVICE
# lays out in W/build a copy of CELL's drawn shapes, netlist and extracted
# netlist from BUILD, with the ad= (drain area) of DEVICE deleted from the
# extracted copy, and runs views/lef.tcl on it (its output and exit status
# passed on).
lassign $argv build w cell dev
set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
set b [file join $w build]
foreach {sub ext} {layout geo netlist spice} {
    file mkdir [file join $b $sub]
    file copy -force [file join $build $sub $cell.$ext] [file join $b $sub $cell.$ext]
}
set fh [open [file join $build pex $cell.spice]]; set pex [read $fh]; close $fh
set n 0
set out [lmap l [split $pex \n] {
    if {[lindex $l 0] eq $dev} { incr n; regsub {\s+ad=\S+} $l {} l }
    set l
}]
if {$n != 1} { puts stderr "lef_no_ad: no device $dev in [file join $build pex $cell.spice]"; exit 3 }
file mkdir [file join $b pex]
set fh [open [file join $b pex $cell.spice] w]
puts $fh "* A deliberate test bug: this copy of $cell's extracted netlist lacks the ad= of $dev."
puts -nonewline $fh [join $out \n]
close $fh
cd $root
exit [expr {[catch {exec tclsh views/lef.tcl $b [file join $w orvane.lef] $cell >@stdout 2>@stderr} e opts] ? [lindex [dict get $opts -errorcode] end] : 0}]
