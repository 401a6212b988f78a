# tclsh tests/spec.tcl TABLE BUILD [--planted ROW] [ORIG=COPY ...]
# The values the specification and the kit fix (TABLE, tests/cases/spec.txt:
# one row per value with its source) against the values the flow really
# uses, read where it uses them: the Liberty headers and pins, this run's
# ngspice decks, the Makefile and the ORFS configs, the SDC files,
# tech/slice.tcl, the schematic netlists, the LEF, the block STA's record of
# its corners.
# A row fails when a value read differs from the table's.  A probe that
# cannot read (a missing, empty or unparsable file, an SDC cut short) or
# reads nothing leaves its row undecided: never a pass, never a zero.
# ORIG=COPY: read COPY wherever a probe names ORIG (a damaged copy, ORIG as
# the table spells it after substitution).
# --planted ROW: the run of a planted fault, whose verdict is FAIL (caught)
# only when ROW and no other row fails and every row was read; PASS "not
# caught" when every row was read but the failures are others.
# Prints one line per failing or undecided row, then one verdict line
# (tests/run.tcl): PASS exit 0; FAIL exit 1 (a row differs); UNDECIDED
# exit 2 (no row differs, but some could not be read).
set root [file dirname [file dirname [file normalize [info script]]]]
set args $argv
set planted ""
if {[set i [lsearch -exact $args --planted]] >= 0} {
    set planted [lindex $args $i+1]; set args [lreplace $args $i $i+1]
}
lassign $args table build
set SUBST [dict create]
foreach a [lrange $args 2 end] { lassign [split $a =] o c; dict set SUBST $o $c }
proc fail {msg} { puts "FAIL $msg"; exit 1 }
proc undecided {msg} { puts "UNDECIDED $msg"; exit 2 }
# (files are read once: several probes read the same Liberty)
proc slurp {f} {
    if {![info exists ::SLURP($f)]} { set fh [open $f]; set ::SLURP($f) [read $fh]; close $fh }
    return $::SLURP($f)
}
# the file a probe reads: its damaged copy where one is given
proc src {f} { expr {[dict exists $::SUBST $f] ? [dict get $::SUBST $f] : $f} }
proc need {f} {
    set s [src $f]
    if {![file exists $s]} { return -code error "no file $s" }
    if {[file size $s] == 0} { return -code error "file $s is empty" }
    return $s
}
proc files {pattern} {
    set fs [lsort [glob -nocomplain -- $pattern]]
    if {![llength $fs]} { return -code error "no file matches $pattern" }
    return $fs
}
proc rel {f} { string map [list $::root/ ""] $f }
proc num {v} { string is double -strict $v }
# the corner part of a Liberty file's name (sg13g2_stdcell_typ_1p20V_25C.lib,
# orvane_typ_1p20V_25C.lib -> typ_1p20V_25C); any other name as it is
proc libcorner {f} { regsub {^(?:sg13g2_stdcell|orvane)_(.*)\.lib$} [file tail $f] {\1} }

# --- readers: each returns {label value ...} ---------------------------------

