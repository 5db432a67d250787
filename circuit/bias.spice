* Beta-multiplier bias of the residue stage, two 20 uA sinks
.subckt bias vdd vss en ibias1 ibias2

* enable complement
XMEP en_bar en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEN en_bar en vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* core, 10 uA a branch
* lvt on both sides leaves 0.2 V of headroom at 1.35 V
* long devices keep the mirror ratio within a few percent over the corners
XMP1 n1 pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1 n1 n1 vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* K = 4
XMN2A pgate n1 rs vss sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2B pgate n1 rs vss sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2C pgate n1 rs vss sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2D pgate n1 rs vss sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* about 13 kohm, sets 10 uA a branch at tt (16 to 22 uA out over the corners)
XRS rs vss vss sky130_fd_pr__res_high_po W=0.35 L=12

* start-up: pulls pgate down and n1 up while n1 sits at zero
XMS1 pgate start n1 vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS2 start n1 vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* weak pull-up, about 1 uA, lost once the core runs
XMS3 start en_bar vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* power-down holds the zero-current state
XMD1 pgate en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2 n1 en_bar vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD3 start en_bar vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* outputs, 2x the branch current each
XMO1A ibias1 n1 vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO1B ibias1 n1 vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO2A ibias2 n1 vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO2B ibias2 n1 vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends bias
