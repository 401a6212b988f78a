# Stick diagram of orv_fa_tg_{min,le}: inverters An/Bn and Cn/hn, then the
# three transmission-gate multiplexers (h, cx, sx) with each PMOS pair in the
# mirror order of its NMOS pair, so every gate column is one poly line and the
# data inputs cross in metal; output inverters at the right.
p {An A VDD B Bn . Cn C VDD h hn . An Bn h B A . Cn hn cx h An . C hn sx h Cn . S sx VDD cx Co}
n {An A VSS B Bn . Cn C VSS h hn . A Bn h B An . An hn cx h Cn . Cn hn sx h C . S sx VSS cx Co}
edge {C left Co right}
# nodes driven to a full rail (restored or through transmission gates)
swing {h hn sx cx}