# A Liberty file's library-level attribute (`name`), an operating
# condition's (`opcond.voltage`), a voltage map (`voltage_map.VDD`), a
# template's index (`template.NAME.index_1`), or every input pin's
# max_transition (`pins.max_transition`).  FILES and ATTRS may be lists.
proc rd_lib {files attrs} {
    set out {}
    foreach f $files {
        set t [slurp [need $f]]
        set head [string range $t 0 [expr {[string first "\n  cell (" $t] - 1}]]
        regsub -all {/\*.*?\*/} $head "" head
        foreach a $attrs {
            set lab "[rel $f] $a"
            set n0 [llength $out]
            switch -glob -- $a {
                opcond.* {
                    set k [string range $a 7 end]
                    set re [string map [list K $k] {operating_conditions\s*\([^)]*\)\s*\{[^\}]*\mK\s*:\s*([^;]+);}]
                    if {[regexp $re $head -> v]} { lappend out $lab [string trim $v] }
                }
                voltage_map.* {
                    set k [string range $a 12 end]
                    set re [string map [list K $k] {voltage_map\s*\(\s*K\s*,\s*([^)\s]+)\s*\)}]
                    if {[regexp $re $head -> v]} { lappend out $lab $v }
                }
                template.* {
                    lassign [split $a .] - name idx
                    set re [string map [list N $name] {_template\s*\(\s*N\s*\)\s*\{([^\}]*)\}}]
                    if {[regexp $re $head -> body] && [regexp [string map [list I $idx] {\mI\s*\(\s*"([^"]*)"}] $body -> v]} {
                        lappend out $lab [lmap x [split $v ,] {string trim $x}]
                    }
                }
                pins.* {
                    # line by line: cell, pin, its direction, the attribute
                    set k [string range $a 5 end]
                    set cell ""; set pin ""; set dir ""
                    foreach l [split $t \n] {
                        if {[regexp {^\s*cell\s*\(\s*"?([^")]+)"?\s*\)} $l -> cell]} { set pin ""
                        } elseif {[regexp {^\s*pin\s*\(\s*"?([^")]+)"?\s*\)} $l -> pin]} { set dir ""
                        } elseif {[regexp {^\s*direction\s*:\s*(\w+)} $l -> dir]} {
                        } elseif {$pin ne "" && $dir eq "input" && [regexp "^\\s*$k\\s*:\\s*(\[^;\]+);" $l -> v]} {
                            lappend out "[rel $f] $cell/$pin $k" [string trim $v]
                        }
                    }
                }
                default {
                    if {[regexp "(?n)^\\s*$a\\s*:\\s*(\[^;\]+);" $head -> v]} { lappend out $lab [string trim $v " \""] }
                }
            }
            # an attribute a file lacks is a value that is not right
            if {[llength $out] == $n0} { lappend out $lab none }
        }
    }
    return $out
}

# ngspice decks: .temp, the model section (.lib cornerMOSlv.lib SECTION),
# every supply source's value (V sources named Vdd*, Vdut*, Vaux*, Vhi*),
# the extraction each deck's cell netlist comes from (the technology its
# Magic ext2spice header names), and the .meas thresholds as a percentage
# of the supply: meas50 (trig/targ of the d_ delays), meas20 / meas80 (the
# a_ / b_ transition points).
proc rd_deck {pattern qty} {
    set out {}
    foreach f [files $pattern] {
        set t [slurp [src $f]]
        set lab "[rel $f] $qty"
        set n0 [llength $out]
        set vdd [lmap {- v} [regexp -all -inline -line -nocase {^V(?:dd|dut|aux|hi)\w*\s+\S+\s+0\s+(?:dc\s+)?([-+0-9.eE]+)\s*$} $t] {set v}]
        switch -- $qty {
            temp { foreach {- v} [regexp -all -inline -line {^\.temp\s+(\S+)} $t] { lappend out $lab $v } }
            lib  { foreach {- v} [regexp -all -inline -line -nocase {^\.lib\s+\S*cornerMOSlv\.lib\s+(\S+)} $t] { lappend out $lab $v } }
            supply { foreach v $vdd { lappend out $lab $v } }
            rc {
                foreach {- inc} [regexp -all -inline -line {^\.include\s+(\S+)} $t] {
                    if {[string match *sg13g2_stdcell* $inc]} continue
                    set h [string range [slurp [need $inc]] 0 400]
                    lappend out "$lab [rel $inc]" [expr {[regexp {technology:\s*(\S+)} $h -> tech] ? "magic:$tech" : "none"}]
                }
            }
            meas50 - meas20 - meas80 {
                if {[llength [lsort -unique $vdd]] != 1} { return -code error "[rel $f]: [llength [lsort -unique $vdd]] supply values" }
                set v0 [lindex $vdd 0]
                set pat [dict get {meas50 {^\.meas\s+tran\s+d_\S+\s+trig\s+\S+\s+val=(\S+).*\starg\s+\S+\s+val=(\S+)}
                                   meas20 {^\.meas\s+tran\s+a_\S+\s+when\s+\S+=(\S+)}
                                   meas80 {^\.meas\s+tran\s+b_\S+\s+when\s+\S+=(\S+)}} $qty]
                set ng [expr {$qty eq "meas50" ? 2 : 1}]
                set ms [regexp -all -inline -line $pat $t]
                for {set k 0} {$k < [llength $ms]} {incr k [expr {$ng + 1}]} {
                    foreach v [lrange $ms $k+1 $k+$ng] { lappend out $lab [format %.6g [expr {100.0 * $v / $v0}]] }
                }
            }
            default { return -code error "deck reader has no quantity '$qty'" }
        }
        # a deck without the quantity is not right either
        if {[llength $out] == $n0} { lappend out $lab none }
    }
    return $out
}

