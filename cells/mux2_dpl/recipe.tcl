# Stick diagram of orv_mux2_dpl_{min,le}: transmission-gate pairs of both
# rails with the PMOS in mirror order (shared Sn/S poly, data crossing in
# metal), output inverters at the right.
p {A1 Sn y S A0 . A1n Sn yn S A0n . Y yn VDD y Yn}
n {A0 Sn y S A1 . A0n Sn yn S A1n . Y yn VSS y Yn}
