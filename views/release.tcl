# tclsh views/release.tcl VERSION TARGETS VERDICT OUTDIR [--tag] [ORIG=COPY...]
# A release of the library: dist/ with "Orvane release VERSION" in the
# header of every view, as OUTDIR/orvane-VERSION.tar.gz, and with --tag the
# git tag vVERSION.  Refuses (FAIL, exit 1, nothing written) unless the
# gate passed (VERDICT, written by tests/summary.tcl) and every row of
# TARGETS, figures and deliverables alike, is met on this run's results
# (tests/targets.tcl, given the ORIG=COPY substitutions of a planted fault).
# A refusal for the targets lists each open row, then ends with one line
# naming them all.  UNDECIDED (exit 2, nothing written) when VERDICT or
# TARGETS cannot be read: missing, empty, cut short, not a verdict of
# tests/summary.tcl (a dict of counts: passed, failed, unmet and
# undecided), a targets line that is not a row of six fields, or
# tests/targets.tcl stopping on it; or when tar or git stops.
set root [file dirname [file dirname [file normalize [info script]]]]
lassign $argv version tfile verdict outdir
set tag ""; set subst {}
foreach a [lrange $argv 4 end] { if {$a eq "--tag"} { set tag $a } else { lappend subst $a } }
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc refuse {msg} { puts "FAIL release refused: $msg"; exit 1 }
proc undecided {msg} { puts "UNDECIDED release: $msg"; exit 2 }
# an input: present, not empty, no NUL byte (and with -whole, a newline
# at its end: not cut in its last line)
proc input {f what {whole ""}} {
    if {![file exists $f]} { undecided "no $what $f" }
    if {![file isfile $f] || [catch {slurp $f} t]} { undecided "$what $f is not a readable file" }
    if {[string trim $t] eq ""} { undecided "$what $f is empty" }
    if {[string first \x00 $t] >= 0} { undecided "$what $f holds NUL bytes" }
    if {$whole ne "" && [string index $t end] ne "\n"} { undecided "$what $f ends in the middle of a line (cut short)" }
    return $t
}
if {[llength $argv] < 4} { undecided "usage: release.tcl VERSION TARGETS VERDICT OUTDIR \[--tag\] \[ORIG=COPY...\]" }
if {![regexp {^\d+\.\d+\.\d+$} $version]} { refuse "VERSION '$version' is not x.y.z" }
# the gate's verdict: counts by name, unmet the last tests/summary.tcl
# writes (a cut verdict lacks it); `undecided` since the gate tells
# undecided checks apart (a verdict without it counted them as failed)
set v [input $verdict "gate verdict"]
if {[catch {dict size $v} nk] || 2 * $nk != [llength $v]} { undecided "gate verdict $verdict is not a dict of counts" }
dict for {k x} $v {
    if {$k ni {passed failed undecided unmet}} { undecided "gate verdict $verdict: '[string range $k 0 40]' is not passed, failed, undecided or unmet" }
    if {![string is digit -strict $x]} { undecided "gate verdict $verdict: $k '[string range $x 0 40]' is not a count" }
}
foreach k {passed failed unmet} { if {![dict exists $v $k]} { undecided "gate verdict $verdict has no count $k (cut short?)" } }
if {[dict get $v failed] != 0} { refuse "the gate failed [dict get $v failed] checks" }
if {[dict exists $v undecided] && [dict get $v undecided] != 0} { refuse "the gate left [dict get $v undecided] checks undecided" }
# the targets: each line a comment or a row of six fields (tests/targets.tcl)
set nrow 0; set n 0
foreach line [split [input $tfile targets -whole] \n] {
    incr n
    set l [string trim $line]
    if {$l eq "" || [string index $l 0] eq "#"} continue
    if {[catch {llength $l} k] || $k != 6} { undecided "targets $tfile line $n is not a row of six fields: '[string range $l 0 60]'" }
    incr nrow
}
if {!$nrow} { undecided "targets $tfile has no row" }
set ev [file join $outdir targets.txt]
file mkdir $outdir
file delete -force $ev
if {[catch {exec tclsh [file join $root tests targets.tcl] $tfile $ev {*}$subst} err]} { undecided "tests/targets.tcl on $tfile stopped: [lindex [split $err \n] 0]" }
if {![file exists $ev]} { undecided "tests/targets.tcl wrote no $ev" }
set rows [split [string trim [slurp $ev]] \n]
if {[llength $rows] != $nrow} { undecided "$ev holds [llength $rows] rows, $tfile $nrow" }
set open {}
foreach r $rows {
    if {[catch {llength $r} k] || $k != 6 || [lindex $r 1] ni {met unmet missing}} { undecided "$ev: '[string range $r 0 60]' is not a row of tests/targets.tcl" }
    lassign $r name st m b unit ref
    if {$st ne "met"} { lappend open $name; puts "  $name ($st: $m $unit, bound $b, $ref)" }
}
if {[llength $open]} { refuse "figures not yet met ([llength $open]): [join $open {, }]" }
if {$tag eq "--tag" && ![catch {exec git -C $root rev-parse -q --verify refs/tags/v$version}]} { refuse "tag v$version exists" }
# the views, each with the version in its header
set name orvane-$version
set stage [file join $outdir $name]
file delete -force $stage
set n 0
set views [lsort [glob -nocomplain -directory [file join $root dist] */*]]
if {![llength $views]} { refuse "no view in [file join $root dist]" }
foreach f $views {
    set rel [string range $f [string length [file join $root dist]/] end]
    set t [slurp $f]
    set line "Orvane release $version"
    switch -- [file extension $f] {
        .lib    { set t "/* $line */\n$t" }
        .lef    { set t "# $line\n$t" }
        .v      { set t "// $line\n$t" }
        .md     { set i [string first \n $t]; set t "[string range $t 0 $i]\n$line\n[string range $t [expr {$i+1}] end]" }
        default { refuse "dist/$rel: no header rule for [file extension $f]" }
    }
    file mkdir [file dirname [file join $stage $rel]]
    set fh [open [file join $stage $rel] w]; puts -nonewline $fh $t; close $fh
    incr n
}
set tgz [file join $outdir $name.tar.gz]
if {[catch {exec tar -C $outdir -czf $tgz.tmp $name} err]} { file delete -force $tgz.tmp $stage; undecided "tar stopped on $stage: [lindex [split $err \n] 0]" }
file rename -force $tgz.tmp $tgz
file delete -force $stage
if {$tag eq "--tag" && [catch {exec git -C $root tag -a v$version -m "Orvane $version"} err]} { undecided "git tag v$version: [lindex [split $err \n] 0]" }
puts "PASS released $tgz ($n views)[expr {$tag eq "--tag" ? ", tagged v$version" : ""}]"
