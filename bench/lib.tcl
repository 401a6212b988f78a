# bench/lib.tcl -- what the benches and the characterizer share: corners,
# the cell under test as ngspice sees it, stimuli, and reading waveforms.
# (it stands on the template, the generator's procs and the function table)
source [file join [file dirname [file dirname [file normalize [info script]]]] gen orv.tcl]
source [file join $orv::root cells functions.tcl]

# The kit's corner names; step = bench step time (ns) at that corner.
proc orv::corner {name} {
    set c [dict create \
        tt [dict create lib mos_tt temp 25 step 2 liberty typ_1p20V_25C vdd 1.20] \
        ss [dict create lib mos_ss temp 125 step 4 liberty slow_1p08V_125C vdd 1.08] \
        ff [dict create lib mos_ff temp -40 step 2 liberty fast_1p32V_m40C vdd 1.32]]
    if {![dict exists $c $name]} { return -code error "orvane: unknown corner '$name' (known: [join [dict keys $c] {, }])" }
    return [dict get $c $name]
}

# The cell as extracted: subcircuit name, port order, pin map, swing nodes.
proc orv::benchcell {cell build} {
    # a damaged copy (CELL__fault) is extracted beside the faults
    set pex [expr {[string match *__* $cell] ? [file join $build faults $cell.pex.spice] : [file join $build pex $cell.spice]}]
    if {![file exists $pex]} { return -code error "orvane: no extracted netlist $pex for cell $cell" }
    set fh [open $pex]; set txt [read $fh]; close $fh
    if {![regexp -line {^\.subckt\s+(\S+)\s+(.*)$} $txt -> name ports]} { return -code error "orvane: $pex has no .subckt" }
    set ports [regexp -all -inline {\S+} $ports]
    set f [orv::function_of $cell]
    set swing {}
    set base [orv::base_cell $cell]
    set recipe [file join $orv::root cells [regsub {^orv_(.*)_(min|le)$} $base {\1}] recipe.tcl]
    if {[string match orv_* $base] && [file exists $recipe]} {
        set r [orv::load_recipe $recipe [lindex [split $base _] end]]
        if {[dict exists $r swing]} { set swing [dict get $r swing] }
    }
    set outpins {}
    foreach o [dict keys [dict get $orv::F $f outputs]] {
        foreach p [list $o ${o}n] { if {[orv::pin_of $base $p] in $ports} { lappend outpins $p } }
    }
    return [dict create cell $cell subckt $name pex [file normalize $pex] ports $ports swing $swing outpins $outpins]
}
# The output levels a cell states (recipe key `levels`), per truth-table
# corner (tt = tt 1.20 V, ss = ss 1.08 V): per output {lowest high, highest
# low} in volts, and `wrong` {vector output ...}, the vectors whose output
# settles on the wrong side of VDD/2.  A cell without the key, or a corner
# it does not name, states full swing: every output within 10 % of a rail.
proc orv::levels {cell} {
    set base [orv::base_cell $cell]
    if {![string match orv_* $base]} { return {} }
    set recipe [file join $orv::root cells [regsub {^orv_(.*)_(min|le)$} $base {\1}] recipe.tcl]
    if {![file exists $recipe]} { return {} }
    set r [orv::load_recipe $recipe [lindex [split $base _] end]]
    expr {[dict exists $r levels] ? [dict get $r levels] : {}}
}
# Why a cell is not characterized: "" when it works at every corner it
# states, else the reason (the wrong vectors it states, per corner).
proc orv::notworking {cell} {
    set why {}
    dict for {c st} [orv::levels $cell] {
        if {![dict exists $st wrong] || ![llength [dict get $st wrong]]} continue
        set cn [orv::corner $c]
        lappend why "at $c [format %.2f [dict get $cn vdd]] V [join [lmap {v o} [dict get $st wrong] {string cat "$o wrong at vector " $v}] {, }]"
    }
    join $why "; "
}
proc orv::haspin {dut pin} { expr {[orv::pin_of [orv::base_cell [dict get $dut cell]] $pin] in [dict get $dut ports]} }

# Instance node list in the subcircuit's port order.  map: logical pin ->
# node; the supply goes to vdd, ground to 0; any other port is left open
# on a node of its own.
proc orv::instpins {dut map vdd {prefix x}} {
    set cell [orv::base_cell [dict get $dut cell]]
    set phys [dict create]
    dict for {p node} $map { dict set phys [orv::pin_of $cell $p] $node }
    set out {}
    foreach port [dict get $dut ports] {
        if {[dict exists $phys $port]} { lappend out [dict get $phys $port]
        } elseif {$port eq "VDD"} { lappend out $vdd
        } elseif {$port eq "VSS"} { lappend out 0
        } else { lappend out ${prefix}_open_$port }
    }
    return $out
}

