# Stick diagram of orv_mux2_cpl_{min,le}: the two NMOS pass networks, the
# restoring PMOS pair over the first, output inverters at the right.
p {. . m mn VDD m mn . . . . . Y mn VDD m Yn}
n {A0 Sn m S A1 . A0n Sn mn S A1n . Y mn VSS m Yn}
# nodes driven to a full rail (restored or through transmission gates)
swing {m mn}
