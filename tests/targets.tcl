# tclsh tests/targets.tcl TARGETS OUT [ORIG=COPY...]
# Evaluates the targets table (tests/cases/targets.txt) on this run's
# results.  Writes OUT, one Tcl list per row: name status measured bound
# unit reference, status met, unmet or missing (a figure that could not be
# computed: its result file is absent or lacks the key).  Paths in the
# table are relative to the repository root; ORIG=COPY reads COPY wherever
# the table names ORIG (a planted fault's damaged copy).  A min or max is
# taken over the files of this run only: those `make test` lists in
# build/results/gate.files (a file an earlier `make` left, of a cell this
# run did not build or sweep, is not read); without that list it is not
# computed.
set root [file dirname [file dirname [file normalize [info script]]]]
set tfile [lindex $argv 0]; set out [lindex $argv 1]
set subst {}
foreach a [lrange $argv 2 end] {
    if {![regexp {^([^=]+)=(.+)$} $a -> o c]} { puts stderr "orvane: targets: '$a' is not ORIG=COPY"; exit 1 }
    dict set subst $o $c
}
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
# a file the table names (relative to the root), or its planted copy
proc path {p} {
    global root subst
    if {[dict exists $subst $p]} { return [dict get $subst $p] }
    file join $root $p
}
# this run's result files (root-relative paths), as the gate listed them
proc thisrun {} {
    global thisrun
    if {![info exists thisrun]} {
        set f [path build/results/gate.files]
        if {![file exists $f]} { error "no list of this run's result files $f (make test writes it)" }
        set thisrun [lsearch -all -inline -not [split [slurp $f] \n] {}]
        if {![llength $thisrun]} { error "the list of this run's result files $f is empty" }
    }
    return $thisrun
}
proc kitarea {cell} {
    set lef [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]
    set txt [slurp $lef]
    set at [string first "MACRO $cell\n" $txt]
    if {$at < 0 || ![regexp -start $at {SIZE ([0-9.]+) BY ([0-9.]+)} $txt -> w h]} { error "no kit cell $cell in $lef" }
    expr {$w * $h}
}
# a deliverable's views: of each cell (rca8:CLASS names the macro this
# run chose for CLASS), the views this run lacks: its MACRO in the LEF, its
# cell in each corner's Liberty, its module in the Verilog, its datasheet
set VIEWS {build/views/orvane.lef build/views/orvane_typ_1p20V_25C.lib build/views/orvane_slow_1p08V_125C.lib
           build/views/orvane_fast_1p32V_m40C.lib build/views/orvane.v}