# A cell of the DUT's kind wired as a buffer (drivers and loads): the
# signal (and its complement) on `sigpin`, the other inputs static, the
# first output (and its complement) on out/outn.  Returns "nodes subckt".
proc orv::bufconn {dut fd sigpin sig sigc out outn prefix} {
    lassign [dict get $fd buffer] bsig statics
    set map [dict create $sigpin $sig ${sigpin}n $sigc]
    # the buffer's statics, with the carry-in as signal the other inputs go static
    set st [dict create {*}$statics]
    if {$sigpin ne $bsig} { dict unset st $sigpin; dict set st $bsig 0 }
    dict for {p v} $st {
        dict set map $p [expr {$v ? "vaux" : 0}]
        dict set map ${p}n [expr {$v ? 0 : "vaux"}]
    }
    set o [lindex [dict keys [dict get $fd outputs]] 0]
    dict set map $o $out
    dict set map ${o}n $outn
    set keep {}
    dict for {p n} $map { if {[orv::haspin $dut $p]} { lappend keep $p $n } }
    return "[orv::instpins $dut $keep vaux $prefix] [dict get $dut subckt]"
}

# Every ordered pair of distinct vectors once: an Euler circuit of the
# complete directed graph on n vertices, from vertex 0.
proc orv::euler {n} {
    for {set i 0} {$i < $n} {incr i} {
        set e($i) {}
        for {set j [expr {$n - 1}]} {$j >= 0} {incr j -1} { if {$j != $i} { lappend e($i) $j } }
    }
    set stack {0}; set seq {}
    while {[llength $stack]} {
        set v [lindex $stack end]
        if {[llength $e($v)]} {
            lappend stack [lindex $e($v) end]
            set e($v) [lrange $e($v) 0 end-1]
        } else {
            lappend seq $v
            set stack [lrange $stack 0 end-1]
        }
    }
    return [lreverse $seq]
}
proc orv::vec {inputs v} {
    set n [llength $inputs]; set out {}
    for {set k 0} {$k < $n} {incr k} { lappend out [lindex $inputs $k] [expr {($v >> ($n - 1 - $k)) & 1}] }
    return $out
}
proc orv::vecstr {vec} { join [lmap {p b} $vec {set b}] "" }
proc orv::zeros {inputs} { concat {*}[lmap i $inputs {list $i 0}] }
proc orv::sf {t} { format %.6g $t }

# ngspice beside the kit's .spiceinit (models, OSDI), one thread per run so
# parallel runs do not thrash.
proc orv::spiceinit {dir} {
    set fh [open [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]]; set t [read $fh]; close $fh
    set fh [open [file join $dir .spiceinit] w]; puts $fh $t; puts $fh "set num_threads=1"; close $fh
}
# What a run simulated, for the gate's count of its own work: ngspice's
# data rows (the accepted time points of each transient, one per operating
# point) and its analyses, appended as one line to the file ORV_LEDGER names
# (make test sets it; the seconds are for the build log only).
proc orv::ledger {log deck seconds} {
    if {![info exists ::env(ORV_LEDGER)]} return
    set rows 0; set n 0
    foreach {- r} [regexp -all -inline -line {^No\. of Data Rows : (\d+)} $log] { incr rows $r; incr n }
    set fh [open $::env(ORV_LEDGER) a]; puts $fh [list $rows $n $seconds $deck]; close $fh
}
proc orv::ngspice {dir deck} {
    if {[auto_execok ngspice] eq ""} { return -code error "orvane: ngspice is not on PATH" }
    set here [pwd]
    cd $dir
    set ::env(PDK) ihp-sg13g2
    set t0 [clock milliseconds]
    set rc [catch {exec ngspice -b $deck > ngspice.log 2>@1} msg opts]
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    cd $here
    set path [file join $dir $deck]
    set log ""
    if {[file readable [file join $dir ngspice.log]]} { set fh [open [file join $dir ngspice.log]]; set log [read $fh]; close $fh }
    orv::ledger $log $path $dt
    foreach l [split $log \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $l] || [string match "*simulation(s) aborted*" $l] || [string match "*Timestep too small*" $l]} {
            return -code error "orvane: ngspice failed on $path: [string trim $l]"
        }
    }
    # a run that ended otherwise than with status 0 (killed, crashed,
    # stopped on an error it did not log) wrote nothing to trust, however
    # complete its files look
    if {$rc} {
        set ec [dict get $opts -errorcode]
        switch -- [lindex $ec 0] {
            CHILDSTATUS { return -code error "orvane: ngspice exited with status [lindex $ec 2] on $path" }
            CHILDKILLED { return -code error "orvane: ngspice was killed by [lindex $ec 2] on $path" }
            default     { return -code error "orvane: ngspice did not run on $path: [string trim $msg]" }
        }
    }
    return $log
}

