Core of the residue stage alone, driven phase by phase and loaded by the next stage's input network
.include ../circuit/core.spice
.include ../circuit/sc_network.spice
.include ../circuit/strongarm.spice

.param vref_level=0.5 cm=0.4 rdrive=300

* supplies and references through their source resistance
VDD vdd 0 {vdd}
VREF vref_src 0 {vref_level}
RREF vref_src vref 2
VVX vx_src 0 {0.75*vref_level}
RVX vx_src vx 2k
CVX vx 0 2p

* 20 uA sinks, built as the bias block's output mirror
IREF vdd nbias 10u
XMB nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB1A ibias1 nbias 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB1B ibias1 nbias 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2A ibias2 nbias 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2B ibias2 nbias 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Conversion k starts at t(k) = 20n + k*100n. Phase 1 (reset and tracking) takes the first
* 48 ns, ph2 rises at 55 ns with the decision lines and the load samples 40 ns later.
* k = 0 warms the loops up, k = 1 is the x = 0 reference.
* Each small residue follows a large one of its own sign, as in the residue bench, since
* what the reset leaves on vg then adds to its error (about 0.1%).
.param x0=0 x1=0 x2=0.49 x3=0.1 x4=-0.49 x5=-0.1
.param t0=20n t1=120n t2=220n t3=320n t4=420n t5=520n tstop=620n

* phase lines, 0.3 ns edges through a driver's resistance
VPH1 ph1_src 0 PWL(0 {vdd} {t0+48n} {vdd} {t0+48.3n} 0 {t1-2n} 0 {t1-1.7n} {vdd}
+ {t1+48n} {vdd} {t1+48.3n} 0 {t2-2n} 0 {t2-1.7n} {vdd} {t2+48n} {vdd} {t2+48.3n} 0
+ {t3-2n} 0 {t3-1.7n} {vdd} {t3+48n} {vdd} {t3+48.3n} 0 {t4-2n} 0 {t4-1.7n} {vdd}
+ {t4+48n} {vdd} {t4+48.3n} 0 {t5-2n} 0 {t5-1.7n} {vdd} {t5+48n} {vdd} {t5+48.3n} 0)
VPH1D ph1d_src 0 PWL(0 {vdd} {t0+49.2n} {vdd} {t0+49.5n} 0 {t1-2n} 0 {t1-1.7n} {vdd}
+ {t1+49.2n} {vdd} {t1+49.5n} 0 {t2-2n} 0 {t2-1.7n} {vdd} {t2+49.2n} {vdd} {t2+49.5n} 0
+ {t3-2n} 0 {t3-1.7n} {vdd} {t3+49.2n} {vdd} {t3+49.5n} 0 {t4-2n} 0 {t4-1.7n} {vdd}
+ {t4+49.2n} {vdd} {t4+49.5n} 0 {t5-2n} 0 {t5-1.7n} {vdd} {t5+49.2n} {vdd} {t5+49.5n} 0)
VPH1C ph1c_src 0 PWL(0 {vdd} {t0+51n} {vdd} {t0+51.3n} 0 {t1-2n} 0 {t1-1.7n} {vdd}
+ {t1+51n} {vdd} {t1+51.3n} 0 {t2-2n} 0 {t2-1.7n} {vdd} {t2+51n} {vdd} {t2+51.3n} 0
+ {t3-2n} 0 {t3-1.7n} {vdd} {t3+51n} {vdd} {t3+51.3n} 0 {t4-2n} 0 {t4-1.7n} {vdd}
+ {t4+51n} {vdd} {t4+51.3n} 0 {t5-2n} 0 {t5-1.7n} {vdd} {t5+51n} {vdd} {t5+51.3n} 0)
VPH2 ph2_src 0 PWL(0 0 {t0+55n} 0 {t0+55.3n} {vdd} {t1-4n} {vdd} {t1-3.7n} 0
+ {t1+55n} 0 {t1+55.3n} {vdd} {t2-4n} {vdd} {t2-3.7n} 0 {t2+55n} 0 {t2+55.3n} {vdd}
+ {t3-4n} {vdd} {t3-3.7n} 0 {t3+55n} 0 {t3+55.3n} {vdd} {t4-4n} {vdd} {t4-3.7n} 0
+ {t4+55n} 0 {t4+55.3n} {vdd} {t5-4n} {vdd} {t5-3.7n} 0 {t5+55n} 0 {t5+55.3n} {vdd} {tstop} {vdd})
RPH1 ph1_src ph1 {rdrive}
RPH1D ph1d_src ph1d {rdrive}
RPH1C ph1c_src ph1c {rdrive}
RPH2 ph2_src ph2 {rdrive}

