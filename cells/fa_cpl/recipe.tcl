# Stick diagram of orv_fa_cpl_{min,le}.  NMOS row: the pass networks of p/pn
# and g (one diffusion) and gn, then the sum stage (s/sn and its output
# inverters), then the carry stage (co, con and theirs).  PMOS row: each
# restoring pair over its pass network, each inverter over its NMOS.
# The dual-rail carry: C/Co on the Metal2 carry row, Cn/Con on the Metal3 one.
p {p pn VDD p pn . . . g gn VDD g gn . . . . . . . . . s sn VDD s sn . . . S sn VDD s Sn . . . co con VDD co con . . . . . Co con VDD co Con}
n {A Bn p B An Bn pn B A B g Bn B . An B gn Bn Bn . pn C s Cn p C sn Cn pn . S sn VSS s Sn . C p co pn g . Cn p con pn gn . Co con VSS co Con}
edge {C left Cn left3 Co right Con right3}
