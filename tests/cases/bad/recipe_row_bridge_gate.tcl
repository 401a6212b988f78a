# A drawn row cell recipe (the stick diagram of orv_mux2i_tg) whose A1
# bridge stands on column 5, a gate column: a bridge stands on a diffusion
# break.
face row
p {Y m VDD . A1 Sn m S  A0 . Sn S VDD}
n {Y m VSS . A1 S  m Sn A0 . Sn S VSS}
gap {1 68 4 71 7 68 8 68 10 78 12 78}
poly {{m 1 ch} {Sn 5p tp} {Sn 7n ng} {S 11 tp}}
jog {{S 7p 5n nj} {S 11 7p tz}}
bridge {{A1 5 ng pg} {A0 9 ng pg}}
m1 {
    {Y  {0 nd} {0 pd}} {m {6 nd} {6 pd}} {Sn {10 nd} {10 pd}}
    {A1 {4 nd} {4 ng} {3 ng}} {A1 {4 pd} {4 pg} {3 pg}}
    {A0 {8 nd} {8 ng} {9 ng}} {A0 {8 pd} {8 pg} {9 pg}}
    {m {6 ch} {1 ch}} {Sn {10 ch} {7 ch}} {Sn {7 ng} {7 tp} {5 tp}}
}
pins {{Y {W ng} {3 ng}} {A1 {2 nd} {6 nd}} {A0 {6 nd} {10 nd}} {S {7 tp} {12 tp}}}
