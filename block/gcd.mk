# OpenROAD-flow-scripts configuration of ORFS's own gcd design (a design
# nobody here wrote: tests/fixtures/gcd/, with its licence), after
# flow/designs/ihp-sg13g2/gcd/config.mk, run twice by the project Makefile:
#   ORV_LIBSET=ours  the Orvane library beside the kit's, the kit's XOR2,
#                    XNOR2 and MUX2 dont_use: ABC must map every XOR, XNOR
#                    and 2:1 multiplexer it wants to our single-rail cells
#   ORV_LIBSET=kit   the kit alone, all of it
# The caller exports ORV_BUILD (this run's views and cell GDS) and
# ORV_FIXTURES (tests/fixtures).
export DESIGN_NAME     = gcd
export DESIGN_NICKNAME = gcd_$(ORV_LIBSET)
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(ORV_FIXTURES)/gcd/gcd.v
export SDC_FILE      = $(ORV_FIXTURES)/gcd/constraint.sdc

ifeq ($(ORV_LIBSET),ours)
export ADDITIONAL_LEFS      = $(ORV_BUILD)/views/orvane.lef
export ADDITIONAL_TYP_LIBS  = $(ORV_BUILD)/views/orvane_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(ORV_BUILD)/views/orvane_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(ORV_BUILD)/views/orvane_fast_1p32V_m40C.lib
export ADDITIONAL_GDS       = $(wildcard $(ORV_BUILD)/layout/orv_*.gds)
# the kit's XOR2, XNOR2 and MUX2 out of synthesis and repair (our dual-rail
# cells are dont_use in our Liberty); our full adders too: their carry runs
# reach the cell edges (meant to meet by abutment in a ripple stack) and
# need a free site beside them, which this placement does not keep
export DONT_USE_CELLS += sg13g2_xor2_1 sg13g2_xnor2_1 sg13g2_mux2_1 sg13g2_mux2_2 orv_fa_*
else ifneq ($(ORV_LIBSET),kit)
$(error ORV_LIBSET must be ours or kit)
endif

# left out of ORFS's gcd configuration: USE_FILL (metal fill; our kit DRC
# runs without the density rules), SWAP_ARITH_OPERATORS and
# OPENROAD_HIERARCHICAL (a flat netlist, as the accumulator's, for write_cdl)
# the density: at least 60 % before repair (ORFS's gcd runs at 20; docs/pipeline.md,
# 'Pin access and a design from elsewhere')
export CORE_UTILIZATION = 60
export PLACE_DENSITY    = 0.88
export TNS_END_PERCENT  = 100

# the detailed router takes the access points that the global-route step's
# pin_access stored in the database, instead of computing them a second
# time (OpenROAD detailed_route -no_pin_access: the same routes); the rest
# are ORFS's own arguments of the step
export DETAILED_ROUTE_ARGS = -no_pin_access -droute_end_iter $(DETAILED_ROUTE_END_ITERATION) -verbose 1 -drc_report_iter_step 5
