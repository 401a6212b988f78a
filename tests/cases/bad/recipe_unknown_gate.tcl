# a recipe with a gate (Q) that the schematic does not have
p {An A VDD B Bn . Y A p1 Bn VDD B p2 An Y}
n {An Q VSS B Bn . Y A n1 B VSS Bn n2 An Y}
