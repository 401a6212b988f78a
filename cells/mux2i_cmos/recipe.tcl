# orv_mux2i_cmos_{min,le}, drawn as a row cell: the S inverter at the left,
# then the two tristate inverters sharing Y.  Their select gates cross: Sn
# drives the NMOS gate of column 5 and the PMOS gate of column 7, S the other
# halves.  Sn crosses under Y as a poly jog; S reaches its PMOS gate from
# above the PMOS band and comes down column 7 over the jog to its NMOS gate.
face row
p {Sn S VDD A0 p0 S  Y Sn p1 A1 VDD}
n {Sn S VSS A0 n0 Sn Y S  n1 A1 VSS}
# column 1: S's contact end cap keeps M1.b from Sn on column 0; 5: the A0 and
# Sn gate pads keep Gat.b; 6, 7: Y between the Sn and S contacts keeps M1.b;
# 9: the A1 pad keeps Gat.b from both halves of column 7
gap {1 78 5 79 6 68 7 68 9 79}
poly {
    {S  1  pg}
    {A0 3  ch}
    {Sn 5n ng}
    {S  5p tp}
    {S  7n ng}
    {A1 9  ch}
}
jog {{Sn 5n 7p pz}}
m1 {
    {Sn {0 nd} {0 pd}}
    {Sn {0 ng} {5 ng}}
    {S  {1 pg} {4 pg} {4 tp} {7 tp} {7 ng}}
    {Y  {6 nd} {6 pd}}
}
pins {
    {A0 {0 ch} {6 ch}}
    {A1 {9 ch} {E ch}}
    {S  {2 tp} {10 tp}}
    {Y  {2 nd} {10 nd}}
}
