# Stick diagram of orv_xor2_cmos_{min,le}: diffusion net, gate net, diffusion net ...
# Input inverters share their supply contact; the complex gate keeps its
# two series pairs back to back around one supply contact, Y at both ends.
p {An A VDD B Bn . Y A p1 Bn VDD B p2 An Y}
n {An A VSS B Bn . Y A n1 B VSS Bn n2 An Y}