# wrdata with wr_singlescale and wr_vecnames: a header of names, then rows.
# Returns a dict: names -> column lists (the first, the scale: "time" of a
# transient); "wave file" (no vector's name: names hold no space) the file,
# for the errors that name it.  A row of another width than the header's
# (a file cut off while written) is refused, not skipped.
proc orv::readwave {file} {
    if {![file exists $file]} { return -code error "orvane: ngspice wrote no $file" }
    set fh [open $file]; set txt [read $fh]; close $fh
    set lines [split [string trim $txt] \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {![llength $names]} { return -code error "orvane: waveform $file has no header of names" }
    if {[llength $lines] < 2} { return -code error "orvane: waveform $file has no data rows" }
    set cols [dict create]
    foreach nm $names { dict set cols [string tolower $nm] {} }
    set keys [dict keys $cols]
    set n 1
    foreach l [lrange $lines 1 end] {
        incr n
        set vals [regexp -all -inline {\S+} $l]
        if {[llength $vals] != [llength $keys]} { return -code error "orvane: waveform $file line $n has [llength $vals] values where its header names [llength $keys] (cut off or garbled)" }
        foreach k $keys x $vals { dict lappend cols $k $x }
    }
    dict set cols "wave file" $file
    return $cols
}
proc orv::col {W name} {
    set name [string tolower $name]
    if {$name eq "wave file" || ![dict exists $W $name]} { return -code error "orvane: no waveform '$name' (have [join [lrange [lsearch -all -inline -not -exact [dict keys $W] {wave file}] 0 8] {, }] ...)" }
    dict get $W $name
}
# A time past the last sample was not simulated: reading the last sample
# there would take a cut-off run for settled levels.  The decks write
# their stop time to 6 significant digits (orv::sf): a time within half a
# unit of the sixth digit of the last sample is at it.
proc orv::inwave {W t} {
    set tl [orv::col $W time]
    set te [lindex $tl end]
    set half [expr {$te > 0 ? 0.5 * 10.0 ** (floor(log10($te)) - 5) : 0.0}]
    if {$t > $te + $half} {
        set f [expr {[dict exists $W "wave file"] ? [dict get $W "wave file"] : "(not read from a file)"}]
        return -code error "orvane: waveform $f ends at [orv::sf $te] s, before the time [orv::sf $t] s read from it (a cut-off run)"
    }
    return $tl
}
proc orv::idx {tl t} {
    set i [lsearch -sorted -real -bisect $tl $t]
    if {$i < 0} { set i 0 }
    return $i
}
proc orv::at {W name t} {
    set tl [orv::inwave $W $t]; set y [orv::col $W $name]
    set i [orv::idx $tl $t]
    if {$i >= [llength $tl] - 1} { return [lindex $y end] }
    set ta [lindex $tl $i]; set tb [lindex $tl $i+1]
    if {$tb == $ta} { return [lindex $y $i] }
    expr {[lindex $y $i] + ([lindex $y $i+1] - [lindex $y $i]) * ($t - $ta) / ($tb - $ta)}
}
# first crossing of level in [t0, t1] (either direction), or ""
proc orv::cross {W name level t0 t1} {
    set tl [orv::inwave $W $t1]; set y [orv::col $W $name]
    set i [orv::idx $tl $t0]
    set n [llength $tl]
    set prev [expr {[lindex $y $i] - $level}]
    for {incr i} {$i < $n} {incr i} {
        set t [lindex $tl $i]
        if {$t > $t1} break
        set cur [expr {[lindex $y $i] - $level}]
        if {($prev < 0 && $cur >= 0) || ($prev > 0 && $cur <= 0)} {
            set ta [lindex $tl $i-1]
            return [expr {$ta + ($t - $ta) * $prev / ($prev - $cur)}]
        }
        set prev $cur
    }
    return ""
}
proc orv::integ {W name t0 t1} {
    set tl [orv::inwave $W $t1]; set y [orv::col $W $name]
    set i [orv::idx $tl $t0]; set s 0.0
    set n [llength $tl]
    for {} {$i < $n - 1} {incr i} {
        set ta [lindex $tl $i]; set tb [lindex $tl $i+1]
        if {$ta >= $t1} break
        set s [expr {$s + 0.5 * ([lindex $y $i] + [lindex $y $i+1]) * ($tb - $ta)}]
    }
    return $s
}
proc orv::integprod {W a b t0 t1} {
    set tl [orv::inwave $W $t1]; set ya [orv::col $W $a]; set yb [orv::col $W $b]
    set i [orv::idx $tl $t0]; set s 0.0
    set n [llength $tl]
    for {} {$i < $n - 1} {incr i} {
        set ta [lindex $tl $i]; set tb [lindex $tl $i+1]
        if {$ta >= $t1} break
        set s [expr {$s + 0.5 * ([lindex $ya $i]*[lindex $yb $i] + [lindex $ya $i+1]*[lindex $yb $i+1]) * ($tb - $ta)}]
    }
    return $s
}

# Figures of a bench result: delays, energy, EDP, swing and static current.
proc orv::summary {res} {
    set vdd [dict get $res vdd]
    set ds {}; set es {}; set edps {}; set fail 0
    foreach tr [dict get $res transitions] {
        set e [dict get $tr energy]; lappend es $e
        set worst ""
        foreach {p d} [dict get $tr delays] {
            if {$d eq "fail"} { set fail 1; continue }
            lappend ds $d
            if {$worst eq "" || $d > $worst} { set worst $d }
        }
        if {$worst ne ""} { lappend edps [expr {$e * $worst}] }
    }
    # the mean of no value is not 0 (a cell whose edges all failed would
    # rank as the best): a figure with no value is left out of the result
    set mean {x {expr {[llength $x] ? [tcl::mathop::+ {*}$x] / double([llength $x]) : ""}}}
    set swing {}
    foreach s [dict get $res static] {
        foreach {p x} [dict get $s outputs] {
            if {$x > 0.1 * $vdd && $x < 0.9 * $vdd} { lappend swing "$p = [format %.3f $x] V at vector [dict get $s vector]" }
        }
        foreach {p x} [dict get $s nodes] {
            if {$x > 0.1 * $vdd && $x < 0.9 * $vdd} { lappend swing "$p = [format %.3f $x] V at vector [dict get $s vector]" }
        }
    }
    set idd [lmap s [dict get $res static] {dict get $s idd}]
    set sum [dict create worst_delay [expr {$fail || ![llength $ds] ? "fail" : [tcl::mathfunc::max {*}$ds]}]]
    foreach {k v} [list avg_delay [apply $mean $ds] avg_energy [apply $mean $es] \
                        max_energy [expr {[llength $es] ? [tcl::mathfunc::max {*}$es] : ""}] \
                        avg_edp [apply $mean $edps] worst_edp [expr {[llength $edps] ? [tcl::mathfunc::max {*}$edps] : ""}]] {
        if {$v ne ""} { dict set sum $k $v }
    }
    dict create {*}$sum \
        max_idd [tcl::mathfunc::max {*}$idd] \
        swing_fails $swing \
        functional [expr {![llength [dict get $res fails]]}]
}

# A run folder once its results are read: the decks ngspice was given
# (*.cir, with the folder's .spiceinit) stay as the record of what was
# simulated (tests/spec.tcl reads their corner, temperature and supply);
# waveforms and logs go.  ORV_KEEP keeps everything.
proc orv::tidy {run} {
    if {[info exists ::env(ORV_KEEP)]} return
    foreach f [glob -nocomplain -directory $run *] { if {[file extension $f] ne ".cir"} { file delete -force $f } }
}

# The start of a bench run (bench.tcl, truth.tcl): checks the corner, the
# supply and the cell, makes the run folder beside OUT with its .spiceinit.
# Returns {cn fd dut run}.
proc orv::bench_start {cell corner vdd build out} {
    set cn [orv::corner $corner]
    if {![string is double -strict $vdd] || $vdd < 0.5 || $vdd > 2.0} { error "orvane: supply '$vdd' V is not a number between 0.5 and 2.0" }
    set fd [dict get $orv::F [orv::function_of $cell]]
    set dut [orv::benchcell $cell $build]
    set run [file normalize $out.run]
    file delete -force $run; file mkdir $run
    orv::spiceinit $run
    list $cn $fd $dut $run
}
