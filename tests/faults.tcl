# tclsh tests/faults.tcl tests/cases/faults.txt > build/faults.mk
# Turns the fault table into make rules: plant each fault on a copy in
# build/faults/, then run the check meant for it, expecting it to fail.
set fh [open [lindex $argv 0]]; set lines [split [read $fh] \n]; close $fh
set drc {}; set lvs {}; set after {}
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
puts "# generated from [lindex $argv 0] by tests/faults.tcl"
foreach line $lines {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    if {[catch {lassign $line cell kind args check rule}] || $check ni {drc lvs truth resim same lefcheck datasheet sta yosys blockdrc blocklvs blocksim blockroute blocksta kitxor badinput tracked release leak leaklib kitcurrent kitglue pinaccess rca8drc rca8lvs rca8klvs rca8rand spec built ledger rowgen klvs gcdfig}} {
        puts stderr "orvane: bad fault line: $line"; exit 1
    }
    # a kit cell copied under a project name; a bad-input case that is not bad
    if {$kind eq "kitcopy"} {
        set name ${cell}__kitcopy
        puts "\$(B)/faults/$name.gds: tests/kitcopy.py"
        puts "\t@mkdir -p \$(@D) && \$(PYTHON) tests/kitcopy.py \$(KIT_GDS) [lindex $args 0] $cell \$@"
        puts "\$(R)/fault-kitxor/$name.res: \$(B)/faults/$name.gds signoff/kitxor.py"
        puts "\t@tclsh tests/run.tcl \$(R) fault-kitxor $name --expect-fail -- \$(PYTHON) signoff/kitxor.py \$(KIT_GDS) \$<"
        lappend lvs "\$(R)/fault-kitxor/$name.res"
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
        set run "tclsh tests/run.tcl \$(R) fault-$check $name --expect-fail --"
        switch -- $check {
            rca8drc {
                # caught only with a marker of RULE: a PASS line follows the
                # checker's FAIL when that rule is not among its markers
                puts "$res: $dmg signoff/kit.py"
                puts "\t@$run sh -c '\$(PYTHON) signoff/kit.py drc $dmg $mac \$(B)/faults/$name.drc | tee \$(B)/faults/$name.drc.txt; grep -q \" $rule x\" \$(B)/faults/$name.drc.txt || echo \"PASS no $rule marker\"'"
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
            puts "\t@tclsh tests/run.tcl \$(R) fault-rowgen $name --expect-fail -- tclsh tests/rowgen.tcl $cell \$(B)/netlist/$cell.spice $dmg $rule"
        }
        lappend lvs $res
        continue
    }
    if {$kind eq "control"} {
        puts "\$(R)/fault-badinput/$cell.res: tests/badinput.tcl tests/cases/badinput.txt"
        puts "\t@tclsh tests/run.tcl \$(R) fault-badinput $cell --expect-fail -- tclsh tests/badinput.tcl tests/cases/badinput.txt $cell \$(B)"
        lappend lvs "\$(R)/fault-badinput/$cell.res"
        continue
    }
    # a tracked file's text (tests/tracked.tcl): a line appended to a copy of
    # docs/pipeline.md in build/faults/NAME/ (the folder the check reads, with
    # a file list naming that one file), caught only for its own pattern
    # (RULE: a PASS line follows the checker's FAIL when the FAIL does not
    # name RULE alone); nearmiss is a control, words just outside the
    # patterns, which the check must pass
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
            puts "\t@tclsh tests/run.tcl \$(R) fault-tracked $name --expect-fail -- sh -c '$chk > $dir.out; cat $dir.out; tail -n 1 $dir.out | grep -qF \"($rule):\" || echo \"PASS no $rule finding alone\"'"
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
            puts "\t@tclsh tests/run.tcl \$(R) fault-$check $name --expect-fail -- tclsh tests/ledger.tcl $dmg \$(B)/faults/$name.run --planted"
            lappend lvs $res
            continue
        }
        if {$check eq "gcdfig"} {
            puts "$res: $dmg block/gcdfig.tcl"
            set chk "tclsh block/gcdfig.tcl report $dmg \$(B)/faults/$name.res"
            puts "\t@tclsh tests/run.tcl \$(R) fault-$check $name [expr {$rule eq "pass" ? "" : "--expect-fail "}]-- $chk"
            lappend lvs $res
            continue
        }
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
            puts "\t@tclsh tests/run.tcl \$(R) fault-$check $name --expect-fail -- $chk --planted $cell $src=$dmg"
        }
        lappend lvs $res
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
        puts "\t@tclsh tests/run.tcl \$(R) fault-leak $name --expect-fail -- tclsh tests/leakcheck.tcl $cell $dmg \$(B)/leak/fit/tt_100.fit \$(B)/leak/$cell/tt_100.sim"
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
        set run "tclsh tests/run.tcl \$(R) fault-$check $name --expect-fail --"
        switch -- $check {
            resim    { puts "\t@$run tclsh tests/resim.tcl $cell \$(B) tt=$dmg" }
            same     {
                if {$kind eq "stale"} {
                    puts "$res: $regen tests/same.tcl"
                    puts "\t@$run tclsh tests/same.tcl $dmg $regen"
                } else { puts "\t@$run tclsh tests/same.tcl $dmg $src" }
            }
            lefcheck {
                # caught only for the moved shape: one pin shape off, of CELL
                # (a PASS line follows the checker's FAIL otherwise)
                puts "\t@$run sh -c '\$(PYTHON) views/lefcheck.py $dmg \$(B)/layout \$(CELLS) > \$(B)/faults/$name.out; cat \$(B)/faults/$name.out; grep -q \"^FAIL 1 of \[0-9\]* pin shapes: $cell\\.\" \$(B)/faults/$name.out || echo \"PASS not one shape of $cell alone\"'"
            }
            pinaccess {
                # the damaged cell alone (its 28 placements); RULE a pin: caught
                # only when the check names that pin and no other (a PASS line
                # follows the checker's FAIL otherwise)
                puts "$res: views/pinaccess.tcl"
                set penv "ORV_LEF=$dmg ORV_OUT=\$(B)/faults/$name.pa ORV_CELLS=$cell"
                set pa "$penv openroad -no_splash -exit views/pinaccess.tcl"
                if {$rule eq "-"} {
                    puts "\t@rm -rf \$(B)/faults/$name.pa && mkdir -p \$(B)/faults/$name.pa && $penv $run openroad -no_splash -exit views/pinaccess.tcl"
                } else {
                    puts "\t@rm -rf \$(B)/faults/$name.pa && mkdir -p \$(B)/faults/$name.pa && $run sh -c '$pa > \$(B)/faults/$name.pa/out 2>&1; grep \"^FAIL\" \$(B)/faults/$name.pa/out; grep \"^FAIL\" \$(B)/faults/$name.pa/out | tail -n 1 | grep -q \": $cell/$rule\$\$\" || echo \"PASS the check does not name $cell/$rule alone\"'"
                }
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
        lappend drc "\$(B)/faults/$name.gds=$rule"
    } elseif {$check eq "klvs"} {
        # the kit's KLayout LVS of a drawn row cell (signoff/celllvs.py)
        puts "\$(R)/fault-klvs/$name.res: \$(B)/faults/$name.gds \$(B)/netlist/$cell.spice signoff/celllvs.py"
        puts "\t@tclsh tests/run.tcl \$(R) fault-klvs $name --expect-fail -- \$(PYTHON) signoff/celllvs.py \$(B)/faults/$name.klvs.tsv \$(B)/faults/$name.gds=\$(B)/netlist/$cell.spice=$cell"
        lappend lvs "\$(R)/fault-klvs/$name.res"
    } elseif {$check eq "truth"} {
        # re-extracted with parasitics and run through its truth table at tt 1.20 V
        puts "\$(R)/fault-truth/$name.res: \$(B)/faults/$name.gds \$(B)/views/orvane.v bench/truth.tcl \$(B)/bench/wire.tcl tests/truth.tcl"
        puts "\t@echo \"set argv {$name \$(B)/faults pex \$(B)/faults/$name.pex.spice}; source signoff/extract.tcl\" | \$(MAGIC) > \$(B)/faults/$name.pex.log 2>&1 || { grep '^orvane' \$(B)/faults/$name.pex.log; exit 1; }"
        puts "\t@tclsh bench/truth.tcl $name tt 1.20 \$(B) \$(B)/faults/$name.tt_1.20.res"
        puts "\t@tclsh tests/run.tcl \$(R) fault-truth $name --expect-fail -- tclsh tests/truth.tcl $name \$(B)/views/orvane.v \$(B)/faults/$name.truth \$(B)/faults/$name.tt_1.20.res"
        lappend lvs "\$(R)/fault-truth/$name.res"
    } else {
        puts "\$(R)/fault-lvs/$name.res: \$(B)/faults/$name.gds \$(B)/netlist/$cell.spice signoff/extract.tcl signoff/lvs.tcl"
        puts "\t@echo \"set argv {$name \$(B)/faults lvs \$(B)/faults/$name.spice}; source signoff/extract.tcl\" | \$(MAGIC) > \$(B)/faults/$name.ext.log 2>&1 || { grep '^orvane' \$(B)/faults/$name.ext.log; exit 1; }"
        puts "\t@tclsh tests/run.tcl \$(R) fault-lvs $name --expect-fail -- tclsh signoff/lvs.tcl $cell \$(B)/faults/$name.spice \$(B)/netlist/$cell.spice \$(B)/faults/$name.rpt $name"
        lappend lvs "\$(R)/fault-lvs/$name.res"
    }
}
set gds [lmap d $drc {lindex [split $d =] 0}]
puts "\$(R)/fault-drc/stamp: [join $gds] signoff/drc.py"
puts "\t@\$(PYTHON) signoff/drc.py --out \$(B)/faults --name faults --results \$(R) --check fault-drc --expect-errors [join $drc] && touch \$@"
puts "FAULT_RESULTS := \$(R)/fault-drc/stamp [join $lvs]"
puts "AFTER_RESULTS := [join $after]"
puts "AFTER_ITEMS := [join [lmap l $after {string cat [file tail [file dirname $l]] / [file rootname [file tail $l]]}]]"
puts "FAULT_ITEMS := [join [concat [lmap d $drc {string cat fault-drc/ [file rootname [file tail [lindex [split $d =] 0]]]}] [lmap l $lvs {string cat [file tail [file dirname $l]] / [file rootname [file tail $l]]}]]]"
