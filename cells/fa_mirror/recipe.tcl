# Stick diagram of orv_fa_mirror_{min,le}: carry stage, sum stage, output
# inverters; both networks mirrored so every gate column is shared.  The
# carry enters on the carry row from the left edge, Co leaves to the right.
p {VDD B y1 A con C y2 A VDD B y2 . sn con zp A VDD B zp C VDD C v2 B v1 A sn . S sn VDD con Co}
n {VSS B x1 A con C x2 A VSS B x2 . sn con z A VSS B z C VSS C w2 B w1 A sn . S sn VSS con Co}
edge {C left Co right}
# logical effort: the three-high A-B-C stacks are two fingers each
le {
  p {VDD B y1 A con C y2 A VDD B y2 . sn con zp A VDD B zp C VDD C v2 B v1 A sn A v1 B v2 C VDD . S sn VDD con Co}
  n {VSS B x1 A con C x2 A VSS B x2 . sn con z A VSS B z C VSS C w2 B w1 A sn A w1 B w2 C VSS . S sn VSS con Co}
}
