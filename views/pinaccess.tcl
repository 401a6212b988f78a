# openroad -no_splash -exit views/pinaccess.tcl
#   ORV_LEF   the library's LEF (build/views/orvane.lef, or a damaged copy)
#   ORV_OUT   folder for the results (pinaccess.tsv, tracks.tsv, CELL.tracks)
#   ORV_CELLS the cells of ORV_LEF to check (default: every MACRO); set but
#             empty: no check, only the count (2.) of the ORV_KIT cells
#   ORV_KIT   kit cells whose Via1 landings (2.) are counted as a reference
# Can a router reach every signal pin of every cell, wherever the cell sits
# in a row?  Reads the platform's tech LEF, the kit's cell LEF (ORFS's copy)
# and ORV_LEF; places each cell in the four row orientations (R0 and MY in
# an R0 row, MX and R180 in an MX row) at seven x positions, one for each
# offset of the 0.48 site against the 0.42 Metal2 track pitch (7 x 0.48 =
# 8 x 0.42; both read from the platform), far apart; every signal pin
# on a net of its own; the platform's tracks (make_tracks.tcl) and routing
# layers (Metal2-Metal5, as the flow sets them); then OpenROAD's own
# pin-access analysis (`pin_access`, the detailed router's first stage).
#
# 1. pinaccess.tsv: per cell, pin, orientation and offset, the access
#    points the router kept (its preferred one: layer and point).  The check
#    FAILs when any signal pin of any of our cells has none in any placement
#    (or when the router stops on a pin without access).
# 2. tracks.tsv and CELL.tracks: per pin and placement, the Metal2 tracks
#    (x = k * 0.42 on the die) from which a Via1 of the platform (any of its
#    DEFAULT Via1 vias) lands with its whole Metal1 pad on the pin's Metal1
#    shapes, at some height where its Metal1 pad keeps the Metal1 spacing
#    and its Metal2 pad the Metal2 spacing from every other shape of the
#    cell (other pins, rails, OBS) and its cut the Via1 spacing from Via1
#    OBS.  CELL.tracks (a result dict for tests/cases/targets.txt): `tracks`
#    the fewest over pins and placements, `tracks0` the fewest with the
#    cell origin on a track (offset 0, R0 and MY).  Not a verdict here: its
#    bound (>= 2; docs/pipeline.md, 'Pin access and a design from elsewhere')
#    is a target (tests/cases/targets.txt, pin-m2-tracks).
# 3. reach.tsv: per pin on Metal1 alone (below the routing layers), a Via1
#    landing anywhere (x on the 5 nm grid) clear of every other shape of the
#    cell, OBS included; the check FAILs for a Metal1 pin without one (the
#    router keeps access points on a Metal1 pin that an OBS on Metal1
#    covers; it does not on Metal2).
# Prints PASS, FAIL or UNDECIDED (a checker line for tests/run.tcl, the
# last line; exit 0, 1, 2); a count alone prints no verdict.  A FAIL for
# pins without access ends with the pins it names, ": CELL/PIN, ...".
# UNDECIDED when ORV_LEF is missing, empty or not whole (a NUL byte, a line
# that is not a LEF statement, a statement cut before its ";", a MACRO or
# PIN not closed, no END LIBRARY at its end), when OpenROAD's LEF reader
# reports an error on it, when ORV_CELLS names a cell it lacks, when the
# platform's files are not as this check reads them, or when the router
# stops without naming a pin.
proc undecided {msg} { puts "UNDECIDED $msg"; exit 2 }
foreach v {FLOW_HOME ORV_LEF ORV_OUT} { if {![info exists ::env($v)] || $::env($v) eq ""} { undecided "$v is not set" } }
set P $::env(FLOW_HOME)/platforms/ihp-sg13g2
set lef $::env(ORV_LEF)
set out $::env(ORV_OUT)
set kitcells [expr {[info exists ::env(ORV_KIT)] ? $::env(ORV_KIT) : {}}]
file mkdir $out
foreach f [list $P/lef/sg13g2_tech.lef $P/lef/sg13g2_stdcell.lef $P/make_tracks.tcl] { if {![file readable $f]} { undecided "no platform file $f" } }
# ORV_LEF read whole before OpenROAD reads it: its reader skips what it
# cannot parse, and a cut file still defines the MACROs before the cut
if {![file exists $lef]} { undecided "no LEF $lef (ORV_LEF)" }
if {![file isfile $lef] || [catch {open $lef} fh]} { undecided "LEF $lef (ORV_LEF) is not a readable file" }
set ltext [read $fh]; close $fh
if {[string trim $ltext] eq ""} { undecided "LEF $lef (ORV_LEF) is empty" }
set blocks {}; set n 0; set ended 0
foreach l [split $ltext \n] {
    incr n
    if {[string first \x00 $l] >= 0} { undecided "LEF $lef line $n holds NUL bytes" }
    set l [string trim $l]
    if {$l eq "" || [string index $l 0] eq "#"} continue
    if {$ended} { undecided "LEF $lef line $n: a statement after END LIBRARY" }
    if {![regexp {^([A-Z][A-Z0-9_]*)(?:\s+(\S+))?} $l -> kw arg]} { undecided "LEF $lef line $n is not a LEF statement: '[string range $l 0 60]'" }
    # a statement ends with ";"; a line without one opens a block (MACRO
    # NAME, PIN NAME, PORT, OBS) that "END NAME" or "END" closes
    if {[string index $l end] eq ";"} continue
    if {$kw ne "END"} { lappend blocks [list $kw $arg]; continue }
    if {$arg eq "LIBRARY" && ![llength $blocks]} { set ended 1; continue }
    lassign [lindex $blocks end] bk ba
    if {![llength $blocks] || ($ba eq "" ? $arg ni [list "" $bk] : $arg ne $ba)} {
        undecided "LEF $lef line $n: '$l' closes [expr {[llength $blocks] ? "$bk $ba" : "nothing"}] (a statement cut before its ';', or a block not closed)"
    }
    set blocks [lrange $blocks 0 end-1]
}
if {!$ended} { undecided "LEF $lef has no END LIBRARY at its end (cut short)" }

