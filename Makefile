# Orvane: logic-style cells on IHP SG13G2.
# Pipeline (one folder per stage):
#   cells/ (xschem) -> gen/ (Magic slice generator) -> signoff/ (DRC, LVS,
#   extraction) -> bench/ (ngspice) -> views/ (LEF, Liberty, Verilog,
#   datasheets) -> block/ (OpenROAD)
# `make` builds the library and its reports; `make test` re-verifies all of
# it and proves each check with planted faults.  Everything built lands in
# build/ (git-ignored); only reports/ and dist/ are committed.  Reports and
# datasheets are written into build/ too: `make` copies them over the
# committed ones (the tree stays clean when those are current), the gate
# only compares them.

SHELL      := /bin/bash
.SHELLFLAGS := -o pipefail -c
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
# OpenROAD-flow-scripts where the machine's image puts it, unless set
export FLOW_HOME ?= /opt/orfs/flow
export TMPDIR := /tmp
# The kit, before anything is read or built: a missing kit folder (a wrong
# PDK or PDK_ROOT) stops here with one line naming it
ifeq ($(wildcard $(PDK_ROOT)/$(PDK)/libs.tech),)
$(info orvane: no process kit at $(PDK_ROOT)/$(PDK) (PDK=$(PDK), PDK_ROOT=$(PDK_ROOT)): the kit folder is missing)
$(error nothing built)
else ifneq ($(PDK),ihp-sg13g2)
$(info orvane: PDK=$(PDK): the library is drawn and checked on ihp-sg13g2 alone)
$(error nothing built)
endif
PYTHON     ?= /opt/eda/bin/python
B          := build
R          := $(B)/results
MAGIC      := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
# the cores this run may use (its CPU affinity); nproc alone would follow
# OMP_NUM_THREADS, which ngspice set-ups often pin to 1
ifndef JOBS
JOBS       := $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
endif
MAKEFLAGS  += -j$(JOBS)

