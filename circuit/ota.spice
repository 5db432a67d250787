* Residue amplifier: telescopic pfet_01v8_lvt first stage, Miller-compensated common-source second stage

.subckt ota vdd vss inn inp out ibias en ph1c ready

* enable complement
XMINVP enb en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMINVN enb en vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* The first stage's and the bias lines' PMOS current sources are lvt and sit on vdda, so the
* plain pfet_01v8 header holds the supply in power-down and none of them leaks across it.
XMHDR vdda enb vdd vdd sky130_fd_pr__pfet_01v8 W=200 L=0.15 nf=20 ad=58 as=58 pd=411.6 ps=411.6 ; about 7 mV drop at 340 uA
XMPOFF ibias en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; ibias to its off rail

* bias diode, 32 um per 20 uA in the mirrors on ibias
* The diode closes through a copy of the pair at its density, so XMPB sits at the tail's
* Vds. Without it the tail ran 16% under its ratio at sf_cold, where it has 0.19 V.
XMPB pbd ibias vdda vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=1 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
XMPBP ibias inp pbd vdd sky130_fd_pr__pfet_01v8_lvt W=26.66 L=0.75 nf=2 ad=7.73 as=7.73 pd=54.48 ps=54.48

* second-stage bias line, kept apart from the tail's
* The output swings on XM10's drain, and its gate-drain capacitance moved the tail's line
* when both shared ibias.
XMQS nq ibias vdda vdd sky130_fd_pr__pfet_01v8_lvt W=14.4 L=1 nf=2 ad=4.176 as=4.176 pd=30.04 ps=30.04 ; 10 uA, narrower than 16 um since its Vds is higher than the diode's
XMQN nq nq vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQNOFF nq enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMQK pb2 nq vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPB2 pb2 pb2 vddo vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
XMPB2OFF pb2 en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* XM10's gate is fed through about 40 kohm, which with its own gate capacitance filters the
* mirror devices' noise above about 1 MHz. The output's swing reaches this gate through about
* 30 fF of XM10's own drawn gate-drain wiring, and a slow line carries that kick through
* phase 1 as a near constant, where a fast one (1 to 5 kohm) moved XM10's current while the
* reset settled. Much above 40 kohm the line is not up by the end of the wake-up.
XRPB pb2 pbf vss sky130_fd_pr__res_high_po W=0.35 L=42
* XRPB is bypassed until ready rises. pb2 starts from vdd, and through XRPB alone pbf is still
* 7 to 8 mV high at the first residue with ready high, up to 0.77% of full scale on a residue
* of 0.5 V at ss, 1.35 V, 0 C. pbf sits 0.59 V above vss at sf_cold and 0.83 V at fs_cold, so
* the bypass needs both devices.
XMRDYP readyb ready vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRDYN readyb ready vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBYPP pbf ready pb2 vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBYPN pbf readyb pb2 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pmos cascode bias
* The replica stack runs at the pair's and the cascode's current density, so d1 and d2
* follow |Vtp|. The native diode under XRR lifts vgc where the NMOS is slow, which is
* where x and o1 sit high, so the cascodes keep their margin at fs and the pair at ff.
XMRS sr ibias vdda vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 ; 10 uA
XMRP dr inp sr vdd sky130_fd_pr__pfet_01v8_lvt W=13.33 L=0.75 nf=1 ad=3.866 as=3.866 pd=27.24 ps=27.24 ; pair density
XMRC vgc vgc dr vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 ; cascode density
XRR vgc vgn vss sky130_fd_pr__res_high_po W=0.35 L=1.2
XMRN vgn vgn vss vss sky130_fd_pr__nfet_03v3_nvt W=8 L=0.6 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64 ; native, vgc 45 to 160 mV over the corners

