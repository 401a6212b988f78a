# Shared by the gate's checkers (the three outcomes of tests/run.tcl):
# `undecided MSG` ends a checker that could not decide (last line
# "UNDECIDED MSG", exit 2); `textfile F WHAT [-partial]` reads a text file
# whole, or ends undecided naming WHAT and F: a file missing, unreadable or
# empty, one holding a NUL byte, or (unless -partial) one whose last line
# has no newline (cut short).
proc undecided {msg} { puts "UNDECIDED $msg"; exit 2 }
proc textfile {f what {partial ""}} {
    if {![file exists $f]} { undecided "no $what $f" }
    if {![file isfile $f] || [catch {open $f} fh]} { undecided "$what $f is not a readable file" }
    set t [read $fh]; close $fh
    if {[string trim $t] eq ""} { undecided "$what $f is empty" }
    if {[set at [string first \x00 $t]] >= 0} { undecided "$what $f holds NUL bytes (line [llength [split [string range $t 0 $at] \n]])" }
    if {$partial ne "-partial" && [string index $t end] ne "\n"} { undecided "$what $f ends in the middle of a line (cut short)" }
    return $t
}
