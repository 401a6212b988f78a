# Stick diagram of orv_fa_cmos_{min,le}: input inverters, the majority gate
# (sharing the Cn inverter's supply contact), then the four XOR3 stacks with
# each pull-up stack under the pull-down stack of the same gates.
p {An A VDD B Bn . Cn C VDD Bn r1 An Co Cn r2 An VDD Bn r2 . S An h1 Bn h2 Cn VDD C g2 B g1 An S A f1 Bn f2 C VDD Cn e2 B e1 A S}
n {An A VSS B Bn . Cn C VSS Bn q1 An Co Cn q2 An VSS Bn q2 . S An a1 Bn a2 Cn VSS C b2 B b1 An S A c1 Bn c2 C VSS Cn d2 B d1 A S}
edge {C left Co right}
