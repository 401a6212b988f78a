# Stick diagram of orv_xor2_cpl_{min,le}.
# NMOS pass network in one diffusion (An x A xn An), restoring PMOS pair over
# it, output inverters at the right sharing their supply contact.
p {x xn VDD x xn . . . . . Y xn VDD x Yn}
n {An B x Bn A B xn Bn An . Y xn VSS x Yn}
# nodes driven to a full rail (restored or through transmission gates)
swing {x xn}
