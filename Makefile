# Orvane: logic-style cells on IHP SG13G2.
# Pipeline (one folder per stage):
#   cells/ (xschem) -> gen/ (Magic slice generator) -> signoff/ (DRC, LVS,
#   extraction) -> bench/ (ngspice) -> views/ (LEF, Liberty, Verilog,
#   datasheets) -> block/ (OpenROAD)
# `make` builds the library and its reports; `make test` re-verifies all of
# it and proves each check with planted faults.  Everything built lands in
# build/ (git-ignored); only reports/ and dist/ are committed.

SHELL      := /bin/bash
.SHELLFLAGS := -o pipefail -c
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export TMPDIR := /tmp
PYTHON     ?= /opt/eda/bin/python
B          := build
R          := $(B)/results
MAGIC      := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
JOBS       ?= $(shell getconf _NPROCESSORS_ONLN)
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
.PHONY: all test gate clean tools cells signoff update study views
.DEFAULT_GOAL := all

all: tools signoff study views $(B)/docs/slice-template.md

tools:
	@tclsh tests/tools.tcl magic netgen klayout xschem ngspice tclsh $(PYTHON)
	@test -d $(PDK_ROOT)/$(PDK) || { echo "orvane: no process kit at $(PDK_ROOT)/$(PDK)"; exit 1; }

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

$(R)/drc/abutment.res: $(CELLS:%=$(B)/layout/%.gds) signoff/drc.py
	@echo "orvane: kit DRC (run_drc.py --no_density) over $(words $(CELLS)) slices and the abutment array"
	@$(PYTHON) signoff/drc.py --out $(B)/drc --name library --results $(R) --abut $(CELLS:%=$(B)/layout/%.gds)

reports/signoff.md: $(R)/drc/abutment.res $(CELLS:%=$(R)/lvs/%.res) signoff/report.tcl
	@tclsh signoff/report.tcl $(B) $(CELLS) > $@.tmp && mv $@.tmp $@
	@echo "orvane: wrote $@"

signoff: reports/signoff.md

# --- extraction for the benches (all parasitic capacitances) ---------------------
KIT_GDS    := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
KITCELLS   := sg13g2_xor2_1 sg13g2_mux2_1
BENCHCELLS := $(CELLS) $(KITCELLS)
GATES      := $(filter orv_xor2_% orv_mux2%,$(CELLS))

$(B)/pex/orv_%.spice: $(B)/layout/orv_%.gds signoff/extract.tcl
	@mkdir -p $(@D) && echo "set argv {orv_$* $(B)/layout pex $@}; source signoff/extract.tcl" | $(MAGIC) > $@.log 2>&1 \
	  || { grep '^orvane' $@.log; exit 1; }

# the kit's cells, extracted by the same flow from the kit's GDS (measurement only)
$(B)/pex/sg13g2_%.spice: signoff/extract.tcl
	@mkdir -p $(@D) && echo "set argv {sg13g2_$* {} pex $@ $(KIT_GDS)}; source signoff/extract.tcl" | $(MAGIC) > $@.log 2>&1 \
	  || { grep '^orvane' $@.log; exit 1; }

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

$(B)/reports/points.tsv reports/logic-styles.md &: $(foreach c,$(BENCHCELLS),$(STUDY:%=$(B)/bench/$(c)/%.res)) bench/report.tcl
	@tclsh bench/report.tcl $(B) "$(CELLS)" "$(KITCELLS)" > reports/logic-styles.md.tmp && mv reports/logic-styles.md.tmp reports/logic-styles.md
	@echo "orvane: wrote reports/logic-styles.md"

$(B)/venv/ok: bench/requirements.txt
	@python3 -m venv $(B)/venv && $(B)/venv/bin/pip install -q -r $< && touch $@

$(B)/reports/energy-delay.png: $(B)/reports/points.tsv bench/plot.py $(B)/venv/ok
	@$(B)/venv/bin/python bench/plot.py $< $@ && echo "orvane: wrote $@"

study: reports/logic-styles.md $(B)/reports/energy-delay.png

# --- exhaustive check: extracted netlist at tt and ss against the Verilog model ----
$(B)/views/orvane.v: $(CELLS:%=$(B)/netlist/%.spice) views/verilog.tcl cells/functions.tcl
	@mkdir -p $(@D) && tclsh views/verilog.tcl $(B) $@ $(CELLS)

$(R)/truth/%.res: $(CHECK:%=$(B)/bench/$$*/%.res) $(B)/views/orvane.v tests/truth.tcl
	@tclsh tests/run.tcl $(R) truth $* -- tclsh tests/truth.tcl $* $(B)/views/orvane.v $(B)/truth/$* $(CHECK:%=$(B)/bench/$*/%.res)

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

dist/datasheets/%.md: $(foreach c,$(CORNERS),$(B)/char/%/$(c).char) $(B)/bench/%/tt_1.20.res views/datasheet.tcl
	@tclsh views/datasheet.tcl $(B) $* $@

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

# one arc per cell re-simulated at an inner table point, within 10 % (typ)
$(R)/resim/%.res: $(B)/views/orvane_$(LIBNAME_tt).lib $(B)/pex/%.spice tests/resim.tcl
	@tclsh tests/run.tcl $(R) resim $* -- tclsh tests/resim.tcl $* tt $(B) $<

VIEWCHECKS := $(LIBS:%=views/same-%) views/same-orvane.lef views/same-orvane.v views/lefcheck views/sta views/yosys $(CELLS:%=resim/%)

# --- committed views: regenerated into build/, compared with the committed copy ---
# (`make update` copies them over after an intended change)
$(B)/docs/slice-template.md: tech/slice.tcl docs/template.tcl
	@mkdir -p $(@D) && tclsh docs/template.tcl > $@.tmp && mv $@.tmp $@

$(R)/views/slice-template.res: $(B)/docs/slice-template.md docs/slice-template.md
	@tclsh tests/run.tcl $(R) views slice-template -- tclsh tests/same.tcl docs/slice-template.md $<

update: $(B)/docs/slice-template.md $(VIEWS)
	cp $(B)/docs/slice-template.md docs/slice-template.md
	@mkdir -p dist/lib dist/lef dist/verilog
	cp $(LIBS:%=$(B)/views/%) dist/lib/
	cp $(B)/views/orvane.lef dist/lef/
	cp $(B)/views/orvane.v dist/verilog/

# --- planted faults (tests/cases/faults.txt) --------------------------------------
$(B)/faults.mk: tests/cases/faults.txt tests/faults.tcl
	@mkdir -p $(@D) && tclsh tests/faults.tcl $< > $@.tmp && mv $@.tmp $@
-include $(B)/faults.mk

# --- the gate: everything `make` builds, every check, every planted fault ---------
CHECKS := $(CELLS:%=lvs/%) $(CELLS:%=drc/%) drc/abutment $(CELLS:%=truth/%) views/slice-template $(VIEWCHECKS) $(FAULT_ITEMS)
# -k: one broken step must not hide the others; the summary counts a check
# without a result as failed and sets the exit status
test:
	@$(MAKE) --no-print-directory -k gate || true
	@tclsh tests/summary.tcl $(R) $(CHECKS)

gate: cells signoff $(CELLS:%=$(R)/truth/%.res) $(FAULT_RESULTS) $(R)/views/slice-template.res $(VIEWCHECKS:%=$(R)/%.res)

clean:
	rm -rf $(B)
