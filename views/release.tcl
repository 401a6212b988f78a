# tclsh views/release.tcl VERSION TARGETS VERDICT OUTDIR [--tag] [ORIG=COPY...]
# A release of the library: dist/ with "Orvane release VERSION" in the
# header of every view, as OUTDIR/orvane-VERSION.tar.gz, and with --tag the
# git tag vVERSION.  Refuses (FAIL, exit 1, nothing written) unless the
# gate passed (VERDICT, written by tests/summary.tcl) and every row of
# TARGETS, figures and deliverables alike, is met on this run's results
# (tests/targets.tcl, given the ORIG=COPY substitutions of a planted fault).
# A refusal for the targets lists each open row, then ends with one line
# naming them all.
set root [file dirname [file dirname [file normalize [info script]]]]
lassign $argv version tfile verdict outdir
set tag ""; set subst {}
foreach a [lrange $argv 4 end] { if {$a eq "--tag"} { set tag $a } else { lappend subst $a } }
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc refuse {msg} { puts "FAIL release refused: $msg"; exit 1 }
if {![regexp {^\d+\.\d+\.\d+$} $version]} { refuse "VERSION '$version' is not x.y.z" }
if {![file exists $verdict]} { refuse "no gate verdict $verdict (run make test)" }
set v [slurp $verdict]
if {[dict get $v failed] != 0} { refuse "the gate failed [dict get $v failed] checks" }
set ev [file join $outdir targets.txt]
file mkdir $outdir
if {[catch {exec tclsh [file join $root tests targets.tcl] $tfile $ev {*}$subst} err]} { refuse "targets: $err" }
set open {}
foreach r [split [string trim [slurp $ev]] \n] {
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
foreach f [lsort [glob -directory [file join $root dist] */*]] {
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
exec tar -C $outdir -czf $tgz.tmp $name
file rename -force $tgz.tmp $tgz
file delete -force $stage
if {$tag eq "--tag"} { exec git -C $root tag -a v$version -m "Orvane $version" }
puts "PASS released $tgz ($n views)[expr {$tag eq "--tag" ? ", tagged v$version" : ""}]"