# A make variable as a makefile assigns it (VAR = / := / ?= / +=, with or
# without export): its words; `lib` gives the corner part of each Liberty
# it names (orvane_typ_1p20V_25C.lib -> typ_1p20V_25C), `base` file names.
proc rd_mk {file var {form words}} {
    set out {}
    foreach {- v} [regexp -all -inline -line "^\\s*(?:export\\s+)?$var\\s*\[:?+\]?=\\s*(.*)\$" [slurp [need $file]]] {
        set w [regexp -all -inline {\S+} $v]
        switch -- $form {
            lib   { set w [lmap x $w {libcorner $x}] }
            base  { set w [lmap x $w {file tail $x}] }
        }
        lappend out "[rel $file] $var" $w
    }
    return $out
}

# A Tcl script's `set VAR VALUE`.
proc rd_tclvar {file var} {
    set out {}
    foreach {- v} [regexp -all -inline -line "^\\s*set\\s+$var\\s+(.+?)\\s*(?:;.*)?\$" [slurp [need $file]]] {
        lappend out "[rel $file] $var" [string trim $v "{}"]
    }
    return $out
}

# The slice template's parameters (tech/slice.tcl), read as the generator
# reads them; several keys give one list.
proc rd_slice {args} {
    set i [interp create]
    $i eval [list source [need [file join $::root tech slice.tcl]]]
    set v [lmap k $args { $i eval [list dict get [$i eval {set orv::T}] $k] }]
    interp delete $i
    list "tech/slice.tcl [join $args /]" $v
}

# A bench corner as the benches and the characterizer read it
# (orv::corner of bench/lib.tcl).
proc rd_corner {name key} {
    set i [interp create]
    $i eval [list source [file join $::root bench lib.tcl]]
    set v [dict get [$i eval [list orv::corner $name]] $key]
    interp delete $i
    list "bench/lib.tcl corner $name $key" $v
}

# A section of the kit's model library (.LIB NAME): its name, if present.
proc rd_modelsec {file name} {
    if {[regexp -line -nocase "^\\.lib\\s+$name\\s*\$" [slurp [need $file]]]} { return [list "[file tail $file] .LIB" $name] }
    return {}
}

# Devices of schematic netlists: every transistor's model or drawn L (um).
proc rd_netlist {pattern qty} {
    set out {}
    foreach f [files $pattern] {
        set n0 [llength $out]
        foreach l [split [slurp [src $f]] \n] {
            if {![regexp {^[XM](\S+)\s+(?:\S+\s+){4}(sg13\w+)\s+(.*)$} $l -> dev model rest]} continue
            switch -- $qty {
                model { lappend out "[rel $f] $dev" $model }
                l { if {[regexp {\ml=([0-9.eE+-]+)u\M} $rest -> L]} { lappend out "[rel $f] $dev l" $L } else { lappend out "[rel $f] $dev l" none } }
            }
        }
        if {[llength $out] == $n0} { lappend out "[rel $f] devices" none }
    }
    return $out
}