* decision lines as the phases block sets them with ph2: d = 0, 0, +1, 0, -1, 0
* pos for d = +1, neg for d = -1, gte for d >= 0, lte for d <= 0
VPOS pos_src 0 PWL(0 0 {t2+55n} 0 {t2+55.3n} {vdd} {t3-4n} {vdd} {t3-3.7n} 0)
VNEG neg_src 0 PWL(0 0 {t4+55n} 0 {t4+55.3n} {vdd} {t5-4n} {vdd} {t5-3.7n} 0)
VGTE gte_src 0 PWL(0 0 {t0+55n} 0 {t0+55.3n} {vdd} {t1-4n} {vdd} {t1-3.7n} 0
+ {t1+55n} 0 {t1+55.3n} {vdd} {t2-4n} {vdd} {t2-3.7n} 0 {t2+55n} 0 {t2+55.3n} {vdd}
+ {t3-4n} {vdd} {t3-3.7n} 0 {t3+55n} 0 {t3+55.3n} {vdd} {t4-4n} {vdd} {t4-3.7n} 0
+ {t5+55n} 0 {t5+55.3n} {vdd} {tstop} {vdd})
VLTE lte_src 0 PWL(0 0 {t0+55n} 0 {t0+55.3n} {vdd} {t1-4n} {vdd} {t1-3.7n} 0
+ {t1+55n} 0 {t1+55.3n} {vdd} {t2-4n} {vdd} {t2-3.7n} 0 {t3+55n} 0 {t3+55.3n} {vdd}
+ {t4-4n} {vdd} {t4-3.7n} 0 {t4+55n} 0 {t4+55.3n} {vdd} {t5-4n} {vdd} {t5-3.7n} 0
+ {t5+55n} 0 {t5+55.3n} {vdd} {tstop} {vdd})
RPOS pos_src pos {rdrive}
RNEG neg_src neg {rdrive}
RGTE gte_src gte {rdrive}
RLTE lte_src lte {rdrive}
VEN amp_en 0 {vdd}

* differential input, changed while the sampling units track
VINP inp_src 0 PWL(0 {cm+x0/2} {t1-1n} {cm+x0/2} {t1} {cm+x1/2} {t2-1n} {cm+x1/2} {t2} {cm+x2/2}
+ {t3-1n} {cm+x2/2} {t3} {cm+x3/2} {t4-1n} {cm+x3/2} {t4} {cm+x4/2} {t5-1n} {cm+x4/2} {t5} {cm+x5/2})
VINN inn_src 0 PWL(0 {cm-x0/2} {t1-1n} {cm-x0/2} {t1} {cm-x1/2} {t2-1n} {cm-x1/2} {t2} {cm-x2/2}
+ {t3-1n} {cm-x2/2} {t3} {cm-x3/2} {t4-1n} {cm-x3/2} {t4} {cm-x4/2} {t5-1n} {cm-x4/2} {t5} {cm-x5/2})
RINP inp_src vinp 100
RINN inn_src vinn 100

* device under test, each output closing its own feedback plate as in the stage
XDUT vinp vinn voutp voutn voutp voutn vgp vgn vref vx ibias1 ibias2 amp_en vdd ph1 ph1c ph1d ph2 pos neg gte lte vdd 0 core

