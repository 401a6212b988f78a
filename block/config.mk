# OpenROAD-flow-scripts configuration of the accumulator block (platform
# ihp-sg13g2).  The caller (the project Makefile) exports ORV_BUILD, the
# build folder holding the netlist and the library views made in the same run.
export DESIGN_NAME     = acc
export DESIGN_NICKNAME = acc
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(ORV_BUILD)/block/acc.v
export SDC_FILE      = $(ORV_BLOCK_SRC)/constraint.sdc

# the Orvane library beside the kit's: views rebuilt from source in this run
export ADDITIONAL_LEFS      = $(ORV_BUILD)/views/orvane.lef
export ADDITIONAL_TYP_LIBS  = $(ORV_BUILD)/views/orvane_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(ORV_BUILD)/views/orvane_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(ORV_BUILD)/views/orvane_fast_1p32V_m40C.lib
export ADDITIONAL_GDS       = $(wildcard $(ORV_BUILD)/layout/orv_*.gds)

# our cells are placed as written, never picked by synthesis
export DONT_USE_CELLS += orv_*

# a small core: the platform's ring and straps need ~100 um
export DIE_AREA  = 0 0 150 150
export CORE_AREA = 20 20 130 130
# cells at 0.55 of the core where they stand: at 0.50 the router leaves one
# Metal2 short beside a full-adder slice's Metal2 pin (placements shift with
# every cell's width; 0.45 and 0.55 route clean, 0.55 the same with 2 and
# 8 router threads)
export PLACE_DENSITY = 0.55
# one free site beside every cell: the full adders' carry runs reach their
# cell edges (made to meet by abutment in a ripple stack), so no other
# cell may touch them in a placed block
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export TNS_END_PERCENT = 100

# the detailed router takes the access points that the global-route step's
# pin_access stored in the database, instead of computing them a second
# time (OpenROAD detailed_route -no_pin_access: the same routes); the rest
# are ORFS's own arguments of the step
export DETAILED_ROUTE_ARGS = -no_pin_access -droute_end_iter $(DETAILED_ROUTE_END_ITERATION) -verbose 1 -drc_report_iter_step 5
