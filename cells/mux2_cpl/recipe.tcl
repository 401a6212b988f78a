# Stick diagram of orv_mux2_cpl_{min,le}: the two NMOS pass networks, the
# restoring PMOS pair over the first, output inverters at the right.
p {. . y yn VDD y yn . . . . . Y yn VDD y Yn}
n {A0 Sn y S A1 . A0n Sn yn S A1n . Y yn VSS y Yn}
