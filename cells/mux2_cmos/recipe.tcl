# Stick diagram of orv_mux2_cmos_{min,le}: S inverter, the two tristate
# inverters back to back around their shared output ym, output inverter.
p {Sn S VDD A0 p0 S ym Sn p1 A1 VDD ym Y}
n {Sn S VSS A0 n0 Sn ym S n1 A1 VSS ym Y}