* nmos cascode bias
XMNS vbn ibias vdda vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 ; 10 uA
XMNB vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 0.2 V on the mirror at tt
XMNBOFF vbn enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* first stage
XMT tail ibias vdda vdd sky130_fd_pr__pfet_01v8_lvt W=480 L=1 nf=60 ad=139.2 as=139.2 pd=994.8 ps=994.8 ; 300 uA, wide for the top margin at sf_cold
XM1 d1 inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=200 L=0.75 nf=20 ad=58 as=58 pd=411.6 ps=411.6 ; L = 0.75 lifts the tail above the cascodes at fs, about 0.3 pF
XM2 d2 inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=200 L=0.75 nf=20 ad=58 as=58 pd=411.6 ps=411.6
XM3 x vgc d1 vdd sky130_fd_pr__pfet_01v8_lvt W=600 L=1 nf=60 ad=174 as=174 pd=1234.8 ps=1234.8 ; weak inversion
XM4 o1 vgc d2 vdd sky130_fd_pr__pfet_01v8_lvt W=600 L=1 nf=60 ad=174 as=174 pd=1234.8 ps=1234.8
XM5 x vbn n5 vss sky130_fd_pr__nfet_01v8_lvt W=200 L=1 nf=20 ad=58 as=58 pd=411.6 ps=411.6
XM6 o1 vbn n6 vss sky130_fd_pr__nfet_01v8_lvt W=200 L=1 nf=20 ad=58 as=58 pd=411.6 ps=411.6
XM7 n5 x vss vss sky130_fd_pr__nfet_01v8_lvt W=400 L=0.5 nf=40 ad=116 as=116 pd=823.2 ps=823.2 ; low density keeps x low at fs, short for the mirror pole
XM8 n6 x vss vss sky130_fd_pr__nfet_01v8_lvt W=400 L=0.5 nf=40 ad=116 as=116 pd=823.2 ps=823.2
XMO1OFF o1 enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* second stage
XM9 out o1 vss vss sky130_fd_pr__nfet_01v8_lvt W=1080 L=1 nf=108 ad=313.2 as=313.2 pd=2222.64 ps=2222.64 ; wide, so its low Vgs keeps o1 under d2 at fs
* XM10 and its diode sit behind a header of their own. On vdda the change of XM10's current
* that the kick on pbf brings moved vdda, and with it the tail's line, by 0.3 mV after a large
* residue. Straight on vdd, XM10 leaked 1.9 uA in power-down at fs, 1.65 V and 70 C.
XMHDRO vddo enb vdd vdd sky130_fd_pr__pfet_01v8 W=200 L=0.15 nf=20 ad=58 as=58 pd=411.6 ps=411.6 ; about 6 mV drop at 310 uA
XM10 out pbf vddo vdd sky130_fd_pr__pfet_01v8_lvt W=480 L=1 nf=60 ad=139.2 as=139.2 pd=994.8 ps=994.8 ; 300 uA, 30 times XMPB2, the pull-up sets the rising slew into about 4 pF
XMPARK out enb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* compensation
* In reset Cr goes onto o1, not behind Rz, so it lowers the reset crossover and keeps M9
* diode-connected above it, which band-limits the second stage's noise on the output.
* XRCR (about 430 ohm) in series with Cr places the Cr branch's zero below the reset loop's
* second pole. With XMCR's Ron alone (150 ohm) the reset rang at 38 MHz at sf_cold, and the
* switch's Ron moved too much between fs and sf to serve as that resistor, so XMCR is
* wide and the poly sets the value.
XRZ o1 nz vss sky130_fd_pr__res_high_po W=2 L=2.5 ; about 640 ohm, zero above crossover
XCC nz out sky130_fd_pr__cap_mim_m3_1 W=31 L=31 ; 2 pF
XMCR ncr ph1c o1 vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
XRCR ncr ncr2 vss sky130_fd_pr__res_high_po W=4 L=4
XCR ncr2 out sky130_fd_pr__cap_mim_m3_1 W=47 L=47 ; 4.4 pF, reset-phase band limit

.ends ota
