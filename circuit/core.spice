* Core of the residue stage: two amplifiers and the capacitor network
.subckt core vinp vinn voutp voutn fbp fbn vgp vgn vref vx ibias1 ibias2 amp_en ready ph1 ph1c ph1d ph2 pos neg gte lte vdd vss

XAP vdd vss vgp vx voutp ibias1 amp_en ph1c ready ota
XAN vdd vss vgn vx voutn ibias2 amp_en ph1c ready ota
XNET vinp vinn vgp vgn fbp fbn vref vss ph1 ph1d ph2 pos neg gte lte sc_network

.ends core
