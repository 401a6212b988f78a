# Stick diagram of orv_fa_cpl_{min,le}.  NMOS row: the pass networks of p/pn
# and g (one diffusion) and gn, then the sum stage (s/sn and its output
# inverters), then the carry stage (co, con and theirs).  PMOS row: each
# restoring pair over its pass network, each inverter over its NMOS.
# The dual-rail carry: C/Co on the Metal2 carry row, Cn/Con on the Metal3 one.
p {p pn VDD p pn . . . g gn VDD g gn . . . . . . . . . sm smn VDD sm smn . . . S smn VDD sm Sn . . . cm cmn VDD cm cmn . . . . . Co cmn VDD cm Con}
n {A Bn p B An Bn pn B A B g Bn B . An B gn Bn Bn . pn C sm Cn p C smn Cn pn . S smn VSS sm Sn . C p cm pn g . Cn p cmn pn gn . Co cmn VSS cm Con}
edge {C left Cn left3 Co right Con right3}
# nodes driven to a full rail (restored or through transmission gates)
swing {p pn sm smn g gn cm cmn}