proc view_text {p} {
    global vcache
    if {![info exists vcache($p)]} { set f [path $p]; set vcache($p) [expr {[file exists $f] ? [slurp $f] : ""}] }
    return $vcache($p)
}
proc unbuilt {cells} {
    global VIEWS
    set n 0
    foreach c $cells {
        if {[regexp {^rca8:(\w+)$} $c -> cls]} {
            set ch [path build/rca8/$cls/choice]
            if {![file exists $ch] || [catch {dict get [slurp $ch] macro} c]} { incr n [expr {[llength $VIEWS] + 1}]; continue }
        }
        foreach v $VIEWS {
            set t [view_text $v]
            set re [switch -- [file extension $v] {
                .lef { string cat "\nMACRO $c\n.*?\nEND $c\n" }
                .lib { string cat "\n\\s*cell \\(\"?$c\"?\\) \\x7b" }
                .v   { string cat "\nmodule $c\\M" }
            }]
            if {![regexp $re $t]} { incr n }
        }
        set ds [path build/datasheets/$c.md]
        if {![file exists $ds] || ![string match "# $c*" [slurp $ds]]} { incr n }
    }
    return $n
}
# result files (DIR/ITEM.res) absent or not PASS
proc verdicts {dir items} {
    set n 0
    foreach i $items {
        set f [path $dir/$i.res]
        if {![file exists $f] || [lindex [slurp $f] 0] ne "PASS"} { incr n }
    }
    return $n
}
# keys a result dict lacks (all of them when the file is absent)
proc keyed {file keys} {
    set f [path $file]
    set d [expr {[file exists $f] ? [slurp $f] : ""}]
    if {[catch {dict size $d}]} { set d {} }
    set n 0
    foreach k $keys { if {![dict exists $d $k] || ![string is double -strict [dict get $d $k]]} { incr n } }
    return $n
}
# a Yosys techmap: 0 when FILE holds a module mapping CELLTYPE
# (techmap_celltype) onto a cell of this run's LEF
proc techmap {file celltype} {
    set f [path $file]
    if {![file exists $f]} { return 1 }
    set t [slurp $f]
    set types {}
    foreach {- ts} [regexp -all -inline {techmap_celltype\s*=\s*"([^"]*)"} $t] { lappend types {*}$ts }
    if {$celltype ni $types} { return 1 }
    set lef [view_text build/views/orvane.lef]
    foreach {- c} [regexp -all -inline {\m(orv_\w+)\s+\w+\s*\(} $t] { if {[string first "\nMACRO $c\n" $lef] >= 0} { return 0 } }
    return 1
}
# cells a routed netlist does not instantiate
proc unplaced {netlist cells} {
    set f [path $netlist]
    set t [expr {[file exists $f] ? [slurp $f] : ""}]
    set n 0
    foreach c $cells { if {![regexp "\\m$c\\s+\[\\w\\\\\]" $t]} { incr n } }
    return $n
}
# a quantity: {min FILES EXPR}, {max FILES EXPR}, {kitlef CELL...} or a
# deliverable's count (unbuilt, verdicts, keyed, techmap, unplaced)
proc quantity {q} {
    global root
    switch -- [lindex $q 0] {
        min - max {
            set sign [expr {[lindex $q 0] eq "max" ? -1 : 1}]
            lassign $q - pat ex
            global subst
            set rel [lmap f [glob -nocomplain -directory $root $pat] {string range $f [string length $root/] end}]
            foreach o [dict keys $subst] { if {[string match $pat $o] && $o ni $rel} { lappend rel $o } }
            set mine [thisrun]
            set rel [lmap f $rel {expr {$f in $mine ? $f : [continue]}}]
            set files [lmap f [lsort $rel] {path $f}]
            if {![llength $files]} { error "no result file $pat of this run" }
            set best ""
            foreach f $files {
                set d [slurp $f]
                if {[catch {dict size $d}]} { error "$f is not a result dict" }
                set v [apply [list d "dict with d {expr {$ex}}"] $d]
                if {$best eq "" || $sign * $v < $sign * $best} { set best $v }
            }
            return $best
        }
        kitlef   { return [tcl::mathop::+ {*}[lmap c [lrange $q 1 end] {kitarea $c}]] }
        unbuilt  { return [unbuilt [lrange $q 1 end]] }
        verdicts { return [verdicts [lindex $q 1] [lindex $q 2]] }
        keyed    { return [keyed [lindex $q 1] [lrange $q 2 end]] }
        techmap  { return [techmap [lindex $q 1] [lindex $q 2]] }
        unplaced { return [unplaced [lindex $q 1] [lrange $q 2 end]] }
        default  { error "unknown quantity '[lindex $q 0]'" }
    }
}
set rows {}
foreach line [split [slurp $tfile] \n] {
    if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} continue
    if {[catch {llength $line} n] || $n != 6} { puts stderr "orvane: bad target row in $tfile: $line"; exit 1 }
    lassign $line name q op b unit ref
    if {$op ni {<= >=}} { puts stderr "orvane: target $name: op '$op' is not <= or >="; exit 1 }
    set st missing; set m ""; set bound ""
    if {[catch {
        set m [quantity $q]
        set bound [expr {[llength $b] == 1 ? $b : [lindex $b 0] * [quantity [lindex $b 1]]}]
        set st [expr {[expr "\$m $op \$bound"] ? "met" : "unmet"}]
    } err]} { set m $err }
    lappend rows [list $name $st $m $bound $unit $ref]
}
file mkdir [file dirname $out]
set fh [open $out.tmp w]; foreach r $rows { puts $fh $r }; close $fh
file rename -force $out.tmp $out
