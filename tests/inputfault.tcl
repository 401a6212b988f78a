# tclsh tests/inputfault.tcl MODE RESULTS CHECK/ITEM NAME DIR INPUT [OUTPUT...]
# A check run again on a removed or garbled input, which it must answer
# UNDECIDED naming that input (tests/run.tcl --expect-undecided, recorded as
# RESULTS/fault-input/NAME).  The check's command and ORV_* environment are
# those tests/run.tcl recorded for CHECK/ITEM in this run (ITEM.cmd);
# INPUT, a path as it stands there (a word, after `=`, or an ORV_* value)
# or a file in a folder that stands there, is replaced by a copy in DIR
# (build/faults/input/NAME; the folder by one of links to its other files):
#   remove    a path that does not exist
#   truncate  the first half of its bytes (cut wherever it falls)
#   junk      a line no reader takes inserted at its middle line
#   nul       a line of NUL and 0xFF bytes inserted at its middle line
# Where the format has comments, the copy's first line says it is a
# deliberate test bug; DIR/DELIBERATE-TEST-BUG.txt says so for every mode
# (a removed file, a GDS, a JSON or a Tcl dict have no comment).  Each
# OUTPUT path of the command goes to DIR too, so that the run writes
# nothing of the check's own.  A case that cannot be planted (no recorded
# command, INPUT not in it, an input to garble that is absent) is recorded
# FAIL: a planted case must run.
set here [file dirname [file normalize [info script]]]
source [file join $here result.tcl]
lassign $argv mode resdir ci name dir input
set outputs [lrange $argv 6 end]
proc cannot {msg} {
    global resdir name
    result $resdir fault-input $name FAIL 0 "not planted: $msg"
    puts "orvane: FAIL  fault-input  $name: not planted: $msg"
    exit 0
}
if {$mode ni {remove truncate junk nul}} { cannot "mode '$mode' is not remove, truncate, junk or nul" }
lassign [split $ci /] check item
set cf [file join $resdir $check $item.cmd]
if {![file exists $cf]} { cannot "no recorded command $cf (did $ci run?)" }
set fh [open $cf]; set rec [read $fh]; close $fh
if {[catch {dict get $rec cmd} cmd] || [catch {dict get $rec env} envs]} { cannot "$cf is not a recorded command" }

file delete -force $dir; file mkdir $dir
set copy [file join $dir [file tail $input]]
# comment syntax by extension (no header for formats without comments)
set lead [dict create .spice "* " .cir "* " .cdl "* " .lib "/* " .v "// " .lef "# " .sdc "# " .tcl "# " .md "<!-- "]
set tail [dict create .lib " */" .md " -->"]
set ext [file extension $input]
set note "deliberate test bug: $input of $ci [dict get {remove removed truncate {truncated to half its bytes} junk {given an unparsable line at its middle} nul {given a line of NUL and 0xFF bytes at its middle}} $mode]"
set fh [open [file join $dir DELIBERATE-TEST-BUG.txt] w]; puts $fh "$note (tests/inputfault.tcl)"; close $fh
if {$mode ne "remove"} {
    if {![file isfile $input]} { cannot "$input is not a file of this run" }
    set fh [open $input rb]; set data [read $fh]; close $fh
    if {[string length $data] < 2} { cannot "$input is too short to garble" }
    switch -- $mode {
        truncate { set data [string range $data 0 [expr {[string length $data] / 2 - 1}]] }
        junk - nul {
            set lines [split $data \n]
            set mid [expr {[llength $lines] / 2}]
            set bad [expr {$mode eq "junk" ? "@@ deliberate test bug: an unparsable line @@" : "\x00\xff\x00\xff deliberate test bug \x00\xff"}]
            set data [join [linsert $lines $mid $bad] \n]
        }
    }
    set head ""
    if {[dict exists $lead $ext]} { set head "[dict get $lead $ext]$note[expr {[dict exists $tail $ext] ? [dict get $tail $ext] : ""}]\n" }
    set fh [open $copy wb]; puts -nonewline $fh [encoding convertto iso8859-1 $head]$data; close $fh
}
# INPUT and each OUTPUT replaced where it stands as a whole path
proc swap {word from to} {
    regsub -all "(^|=|\\s)[string map {. \\. + \\+ * \\* ? \\? ( \\( ) \\) [ \\[ ] \\] \{ \\\{ \} \\\} $ \\$ ^ \\^ | \\|} $from](?=$|=|\\s)" $word "\\1$to"
}
set found 0
set pairs [list $input $copy]
foreach o $outputs { lappend pairs $o [file join $dir out.[file tail $o]] }
set new {}
foreach w $cmd {
    set w0 $w
    foreach {a b} $pairs { set w [swap $w $a $b] }
    if {$w ne $w0 && [swap $w0 $input $copy] ne $w0} { set found 1 }
    lappend new $w
}
foreach k [array names ::env ORV_*] { unset ::env($k) }
dict for {k v} $envs {
    set v0 $v
    foreach {a b} $pairs { set v [swap $v $a $b] }
    if {[swap $v0 $input $copy] ne $v0} { set found 1 }
    set ::env($k) $v
}
# INPUT inside a folder the command names: the folder is given as a copy
# of its own (links to each of its files, the folders on the way to INPUT
# made anew), INPUT in it removed or garbled
if {!$found} {
    set top $input
    while {[set up [file dirname $top]] ne $top && $up ne "."} {
        set top $up
        set hit 0
        foreach w [concat $cmd [dict values $envs]] { if {[swap $w $top X] ne $w} { set hit 1 } }
        if {$hit} break
    }
    if {!$hit || ![file isdirectory $top]} { cannot "$input is not in the command of $ci, nor a folder that holds it" }
    set over [file join $dir [file tail $top]]
    set rel [lrange [file split $input] [llength [file split $top]] end]
    set from $top; set to $over
    foreach part $rel {
        file mkdir $to
        foreach e [glob -nocomplain -tails -directory $from * .*] {
            if {$e in {. ..} || $e eq $part} continue
            file link -symbolic [file join $to $e] [file normalize [file join $from $e]]
        }
        set from [file join $from $part]; set to [file join $to $part]
    }
    if {$mode ne "remove"} { file rename $copy $to }
    set pairs [lreplace $pairs 0 1 $top $over]
    set new [lmap w $cmd {foreach {a b} $pairs { set w [swap $w $a $b] }; set w}]
    dict for {k v} $envs { foreach {a b} $pairs { set v [swap $v $a $b] }; set ::env($k) $v }
}
# an output folder (ORV_OUT) is made, as the check's own rule makes it
foreach o $outputs { if {[file isdirectory $o]} { file mkdir [file join $dir out.[file tail $o]] } }
# undecided, naming the damaged input (its folder's name is the case's)
exec tclsh [file join $here run.tcl] $resdir fault-input $name --expect-undecided [string map {. \\.} $name/] -- {*}$new >@stdout 2>@stderr
