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
# `spicecheck T F SUBCKT WHAT`: the text T of a SPICE netlist (read from F)
# read strictly, or undecided naming WHAT and F: every line a comment, a
# continuation, a dot card or an element (a letter, then nodes); SUBCKT
# defined, every .subckt closed by .ends (a cut file is not).
proc spicecheck {t f subckt what} {
    set open ""; set found 0; set n 0
    foreach l [split $t \n] {
        incr n
        set l [string trim $l]
        if {$l eq "" || [string index $l 0] in {* +}} continue
        if {[regexp -nocase {^\.subckt\s+(\S+)} $l -> name]} {
            if {$open ne ""} { undecided "$what $f line $n: .subckt $name inside .subckt $open (no .ends)" }
            set open $name
            if {[string equal -nocase $name $subckt]} { set found 1 }
            continue
        }
        if {[regexp -nocase {^\.ends\M} $l]} {
            if {$open eq ""} { undecided "$what $f line $n: .ends without .subckt" }
            set open ""; continue
        }
        if {[regexp {^\.[A-Za-z]+\M} $l] || [regexp {^[A-Za-z][^\s]*\s+\S} $l]} continue
        undecided "$what $f line $n is not SPICE: '[string range $l 0 60]'"
    }
    if {$open ne ""} { undecided "$what $f ends inside .subckt $open (no .ends: cut short)" }
    if {!$found} { undecided "$what $f has no subcircuit $subckt" }
}
