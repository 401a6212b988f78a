# tclsh tests/badinput.tcl CASES NAME BUILD [--as OTHER-COMMAND-CASE]
# Runs one bad-input case of tests/cases/badinput.txt: PASS when the
# command exits non-zero with exactly one "orvane:" error line that holds
# the expected words, and the output it would have written is absent.
# "magic-draw" runs gen/draw.tcl in Magic; "nopath" runs with a PATH that
# holds only the system's directories (no EDA tools).
lassign $argv cases name build
set root [file dirname [file dirname [file normalize [info script]]]]
set fh [open $cases]; set lines [split [read $fh] \n]; close $fh
set case ""
foreach l $lines {
    if {[string index [string trim $l] 0] eq "#" || [string trim $l] eq ""} continue
    if {[lindex $l 0] eq $name} { set case $l }
}
if {$case eq ""} { puts "FAIL no case $name in $cases"; exit 1 }
lassign $case - words outp
set cmd [lrange $case 3 end]
set W [file normalize [file join $build tests bad $name]]
file delete -force $W; file mkdir $W
set B $build
set outp [subst -nocommands $outp]
set cmd [lmap w $cmd {subst -nocommands $w}]
set pre {}
if {[lindex $cmd 0] eq "nopath"} { set pre [list env PATH=/usr/bin:/bin]; set cmd [lrange $cmd 1 end] }
if {[lindex $cmd 0] eq "magic-draw"} {
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set script "set argv {[lrange $cmd 1 end]}; source gen/draw.tcl"
    set cmd [list sh -c "echo '$script' | magic -dnull -noconsole -rcfile $rc 2>&1 >/dev/null | grep '^orvane'; exit \${PIPESTATUS\[1\]}"]
}
cd $root
set code [catch {exec {*}$pre {*}$cmd 2>@1} out opts]
set status [expr {$code ? [lindex [dict get $opts -errorcode] end] : 0}]
set errs [lsearch -all -inline -regexp [split $out \n] {^orvane:}]
set bad {}
if {$status == 0} { lappend bad "exited 0" }
if {[llength $errs] != 1} { lappend bad "[llength $errs] orvane: lines" }
if {[llength $errs] && ![string match "*$words*" [lindex $errs 0]]} { lappend bad "error does not name '$words'" }
if {[file exists $outp]} { lappend bad "[file tail $outp] was written" }
foreach t [glob -nocomplain -directory $W *.tmp .tmp*] { lappend bad "[file tail $t] left behind" }
if {$bad ne ""} { puts "FAIL $name: [join $bad {; }] ([string range [lindex $errs 0] 0 100])"; exit 1 }
puts "PASS $name: [lindex $errs 0]"
