# tclsh tests/tracked.tcl README FILELIST [ROOT]
# PASS when every tracked file (FILELIST: `git ls-files` output, paths
# relative to ROOT, by default the repository's root) lies in a folder the
# README documents (a `folder/...` path it names) or is one of the root
# files, build/ never tracked; and when no line of those files (dist/ and
# tests/fixtures/ included) names its source by a tracker number or by a
# reference document's old file name instead of the real source (a part of
# the specification, a kit file, a document by title and section; see
# ../shared/refs/INDEX.md for the documents' citation form):
#   issue-number      "issue" or "issues" followed by a number
#   issue-possessive  "the issue" followed by 's or by "asks"
#   ref-file-name     three digits, an underscore and 16 hex digits
# (The patterns below are written with character classes, so that this
# file does not match them itself.)  A FAIL names each file, line and the
# words, and the patterns they match (named in parentheses before its
# first colon).
# UNDECIDED when README or FILELIST is missing, empty or cut short (no
# newline at its end), when a line of FILELIST is no path as git prints
# one (blank, a control character, or whitespace or a quote in a name
# that is not a file under ROOT), or when a listed file cannot be read.
proc undecided {msg} { puts "UNDECIDED $msg"; exit 2 }
if {[llength $argv] < 2 || [llength $argv] > 3} { undecided "usage: tracked.tcl README FILELIST \[ROOT\]" }
lassign $argv readme list root
if {$root eq ""} { set root [file dirname [file dirname [file normalize [info script]]]] }
proc slurp {f} { set fh [open $f]; fconfigure $fh -encoding iso8859-1; set t [read $fh]; close $fh; return $t }
# an input: present, not empty, whole (written with a newline at its end)
proc input {f what} {
    if {![file exists $f]} { undecided "no $what $f" }
    if {![file isfile $f] || [catch {slurp $f} t]} { undecided "$what $f is not a readable file" }
    if {[string trim $t] eq ""} { undecided "$what $f is empty" }
    if {[set at [string first \x00 $t]] >= 0} { undecided "$what $f holds NUL bytes (line [llength [split [string range $t 0 $at] \n]])" }
    if {[string index $t end] ne "\n"} { undecided "$what $f ends in the middle of a line (cut short)" }
    return $t
}
set doc [input $readme README]
set dirs {}
foreach {- d} [regexp -all -inline {[`(]([a-z][a-z0-9_-]*)/} $doc] { if {$d ni $dirs && $d ne "build"} { lappend dirs $d } }
if {![llength $dirs]} { undecided "README $readme names no folder" }
set rootfiles {README.md Makefile .gitignore .ci/run}
set files [split [string trimright [input $list "file list"] \n] \n]
set n 0
foreach f $files {
    incr n
    # git ls-files: one path a line; it quotes a name with a control
    # character or a quote, and prints a space as it is
    if {$f eq "" || [regexp {[\x00-\x1f\x7f]} $f]
        || ([regexp {\s|^"|^/|\\} $f] && ![file isfile [file join $root $f]])} {
        undecided "file list $list line $n is no path git prints: '[string range $f 0 60]'"
    }
}
set bad {}; set inside {}
foreach f $files {
    set top [lindex [file split $f] 0]
    if {$f in $rootfiles} {
        lappend inside $f
    } elseif {[llength [file split $f]] < 2 || $top ni $dirs} {
        lappend bad $f
    } else {
        lappend inside $f
    }
}
if {[llength $bad]} { puts "FAIL [llength $bad] tracked files outside the documented folders ([join [lsort $dirs] {, }]): [join [lrange $bad 0 9] {, }]"; exit 1 }
# the patterns, case-insensitive (the words at a word's start: not "tissue")
set pats [list \
    issue-number     {\miss[u]es?\s+#?[0-9]+} \
    issue-possessive {\mthe\s+iss[u]e(?:'s|\s+asks)} \
    ref-file-name    {[0-9]{3}_[0-9a-f]{16}}]
set hits {}; set nhit 0; set labels {}
foreach f $inside {
    set p [file join $root $f]
    if {[file isdirectory $p]} continue
    if {![file exists $p]} { undecided "tracked file $p (listed in $list) does not exist" }
    if {[catch {slurp $p} t]} { undecided "tracked file $p (listed in $list) cannot be read: $t" }
    foreach {label re} $pats {
        foreach m [regexp -all -inline -indices -nocase $re $t] {
            set at [lindex $m 0]
            set line [expr {[regexp -all {\n} [string range $t 0 $at]] + 1}]
            lappend hits [list $f $line [string range $t {*}$m] $label]
            incr nhit
            if {$label ni $labels} { lappend labels $label }
        }
    }
}
if {$nhit} {
    set shown [lmap h [lsort -index 0 [lsort -index 1 -integer $hits]] {
        lassign $h f l w lab
        string cat "$f:$l \"[regsub -all {\s+} $w { }]\" \[$lab\]"
    }]
    puts "FAIL $nhit [expr {$nhit == 1 ? "place in tracked files names" : "places in tracked files name"}] a source by tracker number or old reference file name ([join $labels {, }]): [join [lrange $shown 0 19] {; }][expr {$nhit > 20 ? "; ..." : ""}]"
    exit 1
}
puts "PASS [llength $files] tracked files, all in [join [lsort $dirs] {, }] or the root files; none names a source by tracker number or old reference file name"
