# Stick diagram of orv_mux2i_tg_{min,le}: S and output inverters share the
# supply contact; the PMOS of the two transmission gates are in the mirror
# order of the NMOS so each gate column is one poly line (Sn, S) and the
# data inputs cross over in metal instead.
p {Sn S VDD m Y . A1 Sn m S A0}
n {Sn S VSS m Y . A0 Sn m S A1}
# nodes driven to a full rail (restored or through transmission gates)
swing {m}
