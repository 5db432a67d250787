* Switched-capacitor network of the residue stage: 2 x 8 MIM units, NMOS switches
.subckt sc_network vinp vinn vgp vgn fbp fbn vref vss ph1 ph1d ph2 pos neg gte lte

* p side sampling units, top plate on vgp
* 11.03 um square is 0.25 pF at tt
XCP1 vgp bp1 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCP2 vgp bp2 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCP3 vgp bp3 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCP4 vgp bp4 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03

* p side Ccm1 (3 units from fbp) and Ccm2 (1 unit from fbn)
XCP5 vgp fbp sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCP6 vgp fbp sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCP7 vgp fbp sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCP8 vgp fbn sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03

* n side sampling units
XCN1 vgn bn1 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCN2 vgn bn2 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCN3 vgn bn3 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCN4 vgn bn4 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03

* n side Ccm1 and Ccm2
XCN5 vgn fbn sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCN6 vgn fbn sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCN7 vgn fbn sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCN8 vgn fbp sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03

* reset switches
* 12 um keeps Ron near 100 ohm with vg at 0.375 V and the gate at 1.35 V
XMRP fbp ph1 vgp vss sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMRN fbn ph1 vgn vss sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* input switches, one a unit
* a 0.65 V input leaves 0.7 V of gate drive at 1.35 V, so 5 um for under 1 kohm at fs_cold
XMIP1 vinp ph1d bp1 vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMIP2 vinp ph1d bp2 vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMIP3 vinp ph1d bp3 vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMIP4 vinp ph1d bp4 vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMIN1 vinn ph1d bn1 vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMIN2 vinn ph1d bn2 vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMIN3 vinn ph1d bn3 vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMIN4 vinn ph1d bn4 vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* reference switches, p side
* u1 to VREF for d >= 0, u2 for d = +1, u3 and u4 always, so the bottom plates average 3*VREF/4
* the VREF switches see 0.85 V of gate drive at 1.35 V, so 3 um settles in well under 1 ns
XMP1R bp1 gte vref vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP1S bp1 neg vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2R bp2 pos vref vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP2S bp2 lte vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP3R bp3 ph2 vref vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP4R bp4 ph2 vref vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* reference switches, n side, mirrored decision
XMN1R bn1 lte vref vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN1S bn1 pos vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2R bn2 neg vref vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN2S bn2 gte vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN3R bn3 ph2 vref vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN4R bn4 ph2 vref vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends sc_network