SCH    := $(sort $(wildcard cells/*/orv_*.sch))
CELLS  := $(notdir $(SCH:.sch=))
# orv_<function>_<style>_<min|le>  ->  cells/<function>_<style>/
style   = $(patsubst orv_%,%,$(patsubst %_min,%,$(patsubst %_le,%,$(1))))
sizing  = $(lastword $(subst _, ,$(1)))
schof   = $(filter %/$(1).sch,$(SCH))
GENSRC := $(wildcard gen/*.tcl) tech/slice.tcl

.DELETE_ON_ERROR:
.SECONDARY:
.SECONDEXPANSION:
.PHONY: all test gate aftergate release clean tools cells signoff update study views block bench-char leakage kitfindings rca8 FORCE
.DEFAULT_GOAL := all

all: tools signoff study views block leakage kitfindings rca8 $(B)/docs/slice-template.md reports/pin-access.md

# every tool of the machine's image that make runs, with its version; the
# kit's folder (checked again: the kit's own scripts must be there)
tools:
	@tclsh tests/tools.tcl magic netgen klayout xschem ngspice openroad sta yosys iverilog vvp tclsh git make $(PYTHON)
	@for f in libs.tech/klayout/tech/drc/run_drc.py libs.tech/klayout/tech/lvs/run_lvs.py libs.tech/ngspice/.spiceinit \
	    libs.tech/magic/ihp-sg13g2.magicrc libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib; do \
	  test -f $(PDK_ROOT)/$(PDK)/$$f || { echo "orvane: the kit at $(PDK_ROOT)/$(PDK) has no $$f"; exit 1; }; done
	@echo "orvane: kit $(PDK_ROOT)/$(PDK), OpenROAD-flow-scripts $(FLOW_HOME)"

# --- schematics -> netlists ---------------------------------------------------
$(B)/netlist/%.spice: $$(call schof,$$*) gen/netlist.tcl
	@test -n "$<" || { echo "orvane: no schematic cells/*/$*.sch for cell $*"; exit 1; }
	@mkdir -p $(@D) && tclsh gen/netlist.tcl $* $< $(@D)

# --- generator -> layout --------------------------------------------------------
$(B)/layout/%.gds: $(B)/netlist/%.spice cells/$$(call style,$$*)/recipe.tcl $(GENSRC)
	@mkdir -p $(@D) && echo "set argv {$* $< cells/$(call style,$*)/recipe.tcl $(call sizing,$*) $(@D)}; source gen/draw.tcl" \
	  | $(MAGIC) > $(@D)/$*.log 2>&1 || { grep '^orvane' $(@D)/$*.log; exit 1; }
	@grep '^orvane' $(@D)/$*.log

cells: $(CELLS:%=$(B)/layout/%.gds)

# --- sign-off: LVS per slice, one DRC run over all slices and the array ----------
$(B)/lvs/%.spice: $(B)/layout/%.gds signoff/extract.tcl
	@mkdir -p $(@D) && echo "set argv {$* $(B)/layout lvs $@}; source signoff/extract.tcl" | $(MAGIC) > $@.log 2>&1 \
	  || { grep '^orvane' $@.log; exit 1; }

$(R)/lvs/%.res: $(B)/lvs/%.spice $(B)/netlist/%.spice signoff/lvs.tcl
	@tclsh tests/run.tcl $(R) lvs $* -- tclsh signoff/lvs.tcl $* $(B)/lvs/$*.spice $(B)/netlist/$*.spice $(B)/lvs/$*.rpt

# the drawn row cells (recipes with `face row`): the kit's KLayout LVS too,
# the cell as the top, its port names checked (signoff/celllvs.py)
DRAWN := $(foreach c,$(CELLS),$(if $(shell grep -l '^face row' cells/$(call style,$(c))/recipe.tcl 2>/dev/null),$(c)))
$(R)/klvs/%.res: $(B)/layout/%.gds $(B)/netlist/%.spice signoff/celllvs.py
	@mkdir -p $(B)/klvs && tclsh tests/run.tcl $(R) klvs $* -- $(PYTHON) signoff/celllvs.py $(B)/klvs/$*.tsv $(B)/layout/$*.gds=$(B)/netlist/$*.spice

$(R)/drc/abutment.res: $(CELLS:%=$(B)/layout/%.gds) signoff/drc.py
	@echo "orvane: kit DRC (run_drc.py --no_density) over $(words $(CELLS)) cells and the abutment array"
	@$(PYTHON) signoff/drc.py --out $(B)/drc --name library --results $(R) --abut $(CELLS:%=$(B)/layout/%.gds)

# each slice as a row cell: area per transistor, pins on Metal1, Metal2 over it
$(B)/signoff/rowcell/%.dict: $(B)/layout/%.gds $(B)/netlist/%.spice signoff/rowcell.tcl
	@tclsh signoff/rowcell.tcl $(B)/layout/$*.geo $(B)/netlist/$*.spice $@

$(B)/reports/signoff.md: $(R)/drc/abutment.res $(CELLS:%=$(R)/lvs/%.res) $(DRAWN:%=$(R)/klvs/%.res) $(CELLS:%=$(B)/signoff/rowcell/%.dict) signoff/report.tcl
	@mkdir -p $(@D) && tclsh signoff/report.tcl $(B) $(CELLS) > $@.tmp && mv $@.tmp $@

signoff: reports/signoff.md

# --- extraction for the benches (all parasitic capacitances) ---------------------
KIT_GDS    := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
KITCELLS   := sg13g2_xor2_1 sg13g2_mux2_1
# the full adder a kit user composes: two sg13g2_xor2_1 and a sg13g2_mux2_1
COMPOSED   := kit_fa_xor2_mux2
BENCHCELLS := $(CELLS) $(KITCELLS) $(COMPOSED)
GATES      := $(filter orv_xor2_% orv_mux2%,$(CELLS))

$(B)/pex/orv_%.spice: $(B)/layout/orv_%.gds signoff/extract.tcl
	@mkdir -p $(@D) && echo "set argv {orv_$* $(B)/layout pex $@}; source signoff/extract.tcl" | $(MAGIC) > $@.log 2>&1 \
	  || { grep '^orvane' $@.log; exit 1; }

# the kit's cells, extracted by the same flow from the kit's GDS (measurement only)
$(B)/pex/sg13g2_%.spice: signoff/extract.tcl
	@mkdir -p $(@D) && echo "set argv {sg13g2_$* {} pex $@ $(KIT_GDS)}; source signoff/extract.tcl" | $(MAGIC) > $@.log 2>&1 \
	  || { grep '^orvane' $@.log; exit 1; }

$(B)/pex/kit_%.spice: $(KITCELLS:%=$(B)/pex/%.spice) $(B)/bench/wire.tcl bench/compose.tcl cells/functions.tcl
	@tclsh bench/compose.tcl kit_$* $(B) $@

# --- benches: chain arrangement, every vector pair, tt/ss at 1.20 V +-10 % ----------
STUDY  := tt_1.20 tt_1.08 tt_1.32 ss_1.20 ss_1.08 ss_1.32
CHECK  := tt_1.20 ss_1.08
BENCHSRC := bench/bench.tcl bench/lib.tcl cells/functions.tcl $(B)/bench/wire.tcl

$(B)/bench/wire.tcl: $(GATES:%=$(B)/layout/%.gds) bench/wire.tcl
	@mkdir -p $(@D) && echo "set argv {$@ $(GATES:%=$(B)/layout/%.geo)}; source bench/wire.tcl" | $(MAGIC) > $@.log 2>&1 \
	  || { grep '^orvane' $@.log; exit 1; }
	@grep '^orvane' $@.log

# build/bench/CELL/CORNER_VDD.res
$(B)/bench/%.res: $$(B)/pex/$$(firstword $$(subst /, ,$$*)).spice $(BENCHSRC)
	@mkdir -p $(@D) && tclsh bench/bench.tcl $(firstword $(subst /, ,$*)) $(subst _, ,$(notdir $*)) $(B) $@

# build/cin/CELL.res: an adder's carry-in capacitance under 1x, 4x, 8x
# reference-inverter loads (Lappas et al., Table III)
ADDERS := $(filter orv_fa_%,$(CELLS)) $(COMPOSED)
$(B)/cin/%.res: $(B)/pex/%.spice bench/cin.tcl bench/lib.tcl cells/functions.tcl
	@mkdir -p $(@D) && tclsh bench/cin.tcl $* $(B) $@

# a cell that does not work (it states wrong vectors): its truth table at tt
# over a supply sweep, for the supply it needs (build/sweep/CELL/tt_V.res)
BROKEN := $(shell tclsh bench/broken.tcl $(CELLS))
SWEEP  := 1.20 1.32 1.44 1.56 1.68 1.80 1.92 2.00
$(B)/sweep/%.res: $$(B)/pex/$$(firstword $$(subst /, ,$$*)).spice bench/truth.tcl bench/lib.tcl cells/functions.tcl $(B)/bench/wire.tcl
	@mkdir -p $(@D) && tclsh bench/truth.tcl $(firstword $(subst /, ,$*)) $(subst _, ,$(notdir $*)) $(B) $@

$(B)/reports/points.tsv $(B)/reports/logic-styles.md &: $(foreach c,$(BENCHCELLS),$(STUDY:%=$(B)/bench/$(c)/%.res)) $(ADDERS:%=$(B)/cin/%.res) \
		$(foreach c,$(BROKEN),$(SWEEP:%=$(B)/sweep/$(c)/tt_%.res)) bench/report.tcl
	@mkdir -p $(B)/reports && tclsh bench/report.tcl $(B) "$(CELLS)" "$(KITCELLS) $(COMPOSED)" > $(B)/reports/logic-styles.md.tmp \
	  && mv $(B)/reports/logic-styles.md.tmp $(B)/reports/logic-styles.md

$(B)/venv/ok: bench/requirements.txt
	@python3 -m venv $(B)/venv && $(B)/venv/bin/pip install -q -r $< && touch $@

$(B)/reports/energy-delay.png: $(B)/reports/points.tsv bench/plot.py $(B)/venv/ok
	@$(B)/venv/bin/python bench/plot.py $< $@ && echo "orvane: wrote $@"

study: reports/logic-styles.md $(B)/reports/energy-delay.png

# --- RCA8 macros (the specification, Option): eight full-adder slices tiled ------
# macros/choose.tcl picks, from this run's EDP ranking at tt 1.20 V, the best
# single-rail full adder of each class (cmos: complementary CMOS, pass:
# pass-transistor); cells/rca8/rca8.sch (xschem) instantiates that slice
# eight times (macros/netlist.tcl); macros/tile.tcl places its GDS eight
# times by abutment and labels the pins.  Files per class in build/rca8/CLASS/
# (the macro's own name, orv_rca8_<style>_<sizing>, is in its choice).
# Sign-off: kit DRC (no density), netgen and kit KLayout LVS against the
# schematic; bench/rca8.tcl on the extracted macro: carry-chain delays,
# energy per add, the random check against A + B + Ci.  `make` runs the
# study (RCA_NSTUDY random adds at every corner, RCA_NCHECK at the check
# corners; N random vectors are N - 1 adds of energy, the first starting from
# rest) and writes reports/rca8.md; the gate a seeded sample of RCA_NGATE.
FA         := $(filter orv_fa_%,$(CELLS))
RCA        := $(B)/rca8
RCLASSES   := cmos pass
RCA_SEED   := 15
RCA_NSTUDY := 1001
RCA_NCHECK := 2000
RCA_NGATE  := 100
rcaget      = $$(tclsh macros/choose.tcl get $(RCA)/$(1)/choice macro)

$(RCA)/%/choice: $(FA:%=$(B)/bench/%/tt_1.20.res) $(COMPOSED:%=$(B)/bench/%/tt_1.20.res) $(FA:%=$(B)/netlist/%.spice) $$(B)/views/orvane_$$(LIBNAME_tt).lib macros/choose.tcl views/noload.tcl
	@ORV_LIB=$(B)/views/orvane_$(LIBNAME_tt).lib tclsh macros/choose.tcl $(B) $* $@ $(FA) $(COMPOSED)
$(RCA)/%/macro.spice: $(RCA)/%/choice cells/rca8/rca8.sch cells/rca8/fa.sym $(foreach c,$(FA),$(call schof,$(c))) macros/netlist.tcl
	@tclsh macros/netlist.tcl $< $@
$(RCA)/%/macro.cdl: $(RCA)/%/choice cells/rca8/rca8.sch cells/rca8/fa.sym $(foreach c,$(FA),$(call schof,$(c))) macros/netlist.tcl
	@tclsh macros/netlist.tcl $< $@ cdl
$(RCA)/%/macro.gds: $(RCA)/%/choice $(FA:%=$(B)/layout/%.gds) macros/tile.tcl
	@echo "set argv {$< $(B)/layout $@}; source macros/tile.tcl" | $(MAGIC) > $@.log 2>&1 || { grep '^orvane' $@.log; exit 1; }
	@grep '^orvane' $@.log
# build/rca8/CLASS/{lvs,pex}.spice
$(RCA)/%.spice: $$(RCA)/$$(firstword $$(subst /, ,$$*))/macro.gds signoff/extract.tcl
	@echo "set argv {$(call rcaget,$(firstword $(subst /, ,$*))) {} $(notdir $*) $@ $<}; source signoff/extract.tcl" | $(MAGIC) > $@.log 2>&1 \
	  || { grep '^orvane' $@.log; exit 1; }

$(R)/rca8/drc-%.res: $(RCA)/%/macro.gds signoff/kit.py
	@tclsh tests/run.tcl $(R) rca8 drc-$* -- $(PYTHON) signoff/kit.py drc $< $(call rcaget,$*) $(RCA)/$*/drc
$(R)/rca8/lvs-%.res: $(RCA)/%/lvs.spice $(RCA)/%/macro.spice signoff/lvs.tcl
	@tclsh tests/run.tcl $(R) rca8 lvs-$* -- tclsh signoff/lvs.tcl $(call rcaget,$*) $< $(RCA)/$*/macro.spice $(RCA)/$*/lvs.rpt
$(R)/rca8/klvs-%.res: $(RCA)/%/macro.gds $(RCA)/%/macro.cdl signoff/kit.py
	@tclsh tests/run.tcl $(R) rca8 klvs-$* -- $(PYTHON) signoff/kit.py lvs $< $(call rcaget,$*) $(RCA)/$*/klvs $(RCA)/$*/macro.cdl

# build/rca8/CLASS/{study,check}_CORNER_VDD.res: the study (make) and the
# gate's sample, at the check corners (tt 1.20 V, ss 1.08 V)
RCABENCH = $$(RCA)/$$(firstword $$(subst /, ,$$*))/pex.spice $$(RCA)/$$(firstword $$(subst /, ,$$*))/choice bench/rca8.tcl bench/lib.tcl $(B)/bench/wire.tcl
$(RCA)/%.study: $(RCABENCH)
	@tclsh bench/rca8.tcl $(word 2,$^) $< $(subst _, ,$(notdir $*)) $(if $(filter $(CHECK),$(notdir $*)),$(RCA_NCHECK),$(RCA_NSTUDY)) $(RCA_SEED) study $(B) $@
$(RCA)/%.check: $(RCABENCH)
	@tclsh bench/rca8.tcl $(word 2,$^) $< $(subst _, ,$(notdir $*)) $(RCA_NGATE) $(RCA_SEED) check $(B) $@
$(R)/rca8/rand-%.res: $(CHECK:%=$(RCA)/$$*/%.check) tests/rca8check.tcl
	@tclsh tests/run.tcl $(R) rca8 rand-$* -- tclsh tests/rca8check.tcl $(RCA_NGATE) $(CHECK:%=$(RCA)/$*/%.check)
$(R)/rca8/rand$(RCA_NCHECK)-%.res: $(CHECK:%=$(RCA)/$$*/%.study) tests/rca8check.tcl
	@tclsh tests/run.tcl $(R) rca8 rand$(RCA_NCHECK)-$* -- tclsh tests/rca8check.tcl $(RCA_NCHECK) $(CHECK:%=$(RCA)/$*/%.study)

RCACHECKS := $(foreach c,$(RCLASSES),rca8/drc-$(c) rca8/lvs-$(c) rca8/klvs-$(c) rca8/rand-$(c))
$(B)/reports/rca8.md: $(foreach c,$(RCLASSES),$(STUDY:%=$(RCA)/$(c)/%.study) $(RCA)/$(c)/macro.geo $(R)/rca8/rand$(RCA_NCHECK)-$(c).res) \
		$(RCACHECKS:%=$(R)/%.res) bench/rca8report.tcl
	@mkdir -p $(@D) && tclsh bench/rca8report.tcl $(B) "$(RCLASSES)" "$(STUDY)" $(RCA_NSTUDY) $(RCA_NCHECK) $(RCA_NGATE) $(RCA_SEED) > $@.tmp && mv $@.tmp $@
$(RCA)/%/macro.geo: $(RCA)/%/macro.gds
	@test -f $@ || { echo "orvane: the tiler left no $@"; exit 1; }
rca8: reports/rca8.md

# --- exhaustive check: extracted netlist at tt and ss against the Verilog model ----
$(B)/views/orvane.v: $(CELLS:%=$(B)/netlist/%.spice) views/verilog.tcl cells/functions.tcl
	@mkdir -p $(@D) && tclsh views/verilog.tcl $(B) $@ $(CELLS)

# build/truth/CELL/CORNER_VDD.res: every vector once, through the shaper
$(B)/truth/%.res: $$(B)/pex/$$(firstword $$(subst /, ,$$*)).spice bench/truth.tcl bench/lib.tcl cells/functions.tcl $(B)/bench/wire.tcl
	@mkdir -p $(@D) && tclsh bench/truth.tcl $(firstword $(subst /, ,$*)) $(subst _, ,$(notdir $*)) $(B) $@

$(R)/truth/%.res: $(CHECK:%=$(B)/truth/$$*/%.res) $(B)/views/orvane.v tests/truth.tcl
	@tclsh tests/run.tcl $(R) truth $* -- tclsh tests/truth.tcl $* $(B)/views/orvane.v $(B)/truth/$*/work $(CHECK:%=$(B)/truth/$*/%.res)

# --- views: Liberty from our own characterization, LEF, Verilog, datasheets ------
CORNERS := tt ss ff
LIBNAME_tt := typ_1p20V_25C
LIBNAME_ss := slow_1p08V_125C
LIBNAME_ff := fast_1p32V_m40C
LIBS    := $(foreach c,$(CORNERS),orvane_$(LIBNAME_$(c)).lib)
CHARSRC := views/char.tcl views/charlib.tcl bench/lib.tcl cells/functions.tcl

# build/char/CELL/CORNER.char
$(B)/char/%.char: $$(B)/pex/$$(firstword $$(subst /, ,$$*)).spice $(CHARSRC)
	@mkdir -p $(@D) && tclsh views/char.tcl $(firstword $(subst /, ,$*)) $(notdir $*) $(B) $@

$(B)/views/orvane_%.lib: $$(foreach c,$$(CELLS),$$(B)/char/$$(c)/$$(CORNER_$$*).char) views/liberty.tcl
	@tclsh views/liberty.tcl $(B) $(CORNER_$*) $@ $(CELLS)
CORNER_$(LIBNAME_tt) := tt
CORNER_$(LIBNAME_ss) := ss
CORNER_$(LIBNAME_ff) := ff

$(B)/views/orvane.lef: $(CELLS:%=$(B)/layout/%.gds) $(CELLS:%=$(B)/pex/%.spice) views/lef.tcl
	@tclsh views/lef.tcl $(B) $@ $(CELLS)

# (the page ranks the cell among every benched cell of its function)
# (and its output levels from the truth-table runs at the three corners)
$(B)/datasheets/%.md: $(foreach c,$(CORNERS),$(B)/char/%/$(c).char) $(BENCHCELLS:%=$(B)/bench/%/tt_1.20.res) \
		$(B)/truth/%/tt_1.20.res $(B)/truth/%/ss_1.08.res $(B)/truth/%/ff_1.32.res views/datasheet.tcl
	@mkdir -p $(@D) && tclsh views/datasheet.tcl $(B) $* $@

# each page: its title, truth table, three corners, ranking, one page long
$(R)/views/datasheet-%.res: $(B)/datasheets/%.md tests/datasheet.tcl
	@tclsh tests/run.tcl $(R) views datasheet-$* -- tclsh tests/datasheet.tcl $* $<

VIEWS := $(LIBS:%=$(B)/views/%) $(B)/views/orvane.lef $(B)/views/orvane.v
views: $(VIEWS) $(CELLS:%=dist/datasheets/%.md)

# the committed copies (dist/) must be what make regenerates
$(R)/views/same-%.lib.res: $(B)/views/%.lib dist/lib/%.lib
	@tclsh tests/run.tcl $(R) views same-$*.lib -- tclsh tests/same.tcl dist/lib/$*.lib $<
$(R)/views/same-%.lef.res: $(B)/views/%.lef dist/lef/%.lef
	@tclsh tests/run.tcl $(R) views same-$*.lef -- tclsh tests/same.tcl dist/lef/$*.lef $<
$(R)/views/same-%.v.res: $(B)/views/%.v dist/verilog/%.v
	@tclsh tests/run.tcl $(R) views same-$*.v -- tclsh tests/same.tcl dist/verilog/$*.v $<

$(R)/views/lefcheck.res: $(B)/views/orvane.lef views/lefcheck.py
	@tclsh tests/run.tcl $(R) views lefcheck -- $(PYTHON) views/lefcheck.py $< $(B)/layout $(CELLS)

$(B)/tests/allcells.v: $(CELLS:%=$(B)/netlist/%.spice) tests/allcells.tcl
	@mkdir -p $(@D) && tclsh tests/allcells.tcl $(B) $@ $(CELLS)

$(R)/views/sta.res: $(LIBS:%=$(B)/views/%) $(B)/tests/allcells.v tests/sta.tcl
	@ORV_LIBS="$(LIBS:%=$(B)/views/%)" ORV_NETLIST=$(B)/tests/allcells.v \
	  tclsh tests/run.tcl $(R) views sta -- sta -no_splash -exit tests/sta.tcl

$(R)/views/yosys.res: $(LIBS:%=$(B)/views/%) tests/yosys.tcl
	@tclsh tests/run.tcl $(R) views yosys -- tclsh tests/yosys.tcl "$(CELLS)" $(LIBS:%=$(B)/views/%)

# every arc of the first input, every condition, three table points, all
# corners, re-simulated by decks of its own: within 10 %
$(R)/resim/%.res: $(LIBS:%=$(B)/views/%) $(B)/pex/%.spice tests/resim.tcl tests/libparse.tcl
	@tclsh tests/run.tcl $(R) resim $* -- tclsh tests/resim.tcl $* $(B) $(foreach c,$(CORNERS),$(c)=$(B)/views/orvane_$(LIBNAME_$(c)).lib)

# pin access (docs/pipeline.md, 'Pin access and a design from elsewhere'):
# OpenROAD's own pin-access analysis (the detailed
# router's first stage) of each cell in the four row orientations at the
# seven offsets of the site against the Metal2 tracks, one run per cell; and
# per pin the Metal2 tracks from which a Via1 lands on its Metal1
# (build/pinaccess/CELL/CELL.tracks, a target), counted the same way on the
# kit's cells of the same functions
# The gate checks the cells synthesis places in rows (the single-rail XOR2,
# MUX2 and MUX2I: the dual-rail ones are dont_use, the full adders macro
# slices whose carry reaches the cell edge); `make` sweeps every cell for
# reports/pin-access.md (today's Metal2 pins cost 15-270 CPU-s per cell).
PA       := $(B)/pinaccess
PA_KIT   := sg13g2_xor2_1 sg13g2_xnor2_1 sg13g2_mux2_1 sg13g2_mux2_2
ROWCELLS := $(filter orv_xor2_cmos_% orv_mux2_cmos_% orv_mux2i_%,$(CELLS))
$(R)/pinaccess/%.res: $(B)/views/orvane.lef views/pinaccess.tcl
	@rm -rf $(PA)/$* && mkdir -p $(PA)/$* && ORV_LEF=$< ORV_OUT=$(PA)/$* ORV_CELLS=$* \
	  tclsh tests/run.tcl $(R) pinaccess $* -- openroad -no_splash -exit views/pinaccess.tcl
$(PA)/kit/tracks.tsv: $(B)/views/orvane.lef views/pinaccess.tcl
	@rm -rf $(@D) && mkdir -p $(@D) && ORV_LEF=$(B)/views/orvane.lef ORV_OUT=$(@D) ORV_CELLS= ORV_KIT="$(PA_KIT)" \
	  openroad -no_splash -exit views/pinaccess.tcl > $(@D)/log 2>&1 || { tail -5 $(@D)/log; exit 1; }
$(B)/reports/pin-access.md: $(CELLS:%=$(R)/pinaccess/%.res) $(PA)/kit/tracks.tsv views/pinreport.tcl
	@mkdir -p $(@D) && tclsh views/pinreport.tcl $(PA) "$(CELLS)" "$(PA_KIT)" > $@.tmp && mv $@.tmp $@

VIEWCHECKS := $(LIBS:%=views/same-%) views/same-orvane.lef views/same-orvane.v views/lefcheck views/sta views/yosys $(CELLS:%=resim/%) \
              $(CELLS:%=views/datasheet-%) $(CELLS:%=views/same-sheet-%)

# --- characterization benchmark (not part of the gate): the characterizer
# against its baseline (commit f419351, the characterizer before its rework,
# run from a git archive)
# and a ten-times finer reference, CPU-seconds and largest deviations
# (docs/pipeline.md records a run) ---------------------------------------------
BC_CELLS := orv_xor2_cmos_min orv_mux2_cmos_min orv_mux2_cpl_min orv_fa_mirror_min orv_fa_cmos_min
BC_BASE  := f419351
BC       := $(B)/bench-char
$(BC)/base-src/ok:
	@rm -rf $(@D) && mkdir -p $(@D) && git archive $(BC_BASE) views bench gen cells tech | tar -x -C $(@D) && touch $@
# build/bench-char/METHOD/CELL/CORNER.char, METHOD base | new | fine
$(BC)/%.char: $$(B)/pex/$$(word 2,$$(subst /, ,$$*)).spice $(CHARSRC) $(BC)/base-src/ok
	@mkdir -p $(@D) && m=$(firstword $(subst /, ,$*)) && s=$$(date +%s) \
	  && src=$$([ $$m = base ] && echo $(BC)/base-src || echo .) \
	  && { [ $$m = fine ] && export ORV_CHAR_FINE=1; tclsh $$src/views/char.tcl $(word 2,$(subst /, ,$*)) $(notdir $*) $(B) $@.tmp > $@.log 2>&1; } \
	  && times > $@.times && tclsh tests/cpu.tcl $@.times $$s > $(@:.char=.cpu) && mv $@.tmp $@ \
	  && echo "orvane: bench-char $* $$(cat $(@:.char=.cpu))"
bench-char: $(foreach m,base new fine,$(foreach c,$(BC_CELLS),$(CORNERS:%=$(BC)/$(m)/$(c)/%.char))) views/benchchar.tcl
	@tclsh views/benchchar.tcl report $(BC) $(BC_CELLS) | tee $(BC)/report.md

# --- standby leakage per input vector and the stack-leakage model -------------
# (the specification, Option)
# Every MUX2 / MUX2I cell and the kit's sg13g2_mux2_1, extracted: ngspice DC
# operating points per vector (bench/leaksim.tcl) at tt/ss/ff 100 C and tt
# 25 C, 1.20 V; the subthreshold law fitted to single devices of the widths
# those cells use (bench/leakfit.tcl); the model (bench/leakmodel.tcl) from
# the netlist and the fit alone; reports/leakage.md (docs/leakage.md derives it).
LEAKCELLS := $(filter orv_mux2%,$(CELLS)) sg13g2_mux2_1
LEAKSIM   := tt_100 ss_100 ff_100 tt_25
LEAKMOD   := tt_100 ss_100 ff_100
LEAKSRC   := bench/leaklib.tcl bench/lib.tcl cells/functions.tcl
# this run's typical Liberty (the gate holds it equal to the committed one)
LEAKLIB   := $(B)/views/orvane_$(LIBNAME_tt).lib

# build/leak/fit/COND.fit
$(B)/leak/fit/%.fit: $(LEAKCELLS:%=$(B)/pex/%.spice) bench/leakfit.tcl $(LEAKSRC)
	@mkdir -p $(@D) && tclsh bench/leakfit.tcl $* $@ $(LEAKCELLS:%=$(B)/pex/%.spice)
# build/leak/CELL/COND.sim and .model
$(B)/leak/%.sim: $$(B)/pex/$$(firstword $$(subst /, ,$$*)).spice bench/leaksim.tcl $(LEAKSRC)
	@mkdir -p $(@D) && tclsh bench/leaksim.tcl $(firstword $(subst /, ,$*)) $(notdir $*) $< $@
$(B)/leak/%.model: $$(B)/pex/$$(firstword $$(subst /, ,$$*)).spice $(B)/leak/fit/$$(notdir $$*).fit bench/leakmodel.tcl $(LEAKSRC)
	@mkdir -p $(@D) && tclsh bench/leakmodel.tcl $(firstword $(subst /, ,$*)) $< $(B)/leak/fit/$(notdir $*).fit $@

$(B)/reports/leakage.md: $(foreach c,$(LEAKCELLS),$(LEAKSIM:%=$(B)/leak/$(c)/%.sim) $(LEAKMOD:%=$(B)/leak/$(c)/%.model)) \
		$(LEAKMOD:%=$(B)/leak/fit/%.fit) $(LEAKLIB) bench/leakreport.tcl tests/libparse.tcl
	@mkdir -p $(@D) && tclsh bench/leakreport.tcl $(B) $(LEAKLIB) "$(LEAKCELLS)" > $@.tmp && mv $@.tmp $@
leakage: reports/leakage.md

# the gate: the model on every MUX2 cell within its stated error at tt 100 C;
# each of our MUX2 cells' leakage_power within 5 % of this run's own
# operating points at tt 25 C
LEAKOURS  := $(filter orv_%,$(LEAKCELLS))
$(R)/leaklib/%.res: $(B)/leak/%/tt_25.sim $(LEAKLIB) tests/leaklib.tcl tests/libparse.tcl $(LEAKSRC)
	@tclsh tests/run.tcl $(R) leaklib $* -- tclsh tests/leaklib.tcl $* $(LEAKLIB) $(B)/leak/$*/tt_25.sim
$(R)/leak/%.res: $(B)/leak/%/tt_100.sim $(B)/leak/fit/tt_100.fit $(B)/pex/%.spice bench/leakmodel.tcl tests/leakcheck.tcl $(LEAKSRC)
	@tclsh tests/run.tcl $(R) leak $* -- tclsh tests/leakcheck.tcl $* $(B)/pex/$*.spice $(B)/leak/fit/tt_100.fit $(B)/leak/$*/tt_100.sim

# --- block: an accumulator that uses every cell, through OpenROAD -----------------
BLOCKDIR := $(B)/block
ORFS_RES := $(BLOCKDIR)/results/ihp-sg13g2/acc/base
PLATFORM := $(FLOW_HOME)/platforms/ihp-sg13g2
KIT_V    := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/verilog

$(BLOCKDIR)/acc.v: $(CELLS:%=$(B)/netlist/%.spice) $(B)/views/orvane_$(LIBNAME_tt).lib block/acc.tcl views/noload.tcl cells/functions.tcl
	@mkdir -p $(@D) && ORV_LIB=$(B)/views/orvane_$(LIBNAME_tt).lib tclsh block/acc.tcl $@ $(CELLS)

$(B)/netlist/%.cdl: $$(call schof,$$*) gen/netlist.tcl
	@mkdir -p $(@D) && tclsh gen/netlist.tcl $* $< $(@D) cdl

$(B)/views/orvane.cdl: $(CELLS:%=$(B)/netlist/%.cdl)
	@mkdir -p $(@D) && cat $^ > $@

# the flow runs in build/block with the views and cell GDS of this run
$(ORFS_RES)/6_final.gds: $(BLOCKDIR)/acc.v block/config.mk block/constraint.sdc \
		$(B)/views/orvane.lef $(LIBS:%=$(B)/views/%) $(CELLS:%=$(B)/layout/%.gds)
	@echo "orvane: OpenROAD-flow-scripts on the accumulator (build/block/orfs.log)"
	@rm -rf $(addprefix $(BLOCKDIR)/,results logs reports objects)
	@cd $(BLOCKDIR) && s=$$(date +%s) && env -u MAKEFLAGS -u MAKELEVEL $(MAKE) -f $(FLOW_HOME)/Makefile \
	    DESIGN_CONFIG=$(abspath block/config.mk) ORV_BUILD=$(abspath $(B)) ORV_BLOCK_SRC=$(abspath block) \
	    WORK_HOME=$(abspath $(BLOCKDIR)) NUM_CORES=$(JOBS) > orfs.log 2>&1 \
	  || { tail -20 orfs.log; exit 1; }; echo $$(( $$(date +%s) - s )) > flow.seconds
	@echo "orvane: block routed in $$(cat $(BLOCKDIR)/flow.seconds) s"

# the flow's other results: made by the rule above (named so that a check
# needing one waits for the flow, rather than failing for want of a rule)
ORFS_SIDE := $(addprefix $(ORFS_RES)/,6_final.v 6_final.sdc 6_final.spef 6_final.odb) \
             $(BLOCKDIR)/logs/ihp-sg13g2/acc/base/5_2_route.json
$(ORFS_SIDE): $(ORFS_RES)/6_final.gds
	@test -f $@ || { echo "orvane: the block flow left no $@"; exit 1; }

$(BLOCKDIR)/acc_lvs.cdl: $(ORFS_RES)/6_final.gds $(B)/views/orvane.cdl block/cdl.tcl
	@ORV_ODB=$(ORFS_RES)/6_final.odb ORV_MASTERS="$(PLATFORM)/cdl/sg13g2_stdcell.cdl $(B)/views/orvane.cdl" \
	  ORV_OUT=$(BLOCKDIR)/acc_top.cdl openroad -no_splash -exit block/cdl.tcl > $(BLOCKDIR)/cdl.log 2>&1
	@cat $(PLATFORM)/cdl/sg13g2_stdcell.cdl $(B)/views/orvane.cdl $(BLOCKDIR)/acc_top.cdl > $@

$(R)/block/route.res: $(ORFS_RES)/6_final.gds tests/routecheck.tcl
	@tclsh tests/run.tcl $(R) block route -- tclsh tests/routecheck.tcl $(BLOCKDIR)/logs/ihp-sg13g2/acc/base/5_2_route.json
$(R)/block/drc.res: $(ORFS_RES)/6_final.gds signoff/kit.py
	@tclsh tests/run.tcl $(R) block drc -- $(PYTHON) signoff/kit.py drc $< acc $(BLOCKDIR)/drc
$(R)/block/lvs.res: $(ORFS_RES)/6_final.gds $(BLOCKDIR)/acc_lvs.cdl signoff/kit.py
	@tclsh tests/run.tcl $(R) block lvs -- $(PYTHON) signoff/kit.py lvs $< acc $(BLOCKDIR)/lvs $(BLOCKDIR)/acc_lvs.cdl
$(R)/block/sim.res: $(ORFS_RES)/6_final.gds $(B)/views/orvane.v tests/cases/acc_tb.v tests/cases/acc_rtl.v
	@tclsh tests/run.tcl $(R) block sim -- tclsh tests/gatesim.tcl $(BLOCKDIR)/sim $(ORFS_RES)/6_final.v $(B)/views/orvane.v
# the block STA's corners: the kit's Liberty and ours per PVT corner, and
# the parasitics each reads (the platform has one OpenRCX corner: the same
# SPEF for both; tests/cases/spec.txt, rc-block)
BLOCK_STA_ENV = ORV_NETLIST=$(ORFS_RES)/6_final.v ORV_RC="typ $(ORFS_RES)/6_final.spef slow $(ORFS_RES)/6_final.spef" \
	  ORV_TYP="$(PLATFORM)/lib/sg13g2_stdcell_$(LIBNAME_tt).lib $(B)/views/orvane_$(LIBNAME_tt).lib" \
	  ORV_SLOW="$(PLATFORM)/lib/sg13g2_stdcell_$(LIBNAME_ss).lib $(B)/views/orvane_$(LIBNAME_ss).lib"
$(R)/block/sta.res: $(ORFS_RES)/6_final.gds block/sta.tcl
	@$(BLOCK_STA_ENV) ORV_SDC=$(ORFS_RES)/6_final.sdc ORV_USED=$(BLOCKDIR)/sta.used \
	  tclsh tests/run.tcl $(R) block sta -- sta -no_splash -exit block/sta.tcl
	@test -s $(BLOCKDIR)/sta.used || { echo "orvane: the block STA left no record of its corners"; exit 1; }

# --- block 2 (docs/pipeline.md, 'Pin access and a design from elsewhere'):
# ORFS's own gcd (tests/fixtures/gcd, with its licence),
# synthesized by Yosys/ABC twice (block/gcd.mk): `ours` with the Orvane
# library and the kit's XOR2/XNOR2/MUX2 dont_use (ABC must take our
# single-rail cells), `kit` on the kit alone; the same flow, the figures side
# by side in reports/block.md; router, kit DRC and kit LVS checked on `ours`
GCD      := $(B)/gcd
gcd_res   = $(GCD)/results/ihp-sg13g2/gcd_$(1)/base
gcd_logs  = $(GCD)/logs/ihp-sg13g2/gcd_$(1)/base
GCD_GDS   = $(call gcd_res,ours)/6_final.gds
GCD_SRC  := block/gcd.mk tests/fixtures/gcd/gcd.v tests/fixtures/gcd/constraint.sdc
GCD_DEPS_ours := $(B)/views/orvane.lef $(LIBS:%=$(B)/views/%) $(CELLS:%=$(B)/layout/%.gds)
GCD_DEPS_kit  :=

# one core per run (make runs the two side by side with the rest of the gate)
$(GCD)/results/ihp-sg13g2/gcd_%/base/6_final.gds: $(GCD_SRC) $$(GCD_DEPS_$$*)
	@echo "orvane: OpenROAD-flow-scripts on gcd, $* ($(GCD)/orfs_$*.log)"
	@rm -rf $(foreach d,results logs reports objects,$(GCD)/$(d)/ihp-sg13g2/gcd_$*) $(GCD)/flow_$*.seconds
	@mkdir -p $(GCD) && cd $(GCD) && s=$$(date +%s) && env -u MAKEFLAGS -u MAKELEVEL $(MAKE) -f $(FLOW_HOME)/Makefile \
	    DESIGN_CONFIG=$(abspath block/gcd.mk) ORV_LIBSET=$* ORV_BUILD=$(abspath $(B)) ORV_FIXTURES=$(abspath tests/fixtures) \
	    WORK_HOME=$(abspath $(GCD)) NUM_CORES=1 > orfs_$*.log 2>&1 \
	  || { tail -20 orfs_$*.log; exit 1; }; echo $$(( $$(date +%s) - s )) > flow_$*.seconds
	@echo "orvane: gcd ($*) routed in $$(cat $(GCD)/flow_$*.seconds) s"
# the flow's other results (named so that a step needing one waits for the flow)
define GCD_SIDE
$(addprefix $(call gcd_res,$(1))/,6_final.v 6_final.odb) $(addprefix $(call gcd_logs,$(1))/,5_2_route.json 6_report.json): $(call gcd_res,$(1))/6_final.gds
	@test -f $$@ || { echo "orvane: the gcd flow left no $$@"; exit 1; }
endef
$(foreach s,ours kit,$(eval $(call GCD_SIDE,$(s))))

$(GCD)/gcd_lvs.cdl: $(call gcd_res,ours)/6_final.gds $(call gcd_res,ours)/6_final.odb $(B)/views/orvane.cdl block/cdl.tcl
	@ORV_ODB=$(call gcd_res,ours)/6_final.odb ORV_MASTERS="$(PLATFORM)/cdl/sg13g2_stdcell.cdl $(B)/views/orvane.cdl" \
	  ORV_OUT=$(GCD)/gcd_top.cdl openroad -no_splash -exit block/cdl.tcl > $(GCD)/cdl.log 2>&1
	@cat $(PLATFORM)/cdl/sg13g2_stdcell.cdl $(B)/views/orvane.cdl $(GCD)/gcd_top.cdl > $@

$(R)/block/gcd-route.res: $(call gcd_logs,ours)/5_2_route.json tests/routecheck.tcl
	@tclsh tests/run.tcl $(R) block gcd-route -- tclsh tests/routecheck.tcl $<
$(R)/block/gcd-drc.res: $(call gcd_res,ours)/6_final.gds signoff/kit.py
	@tclsh tests/run.tcl $(R) block gcd-drc -- $(PYTHON) signoff/kit.py drc $< gcd $(GCD)/drc
$(R)/block/gcd-lvs.res: $(call gcd_res,ours)/6_final.gds $(GCD)/gcd_lvs.cdl signoff/kit.py
	@tclsh tests/run.tcl $(R) block gcd-lvs -- $(PYTHON) signoff/kit.py lvs $< gcd $(GCD)/lvs $(GCD)/gcd_lvs.cdl

# the figures for the targets (wire, area, power, router iterations of
# `ours` against `kit`): this run's `ours`; `kit` as `make` committed it in
# reports/gcd.md (read as committed, not a prerequisite: the gate does not
# route the kit alone)
# (each a check of the gate, block/gcdfig-*: the figures are written only
# when they could be read)
$(GCD)/ours.res: $(call gcd_logs,ours)/5_2_route.json $(call gcd_logs,ours)/6_report.json block/gcdfig.tcl
	@tclsh tests/run.tcl $(R) block gcdfig-ours -- tclsh block/gcdfig.tcl run $(call gcd_logs,ours) $@
$(GCD)/kit.res: block/gcdfig.tcl FORCE
	@tclsh tests/run.tcl $(R) block gcdfig-kit -- tclsh block/gcdfig.tcl report reports/gcd.md $@
$(R)/block/gcdfig-%.res: $(GCD)/%.res ;

# the gate checks `ours`; `make` compares it with `kit` (reports/gcd.md)
GCDCHECKS  := block/gcd-route block/gcd-drc block/gcd-lvs
$(B)/reports/gcd.md: $(GCDCHECKS:%=$(R)/%.res) block/gcdreport.tcl \
		$(foreach s,ours kit,$(call gcd_logs,$(s))/5_2_route.json $(call gcd_logs,$(s))/6_report.json $(call gcd_res,$(s))/6_final.v)
	@mkdir -p $(@D) && tclsh block/gcdreport.tcl $(B) > $@.tmp && mv $@.tmp $@

BLOCKCHECKS := block/route block/drc block/lvs block/sim block/sta
$(B)/reports/block.md: $(BLOCKCHECKS:%=$(R)/%.res) block/report.tcl $(KITFOUND) $(BLOCKDIR)/acc_lvs.cdl
	@mkdir -p $(@D) && tclsh block/report.tcl $(B) > $@.tmp && mv $@.tmp $@
block: reports/block.md reports/gcd.md

# --- findings on the kit's own cells, measured with our flow (the specification,
# Acceptance: findings on the kit's cells) ---------------------------------------
# Every cell of sg13g2_stdcell: one kit DRC run over all of them placed apart,
# one kit KLayout LVS run over all of them, Magic extraction of all of them in
# one Magic and netgen in one netgen; the abutment array (every kit cell beside
# itself, mirrored, flipped and beside every slice) in one more DRC run; our
# characterization of five of them against the kit's Liberty; the kit's LEF
# against its GDS.  `make` writes reports/kit-findings.md; the gate compares
# its per-cell table with this run's (kit/current) and checks that every kit
# cell our flow finds unclean that the block uses is named in reports/block.md
# (kit/glue).
KIT_CDL  := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl
KIT_LEF  := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
KIT_ALL  := $(sort $(shell sed -n 's/^\.SUBCKT \(sg13g2_[A-Za-z0-9_]*\).*/\1/p' $(KIT_CDL)))
KIT_CHAR := sg13g2_xor2_1 sg13g2_xnor2_1 sg13g2_mux2_1 sg13g2_inv_1 sg13g2_nand2_1
KD       := $(B)/kit
# the per-cell verdicts (what the gate runs)
KITFOUND := $(KD)/drc-cells.tsv $(KD)/klayout.tsv $(KD)/netgen.tsv

$(KD)/drc-cells.tsv: signoff/kitcells.py signoff/drc.py
	@mkdir -p $(@D) && $(PYTHON) signoff/kitcells.py drc $@
$(KD)/klayout.tsv: signoff/kitcells.py signoff/drc.py
	@mkdir -p $(@D) && $(PYTHON) signoff/kitcells.py lvs $@
$(KD)/ext/ok: signoff/extract.tcl signoff/kitextract.tcl
	@mkdir -p $(@D) && echo "set argv {$(KIT_GDS) $(@D) $(KIT_ALL)}; source signoff/kitextract.tcl" | $(MAGIC) > $(KD)/ext.log 2>&1 \
	  || { grep '^orvane' $(KD)/ext.log; exit 1; }
	@grep '^orvane: extracted .* cells of' $(KD)/ext.log && touch $@
$(KD)/netgen.tsv: $(KD)/ext/ok signoff/kitnetgen.tcl
	@tclsh signoff/kitnetgen.tcl $(KIT_CDL) $(KD)/ext $@ $(KIT_ALL)
$(KD)/drc-abut.tsv: $(CELLS:%=$(B)/layout/%.gds) signoff/kitcells.py signoff/drc.py
	@mkdir -p $(@D) && $(PYTHON) signoff/kitcells.py drc $@ --abut $(CELLS:%=$(B)/layout/%.gds)
# (lefcheck prints its findings and exits 1 when there are some: kept either way)
$(KD)/lef.txt: views/lefcheck.py
	@mkdir -p $(@D) && { $(PYTHON) views/lefcheck.py $(KIT_LEF) $(KIT_GDS) $(KIT_ALL) > $@.tmp || true; } && grep -q '^PASS\|^FAIL' $@.tmp && mv $@.tmp $@
$(KD)/char.rows: $(foreach c,$(KIT_CHAR),$(CORNERS:%=$(B)/char/$(c)/%.char)) $(KIT_CHAR:%=$(B)/pex/%.spice) views/kitchar.tcl tests/libparse.tcl
	@tclsh views/kitchar.tcl $(B) $@ $(KIT_CHAR)
$(KD)/table.md: $(KITFOUND) signoff/kitreport.tcl
	@tclsh signoff/kitreport.tcl table $(B) > $@.tmp && mv $@.tmp $@

$(B)/reports/kit-findings.md: $(KITFOUND) $(KD)/drc-abut.tsv $(KD)/lef.txt $(KD)/char.rows signoff/kitreport.tcl signoff/kit-tracker.txt
	@mkdir -p $(@D) && tclsh signoff/kitreport.tcl full $(B) > $@.tmp && mv $@.tmp $@
kitfindings: reports/kit-findings.md

# the committed report is this run's (read as committed: not a prerequisite,
# so that the gate never rewrites it before comparing)
$(R)/kit/current.res: $(KD)/table.md tests/kitcurrent.tcl FORCE
	@tclsh tests/run.tcl $(R) kit current -- tclsh tests/kitcurrent.tcl reports/kit-findings.md $<
# the block's kit cells: config, written and routed netlists, routed CDL with fillers
KIT_GLUE_SRC = block/config.mk $(BLOCKDIR)/acc.v $(ORFS_RES)/6_final.v $(BLOCKDIR)/acc_top.cdl
$(R)/kit/glue.res: $(B)/reports/block.md $(KITFOUND) $(BLOCKDIR)/acc_lvs.cdl $(ORFS_RES)/6_final.v tests/kitglue.tcl
	@tclsh tests/run.tcl $(R) kit glue -- tclsh tests/kitglue.tcl $(B)/reports/block.md $(KD) $(KIT_GLUE_SRC)
KITCHECKS := kit/current kit/glue
# the routed CDL without the masters: written beside acc_lvs.cdl
$(BLOCKDIR)/acc_top.cdl: $(BLOCKDIR)/acc_lvs.cdl
	@test -f $@ || { echo "orvane: the block's CDL step left no $@"; exit 1; }

# --- committed views: regenerated into build/, compared with the committed copy ---
# (`make update` copies them over after an intended change)
$(B)/docs/slice-template.md: tech/slice.tcl docs/template.tcl
	@mkdir -p $(@D) && tclsh docs/template.tcl > $@.tmp && mv $@.tmp $@

$(R)/views/slice-template.res: $(B)/docs/slice-template.md docs/slice-template.md
	@tclsh tests/run.tcl $(R) views slice-template -- tclsh tests/same.tcl docs/slice-template.md $<

# the reports and datasheets: `make` copies this run's over the committed
# ones (a copy equal to the committed file leaves it as it is); the gate
# never writes them, it compares those whose inputs it rebuilds (the
# sign-off, the block, every datasheet) with the committed copy, read as
# committed (not a prerequisite, whose rule would copy over it first)
GATEREPORTS := signoff block
reports/%.md: $(B)/reports/%.md
	@cmp -s $< $@ || { cp $< $@ && echo "orvane: wrote $@"; }; touch $@
dist/datasheets/%.md: $(B)/datasheets/%.md
	@mkdir -p $(@D) && { cmp -s $< $@ || { cp $< $@ && echo "orvane: wrote $@"; }; } && touch $@
$(R)/reports/same-%.res: $(B)/reports/%.md tests/same.tcl FORCE
	@tclsh tests/run.tcl $(R) reports same-$* -- tclsh tests/same.tcl reports/$*.md $<
$(R)/views/same-sheet-%.res: $(B)/datasheets/%.md tests/same.tcl FORCE
	@tclsh tests/run.tcl $(R) views same-sheet-$* -- tclsh tests/same.tcl dist/datasheets/$*.md $<

update: $(B)/docs/slice-template.md $(VIEWS)
	cp $(B)/docs/slice-template.md docs/slice-template.md
	@mkdir -p dist/lib dist/lef dist/verilog
	cp $(LIBS:%=$(B)/views/%) dist/lib/
	cp $(B)/views/orvane.lef dist/lef/
	cp $(B)/views/orvane.v dist/verilog/

# --- no project cell is a kit cell; bad input stops cleanly ------------------------
$(R)/signoff/kitxor.res: $(CELLS:%=$(B)/layout/%.gds) signoff/kitxor.py
	@tclsh tests/run.tcl $(R) signoff kitxor -- $(PYTHON) signoff/kitxor.py $(KIT_GDS) $(CELLS:%=$(B)/layout/%.gds)

BADCASES := $(shell sed -n 's/^\([a-z][a-z-]*\) .*/\1/p' tests/cases/badinput.txt | grep -v '^control-')
$(R)/badinput/%.res: tests/badinput.tcl tests/cases/badinput.txt $(wildcard tests/cases/bad/*) $(B)/netlist/orv_xor2_cmos_min.spice $(B)/netlist/orv_mux2i_cmos_min.spice \
		$(B)/netlist/orv_mux2i_tg_min.spice $(B)/netlist/orv_xor2_cpl_min.spice $(B)/pex/orv_xor2_cmos_min.spice $(B)/bench/wire.tcl \
		$(B)/layout/orv_xor2_cmos_min.geo dist/lib/orvane_$(LIBNAME_tt).lib dist/verilog/orvane.v $(BENCHSRC) bench/truth.tcl views/lef.tcl views/noload.tcl \
		block/acc.tcl macros/choose.tcl tests/gatesim.tcl gen/orv.tcl
	@tclsh tests/run.tcl $(R) badinput $* -- tclsh tests/badinput.tcl tests/cases/badinput.txt $* $(B)

# --- the specification's values where the flow uses them ---------------------------
# tests/cases/spec.txt holds each value the specification and the kit fix,
# with its source and the places the flow uses it (Liberty headers and
# pins, this run's ngspice decks, the Makefile and the ORFS configs, the
# SDC files, tech/slice.tcl, the netlists, the LEF, the block STA's record
# of its corner/RC pairs); tests/spec.tcl reads each there and compares
SPEC_READS := $(LIBS:%=$(B)/views/%) $(B)/views/orvane.lef $(CELLS:%=$(B)/netlist/%.spice) \
              $(CELLS:%=$(R)/truth/%.res) $(CELLS:%=$(B)/truth/%/ff_1.32.res) $(CELLS:%=$(R)/resim/%.res) \
              $(BENCHCELLS:%=$(B)/bench/%/tt_1.20.res) $(foreach c,$(LEAKCELLS),$(LEAKSIM:%=$(B)/leak/$(c)/%.sim)) \
              $(foreach c,$(RCLASSES),$(CHECK:%=$(RCA)/$(c)/%.check)) $(R)/block/sta.res $(ORFS_RES)/6_final.sdc \
              $(call gcd_res,ours)/6_final.gds
SPEC_SRC   := tests/cases/spec.txt tests/spec.tcl Makefile block/constraint.sdc block/config.mk block/gcd.mk \
              tests/fixtures/gcd/constraint.sdc tests/resim.tcl views/charlib.tcl bench/lib.tcl tech/slice.tcl block/sta.tcl
$(R)/spec/values.res: $(SPEC_SRC) $(SPEC_READS)
	@tclsh tests/run.tcl $(R) spec values -- tclsh tests/spec.tcl tests/cases/spec.txt $(B)

# --- the counts behind the rows of deliverables not built yet -----------------
# (tests/targets.tcl) on rows naming what this run builds (tests/cases/built.txt)
BUILT_READS := tests/cases/built.txt tests/built.tcl tests/targets.tcl tests/cases/fa_map.v $(VIEWS) $(CELLS:%=$(B)/datasheets/%.md) \
               $(BLOCKCHECKS:%=$(R)/%.res) $(B)/bench/orv_xor2_cmos_min/tt_1.20.res $(ORFS_RES)/6_final.v
$(R)/built/counts.res: $(BUILT_READS)
	@tclsh tests/run.tcl $(R) built counts -- tclsh tests/built.tcl tests/cases/built.txt $(B)/tests/built.txt

# the gate's work count: orv::ledger against the points ngspice writes
$(R)/ledger/count.res: tests/ledger.tcl bench/lib.tcl
	@tclsh tests/run.tcl $(R) ledger count -- tclsh tests/ledger.tcl bench/lib.tcl $(B)/tests/ledger

# --- every tracked file in a documented folder -----------------------------------
$(B)/tests/tracked.txt: FORCE
	@mkdir -p $(@D) && git ls-files > $@.tmp && mv $@.tmp $@
$(R)/tracked/files.res: $(B)/tests/tracked.txt tests/tracked.tcl README.md
	@tclsh tests/run.tcl $(R) tracked files -- tclsh tests/tracked.tcl README.md $<
FORCE:

# --- targets and releases (after the gate: a target reads its work count) -----
$(B)/tests/targets-met.txt: tests/cases/targets.txt tests/damage.tcl
	@mkdir -p $(@D) && tclsh tests/damage.tcl tgtmet targets $< $@ > /dev/null
# a release is written when every target is met and the gate passed
$(R)/release/allow.res: $(B)/tests/targets-met.txt $(R)/gate.work views/release.tcl tests/release.tcl $(VIEWS)
	@rm -rf $(B)/tests/release
	@tclsh tests/run.tcl $(R) release allow -- sh -c "tclsh views/release.tcl 0.0.0 $< tests/cases/verdict-passed.txt $(B)/tests/release \
	  && tclsh tests/release.tcl $(B)/tests/release/orvane-0.0.0.tar.gz 0.0.0"

release:
	@test -n "$(VERSION)" || { echo "orvane: give the version: make release VERSION=x.y.z"; exit 1; }
	@$(MAKE) --no-print-directory test
	@tclsh views/release.tcl $(VERSION) tests/cases/targets.txt $(R)/gate.verdict $(B)/release --tag

# --- planted faults (tests/cases/faults.txt) --------------------------------------
$(B)/faults.mk: tests/cases/faults.txt tests/faults.tcl
	@mkdir -p $(@D) && tclsh tests/faults.tcl $< > $@.tmp && mv $@.tmp $@
include $(B)/faults.mk

# --- the gate: everything `make` builds, every check, every planted fault ---------
CHECKS := $(CELLS:%=lvs/%) $(DRAWN:%=klvs/%) $(CELLS:%=drc/%) drc/abutment signoff/kitxor $(GATEREPORTS:%=reports/same-%) $(CELLS:%=truth/%) views/slice-template $(ROWCELLS:%=pinaccess/%) \
          $(VIEWCHECKS) $(BLOCKCHECKS) $(GCDCHECKS) block/gcdfig-ours block/gcdfig-kit $(KITCHECKS) $(BADCASES:%=badinput/%) tracked/files $(LEAKCELLS:%=leak/%) $(LEAKOURS:%=leaklib/%) \
          $(RCACHECKS) spec/values built/counts ledger/count $(FAULT_ITEMS)
# the result files of this run that tests/targets.tcl may read (it reads no
# other: a file an earlier `make` left, of a cell the gate did not build or
# sweep, is never a figure of this run)
GATEFILES := $(CELLS:%=$(B)/layout/%.geo) $(BENCHCELLS:%=$(B)/bench/%/tt_1.20.res) $(CELLS:%=$(B)/signoff/rowcell/%.dict) \
             $(foreach c,$(ROWCELLS),$(PA)/$(c)/$(c).tracks) $(R)/gate.work $(GCD)/ours.res $(GCD)/kit.res
# -k: one broken step must not hide the others; the summary counts a check
# without a result as undecided and sets the exit status (every check
# passed, none failed or undecided).  `times` in the shell
# that ran the gate: the CPU time of every process it started.
test:
	@$(MAKE) --no-print-directory tools
	@rm -f $(R)/gate.work $(R)/gate.ledger $(R)/gate.verdict $(R)/targets.txt && mkdir -p $(R)
	@printf '%s\n' $(GATEFILES) > $(R)/gate.files
	@start=$$(date +%s); export ORV_LEDGER=$(abspath $(R))/gate.ledger; tclsh tests/ledgerprobe.tcl $(B)/tests/probe; \
	  $(MAKE) --no-print-directory -k gate || true; \
	  times > $(R)/gate.times && tclsh tests/cpu.tcl $(R)/gate.times $$start $(R)/gate.ledger > $(R)/gate.work.tmp \
	  && mv $(R)/gate.work.tmp $(R)/gate.work
	@$(MAKE) --no-print-directory -k aftergate || true
	@tclsh tests/targets.tcl tests/cases/targets.txt $(R)/targets.txt
	@tclsh tests/summary.tcl $(R) $(R)/targets.txt $(R)/gate.work $(CHECKS) $(AFTERCHECKS)

gate: cells $(B)/reports/signoff.md $(DRAWN:%=$(R)/klvs/%.res) $(GATEREPORTS:%=$(R)/reports/same-%.res) $(R)/tracked/files.res $(R)/signoff/kitxor.res $(CELLS:%=$(R)/truth/%.res) $(FAULT_RESULTS) $(R)/views/slice-template.res \
      $(VIEWCHECKS:%=$(R)/%.res) $(ROWCELLS:%=$(R)/pinaccess/%.res) $(B)/reports/block.md $(GCDCHECKS:%=$(R)/%.res) $(KITCHECKS:%=$(R)/%.res) $(BADCASES:%=$(R)/badinput/%.res) \
      $(LEAKCELLS:%=$(R)/leak/%.res) $(LEAKOURS:%=$(R)/leaklib/%.res) $(RCACHECKS:%=$(R)/%.res) $(R)/spec/values.res $(R)/built/counts.res $(R)/ledger/count.res \
      $(GCD)/ours.res $(GCD)/kit.res

AFTERCHECKS := release/allow $(AFTER_ITEMS)
aftergate: $(AFTERCHECKS:%=$(R)/%.res)

clean:
	rm -rf $(B)