read_lef $P/lef/sg13g2_tech.lef
read_lef $P/lef/sg13g2_stdcell.lef
utl::teeStringBegin
set rc [catch {read_lef $lef} e]
set lefmsg [utl::teeStringEnd]
if {$rc} { undecided "OpenROAD could not read LEF $lef: [lindex [split $e \n] 0]" }
foreach l [split $lefmsg \n] { if {[regexp {^\[?ERROR} $l]} { undecided "OpenROAD's LEF reader on $lef: [string range $l 0 160]" } }
set db [ord::get_db]
set tech [$db getTech]
set dbu [$tech getDbUnitsPerMicron]

# our cells: every MACRO of ORV_LEF, or those of ORV_CELLS
set ours {}
set fh [open $lef]
foreach l [split [read $fh] \n] { if {[regexp {^MACRO (\S+)} $l -> m]} { lappend ours $m } }
close $fh
if {[info exists ::env(ORV_CELLS)]} {
    foreach c $::env(ORV_CELLS) { if {$c ni $ours} { undecided "no MACRO $c (ORV_CELLS) in $lef" } }
    set ours $::env(ORV_CELLS)
} elseif {![llength $ours]} { undecided "no MACRO in $lef" }
set cells $ours
foreach c $kitcells { if {[$db findMaster $c] eq "NULL"} { undecided "no kit cell $c (ORV_KIT)" } }
# the site (CoreSite) and the Metal2 tracks of the platform (make_tracks.tcl)
set site ""
foreach lib [$db getLibs] { if {[set st [$lib findSite CoreSite]] ne "NULL"} { set site $st; break } }
if {$site eq ""} { undecided "no CoreSite in the platform's LEF" }
set site_w [$site getWidth]; set row_h [$site getHeight]
set fh [open $P/make_tracks.tcl]; set mt [read $fh]; close $fh
if {![regexp {make_tracks Metal2 -x_offset ([0-9.]+) -x_pitch ([0-9.]+)} $mt -> off2 p2] || $off2 != 0} {
    undecided "no Metal2 x tracks from x = 0 in $P/make_tracks.tcl"
}
set pitch2 [expr {round($p2 * $dbu)}]
# the offsets of a site against the tracks repeat after noff sites (7)
proc gcd {a b} { while {$b} { lassign [list $b [expr {$a % $b}]] a b }; return $a }
set noff [expr {$pitch2 / [gcd $site_w $pitch2]}]
set pins {}
foreach c [concat $cells $kitcells] {
    set sig {}
    foreach mt [[$db findMaster $c] getMTerms] { if {[$mt getSigType] ni {POWER GROUND}} { lappend sig [$mt getName] } }
    dict set pins $c $sig
}


# --- 2. Via1 landings from the Metal2 tracks (counted after 1.) -------------
# the platform's Via1 vias: their Metal1 and Metal2 pads and cut
# the platform's single-cut DEFAULT vias by their bottom layer: per via its
# pads and cut (layer -> box); the Via1 ones for the track count
set vias {}
set upvias [dict create]
foreach via [$tech getVias] {
    if {![$via isDefault] || [llength [$via getBoxes]] != 3} continue
    set d {}
    foreach b [$via getBoxes] { dict set d [[$b getTechLayer] getName] [list [$b xMin] [$b yMin] [$b xMax] [$b yMax]] }
    set bot [[$via getBottomLayer] getName]; set top [[$via getTopLayer] getName]
    set cut [lindex [lmap l [dict keys $d] {expr {$l ni [list $bot $top] ? $l : [continue]}}] 0]
    if {[dict size $d] != 3 || $cut eq ""} continue
    dict lappend upvias $bot [list [$via getName] $bot $cut $top $d]
    if {$bot eq "Metal1" && $cut eq "Via1" && $top eq "Metal2"} { lappend vias [$via getName] $d }
}
if {![llength $vias]} { undecided "no DEFAULT Via1 via in the tech LEF" }
set sp [dict create]
foreach ly [lsort -unique [concat {*}[lmap {b v} $upvias {concat {*}[lmap x $v {lrange $x 1 3}]}]]] { dict set sp $ly [[$tech findLayer $ly] getSpacing] }

# the cell's shapes per layer, in cell coordinates, tagged by pin name (OBS: "")
proc shapes {m} {
    set s {}
    foreach mt [$m getMTerms] {
        foreach mp [$mt getMPins] {
            foreach b [$mp getGeometry] {
                set ly [$b getTechLayer]
                if {$ly eq "NULL"} continue
                lappend s [list [$ly getName] [$mt getName] [$b xMin] [$b yMin] [$b xMax] [$b yMax]]
            }
        }
    }
    foreach b [$m getObstructions] {
        set ly [$b getTechLayer]
        if {$ly eq "NULL"} continue
        lappend s [list [$ly getName] "" [$b xMin] [$b yMin] [$b xMax] [$b yMax]]
    }
    return $s
}
# intervals: sorted, merged lists of {lo hi}
proc imerge {iv} {
    set r {}
    foreach i [lsort -integer -index 0 $iv] {
        lassign $i a b
        if {[llength $r] && $a <= [lindex $r end 1]} {
            lset r end 1 [expr {max([lindex $r end 1], $b)}]
        } else { lappend r [list $a $b] }
    }
    return $r
}
proc iminus {iv cut} {
    set r $iv
    foreach c [imerge $cut] {
        lassign $c ca cb
        set n {}
        foreach i $r {
            lassign $i a b
            if {$cb <= $a || $ca >= $b} { lappend n $i; continue }
            if {$ca > $a} { lappend n [list $a $ca] }
            if {$cb < $b} { lappend n [list $cb $b] }
        }
        set r $n
    }
    return $r
}
# can a via of pads `vd` stand at x = tx on pin pn (shapes ss, cell
# coordinates after mirroring)?  The via centre's y-set: where the Metal1
# pad's full width is covered by the pin's Metal1, less where a pad or the
# cut comes too near another shape.
proc landing {ss pn tx vd sp {bot Metal1} {cutl Via1} {top Metal2}} {
    lassign [dict get $vd $bot] ax1 ay1 ax2 ay2
    set lo [expr {$tx + $ax1}]; set hi [expr {$tx + $ax2}]
    # the pin's Metal1 within the pad's x-span: covered y-intervals, and
    # y-intervals with a gap somewhere in the span
    set cover {}
    foreach s $ss {
        lassign $s ly p x1 y1 x2 y2
        if {$ly ne $bot || $p ne $pn || $x2 <= $lo || $x1 >= $hi} continue
        lappend cover [list $x1 $y1 $x2 $y2]
    }
    if {![llength $cover]} { return {} }
    # full-span rows: split y at every edge, keep slabs where the x-union covers [lo,hi]
    set ys [lsort -integer -unique [concat {*}[lmap r $cover {list [lindex $r 1] [lindex $r 3]}]]]
    set full {}
    for {set i 0} {$i < [llength $ys] - 1} {incr i} {
        set ya [lindex $ys $i]; set yb [lindex $ys [expr {$i + 1}]]
        set xs [imerge [lmap r $cover {expr {[lindex $r 1] <= $ya && [lindex $r 3] >= $yb ? [list [lindex $r 0] [lindex $r 2]] : [continue]}}]]
        foreach x $xs { if {[lindex $x 0] <= $lo && [lindex $x 1] >= $hi} { lappend full [list $ya $yb] } }
    }
    # centres: the pad's y-extent inside a full run
    set ok {}
    foreach r [imerge $full] {
        lassign $r a b
        if {$b - $a >= $ay2 - $ay1} { lappend ok [list [expr {$a - $ay1}] [expr {$b - $ay2}]] }
    }
    # keep-outs: other shapes near a pad or the cut
    set cut {}
    foreach {ly pad} [list $bot [dict get $vd $bot] $top [dict get $vd $top] $cutl [dict get $vd $cutl]] {
        lassign $pad px1 py1 px2 py2
        set s [dict get $sp $ly]
        foreach sh $ss {
            lassign $sh l p x1 y1 x2 y2
            if {$l ne $ly || ($p eq $pn && $p ne "")} continue
            if {$x2 + $s <= $tx + $px1 || $x1 - $s >= $tx + $px2} continue
            lappend cut [list [expr {$y1 - $s - $py2}] [expr {$y2 + $s - $py1}]]
        }
    }
    set ok [iminus $ok $cut]
    return [lmap r $ok {expr {[lindex $r 1] >= [lindex $r 0] ? $r : [continue]}}]
}
# can a via reach a pin below the routing layers (Metal1) at all, on or off
# the tracks?  A Via1 whose Metal1 pad lies on the pin and whose pads and
# cut keep their spacing from every other shape of the cell, OBS included:
# the router itself looks past an OBS that overlaps a Metal1 pin (it does
# not past one on Metal2).  x swept on the 5 nm grid; the first landing
# found.  A pin with a shape on a routing layer is the router's alone
# ("routing").
proc reach {m pn} {
    global upvias sp
    set ss [shapes $m]
    foreach s $ss {
        lassign $s ly p x1 y1 x2 y2
        if {$p eq $pn && $ly ni {Metal1 Via1}} { return routing }
    }
    foreach s $ss {
        lassign $s ly p x1 y1 x2 y2
        if {$p ne $pn || $ly ne "Metal1"} continue
        foreach v [dict get $upvias $ly] {
            lassign $v vn bot cutl top vd
            lassign [dict get $vd $bot] ax1 - ax2 -
            for {set tx [expr {$x1 - $ax1}]} {$tx + $ax2 <= $x2} {incr tx 5} {
                set ys [landing $ss $pn $tx $vd $sp $bot $cutl $top]
                if {[llength $ys]} { return [list $vn $tx [lindex $ys 0 0]] }
            }
        }
    }
    return {}
}
# per cell: tracks.tsv rows and CELL.tracks
proc count_tracks {cells} {
    global db out pins vias sp site_w pitch2 dbu noff
    set trows {}
    foreach c $cells {
        set m [$db findMaster $c]
        set W [$m getWidth]
        set ss0 [shapes $m]
        set ssY [lmap s $ss0 {lassign $s l p x1 y1 x2 y2; list $l $p [expr {$W - $x2}] $y1 [expr {$W - $x1}] $y2}]
        set fewest ""; set fewest0 ""
        foreach pn [dict get $pins $c] {
            foreach o {R0 MY} {
                set ss [expr {$o eq "R0" ? $ss0 : $ssY}]
                for {set k 0} {$k < $noff} {incr k} {
                    # the tracks in cell coordinates: die x = cell x + slot x
                    set off [expr {($k * $site_w) % $pitch2}]
                    set first [expr {($pitch2 - $off) % $pitch2}]
                    set n 0
                    set at {}
                    for {set tx $first} {$tx <= $W} {incr tx $pitch2} {
                        foreach {vn vd} $vias {
                            if {[llength [landing $ss $pn $tx $vd $sp]]} { incr n; lappend at [format %.3f [expr {$tx / double($dbu)}]]; break }
                        }
                    }
                    lappend trows [join [list $c $pn $o $off $n [join $at ,]] \t]
                    if {$fewest eq "" || $n < $fewest} { set fewest $n }
                    if {$k == 0 && ($fewest0 eq "" || $n < $fewest0)} { set fewest0 $n }
                }
            }
        }
        set fh [open [file join $out $c.tracks] w]
        puts $fh [list tracks $fewest tracks0 $fewest0]
        close $fh
    }
    set fh [open [file join $out tracks.tsv] w]
    puts $fh [join [list cell pin orient offset_nm tracks at_x_um] \t]
    puts $fh [join $trows \n]
    close $fh
}

# a count alone: the kit's cells
if {![llength $cells]} {
    count_tracks $kitcells
    puts "orvane: counted the Via1 landings of [llength $kitcells] kit cells"
    exit 0
}

# --- the test design: a netlist with every signal pin on a net of its own --
set period [expr {$noff * $site_w}]
set v [list "module pa ();"]
set nw 0
set insts {}
foreach c $cells {
    set sig [dict get $pins $c]
    foreach o {R0 MY MX R180} {
        for {set k 0} {$k < $noff} {incr k} {
            set name "u_${c}_${o}_$k"
            set conn [lmap p $sig {string cat ".$p\(n[incr nw]\)"}]
            lappend v "  $c $name ([join $conn {, }]);"
            lappend insts [list $name $c $o $k]
        }
    }
}
lappend v "  wire [join [lmap i [lrange [lsearch -all [lrepeat [expr {$nw + 1}] x] x] 1 end] {string cat n $i}] {, }];"
lappend v "endmodule"
set vf [file join $out pa.v]
set fh [open $vf w]; puts $fh [join $v \n]; close $fh
read_verilog $vf
link_design pa

# two rows per cell (R0, MX), 14 slots per row pair, each slot a whole
# number of 7-site periods plus the slot's offset; origin on a common
# multiple of the site and the track pitch
set slot 0
foreach c $cells {
    set W [[$db findMaster $c] getWidth]
    set s [expr {int(ceil(($W + 4000.0) / $period))}]
    if {$s > $slot} { set slot $s }
}
set slotw [expr {$slot * $period}]
set x0 [expr {2 * $period}]; set y0 [expr {2 * $row_h}]
set dieW [expr {$x0 * 2 + 2 * $noff * $slotw}]
set dieH [expr {$y0 * 2 + 2 * [llength $cells] * $row_h}]
initialize_floorplan -site CoreSite -die_area [list 0 0 [expr {$dieW / double($dbu)}] [expr {$dieH / double($dbu)}]] \
    -core_area [list [expr {$x0 / double($dbu)}] [expr {$y0 / double($dbu)}] [expr {($dieW - $x0) / double($dbu)}] [expr {($dieH - $y0) / double($dbu)}]]
source $P/make_tracks.tcl
set_routing_layers -signal Metal2-Metal5
set block [ord::get_db_block]
set core [$block getCoreArea]
if {[$core xMin] != $x0 || [$core yMin] != $y0} { undecided "the test design's core origin is [$core xMin] [$core yMin], not $x0 $y0" }
# the rows: even ones R0, odd ones MX
foreach r [$block getRows] {
    set o [$r getOrigin]
    dict set roworient [expr {([lindex $o 1] - $y0) / $row_h}] [$r getOrient]
}
set ci 0
set placed {}
foreach c $cells {
    foreach o {R0 MY MX R180} {
        set row [expr {2 * $ci + ($o in {MX R180})}]
        set ro [dict get $roworient $row]
        if {($o in {R0 MY}) != ($ro eq "R0")} { undecided "the test design's row $row is $ro, not fit for $o" }
        for {set k 0} {$k < $noff} {incr k} {
            set i [$block findInst "u_${c}_${o}_$k"]
            set slotx [expr {$x0 + (($o in {MY R180}) ? $noff * $slotw : 0) + $k * $slotw + $k * $site_w}]
            $i setOrient $o
            $i setLocation $slotx [expr {$y0 + $row * $row_h}]
            $i setPlacementStatus FIRM
            dict set placed "u_${c}_${o}_$k" [list $c $o $k $slotx]
        }
    }
    incr ci
}
# the offset of each slot against the tracks: (x mod 0.42), all seven seen
set offs [lsort -unique -integer [lmap {n p} $placed {expr {[lindex $p 3] % $pitch2}}]]
if {[llength $offs] != $noff} { undecided "the test design's placements cover [llength $offs] track offsets, not $noff" }

# --- 1. the router's pin access ---------------------------------------------
# (the router names each pin it finds no access point for, then stops at
# the end of the stage: its log is read for the names)
set err ""
utl::teeStringBegin
if {[catch {pin_access} e]} { set err $e }
set palog [utl::teeStringEnd]
set noap {}
foreach {- n pn} [regexp -all -inline {No access point for (\S+)/(\S+) \(} $palog] { dict set noap $n/$pn 1 }
set rows {}
set miss {}
set npins 0
dict for {n p} $placed {
    lassign $p c o k x
    set inst [$block findInst $n]
    foreach pn [dict get $pins $c] {
        set it [$inst findITerm $pn]
        set aps [expr {$err eq "" && ![dict exists $noap $n/$pn] ? [$it getPrefAccessPoints] : {}}]
        # (the point in the cell's own coordinates, before its orientation)
        set what [lmap a $aps {set pt [$a getPoint]; format "%s@%.3f,%.3f" [[$a getLayer] getName] [expr {[lindex $pt 0] / double($dbu)}] [expr {[lindex $pt 1] / double($dbu)}]}]
        # (after a stop, only the pins it named are known to have none)
        set nap [expr {$err ne "" && ![dict exists $noap $n/$pn] ? "?" : [llength $aps]}]
        lappend rows [join [list $c $pn $o [expr {$x % $pitch2}] $nap [join $what {;}]] \t]
        incr npins
        if {$nap eq "0"} { dict lappend miss $c "$pn/$o/[expr {$x % $pitch2}]" }
    }
}
set fh [open [file join $out pinaccess.tsv] w]
puts $fh [join [list cell pin orient offset_nm access_points kept_at_um] \t]
puts $fh [join $rows \n]
close $fh

count_tracks [concat $cells $kitcells]

# --- 3. a clean Via1 landing somewhere on every Metal1 pin -----------------------
set nreach {}
set rrows {}
foreach c $cells {
    foreach pn [dict get $pins $c] {
        set r [reach [$db findMaster $c] $pn]
        if {$r eq "routing"} {
            lappend rrows [join [list $c $pn routing - -] \t]
        } elseif {[llength $r]} {
            lassign $r vn tx ty
            lappend rrows [join [list $c $pn $vn [format %.3f [expr {$tx / double($dbu)}]] [format %.3f [expr {$ty / double($dbu)}]]] \t]
        } else {
            lappend rrows [join [list $c $pn - - -] \t]
            lappend nreach "$c/$pn"
        }
    }
}
set fh [open [file join $out reach.tsv] w]
puts $fh [join [list cell pin via x_um y_um] \t]
puts $fh [join $rrows \n]
close $fh

# --- verdict -------------------------------------------------------------------
# (a FAIL ends with the pins it finds without access, CELL/PIN)
if {[dict size $miss]} {
    set first [lindex [dict keys $miss] 0]
    set nm [llength [concat {*}[dict values $miss]]]
    set named [concat {*}[lmap c [dict keys $miss] {lmap p [lsort -unique [lmap e [dict get $miss $c] {lindex [split $e /] 0}]] {string cat $c / $p}}]]
    puts "FAIL $nm pin placements (pin/orientation/offset nm) without an access point in [dict size $miss] cells (first $first: [lrange [dict get $miss $first] 0 3]): [join $named {, }]"
    exit 1
}
if {$err ne ""} {
    undecided "pin_access stopped without naming a pin: [lindex [split $err \n] 0]"
}
if {[llength $nreach]} {
    puts "FAIL [llength $nreach] Metal1 pins where no Via1 lands clear of the cell's other shapes: [join $nreach {, }]"
    exit 1
}
puts "PASS pin access: every signal pin of [llength $ours] cells ([expr {$npins}] pin placements, 4 orientations x $noff track offsets) has an access point[expr {[llength [lsearch -all $rrows *Via1_*]] ? {, every Metal1 pin a clean Via1 landing} : {}}]"
