# A drawn row cell recipe (the stick diagram of orv_mux2i_cmos) that gives
# its ports no pin bar.
face row
p {Sn S VDD A0 p0 S  Y Sn p1 A1 VDD}
n {Sn S VSS A0 n0 Sn Y S  n1 A1 VSS}
