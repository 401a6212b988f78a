# tclsh tests/faults.tcl tests/cases/faults.txt > build/faults.mk
# Turns the fault table into make rules: plant each fault on a copy in
# build/faults/, then run the check meant for it, expecting it to fail.
set fh [open [lindex $argv 0]]; set lines [split [read $fh] \n]; close $fh
set lvs {}; set after {}
# the files the spec and built faults damage: a copy of each, {file made-by}
set copysrc {
    lib-tt   {$(B)/views/orvane_$(LIBNAME_tt).lib $(B)/views/orvane_$(LIBNAME_tt).lib}
    deck-ss  {$(B)/char/orv_xor2_cmos_min/ss.char.run/circpt.0.cir $(B)/char/orv_xor2_cmos_min/ss.char}
    sdc-acc  {$(ORFS_RES)/6_final.sdc $(ORFS_RES)/6_final.sdc}
    sta-used {$(BLOCKDIR)/sta.used $(R)/block/sta.res}
    lef      {$(B)/views/orvane.lef $(B)/views/orvane.lef}
    netlist  {$(B)/netlist/orv_xor2_cmos_min.spice $(B)/netlist/orv_xor2_cmos_min.spice}
    make     {Makefile Makefile}
    res-sim  {$(R)/block/sim.res $(R)/block/sim.res}
    bench-xor {$(B)/bench/orv_xor2_cmos_min/tt_1.20.res $(B)/bench/orv_xor2_cmos_min/tt_1.20.res}
    techmap  {tests/cases/fa_map.v tests/cases/fa_map.v}
    routed   {$(ORFS_RES)/6_final.v $(ORFS_RES)/6_final.v}
    lib      {bench/lib.tcl bench/lib.tcl}
    gcd-report {reports/gcd.md FORCE}
}
# the reason a planted fault must fail for (the row's last field), as
# tests/run.tcl takes it: a regular expression on the checker's FAIL line
# (or, as `undecided REGEX`, on its UNDECIDED line), quoted for the shell of
# a make recipe
proc why {re} {
    if {[string first ' $re] >= 0} { puts stderr "orvane: reason '$re' holds a single quote"; exit 1 }
    # `undecided REGEX`: a garbled input the check must answer UNDECIDED
    if {[regexp {^undecided (.+)$} $re -> u]} { return "--expect-undecided '[string map {$ $$} $u]'" }
    if {$re in {"" - pass}} { puts stderr "orvane: a planted fault names the reason it must fail for (its last field), not '$re'"; exit 1 }
    if {[catch {regexp -- $re ""}]} { puts stderr "orvane: reason '$re' is no regular expression"; exit 1 }
    return "--expect-fail '[string map {$ $$} $re]'"
}
# a literal text as a regular expression
proc lit {t} { regsub -all {[][\\.*+?(){}^$|]} $t {\\&} }
puts "# generated from [lindex $argv 0] by tests/faults.tcl"
foreach line $lines {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    if {[catch {lassign $line cell kind args check rule}] || $check ni {input summary kitdrc run drc lvs truth resim same lefcheck datasheet sta yosys blockdrc blocklvs blocksim blockroute blocksta kitxor badinput tracked release leak leaklib kitcurrent kitglue pinaccess rca8drc rca8lvs rca8klvs rca8rand spec built ledger rowgen klvs gcdfig}} {
        puts stderr "orvane: bad fault line: $line"; exit 1
    }
    # a kit cell copied under a project name; a bad-input case that is not bad
    if {$kind eq "kitcopy"} {
        set name ${cell}__kitcopy
        puts "\$(B)/faults/$name.gds: tests/kitcopy.py"
        puts "\t@mkdir -p \$(@D) && \$(PYTHON) tests/kitcopy.py \$(KIT_GDS) [lindex $args 0] $cell \$@"
        puts "\$(R)/fault-kitxor/$name.res: \$(B)/faults/$name.gds signoff/kitxor.py"
        puts "\t@tclsh tests/run.tcl \$(R) fault-kitxor $name [why $rule] -- \$(PYTHON) signoff/kitxor.py \$(KIT_GDS) \$<"
        lappend lvs "\$(R)/fault-kitxor/$name.res"
        continue
    }
    # a check's input removed or garbled (tests/inputfault.tcl): CELL is the
    # gate's CHECK/ITEM, run again with args {INPUT [OUTPUT...]} as its
    # recorded command has them; it must answer UNDECIDED (RULE `undecided`)
    if {$kind in {remove truncate junk nul}} {
        if {$check ne "input" || $rule ne "undecided"} { puts stderr "orvane: $kind is a case of the input check that must be undecided, not $check/$rule"; exit 1 }
        if {[llength [split $cell /]] != 2 || ![llength $args]} { puts stderr "orvane: $kind needs CHECK/ITEM and {INPUT ...}: $line"; exit 1 }
        set name [string map {/ -} $cell]__$kind
        set res "\$(R)/fault-input/$name.res"
        puts "$res: \$(R)/[expr {[string match drc/* $cell] ? "drc/abutment" : $cell}].res tests/inputfault.tcl tests/run.tcl"
        # the library's DRC (signoff/drc.py) records its results itself: the
        # command of a cell's DRC alone (or of the array of two cells, the
        # args' second GDS beside the first) is written as the item's
        if {[regexp {^drc/(.+)$} $cell -> item]} {
            set g [lsearch -all -inline -glob $args *.gds]
            if {$item eq "abutment"} { set dc "tclsh tests/drcitem.tcl \$(B)/drc/item/$item --abut [join $g]" } \
            else { set dc "tclsh tests/drcitem.tcl \$(B)/drc/item/$item [lindex $g 0]"; set g [lrange $g 0 0] }
            puts "$res: [join $g] tests/drcitem.tcl signoff/drc.py"
            puts "\t@echo '[list env {} cmd [split $dc]]' > \$(R)/$cell.cmd"
            # (its run folder goes to the case's folder too)
            set args [list [lindex $g 0] build/drc/item/$item]
        }
        puts "\t@tclsh tests/inputfault.tcl $kind \$(R) $cell $name \$(B)/faults/input/$name $args"
        # (a check that runs after the gate: its cases too)
        if {[string match release/* $cell]} { lappend after $res } else { lappend lvs $res }
        continue
    }
    # the kit's DRC of cell C (args {C}, signoff/kit.py) run with a copy of
    # the kit's DRC folder whose extra rules deck stops with an error after
    # its first rules (tests/gdsdamage.py --extra-rules): the main deck's
    # report is written, the extra rules' run fails; it must be undecided
    if {$kind eq "extrarules"} {
        if {$check ne "kitdrc"} { puts stderr "orvane: $kind is a case of the kitdrc check, not $check"; exit 1 }
        set c [lindex $args 0]
        set kd "\$(B)/faults/$cell"
        puts "$kd/tech/drc/run_drc.py: tests/gdsdamage.py"
        puts "\t@rm -rf $kd && mkdir -p $kd && \$(PYTHON) tests/gdsdamage.py --extra-rules \$(PDK_ROOT)/\$(PDK)/libs.tech/klayout/tech/drc $kd"
        set res "\$(R)/fault-kitdrc/$cell.res"
        puts "$res: $kd/tech/drc/run_drc.py \$(B)/layout/$c.gds signoff/kit.py signoff/drc.py"
        puts "\t@tclsh tests/run.tcl \$(R) fault-kitdrc $cell [why $rule] -- \$(PYTHON) signoff/kit.py drc \$(B)/layout/$c.gds $c $kd.run --drc-dir $kd/tech/drc"
        lappend lvs $res
        continue
    }
    # tests/run.tcl itself, given a checker (args {SCRIPT}, a deliberate
    # test bug in tests/cases/bad/) whose verdict line and exit disagree or
    # that prints after its verdict or is killed: it must record it
    # undecided (RULE `undecided REGEX`, the reason it names)
    if {$kind eq "runner"} {
        if {$check ne "run"} { puts stderr "orvane: $kind is a case of the run check, not $check"; exit 1 }
        set sc tests/cases/bad/[lindex $args 0]
        set res "\$(R)/fault-run/$cell.res"
        puts "$res: tests/run.tcl $sc"
        puts "\t@tclsh tests/run.tcl \$(R) fault-run $cell [why $rule] -- sh $sc"
        lappend lvs $res
        continue
    }
    # the gate's summary (tests/sumcheck.tcl) on a copy of two results of
    # this run, args {MODE}: a result removed or garbled, the work file
    # removed; it must count it undecided and fail, naming it (RULE)
    if {$kind eq "summary"} {
        if {$check ne "summary"} { puts stderr "orvane: $kind is a case of the summary check, not $check"; exit 1 }
        set name summary__$args
        set res "\$(R)/fault-summary/$name.res"
        puts "$res: \$(R)/gate.work \$(R)/lvs/orv_xor2_cmos_min.res \$(R)/klvs/orv_xor2_cmos_min.res tests/sumcheck.tcl tests/summary.tcl tests/targets.tcl"
        puts "\t@tclsh tests/run.tcl \$(R) fault-summary $name --expect-undecided '[string map {$ $$} $rule]' -- tclsh tests/sumcheck.tcl $args \$(R) \$(B)/faults/$name"
        lappend after $res
        continue
    }
    # an RCA8 macro (the specification, Option) tiled again with slices K..7
    # moved D um to the right (cell rca8-CLASS, args {K D}): a gap of 0.10
    # breaks spacing rules, one of 0.48 (a site) cuts the carry between
    # slice K-1 and K and nothing else (the rails are the macro's own pin
    # shapes across it)
    if {$kind eq "tilegap"} {
        set cls [string range $cell 5 end]
        set name ${cell}__tilegap_[join $args _]
        set dmg "\$(B)/faults/$name.gds"
        set mac "\$\$(tclsh macros/choose.tcl get \$(RCA)/$cls/choice macro)"
        if {![info exists planted($name)]} {
            set planted($name) 1
            puts "$dmg: \$(RCA)/$cls/choice \$(FA:%=\$(B)/layout/%.gds) macros/tile.tcl"
            puts "\t@mkdir -p \$(@D) && echo \"set argv {\$(RCA)/$cls/choice \$(B)/layout \$@ $args}; source macros/tile.tcl\" | \$(MAGIC) > \$@.log 2>&1 || { grep '^orvane' \$@.log; exit 1; }"
        }
        set res "\$(R)/fault-$check/$name.res"
        # rca8drc: caught only with a marker of RULE among the checker's
        set run "tclsh tests/run.tcl \$(R) fault-$check $name [why [expr {$check eq "rca8drc" ? "DRC markers: (.*, )?[lit $rule] x\[0-9\]" : $rule}]] --"
        switch -- $check {
            rca8drc {
                puts "$res: $dmg signoff/kit.py"
                puts "\t@$run \$(PYTHON) signoff/kit.py drc $dmg $mac \$(B)/faults/$name.drc"
            }
            rca8lvs {
                puts "$res: $dmg \$(RCA)/$cls/macro.spice signoff/extract.tcl signoff/lvs.tcl"
                puts "\t@echo \"set argv {$mac {} lvs \$(B)/faults/$name.spice $dmg}; source signoff/extract.tcl\" | \$(MAGIC) > \$(B)/faults/$name.ext.log 2>&1 || { grep '^orvane' \$(B)/faults/$name.ext.log; exit 1; }"
                puts "\t@$run tclsh signoff/lvs.tcl $mac \$(B)/faults/$name.spice \$(RCA)/$cls/macro.spice \$(B)/faults/$name.rpt"
            }
            rca8klvs {
                puts "$res: $dmg \$(RCA)/$cls/macro.cdl signoff/kit.py"
                puts "\t@$run \$(PYTHON) signoff/kit.py lvs $dmg $mac \$(B)/faults/$name.klvs \$(RCA)/$cls/macro.cdl"
            }
            rca8rand {
                # extracted with parasitics, the gate's sample at tt 1.20 V
                puts "$res: $dmg \$(RCA)/$cls/choice bench/rca8.tcl \$(B)/bench/wire.tcl tests/rca8check.tcl"
                puts "\t@echo \"set argv {$mac {} pex \$(B)/faults/$name.pex.spice $dmg}; source signoff/extract.tcl\" | \$(MAGIC) > \$(B)/faults/$name.pex.log 2>&1 || { grep '^orvane' \$(B)/faults/$name.pex.log; exit 1; }"
                puts "\t@tclsh bench/rca8.tcl \$(RCA)/$cls/choice \$(B)/faults/$name.pex.spice tt 1.20 \$(RCA_NGATE) \$(RCA_SEED) check \$(B) \$(B)/faults/$name.tt_1.20.res"
                puts "\t@$run tclsh tests/rca8check.tcl \$(RCA_NGATE) \$(B)/faults/$name.tt_1.20.res"
            }
            default { puts stderr "orvane: check $check does not take a tilegap fault"; exit 1 }
        }
        lappend lvs $res
        continue
    }
    # a drawn row cell's recipe (gen/row.tcl) with the gap before column COL
    # moved by DELTA 5 nm steps (rowgap, args {COL DELTA}), or with two
    # input ports exchanged in its pin bars (rowswap, args {A B}): the
    # generator must refuse it naming RULE; RULE `pass` marks a control it
    # must draw
    if {$kind in {rowgap rowswap}} {
        if {$check ne "rowgen"} { puts stderr "orvane: $kind is a fault of the rowgen check, not $check"; exit 1 }
        if {![regexp {^orv_(.+)_([a-z0-9]+)$} $cell -> fs sz] || ![file exists cells/$fs/recipe.tcl]} { puts stderr "orvane: $kind: no recipe for $cell"; exit 1 }
        set name ${cell}__${kind}_[join $args _]
        set dmg "\$(B)/faults/$name.tcl"
        puts "$dmg: cells/$fs/recipe.tcl tests/damage.tcl"
        puts "\t@mkdir -p \$(@D) && tclsh tests/damage.tcl $kind $cell cells/$fs/recipe.tcl \$@ '$args'"
        set res "\$(R)/fault-rowgen/$name.res"
        puts "$res: $dmg \$(B)/netlist/$cell.spice tests/rowgen.tcl \$(GENSRC)"
        if {$rule eq "pass"} {
            puts "\t@tclsh tests/run.tcl \$(R) fault-rowgen $name -- tclsh tests/rowgen.tcl $cell \$(B)/netlist/$cell.spice $dmg -"
        } else {
            puts "\t@tclsh tests/run.tcl \$(R) fault-rowgen $name [why [lit $rule]] -- tclsh tests/rowgen.tcl $cell \$(B)/netlist/$cell.spice $dmg $rule"
        }
        lappend lvs $res
        continue
    }
    if {$kind eq "control"} {
        puts "\$(R)/fault-badinput/$cell.res: tests/badinput.tcl tests/cases/badinput.txt"
        puts "\t@tclsh tests/run.tcl \$(R) fault-badinput $cell [why $rule] -- tclsh tests/badinput.tcl tests/cases/badinput.txt $cell \$(B)"
        lappend lvs "\$(R)/fault-badinput/$cell.res"
        continue
    }
    # a tracked file's text (tests/tracked.tcl): a line appended to a copy of
    # docs/pipeline.md in build/faults/NAME/ (the folder the check reads, with
    # a file list naming that one file), caught only for its own pattern
    # (RULE, named on the checker's FAIL line); nearmiss is a control, words
    # just outside the patterns, which the check must pass
    if {$kind in {issuenum issuesays hexname nearmiss}} {
        if {$check ne "tracked"} { puts stderr "orvane: $kind is a fault of the tracked check, not $check"; exit 1 }
        if {($kind eq "nearmiss") != ($rule eq "-")} { puts stderr "orvane: $kind needs [expr {$kind eq "nearmiss" ? "no pattern" : "the pattern it plants"}] as its rule"; exit 1 }
        set name ${cell}__$kind
        set src docs/pipeline.md
        set dir "\$(B)/faults/$name"
        set dmg "$dir/$src"
        puts "$dmg: $src tests/damage.tcl"
        puts "\t@mkdir -p \$(@D) && tclsh tests/damage.tcl $kind $cell $src \$@"
        set res "\$(R)/fault-tracked/$name.res"
        puts "$res: $dmg tests/tracked.tcl README.md"
        puts "\t@echo $src > $dir.list"
        set chk "tclsh tests/tracked.tcl README.md $dir.list $dir"
        if {$kind eq "nearmiss"} {
            puts "\t@tclsh tests/run.tcl \$(R) fault-tracked $name -- $chk"
        } else {
            puts "\t@tclsh tests/run.tcl \$(R) fault-tracked $name [why [lit ($rule):]] -- $chk"
        }
        lappend lvs $res
        continue
    }
    # the specification's values (tests/spec.tcl): CELL is the row of
    # tests/cases/spec.txt, args {SOURCE REGEX VALUE}: in a copy of SOURCE
    # (a key below) the first match of REGEX has its number moved by VALUE
    # (bump), its text replaced by VALUE (respell), or VALUE is appended as
    # a line (append, no REGEX).  Caught only when that row and no other
    # fails (--planted); RULE `pass` marks a control, the same value spelled
    # otherwise, which must pass.  The same kinds for the built check
    # (tests/built.tcl: CELL the row of tests/cases/built.txt), for the
    # ledger check (tests/ledger.tcl on a damaged copy of bench/lib.tcl) and
    # for the gcd figures the targets read (block/gcdfig.tcl on a damaged
    # copy of reports/gcd.md).
    if {$kind in {bump respell append}} {
        if {$check ni {spec built ledger gcdfig}} { puts stderr "orvane: $kind is a fault of the spec, built, ledger or gcdfig check, not $check"; exit 1 }
        set key [lindex $args 0]
        if {![dict exists $copysrc $key]} { puts stderr "orvane: fault source '$key' is none of [dict keys $copysrc]"; exit 1 }
        lassign [dict get $copysrc $key] src made
        set name ${cell}__$kind[incr nspec($cell,$kind)]
        set dmg "\$(B)/faults/$name[file extension $src]"
        puts "$dmg: $made tests/damage.tcl"
        puts "\t@mkdir -p \$(@D) && tclsh tests/damage.tcl $kind $cell $src \$@ '[string map {$ $$} [lrange $args 1 end]]'"
        set res "\$(R)/fault-$check/$name.res"
        if {$check eq "ledger"} {
            puts "$res: $dmg tests/ledger.tcl"
            puts "\t@tclsh tests/run.tcl \$(R) fault-$check $name [why $rule] -- tclsh tests/ledger.tcl $dmg \$(B)/faults/$name.run --planted"
            lappend lvs $res
            continue
        }
        if {$check eq "gcdfig"} {
            puts "$res: $dmg block/gcdfig.tcl"
            set chk "tclsh block/gcdfig.tcl report $dmg \$(B)/faults/$name.res"
            puts "\t@tclsh tests/run.tcl \$(R) fault-$check $name [expr {$rule eq "pass" ? "" : "[why $rule] "}]-- $chk"
            lappend lvs $res
            continue
        }
        # (spec, built: the checker fails only when the planted row alone
        # fails, naming it; RULE `-`: that row is the reason)
        if {$rule eq "-"} { set rule [expr {$check eq "spec" ? "^[lit $cell]: .* the table says" : "^[lit $cell] alone open, counting 1$"}] }
        if {$check eq "spec"} {
            puts "$res: $dmg \$(SPEC_SRC) \$(SPEC_READS)"
            set chk "tclsh tests/spec.tcl tests/cases/spec.txt \$(B)"
        } else {
            puts "$res: $dmg \$(BUILT_READS)"
            set chk "tclsh tests/built.tcl tests/cases/built.txt \$(B)/faults/$name.eval"
        }
        if {$rule eq "pass"} {
            puts "\t@tclsh tests/run.tcl \$(R) fault-$check $name -- $chk $src=$dmg"
        } else {
            puts "\t@tclsh tests/run.tcl \$(R) fault-$check $name [why $rule] -- $chk --planted $cell $src=$dmg"
        }
        lappend lvs $res
        continue
    }
    # the targets' inputs (tests/targets.tcl), read through a release of
    # this run (views/release.tcl) whose other rows are trivially met, CELL
    # the targets row: noledger {absent|junk}, the gate's work counted by
    # tests/cpu.tcl from an absent ledger or one with an unparsable line (it
    # must refuse: no work file, the budget row not computed); noedp {C}, C's bench result without avg_edp, as the
    # bench writes it when no delay was valid (its EDP row not computed);
    # staletracks {C}, a pin-access result with no track standing as C's,
    # read when the gate swept C (RULE the row), ignored when C is a cell
    # the gate did not sweep, a file an earlier `make` left (RULE pass: the
    # row, its bound set at this run's value, stays met)
    if {$kind in {noledger noedp staletracks}} {
        if {$check ne "release"} { puts stderr "orvane: $kind is a fault of the release check, not $check"; exit 1 }
        set c [lindex $args 0]
        set name ${cell}__$kind[expr {$c ne "" ? "_$c" : ""}]
        set tg "\$(B)/tests/targets-met.txt"
        switch -- $kind {
            noledger {
                # {absent}: no ledger; {junk}: a copy with an unparsable line
                set dmg "\$(B)/faults/$name.work"; set orig build/results/gate.work
                set led "\$(B)/faults/$name.ledger"
                puts "$dmg: \$(R)/gate.work tests/cpu.tcl FORCE"
                if {$c eq "junk"} {
                    puts "\t@mkdir -p \$(@D) && rm -f \$@ && echo 'deliberate test bug: the gate work counted from a ledger with an unparsable line' > \$@.bug.txt && { head -n 3 \$(R)/gate.ledger; echo '@@ deliberate test bug: an unparsable line @@'; tail -n +4 \$(R)/gate.ledger; } > $led"
                } else {
                    puts "\t@mkdir -p \$(@D) && rm -f \$@ $led && echo 'deliberate test bug: the gate work counted from an absent ledger' > \$@.bug.txt"
                }
                puts "\t@tclsh tests/cpu.tcl \$(R)/gate.times 0 $led > \$@.tmp && mv \$@.tmp \$@ || rm -f \$@.tmp"
            }
            noedp {
                set dmg "\$(B)/faults/$name.res"; set orig build/bench/$c/tt_1.20.res
                puts "$dmg: \$(B)/bench/$c/tt_1.20.res tests/damage.tcl"
                puts "\t@mkdir -p \$(@D) && tclsh tests/damage.tcl noedp $c \$< \$@"
            }
            staletracks {
                set dmg "\$(B)/faults/$name.tracks"; set orig build/pinaccess/$c/$c.tracks
                set tg "\$(B)/faults/$name.targets"
                puts "$dmg: \$(PA)/orv_xor2_cmos_min/orv_xor2_cmos_min.tracks tests/damage.tcl"
                puts "\t@mkdir -p \$(@D) && tclsh tests/damage.tcl staletracks $c \$< \$@"
                puts "$tg: tests/cases/targets.txt tests/damage.tcl tests/targets.tcl \$(R)/gate.work"
                puts "\t@mkdir -p \$(@D) && tclsh tests/damage.tcl tgtedge $cell tests/cases/targets.txt \$@ '$cell inside'"
            }
        }
        set res "\$(R)/fault-release/$name.res"
        set rel "tclsh views/release.tcl 0.0.0 $tg tests/cases/verdict-passed.txt \$(B)/faults/$name.rel $orig=$dmg"
        puts "$res: $dmg $tg \$(B)/tests/targets-met.txt \$(R)/gate.work views/release.tcl tests/refusal.tcl tests/targets.tcl"
        if {$rule eq "pass"} {
            puts "\t@tclsh tests/run.tcl \$(R) fault-release $name -- $rel"
        } else {
            puts "\t@tclsh tests/run.tcl \$(R) fault-release $name [why ^refused] -- tclsh tests/refusal.tcl --rows $rule -- $rel"
        }
        lappend after $res
        continue
    }
    # the leakage model's input (the specification, Option): a device's
    # width doubled in a copy of the extracted netlist, the model against
    # the undamaged cell's operating points
    if {$kind eq "leakwide"} {
        set dev [lindex $args 0]
        set name ${cell}__leakwide_$dev
        set dmg "\$(B)/faults/$name.spice"
        puts "$dmg: \$(B)/pex/$cell.spice tests/damage.tcl"
        puts "\t@mkdir -p \$(@D) && tclsh tests/damage.tcl leakwide $cell \$< \$@ $dev"
        puts "\$(R)/fault-leak/$name.res: $dmg \$(B)/leak/$cell/tt_100.sim \$(B)/leak/fit/tt_100.fit bench/leakmodel.tcl tests/leakcheck.tcl"
        puts "\t@tclsh tests/run.tcl \$(R) fault-leak $name [why $rule] -- tclsh tests/leakcheck.tcl $cell $dmg \$(B)/leak/fit/tt_100.fit \$(B)/leak/$cell/tt_100.sim"
        lappend lvs "\$(R)/fault-leak/$name.res"
        continue
    }
    # damaged copies of views (Liberty, LEF, the template page) and of the
    # block's results (GDS, CDL, routed netlist, router metrics, SDC)
    if {$kind in {libleak libhalve libcondswap libdrop lefmove lefobs docedit sheetcut gdsbump cdlswap vswap jsonbump sdcfast tgtunreach tgtedge netadd verdictfail stray kitstale stale glueadd}} {
        set src [dict get {libleak $(LEAKLIB) libhalve $(B)/views/orvane_$(LIBNAME_tt).lib libcondswap $(B)/views/orvane_$(LIBNAME_tt).lib libdrop $(B)/views/orvane_$(LIBNAME_tt).lib \
                           lefmove $(B)/views/orvane.lef lefobs $(B)/views/orvane.lef docedit $(B)/docs/slice-template.md sheetcut $(B)/datasheets/$cell.md \
                           gdsbump $(ORFS_RES)/6_final.gds cdlswap $(BLOCKDIR)/acc_lvs.cdl vswap $(ORFS_RES)/6_final.v \
                           jsonbump $(BLOCKDIR)/logs/ihp-sg13g2/acc/base/5_2_route.json sdcfast $(ORFS_RES)/6_final.sdc \
                           tgtunreach tests/cases/targets.txt tgtedge tests/cases/targets.txt netadd $(ORFS_RES)/6_final.v \
                           verdictfail tests/cases/verdict-passed.txt stray $(B)/tests/tracked.txt \
                           kitstale reports/kit-findings.md stale - glueadd $(BLOCKDIR)/acc_top.cdl} $kind]
        # a stale report: the committed copy of a report or a datasheet
        # (orv_* names a cell's page), against this run's
        if {$kind eq "stale"} {
            set src [expr {[string match orv_* $cell] ? "dist/datasheets/$cell.md" : "reports/$cell.md"}]
            set regen [expr {[string match orv_* $cell] ? "\$(B)/datasheets/$cell.md" : "\$(B)/reports/$cell.md"}]
        }
        set src [string map [list {$cell} $cell] $src]
        # the second block (docs/pipeline.md, 'Pin access and a design from
        # elsewhere'): ORFS's gcd, our cells beside the kit's
        if {$cell eq "gcd"} {
            if {$kind ni {cdlswap jsonbump gdsbump}} { puts stderr "orvane: gcd takes cdlswap, jsonbump or gdsbump, not $kind"; exit 1 }
            set src [dict get {cdlswap $(GCD)/gcd_lvs.cdl jsonbump $(GCD)/logs/ihp-sg13g2/gcd_ours/base/5_2_route.json
                               gdsbump $(GCD)/results/ihp-sg13g2/gcd_ours/base/6_final.gds} $kind]
        }
        set name ${cell}__$kind
        # (a fault with arguments: named by them too, several per kind)
        if {[llength $args]} { set name ${name}_[join $args _] }
        set dmg "\$(B)/faults/$name[file extension $src]"
        if {![info exists planted($name)]} {
            set planted($name) 1
            if {$kind eq "gdsbump"} {
                puts "$dmg: $src tests/gdsdamage.py"
                puts "\t@mkdir -p \$(@D) && \$(PYTHON) tests/gdsdamage.py $src \$@"
            } elseif {$kind in {kitstale stale}} {
                # the committed report, read as it is: never a prerequisite
                # (its rule would copy this run's over it before it is damaged)
                puts "$dmg: tests/damage.tcl FORCE"
                puts "\t@mkdir -p \$(@D) && tclsh tests/damage.tcl $kind $cell $src \$@"
            } elseif {$kind eq "tgtedge"} {
                # at this run's value of the row: after the gate (its results)
                puts "$dmg: $src tests/damage.tcl tests/targets.tcl \$(R)/gate.work"
                puts "\t@mkdir -p \$(@D) && tclsh tests/damage.tcl $kind $cell $src \$@ '$args'"
            } else {
                puts "$dmg: $src tests/damage.tcl"
                puts "\t@mkdir -p \$(@D) && tclsh tests/damage.tcl $kind $cell $src \$@[expr {[llength $args] ? " '[join $args]'" : ""}]"
            }
        }
        set res "\$(R)/fault-$check/$name.res"
        puts "$res: $dmg"
        # release: tests/refusal.tcl judges the refusal's reason (RULE, below)
        set run "tclsh tests/run.tcl \$(R) fault-$check $name [why [expr {$check eq "release" ? "^refused" : ($check eq "pinaccess" && [string first / $rule] < 0 ? ": [lit $cell/$rule]\$" : $rule)}]] --"
        switch -- $check {
            resim    { puts "\t@$run tclsh tests/resim.tcl $cell \$(B) tt=$dmg" }
            same     {
                if {$kind eq "stale"} {
                    puts "$res: $regen tests/same.tcl"
                    puts "\t@$run tclsh tests/same.tcl $dmg $regen"
                } else { puts "\t@$run tclsh tests/same.tcl $dmg $src" }
            }
            lefcheck { puts "\t@$run \$(PYTHON) views/lefcheck.py $dmg \$(B)/layout \$(CELLS)" }
            pinaccess {
                # the damaged cell alone (its 28 placements); RULE a pin: caught
                # only when the check's verdict names that pin and no other
                puts "$res: views/pinaccess.tcl"
                puts "\t@rm -rf \$(B)/faults/$name.pa && mkdir -p \$(B)/faults/$name.pa && ORV_LEF=$dmg ORV_OUT=\$(B)/faults/$name.pa ORV_CELLS=$cell $run openroad -no_splash -exit views/pinaccess.tcl"
            }
            datasheet { puts "\t@$run tclsh tests/datasheet.tcl $cell $dmg" }
            sta      { puts "\t@ORV_LIBS=\"$dmg\" ORV_NETLIST=\$(B)/tests/allcells.v $run sta -no_splash -exit tests/sta.tcl" }
            yosys    { puts "\t@$run tclsh tests/yosys.tcl \"\$(CELLS)\" $dmg" }
            leaklib  { puts "\t@$run tclsh tests/leaklib.tcl $cell $dmg \$(B)/leak/$cell/tt_25.sim" }
            blockdrc { puts "\t@$run \$(PYTHON) signoff/kit.py drc $dmg $cell \$(B)/faults/$name.drc" }
            blocklvs {
                set gds [expr {$cell eq "gcd" ? "\$(GCD_GDS)" : "\$(ORFS_RES)/6_final.gds"}]
                puts "\t@$run \$(PYTHON) signoff/kit.py lvs $gds $cell \$(B)/faults/$name.lvs $dmg"
            }
            blocksim { puts "\t@$run tclsh tests/gatesim.tcl \$(B)/faults/$name.sim $dmg \$(B)/views/orvane.v" }
            blockroute { puts "\t@$run tclsh tests/routecheck.tcl $dmg" }
            blocksta { puts "\t@\$(BLOCK_STA_ENV) ORV_SDC=$dmg $run sta -no_splash -exit block/sta.tcl" }
            tracked  { puts "\t@$run tclsh tests/tracked.tcl README.md $dmg" }
            kitcurrent {
                puts "$res: \$(KD)/table.md tests/kitcurrent.tcl"
                puts "\t@$run tclsh tests/kitcurrent.tcl $dmg \$(KD)/table.md"
            }
            kitglue {
                puts "$res: \$(B)/reports/block.md \$(KITFOUND) \$(ORFS_RES)/6_final.v tests/kitglue.tcl"
                puts "\t@$run tclsh tests/kitglue.tcl \$(B)/reports/block.md \$(KD) block/config.mk \$(BLOCKDIR)/acc.v \$(ORFS_RES)/6_final.v $dmg"
            }
            release  {
                # after the gate (the targets read its work count); caught
                # only for its reason (tests/refusal.tcl): RULE names the
                # one open row the refusal must list, `gate` a failed gate,
                # `others` every row this run leaves open but the damaged
                # one, `pass` a control the release must write
                set tg [expr {$kind in {tgtunreach tgtedge} ? $dmg : "\$(B)/tests/targets-met.txt"}]
                set vd [expr {$kind eq "verdictfail" ? $dmg : "tests/cases/verdict-passed.txt"}]
                set sub ""
                if {$kind eq "netadd"} { set tg tests/cases/targets.txt; set sub " build/block/results/ihp-sg13g2/acc/base/6_final.v=$dmg" }
                set rel "tclsh views/release.tcl 0.0.0 $tg $vd \$(B)/faults/$name.rel$sub"
                puts "$res: \$(B)/tests/targets-met.txt \$(R)/gate.work views/release.tcl tests/refusal.tcl tests/targets.tcl"
                switch -- $rule {
                    pass    { puts "\t@tclsh tests/run.tcl \$(R) fault-$check $name -- $rel" }
                    gate    { puts "\t@$run tclsh tests/refusal.tcl --says 'the gate failed' -- $rel" }
                    others  {
                        puts "\t@tclsh tests/targets.tcl tests/cases/targets.txt \$(B)/faults/$name.open"
                        puts "\t@$run tclsh tests/refusal.tcl --open \$(B)/faults/$name.open --except $cell -- $rel"
                    }
                    default { puts "\t@$run tclsh tests/refusal.tcl --rows $rule -- $rel" }
                }
                lappend after $res
                continue
            }
            default  { puts stderr "orvane: check $check does not take a view fault"; exit 1 }
        }
        if {$check eq "sta"} { puts "$res: \$(B)/tests/allcells.v" }
        if {$check eq "leaklib"} { puts "$res: \$(B)/leak/$cell/tt_25.sim tests/leaklib.tcl" }
        lappend lvs $res
        continue
    }
    set name ${cell}__[join [concat $kind $args] _]
    # one damaged copy may serve several checks
    if {![info exists planted($name)]} {
        set planted($name) 1
        puts "\$(B)/faults/$name.gds: \$(B)/layout/$cell.gds signoff/fault.tcl"
        puts "\t@mkdir -p \$(@D) && echo \"set argv {$cell \$(B)/layout $kind {$args} \$(@D)}; source signoff/fault.tcl\" | \$(MAGIC) > \$@.log 2>&1 || { grep '^orvane' \$@.log; exit 1; }"
        puts "\t@grep '^orvane' \$@.log"
    }
    if {$check eq "drc"} {
        # the kit's DRC of the damaged cell alone (signoff/drc.py through
        # tests/drcitem.tcl): caught only with a marker of RULE among those
        # its FAIL lists
        puts "\$(R)/fault-drc/$name.res: \$(B)/faults/$name.gds tests/drcitem.tcl signoff/drc.py"
        puts "\t@tclsh tests/run.tcl \$(R) fault-drc $name [why "^[lit $name]: \[0-9\]+ markers \\((.*, )?[lit $rule] x\[0-9\]"] -- tclsh tests/drcitem.tcl \$(B)/faults/$name.drc \$(B)/faults/$name.gds"
        lappend lvs "\$(R)/fault-drc/$name.res"
    } elseif {$check eq "klvs"} {
        # the kit's KLayout LVS of a drawn row cell (signoff/celllvs.py)
        puts "\$(R)/fault-klvs/$name.res: \$(B)/faults/$name.gds \$(B)/netlist/$cell.spice signoff/celllvs.py"
        puts "\t@tclsh tests/run.tcl \$(R) fault-klvs $name [why $rule] -- \$(PYTHON) signoff/celllvs.py \$(B)/faults/$name.klvs.tsv \$(B)/faults/$name.gds=\$(B)/netlist/$cell.spice=$cell"
        lappend lvs "\$(R)/fault-klvs/$name.res"
    } elseif {$check eq "truth"} {
        # re-extracted with parasitics and run through its truth table at tt 1.20 V
        puts "\$(R)/fault-truth/$name.res: \$(B)/faults/$name.gds \$(B)/views/orvane.v bench/truth.tcl \$(B)/bench/wire.tcl tests/truth.tcl"
        puts "\t@echo \"set argv {$name \$(B)/faults pex \$(B)/faults/$name.pex.spice}; source signoff/extract.tcl\" | \$(MAGIC) > \$(B)/faults/$name.pex.log 2>&1 || { grep '^orvane' \$(B)/faults/$name.pex.log; exit 1; }"
        puts "\t@tclsh bench/truth.tcl $name tt 1.20 \$(B) \$(B)/faults/$name.tt_1.20.res"
        puts "\t@tclsh tests/run.tcl \$(R) fault-truth $name [why $rule] -- tclsh tests/truth.tcl $name \$(B)/views/orvane.v \$(B)/faults/$name.truth \$(B)/faults/$name.tt_1.20.res"
        lappend lvs "\$(R)/fault-truth/$name.res"
    } else {
        puts "\$(R)/fault-lvs/$name.res: \$(B)/faults/$name.gds \$(B)/netlist/$cell.spice signoff/extract.tcl signoff/lvs.tcl"
        puts "\t@echo \"set argv {$name \$(B)/faults lvs \$(B)/faults/$name.spice}; source signoff/extract.tcl\" | \$(MAGIC) > \$(B)/faults/$name.ext.log 2>&1 || { grep '^orvane' \$(B)/faults/$name.ext.log; exit 1; }"
        puts "\t@tclsh tests/run.tcl \$(R) fault-lvs $name [why $rule] -- tclsh signoff/lvs.tcl $cell \$(B)/faults/$name.spice \$(B)/netlist/$cell.spice \$(B)/faults/$name.rpt $name"
        lappend lvs "\$(R)/fault-lvs/$name.res"
    }
}
puts "FAULT_RESULTS := [join $lvs]"
puts "AFTER_RESULTS := [join $after]"
puts "AFTER_ITEMS := [join [lmap l $after {string cat [file tail [file dirname $l]] / [file rootname [file tail $l]]}]]"
puts "FAULT_ITEMS := [join [lmap l $lvs {string cat [file tail [file dirname $l]] / [file rootname [file tail $l]]}]]"
