# orv_xor2_cmos_{min,le}, drawn as a row cell (8 sites).  The A inverter at
# the left, the B inverter at the right, the complex gate between them with
# Y in the middle: its A/An pair crosses there, as in the CMOS MUX2I, and
# its outer gates B and Bn are whole lines.  A jog on nj takes A under Y
# (5n to 7p); An reaches its two halves on Metal1, along pg from the
# inverter, up column 5 and over Y's strap on tp, down column 7.  B's two
# gate lines (3 and 11) are joined by a poly run above the PMOS band (tz),
# under the An wire: Metal1 has no third way over Y.
face row
p {An A VDD B p2 An Y A p1 Bn VDD B Bn}
n {An A VSS B n1 A Y An n2 Bn VSS B Bn}
# column 1: A's contact keeps M1.b from An's strap on column 0; 5: the A pad
# on ng keeps Gat.b from gate line 3, and B's pad on ch from An's pad on pg
# (corner to corner); 6, 7: the An wires on columns 5 and 7 keep M1.b from
# Y's strap; 9: the Bn pad keeps Gat.b from An's gate on column 7 and M1.b
# from An's wire there
gap {1 68 5 94 6 68 7 68 9 79}
poly {
    {A  1  ng}
    {B  3  ch}
    {A  5n ng}
    {An 5p pg}
    {An 7n ng}
    {Bn 9  pg}
}
jog {{A 5n 7p nj} {B 3 11 tz}}
m1 {
    {An {0 nd} {0 pd}}
    {Y  {6 nd} {6 pd}}
    {Bn {12 nd} {12 pd}}
    {An {0 pg} {5 pg} {5 tp} {7 tp} {7 ng}}
    {Bn {12 pg} {9 pg}}
}
pins {
    {A {0 ng} {6 ng}}
    {B {0 ch} {5 ch}}
    {Y {2 nd} {10 nd}}
}
