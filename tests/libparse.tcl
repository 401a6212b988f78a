# tests/libparse.tcl -- a small Liberty reader for the checks (written
# apart from views/liberty.tcl, so that a check reads what a tool reads).
# lib::parse TEXT -> list of groups {type name attrs children}: attrs a
# dict of simple (`a : v;`) and complex (`a (v, ...);`) attributes,
# children the nested groups.  Comments and line continuations go first
# (an error still names the line of the file).  It is strict:
# a statement it does not understand, a simple attribute that is not one
# word or one quoted string (up to its ';' or the end of its line), a
# complex one or a group name that is not a comma-separated list, a brace
# that closes no group or a group left open raise an error "Liberty line
# N: ...", which a check reports as undecided (never a pass, never a fault).
namespace eval lib {}

proc lib::parse {text} {
    set out ""; set p 0
    while {[regexp -start $p -indices {/\*.*?\*/} $text m]} {
        lassign $m a b
        append out [string range $text $p [expr {$a - 1}]] [string repeat \n [regexp -all \n [string range $text $a $b]]]
        set p [expr {$b + 1}]
    }
    append out [string range $text $p end]
    # where each continuation's newline was, in the text without them
    set k 0
    set ::lib::conts [lmap c [regexp -all -inline -indices {\\\n} $out] {expr {[lindex $c 0] - [incr k] + 1}}]
    set text [string map [list \\\n " "] $out]
    set pos 0
    lindex [lib::body $text pos {}] 0
}

# The error of a statement at pos: its line and its first characters
# (what is not printable shown as ?).
proc lib::err {text pos msg} {
    set line [expr {[regexp -all \n [string range $text 0 [expr {$pos - 1}]]] + [lsearch -bisect -integer $::lib::conts [expr {$pos - 1}]] + 2}]
    set at [regsub -all {[^\x20-\x7e]} [string range $text $pos [expr {$pos + 40}]] ?]
    return -code error -errorcode {ORVANE LIBERTY} "Liberty line $line: $msg: '$at'"
}

# Reads statements from pos up to the brace that closes the group opened
# at `open` (the top level, open {}: up to the end of the text).
proc lib::body {text posvar open} {
    upvar $posvar pos
    set groups {}; set attrs [dict create]
    set n [string length $text]
    # one value: a quoted string or a word
    set item {"[^"]*"|[^\s,"(){};]+}
    while 1 {
        if {![regexp -start $pos -indices {\S} $text m]} {
            set pos $n
            if {$open ne ""} { lib::err $text $open "group not closed before the end of the text" }
            break
        }
        set pos [lindex $m 0]
        if {[string index $text $pos] eq "\}"} {
            if {$open eq ""} { lib::err $text $pos "a brace that closes no group" }
            incr pos; break
        }
        if {![regexp {^([A-Za-z_][\w.]*)\s*} [string range $text $pos [expr {$pos + 200}]] all key]} {
            lib::err $text $pos "not a Liberty statement"
        }
        set at $pos
        incr pos [string length $all]
        set c [string index $text $pos]
        if {$c eq ":"} {
            # one value, up to its ';' or the end of its line
            if {![regexp -start $pos -indices "\\A:\[ \t\]*($item)(?:\\s*;|\[ \t\]*(?=\n)|\[ \t\]*\$)" $text m vi]} {
                lib::err $text $at "attribute '$key' is not one value"
            }
            dict set attrs $key [string trim [string range $text {*}$vi] " \t\n\""]
            set pos [expr {[lindex $m 1] + 1}]
        } elseif {$c eq "("} {
            set e [string first ")" $text $pos]
            if {$e < 0} { lib::err $text $at "'$key (' not closed" }
            set args [string range $text [expr {$pos + 1}] [expr {$e - 1}]]
            if {![regexp "^\\s*(?:(?:$item)\\s*(?:,\\s*(?:$item)\\s*)*)?\$" $args]} { lib::err $text $at "'$key (...)' is not a list of values" }
            set pos [expr {$e + 1}]
            set pos [expr {[regexp -start $pos -indices {\S} $text m] ? [lindex $m 0] : $n}]
            if {[string index $text $pos] eq "\{"} {
                incr pos
                lassign [lib::body $text pos $at] kids kattrs
                lappend groups [list $key [string trim $args " \""] $kattrs $kids]
            } elseif {[string index $text $pos] eq ";"} {
                # complex attribute: values ("..", ".."), index_1 (".."), ...
                dict set attrs $key [lmap v [regexp -all -inline {"[^"]*"|[^,\s"]+} $args] {string trim $v \"}]
                incr pos
            } else {
                lib::err $text $at "'$key (...)' followed by neither '\{' nor ';'"
            }
        } else {
            lib::err $text $at "'$key' followed by neither ':' nor '('"
        }
    }
    list $groups $attrs
}

# The groups of `type` (and name, if given) among children.
proc lib::find {children type {name *}} {
    lmap g $children { expr {[lindex $g 0] eq $type && [string match $name [lindex $g 1]] ? $g : [continue]} }
}
# A table group's values as rows (by index_1) of numbers.
proc lib::rows {g} { lmap r [dict get [lindex $g 2] values] { lmap v [split $r ,] { string trim $v } } }
# A cell's per-state leakage: {bits value ...}, bits the levels of `inputs`
# in that order (from each leakage_power group's `when`, a product of pins
# and negated pins); empty when the cell or its groups are absent.
proc lib::leakage {tops cell inputs} {
    set out [dict create]
    foreach libg [lib::find $tops library] {
        foreach c [lib::find [lindex $libg 3] cell] {
            if {[string trim [lindex $c 1] \"] ne $cell} continue
            foreach g [lib::find [lindex $c 3] leakage_power] {
                set a [lindex $g 2]
                if {![dict exists $a when] || ![dict exists $a value]} continue
                set lv [dict create]
                foreach t [split [string trim [dict get $a when] \"] &] {
                    set t [string trim $t]
                    if {[string index $t 0] eq "!"} { dict set lv [string range $t 1 end] 0 } else { dict set lv $t 1 }
                }
                if {[lsort [dict keys $lv]] ne [lsort $inputs]} continue
                dict set out [join [lmap p $inputs {dict get $lv $p}] ""] [dict get $a value]
            }
        }
    }
    return $out
}
