# openroad -no_splash -exit block/cdl.tcl  (ORV_ODB, ORV_MASTERS, ORV_OUT)
# The routed block's netlist for the kit's KLayout LVS: every instance,
# fillers included (they carry rails), against the masters' CDL.
read_db $::env(ORV_ODB)
write_cdl -include_fillers -masters $::env(ORV_MASTERS) $::env(ORV_OUT)
