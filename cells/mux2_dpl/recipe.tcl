# Stick diagram of orv_mux2_dpl_{min,le}: transmission-gate pairs of both
# rails with the PMOS in mirror order (shared Sn/S poly, data crossing in
# metal), output inverters at the right.
p {A1 Sn m S A0 . A1n Sn mn S A0n . Y mn VDD m Yn}
n {A0 Sn m S A1 . A0n Sn mn S A1n . Y mn VSS m Yn}
# nodes driven to a full rail (restored or through transmission gates)
swing {m mn}
