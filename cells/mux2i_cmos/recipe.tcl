# Stick diagram of orv_mux2i_cmos_{min,le}: orv_mux2_cmos without its output inverter.
p {Sn S VDD A0 p0 S Y Sn p1 A1 VDD}
n {Sn S VSS A0 n0 Sn Y S n1 A1 VSS}
