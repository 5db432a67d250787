* three fingers of one device, one of them flipped, beside a lone device and a capacitor
.subckt pair a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=5 as=2 ps=6 w=2 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8_lvt ad=3 pd=7 as=4
+ ps=8 w=2 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=5 as=2 ps=6 w=2 l=0.15
X3 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=5 as=2 ps=6 w=2 l=0.5
X4 a b sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
C0 a vss 1.5e-15
.ends pair
