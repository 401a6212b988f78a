# tclsh tests/routecheck.tcl ROUTE_METRICS_JSON
# The detailed router's own count of DRC violations, read from the flow's
# metrics: PASS when it is zero, FAIL when it is not.  UNDECIDED when the
# file is missing, is not whole JSON (a cut or an unparsable line: a count
# read from it could be any) or holds no count.
set f [lindex $argv 0]
# (one printable line: bytes of a garbled file stay out of the verdict)
proc undecided {msg} { puts "UNDECIDED [regsub -all {[^\x20-\x7e]} [regsub {^orvane: } $msg {}] ?]"; exit 2 }
if {![file isfile $f]} { undecided "no route metrics $f" }
set fh [open $f rb]; set t [read $fh]; close $fh

# JSON read through once: a token at a time (string, number, literal,
# punctuation), then the grammar over the tokens.  The error names the line.
proc jerr {msg {at -1}} {
    global t pos toks offs
    if {$at < 0} { set at [expr {$pos < [llength $toks] ? [lindex $offs $pos] : [string length $t]}] }
    set line [expr {[regexp -all \n [string range $t 0 [expr {$at - 1}]]] + 1}]
    undecided "$::f is not JSON: line $line: [string range $msg 0 80]"
}
set toks {}; set offs {}; set i 0
set re {\A\s*("(?:[^"\\\x00-\x1f]|\\["\\/bfnrt]|\\u[0-9a-fA-F]{4})*"|-?(?:0|[1-9]\d*)(?:\.\d+)?(?:[eE][+-]?\d+)?|true|false|null|NaN|-?Infinity|[][{}:,])}
while {[regexp -start $i -indices {\S} $t c]} {
    if {![regexp -start $i -indices $re $t m tok]} {
        set ch [string index $t [lindex $c 0]]
        jerr [expr {$ch eq "\"" ? "a string that does not close" : "a character that begins no JSON value: [format 0x%02x [scan $ch %c]]"}] [lindex $c 0]
    }
    lappend toks [string range $t {*}$tok]; lappend offs [lindex $tok 0]
    set i [expr {[lindex $m 1] + 1}]
}
proc jvalue {} {
    global toks pos
    set k [lindex $toks $pos]
    if {$pos >= [llength $toks]} { jerr "the text ends before its value is whole" }
    incr pos
    if {$k in {"\{" "\["}} {
        set close [expr {$k eq "\{" ? "\}" : "\]"}]
        if {[lindex $toks $pos] eq $close} { incr pos; return }
        while 1 {
            if {$k eq "\{"} {
                if {[string index [lindex $toks $pos] 0] ne "\""} { jerr "a member name expected, not '[lindex $toks $pos]'" }
                incr pos
                if {[lindex $toks $pos] ne ":"} { jerr "':' expected, not '[lindex $toks $pos]'" }
                incr pos
            }
            jvalue
            set n [lindex $toks $pos]
            if {$n eq ","} { incr pos; continue }
            if {$n eq $close} { incr pos; return }
            if {$pos >= [llength $toks]} { jerr "the text ends before its '$k' closes" }
            jerr "',' or '$close' expected, not '$n'"
        }
    }
    if {$k in {"\}" "\]" : ,}} { incr pos -1; jerr "a value expected, not '$k'" }
}
set pos 0
jvalue
if {$pos < [llength $toks]} { jerr "more after the value" }

if {![regexp {"detailedroute__route__drc_errors":\s*(\d+)} $t -> n]} { undecided "no final router DRC count in $f" }
regexp {"detailedroute__route__wirelength":\s*(\d+)} $t -> wl
if {$n != 0} { puts "FAIL the router left $n DRC violations"; exit 1 }
puts "PASS router: 0 DRC violations, [expr {[info exists wl] ? $wl : "?"}] um of wire"