* next stage's input network, tracking our outputs through phase 2 and sampling 40 ns after ph2 rises
VLPH1 lph1_src 0 PWL(0 0 {t0+54n} 0 {t0+54.3n} {vdd} {t0+95n} {vdd} {t0+95.3n} 0
+ {t1+54n} 0 {t1+54.3n} {vdd} {t1+95n} {vdd} {t1+95.3n} 0 {t2+54n} 0 {t2+54.3n} {vdd}
+ {t2+95n} {vdd} {t2+95.3n} 0 {t3+54n} 0 {t3+54.3n} {vdd} {t3+95n} {vdd} {t3+95.3n} 0
+ {t4+54n} 0 {t4+54.3n} {vdd} {t4+95n} {vdd} {t4+95.3n} 0 {t5+54n} 0 {t5+54.3n} {vdd}
+ {t5+95n} {vdd} {t5+95.3n} 0)
VLPH1D lph1d_src 0 PWL(0 0 {t0+54n} 0 {t0+54.3n} {vdd} {t0+96.2n} {vdd} {t0+96.5n} 0
+ {t1+54n} 0 {t1+54.3n} {vdd} {t1+96.2n} {vdd} {t1+96.5n} 0 {t2+54n} 0 {t2+54.3n} {vdd}
+ {t2+96.2n} {vdd} {t2+96.5n} 0 {t3+54n} 0 {t3+54.3n} {vdd} {t3+96.2n} {vdd} {t3+96.5n} 0
+ {t4+54n} 0 {t4+54.3n} {vdd} {t4+96.2n} {vdd} {t4+96.5n} 0 {t5+54n} 0 {t5+54.3n} {vdd}
+ {t5+96.2n} {vdd} {t5+96.5n} 0)
RLPH1 lph1_src lph1 {rdrive}
RLPH1D lph1d_src lph1d {rdrive}
VLVX load_vx 0 {0.75*vref_level}
VLHI load_hi 0 0.4625
VLLO load_lo 0 0.3375
XLNET voutp voutn load_vgp load_vgn load_vx load_vx vref 0 lph1 lph1d 0 0 0 0 0 sc_network
XLCHI vdd 0 voutp voutn load_hi load_lo 0 vdd lhi_p lhi_n lhi_done strongarm
XLCLO vdd 0 voutp voutn load_lo load_hi 0 vdd llo_p llo_n llo_done strongarm

.save v(voutp) v(voutn) v(vref) v(ph2) v(vgp) v(vgn)

.control
* .control sees no parameters: the times below are t(k) + 94.5n, just before the load samples
* Keep the 0.2 ns step: 0.5 ns moved error_pct by 0.2% at sf_cold. reltol 1e-3 moves it by
* under 0.01% against 1e-4 and takes a third of the time.
option reltol=1e-3
tran 0.2n 620n
let vdiff = v(voutp) - v(voutn)
meas tran vref_volts avg v(vref) from=200n to=600n
meas tran out0 find vdiff at=214.5n
meas tran out_p49 find vdiff at=314.5n
meas tran out_p10 find vdiff at=414.5n
meas tran out_m49 find vdiff at=514.5n
meas tran out_m10 find vdiff at=614.5n
let ideal_p49 = 0.98 - vref_volts
let ideal_p10 = 0.2
let ideal_m49 = -0.98 + vref_volts
let ideal_m10 = -0.2
let err_p49 = abs(out_p49 - out0 - ideal_p49)/abs(ideal_p49)
let err_p10 = abs(out_p10 - out0 - ideal_p10)/abs(ideal_p10)
let err_m49 = abs(out_m49 - out0 - ideal_m49)/abs(ideal_m49)
let err_m10 = abs(out_m10 - out0 - ideal_m10)/abs(ideal_m10)
let worst = err_p49
if err_p10 > worst
  let worst = err_p10
end
if err_m49 > worst
  let worst = err_m49
end
if err_m10 > worst
  let worst = err_m10
end
let error_pct = 100*worst
echo "error_pct = $&error_pct"
.endc

.end
