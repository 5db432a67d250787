* Core as the extraction writes it, cut down to the capacitor network: written for the model bench's tests
.subckt core vinp vinn voutp voutn fbp fbn vgp vgn vref vx ibias1 ibias2 amp_en ready ph1 ph1c ph1d ph2 pos neg gte lte vdd vss
X1 vgp bp1 sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X2 vgp net_7 sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X3 vgp bp3 sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X4 vgp bp4 sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X5 vgp fbp sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X6 vgp fbp sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X7 vgp fbp sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X8 vgp fbn sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X9 vgn bn1 sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X10 vgn bn2 sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X11 vgn bn3 sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X12 vgn bn4 sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X13 vgn fbn sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X14 vgn fbn sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X15 vgn fbn sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X16 fbp vgn sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X17 vss vss sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X18 nz voutp sky130_fd_pr__cap_mim_m3_1 l=31 w=31
X20 bp1 gte vref vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
X21 vref pos net_7 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
X22 bp3 ph2 vref vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
X23 bp4 ph2 vref vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
X24 bn1 lte vref vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
X25 bn2 neg vref vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
X26 bn3 ph2 vref vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
X27 bn4 ph2 vref vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
X28 bp1 neg vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
X29 bn1 pos vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
C1 vgp vss 2e-15
.ends core
