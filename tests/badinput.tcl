# tclsh tests/badinput.tcl CASES NAME BUILD
# Runs one bad-input case of tests/cases/badinput.txt: PASS when the
# command exits non-zero with exactly one "orvane:" error line that holds
# the expected words, and the output it would have written is absent.
# "magic-draw" runs gen/draw.tcl in Magic; "nopath" runs with a PATH that
# holds only the system's directories (no EDA tools); "fake TOOL FILE"
# copies FILE (a stand-in of TOOL, tests/cases/bad) into the case's folder
# as bin/TOOL and runs with that folder first on PATH; "undecided" runs a
# checker of the three-outcome protocol: PASS when it exits 2 with its last
# line "UNDECIDED ..." holding the expected words, and nothing written.
# A cases file that is missing or holds a line that is no case (a name,
# the words, the output and a command) is UNDECIDED.
lassign $argv cases name build
set root [file dirname [file dirname [file normalize [info script]]]]
if {![file isfile $cases]} { puts "UNDECIDED no cases file $cases"; exit 2 }
set fh [open $cases]; set lines [split [read $fh] \n]; close $fh
set case ""; set ln 0
foreach l $lines {
    incr ln
    if {[string index [string trim $l] 0] eq "#" || [string trim $l] eq ""} continue
    if {[catch {llength $l} n] || $n < 4 || ![regexp {^[a-z][a-z-]*$} [lindex $l 0]]} {
        puts "UNDECIDED cases file $cases line $ln is not a case: '[string range [regsub -all {[^[:print:]]} $l ?] 0 80]'"; exit 2
    }
    if {[lindex $l 0] eq $name} { set case $l }
}
if {$case eq ""} { puts "UNDECIDED no case $name in $cases"; exit 2 }
lassign $case - words outp
set cmd [lrange $case 3 end]
set W [file normalize [file join $build tests bad $name]]
file delete -force $W; file mkdir $W
set B $build
set outp [subst -nocommands $outp]
set cmd [lmap w $cmd {subst -nocommands $w}]
set pre {}; set checker 0
while {[lindex $cmd 0] in {nopath fake undecided}} {
    switch -- [lindex $cmd 0] {
        nopath { set pre [list env PATH=/usr/bin:/bin]; set cmd [lrange $cmd 1 end] }
        fake {
            lassign $cmd - tool src
            file mkdir [file join $W bin]
            file copy -force [file join $root $src] [file join $W bin $tool]
            file attributes [file join $W bin $tool] -permissions 0755
            set pre [list env PATH=[file join $W bin]:$::env(PATH)]
            set cmd [lrange $cmd 3 end]
        }
        undecided { set checker 1; set cmd [lrange $cmd 1 end] }
    }
}
if {[lindex $cmd 0] eq "magic-draw"} {
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set script "set argv {[lrange $cmd 1 end]}; source gen/draw.tcl"
    set cmd [list sh -c "echo '$script' | magic -dnull -noconsole -rcfile $rc 2>&1 >/dev/null | grep '^orvane'; exit \${PIPESTATUS\[1\]}"]
}
cd $root
set code [catch {exec {*}$pre {*}$cmd 2>@1} out opts]
set status [expr {$code ? [lindex [dict get $opts -errorcode] end] : 0}]
# what Tcl appends to the output of a command that did not exit 0
if {$code} { regsub {\n?(child process exited abnormally|child killed: [^\n]*|child suspended: [^\n]*)$} $out {} out }
set bad {}
if {$checker} {
    # the checker's verdict: its last line that is not empty
    set errs [lrange [lsearch -all -inline -not -regexp [split $out \n] {^\s*$}] end end]
    if {$status != 2} { lappend bad "exited $status, not 2" }
    if {![string match "UNDECIDED *" [lindex $errs 0]]} { lappend bad "last line is not UNDECIDED" }
} else {
    set errs [lsearch -all -inline -regexp [split $out \n] {^orvane:}]
    if {$status == 0} { lappend bad "exited 0" }
    if {[llength $errs] != 1} { lappend bad "[llength $errs] orvane: lines" }
}
if {[llength $errs] && ![string match "*$words*" [lindex $errs 0]]} { lappend bad "error does not name '$words'" }
if {[file exists $outp]} { lappend bad "[file tail $outp] was written" }
foreach t [glob -nocomplain -directory $W *.tmp .tmp*] { lappend bad "[file tail $t] left behind" }
if {$bad ne ""} { puts "FAIL $name: [join $bad {; }] ([string range [lindex $errs 0] 0 100])"; exit 1 }
puts "PASS $name: [lindex $errs 0]"
