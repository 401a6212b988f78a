# orv_mux2i_tg_{min,le}, drawn as a row cell (9 sites).  Output inverter at
# the left, the two transmission gates in the middle, the S inverter at the
# right, each block set apart by a diffusion break.  The pass gates' select
# halves cross around m: S runs on poly from its inverter above the PMOS
# band (tz) to the PMOS half of column 7 and by a jog on nj to the NMOS half
# of column 5; Sn runs on Metal1 from its inverter along ch, up column 7
# and over m's strap on tp to the PMOS half of column 5.  The inputs are
# both sides of their pass gates, so each is a strap from NMOS to PMOS
# contact: m and Sn cross A1 and A0 where a poly bridge on the break column
# carries the input under them.  (No order with one break was found: there
# m's gate and m's strap lie two straps apart, and the select pair needs
# the row over m's strap.)
face row
p {Y m VDD . A1 Sn m S  A0 . Sn S VDD}
n {Y m VSS . A1 S  m Sn A0 . Sn S VSS}
# column 1: m's contact keeps M1.b from Y's strap; 4: the A1 pin bar on nd
# gets 0.72 um, the length one Metal2 track at every offset needs; 7, 8:
# Sn's wire on column 7 keeps M1.b from the m and A0 straps; 10: the A0
# bridge's pad keeps M1.b from Sn's strap.  S's contact stands on its tz run
# over the break at column 9, where no gate is near.
min {gap {1 68 4 83 7 68 8 68 10 78}}
le  {gap {1 68 4 95 7 68 8 68 10 78}}
poly {
    {m  1  ch}
    {Sn 5p tp}
    {Sn 7n ng}
    {S  9  tp}
}
jog {{S 7p 5n nj} {S 11 7p tz}}
bridge {{A1 3 ng pg} {A0 9 ng pg}}
m1 {
    {Y  {0 nd} {0 pd}}
    {m  {6 nd} {6 pd}}
    {Sn {10 nd} {10 pd}}
    {A1 {4 nd} {4 ng} {3 ng}}
    {A1 {4 pd} {4 pg} {3 pg}}
    {A0 {8 nd} {8 ng} {9 ng}}
    {A0 {8 pd} {8 pg} {9 pg}}
    {m  {6 ch} {1 ch}}
    {Sn {10 ch} {7 ch}}
    {Sn {7 ng} {7 tp} {5 tp}}
}
pins {
    {Y  {W ng} {3 ng}}
    {A1 {2 nd} {6 nd}}
    {A0 {6 nd} {10 nd}}
    {S  {7 tp} {12 tp}}
}
# nodes driven to a full rail (restored or through transmission gates)
swing {m}
