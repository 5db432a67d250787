* Constant-gm bias of the residue stage, referenced to a pfet_01v8_lvt, two 20 uA sinks
.subckt bias vdd vss en ibias1 ibias2

* enable complement
XMEP en_bar en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEN en_bar en vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* core, 10 uA a branch at tt
* Both PMOS run at the amplifier pair's L and, at tt, the pair's current density, so the
* pair's gm follows 1/R over the corners. XMPK sits in a well of its own with its body on
* its source, which keeps the body effect out of the loop.
XMPR pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=13.33 L=0.75 nf=1 ad=3.866 as=3.866 pd=27.24 ps=27.24
XMPK ngate pgate rs rs sky130_fd_pr__pfet_01v8_lvt W=53.32 L=0.75 nf=4 ad=15.46 as=15.46 pd=108.96 ps=108.96 ; K = 4
XRS vdd rs vss sky130_fd_pr__res_high_po W=1 L=33
XMNA ngate ngate vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNB pgate ngate vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up: pulls pgate down and ngate up while ngate sits at zero
* XMS2 has the mirror's threshold, so start is held until ngate reaches its running level.
* With an lvt XMS2 start fell at ngate = 0.45 V, before the plain mirror conducted, and
* the core took 540 ns to start after a supply ramp at sf_cold.
XMS1 pgate start ngate vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2 start ngate vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* weak pull-up, about 1 uA, lost once the core runs
XMS3 start en_bar vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* power-down holds the zero-current state
XMD1 pgate en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2 ngate en_bar vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD3 start en_bar vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* outputs, 2x the branch current each
XMO1A ibias1 ngate vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO1B ibias1 ngate vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO2A ibias2 ngate vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO2B ibias2 ngate vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends bias
