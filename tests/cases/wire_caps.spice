* pair, extracted by Magic
.subckt pair out bias vg vdd vss
X0 out bias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=2 pd=8.5 as=2 ps=8.5 w=8 l=1
X1 vg vg vss sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
C0 out bias 1.2e-15
C1 bias out 0.3f
C2 out vss 2.5e-14
C3 bias vdd 4e-15
C4 vg vss 10f
C5 vg
+ out 0.002p
C6 out out 9e-15
.ends pair