# LEF: every macro's height (SIZE w BY h), or a SITE's size {w h}.
proc rd_lef {file qty {name ""}} {
    set out {}; set in ""
    foreach l [split [slurp [need $file]] \n] {
        if {[regexp {^\s*(MACRO|SITE)\s+(\S+)\s*$} $l -> kind in]} { set in "$kind $in"; continue }
        if {[regexp {^\s*END\s+(\S+)} $l -> e] && $e eq [lindex $in 1]} { set in ""; continue }
        if {![regexp {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $l -> w h]} continue
        if {$qty eq "height" && [lindex $in 0] eq "MACRO"} { lappend out "[rel $file] [lindex $in 1] height" $h }
        if {$qty eq "site" && $in eq "SITE $name"} { lappend out "[rel $file] SITE $name" [list $w $h] }
    }
    return $out
}

# SDC, read by a Tcl interpreter that knows the commands the flow's SDC
# files use: per clock its period, per port (or port set) its input or
# output delay, input transition and load, and the timing derates (1.0,
# named as such, when none is set); current_design and
# set_propagated_clock are read as they are (no value to compare).  Any
# other command is refused, never skipped unseen: `refused` gives each with
# its line (none refused: "none"); its name must be an SDC command's, any
# other word (a garbled line) is an error.  The specification (CI,
# Acceptance) sets no fanout limit, clock uncertainty, clock transition or
# latency, driving cell or units: set_max_fanout, set_clock_uncertainty,
# set_clock_transition, set_clock_latency, set_driving_cell and set_units
# are refused (tests/cases/spec.txt, sdc-commands).  A file that does not
# end with a newline was cut short: an error.
proc rd_sdc {file qty} {
    set f [need $file]
    set text [slurp $f]
    if {[string index $text end] ne "\n"} { return -code error "$f ends mid-line (no final newline: cut short?)" }
    set i [interp create -safe]
    foreach c {current_design set_propagated_clock} { $i alias $c sdc_ignore }
    $i alias get_ports sdc_objs port
    $i alias get_pins sdc_objs pin
    $i alias get_clocks sdc_objs clock
    $i alias all_inputs sdc_all inputs
    $i alias all_outputs sdc_all outputs
    $i alias all_clocks sdc_all clocks
    $i alias delete_from_list sdc_minus
    $i alias create_clock sdc_clock
    $i alias set_input_delay sdc_value input_delay
    $i alias set_output_delay sdc_value output_delay
    $i alias set_input_transition sdc_value input_transition
    $i alias set_load sdc_value load
    $i alias set_timing_derate sdc_derate
    $i alias unknown sdc_refuse
    set ::SDC [dict create]
    set ::SDC_REFUSED {}
    if {[catch {$i eval $text} err]} { interp delete $i; return -code error "$f: $err" }
    interp delete $i
    set out {}
    switch -- $qty {
        derate {
            foreach e {early late} {
                set k "derate -$e"
                lappend out "[rel $file] $k" [expr {[dict exists $::SDC $k] ? [dict get $::SDC $k] : 1.0}]
            }
            return $out
        }
        refused {
            # each with the first line (and column) it stands on, in that order
            set at {}
            foreach c [lsort -unique $::SDC_REFUSED] {
                set n 0; set where {999999 0}
                foreach l [split $text \n] {
                    incr n
                    if {![regexp {^\s*#} $l] && [regexp -indices "\\m$c\\M" $l m]} { set where [list $n [lindex $m 0]]; break }
                }
                lappend at [list {*}$where $c]
            }
            foreach w [lsort -index 0 -integer [lsort -index 1 -integer $at]] {
                lassign $w n - c
                lappend out "[rel $file] line [expr {$n == 999999 ? "?" : $n}] command" $c
            }
            if {![llength $out]} { lappend out "[rel $file] refused commands" none }
            return $out
        }
    }
    dict for {k v} $::SDC { if {[lindex $k 0] eq $qty} { lappend out "[rel $file] $k" $v } }
    return $out
}
# a command the reader does not know: refused when it is named as an SDC
# command is, an error (the line is garbled) otherwise
proc sdc_refuse {cmd args} {
    if {![regexp {^[a-z][a-z0-9_]*$} $cmd]} { return -code error "'[string range $cmd 0 40]' is no SDC command (a garbled line?)" }
    lappend ::SDC_REFUSED $cmd
    return ""
}
proc sdc_ignore {args} {}
proc sdc_objs {kind args} { set n [lsearch -not -inline -all -glob $args -*]; lmap o [join $n] {string cat $kind: $o} }
proc sdc_all {what args} { list all_$what }
proc sdc_minus {a b} { list "[join $a] but [join $b]" }
proc sdc_clock {args} {
    set name ""; set per ""
    for {set k 0} {$k < [llength $args]} {incr k} {
        switch -- [lindex $args $k] { -name { set name [lindex $args [incr k]] } -period { set per [lindex $args [incr k]] } -waveform { incr k } default { if {$name eq ""} { set name [lindex $args $k] } } }
    }
    dict set ::SDC [list period [string map {port: "" clock: ""} $name]] $per
}
# set_input_delay VALUE ... OBJECTS (the value: the first bare number)
proc sdc_value {kind args} {
    set v ""; set objs {}
    for {set k 0} {$k < [llength $args]} {incr k} {
        set a [lindex $args $k]
        if {$a in {-clock -reference_pin -pin_load -wire_load}} { if {$a ne "-pin_load" && $a ne "-wire_load"} { incr k }; continue }
        if {[string index $a 0] eq "-" && ![num $a]} continue
        if {$v eq "" && [num $a]} { set v $a } else { lappend objs {*}$a }
    }
    foreach o $objs { dict set ::SDC [list $kind [string map {port: ""} $o]] $v }
}
proc sdc_derate {args} {
    set side ""; set v ""
    foreach a $args { if {$a in {-early -late}} { set side $a } elseif {[num $a]} { set v $a } }
    dict set ::SDC "derate $side" $v
}

# The block STA's record of its corners (block/sta.tcl writes it): `pairs`
# every corner with the parasitics file it read, as one list; `liberty`
# the corner part of each Liberty a corner (CORNER, a glob) read.
proc rd_used {file what {corner *}} {
    set d [slurp [need $file]]
    set out {}; set pairs {}
    dict for {c v} $d {
        if {![string match $corner $c]} continue
        switch -- $what {
            pairs   { lappend pairs $c [dict get $v spef] }
            liberty { foreach x [dict get $v liberty] { lappend out "[rel $file] $c [file tail $x]" [libcorner $x] } }
            default { return -code error "no '$what' in the STA record" }
        }
    }
    if {$what eq "pairs"} { lappend out "[rel $file] corner/parasitics" $pairs }
    return $out
}

# A command a Tcl script calls (its arguments, "none" when it calls none).
proc rd_calls {file cmd} {
    set v [lmap {- a} [regexp -all -inline -line "^\\s*$cmd\\s+(.*)\$" [slurp [need $file]]] {set a}]
    list "[rel $file] $cmd" [expr {[llength $v] ? $v : "none"}]
}

# --- comparison --------------------------------------------------------------
proc same {a b} {
    if {[num $a] && [num $b]} { return [expr {abs($a - $b) <= 1e-9 * max(1.0, abs($b))}] }
    # two spellings of one file
    if {[llength $a] == 1 && [llength $b] == 1 && [string match */* $a] && [string match */* $b]} { return [expr {[file normalize $a] eq [file normalize $b]}] }
    if {[llength $a] > 1 || [llength $b] > 1} {
        if {[llength $a] != [llength $b]} { return 0 }
        foreach x $a y $b { if {![same $x $y]} { return 0 } }
        return 1
    }
    expr {$a eq $b}
}
# the items of a probe that break the row: {label value ...}
proc breaks {op want items} {
    set bad {}
    switch -- $op {
        = { foreach {l v} $items { if {![same $v $want]} { lappend bad $l $v } } }
        <= { foreach {l v} $items { if {![num $v] || $v > $want + 1e-9} { lappend bad $l $v } } }
        >= { foreach {l v} $items { if {![num $v] || $v < $want - 1e-9} { lappend bad $l $v } } }
        step {
            foreach {l v} $items {
                if {![num $v]} { lappend bad $l $v; continue }
                set k [expr {round($v / $want)}]
                if {$k < 1 || abs($v - $k * $want) > 1e-6} { lappend bad $l $v }
            }
        }
        in { foreach {l v} $items { if {[lsearch -exact $want $v] < 0} { lappend bad $l $v } } }
        set {
            set seen {}
            foreach {l v} $items { foreach x $v { if {$x ni $seen} { lappend seen $x } }; foreach x $v { if {$x ni $want} { lappend bad $l $x } } }
            foreach x $want { if {$x ni $seen} { lappend bad "[join [dict keys $items] {, }]" "without $x" } }
        }
        default { return -code error "unknown op '$op'" }
    }
    return $bad
}

# --- the table -----------------------------------------------------------------
foreach e {PDK_ROOT FLOW_HOME} { if {![info exists ::env($e)]} { undecided "no $e in the environment: the kit and ORFS files are not found" } }
set vars [dict create \$B $build \$KIT [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell] \
    \$MODELS [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models] \
    \$FLOW $::env(FLOW_HOME) \$PLATFORM [file join $::env(FLOW_HOME) platforms ihp-sg13g2]]
if {![file exists $table]} { undecided "no table $table" }
set ttext [slurp $table]
if {[string index $ttext end] ne "\n"} { undecided "table $table ends mid-line (no final newline: cut short?)" }
if {[string first \0 $ttext] >= 0} { undecided "table $table holds a NUL byte" }
set rows {}
foreach line [split [regsub -all {\\\n} $ttext " "] \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    if {[catch {llength $line} n] || $n < 6} { undecided "malformed row in $table: $line" }
    lappend rows [string map $vars $line]
}
if {![llength $rows]} { undecided "no row in $table" }
# failed, unread: {row message ...}, a row's messages in the order found
set failed {}; set unread {}; set nitems 0
foreach row $rows {
    lassign $row name op want unit source
    foreach p [lrange $row 5 end] {
        set reader rd_[lindex $p 0]
        if {[info procs $reader] eq ""} { undecided "$name: unknown probe '[lindex $p 0]' in $table" }
        if {[catch {$reader {*}[lrange $p 1 end]} items]} {
            lappend unread $name "$name: [lrange $p 0 1]: $items"; continue
        }
        if {![llength $items]} { lappend unread $name "$name: [lrange $p 0 end] reads nothing"; continue }
        incr nitems [expr {[llength $items] / 2}]
        foreach {l v} [breaks $op $want $items] {
            lappend failed $name "$name: $l is $v, the table says $op $want $unit ($source)"
        }
    }
}
proc names {pairs} { set n {}; foreach {k -} $pairs { if {$k ni $n} { lappend n $k } }; return $n }
proc first {pairs {row ""}} { foreach {k m} $pairs { if {$row eq "" || $k eq $row} { return $m } }; return "" }
set names [names $failed]; set unames [names $unread]
foreach {n m} $failed { puts "orvane: spec $m" }
foreach {n m} $unread { puts "orvane: spec undecided: $m" }
set ur [expr {[llength $unames] ? "[llength $unames] rows could not be read: [join $unames {, }] (first: [first $unread])" : ""}]
if {$planted ne ""} {
    if {$ur ne ""} { undecided "planted $planted: $ur" }
    if {$names eq [list $planted]} { fail [first $failed $planted] }
    puts "PASS planted $planted not caught for its reason (rows failing: [expr {[llength $names] ? [join $names {, }] : "none"}])"
    exit 0
}
if {[llength $names]} { fail "[llength $names] of [llength $rows] rows differ from the specification: [join $names {, }] (first: [first $failed])[expr {$ur ne "" ? "; $ur" : ""}]" }
if {$ur ne ""} { undecided "$ur, of [llength $rows] rows of $table" }
puts "PASS [llength $rows] rows of $table, $nitems values read where the flow uses them, all as the specification and the kit set"
