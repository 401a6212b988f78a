# A deliberate test bug: tclsh tests/cases/bad/gatesim_stale.tcl KIND W
# A gate-level accumulator (block/acc.tcl on the released Liberty and
# Verilog, dist/), simulated once in W/sim as tests/gatesim.tcl does, which
# leaves its acc.vvp there; then a damaged copy of the netlist given to
# tests/gatesim.tcl in that same folder (its output and exit status passed
# on).  KIND: cut, the copy ends halfway through (Icarus cannot compile
# it); finish, the copy's module ends the simulation at 20 ns, before the
# test bench gives its verdict.
lassign $argv kind w
set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
cd $root
set lib [file join $root dist lib orvane_typ_1p20V_25C.lib]
set models [file join $root dist verilog orvane.v]
set cells [lmap f [lsort [glob -directory [file join $root dist datasheets] orv_*.md]] {file rootname [file tail $f]}]
set good [file join $w acc.v]
exec env ORV_LIB=$lib tclsh block/acc.tcl $good {*}$cells >/dev/null 2>@1
set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
file mkdir [file join $w sim]
exec iverilog -g2012 -o [file join $w sim acc.vvp] tests/cases/acc_tb.v tests/cases/acc_rtl.v $good $models \
    [file join $kit sg13g2_stdcell.v] [file join $kit sg13g2_udp.v] >/dev/null 2>@1
set fh [open $good]; set lines [split [string trimright [read $fh] \n] \n]; close $fh
set bad [file join $w acc_$kind.v]
set fh [open $bad w]
puts $fh "// A deliberate test bug: a damaged copy of $good ($kind)."
switch -- $kind {
    cut    { puts $fh [join [lrange $lines 0 [expr {[llength $lines] / 2}]] \n] }
    finish { puts $fh [join [lrange $lines 0 end-1] \n]; puts $fh "  initial #20 \$finish;"; puts $fh [lindex $lines end] }
    default { close $fh; puts stderr "gatesim_stale: KIND '$kind' is not cut or finish"; exit 3 }
}
close $fh
exit [expr {[catch {exec tclsh tests/gatesim.tcl [file join $w sim] $bad $models >@stdout 2>@stderr} e opts] ? [lindex [dict get $opts -errorcode] end] : 0}]
