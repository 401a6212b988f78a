# A deliberate test bug: the recipe of orv_xor2_cpl with its key `swing`
# misspelt `swnig`; read unchecked, the nodes it names would go unread.
p {x xn VDD x xn . . . . . Y xn VDD x Yn}
n {An B x Bn A B xn Bn An . Y xn VSS x Yn}
swnig {x xn}
