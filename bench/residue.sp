Residue bench of the residue stage, loaded by the next stage's input network
.include ../circuit/residue_stage.spice
.include ../circuit/core.spice
.include ../circuit/sc_network.spice
.include next_stage.spice

.param vref_level=0.5 rsource=100

* supplies, the load has its own
VDD vdd 0 {vdd}
VDDL vdd_load 0 {vdd}
VREF vref_src 0 {vref_level}
RREF vref_src vref 2
VREFL vref_load_src 0 {vref_level}
RREFL vref_load_src vref_load 2
VMID vmid 0 {vdd/2}

* conversion schedule: input x and common mode
* Every decision region gives residues near +-0.1 V. A large residue of each sign is followed
* by a small one, since what the reset leaves of a large residue on vg weighs most on the next,
* small one. The over-range input (its residue of -0.7 V is not judged) is the large negative
* one. The first conversion after ready is at zero input and gives the offset, and the wake
* bench judges that first conversion against the steady state. The common-mode steps sit at
* x and -x, where a symmetric stage has the same output common mode, and are judged for error
* too.
.param x0=0 cm0=0.4
.param x1=0.49 cm1=0.4
.param x2=-0.2 cm2=0.4
.param x3=-0.6 cm3=0.4
.param x4=0.2 cm4=0.4
.param x5=0.3 cm5=0.4
.param x6=-0.3 cm6=0.4
.param x7=0.05 cm7=0.45
.param x8=-0.05 cm8=0.35

* wake-up: six edges wake_step apart from 20 ns (amp_en at the third), the sixth held high for
* wake_hold, then ready (the seventh edge, r0) after one clock low time
* The amplifiers start up in reset during the hold, so that no conversion runs on a half-biased
* amplifier and what the reset leaves of it cannot reach the zero-input conversion. The main pass
* takes the spacings below, the timing pass 30 ns edges (hold 15 ns).
.param wake_step=20n wake_hold=360n low_time=50n
.param tw={wake_step} hold={wake_hold}
.csparam edge_step={wake_step}
.csparam hold_step={wake_hold}
.param e6={20n+5*tw}
.param r0={e6+hold+low_time}
.param period={50n+low_time}
.param r1={r0+1*period}
.param r2={r0+2*period}
.param r3={r0+3*period}
.param r4={r0+4*period}
.param r5={r0+5*period}
.param r6={r0+6*period}
.param r7={r0+7*period}
.param r8={r0+8*period}
.param r9={r0+9*period}
VCLK clk_src 0 PWL(0 0
+ {20n} 0 {20n+0.3n} {vdd} {20n+tw/2} {vdd} {20n+tw/2+0.3n} 0
+ {20n+1*tw} 0 {20n+1*tw+0.3n} {vdd} {20n+1*tw+tw/2} {vdd} {20n+1*tw+tw/2+0.3n} 0
+ {20n+2*tw} 0 {20n+2*tw+0.3n} {vdd} {20n+2*tw+tw/2} {vdd} {20n+2*tw+tw/2+0.3n} 0
+ {20n+3*tw} 0 {20n+3*tw+0.3n} {vdd} {20n+3*tw+tw/2} {vdd} {20n+3*tw+tw/2+0.3n} 0
+ {20n+4*tw} 0 {20n+4*tw+0.3n} {vdd} {20n+4*tw+tw/2} {vdd} {20n+4*tw+tw/2+0.3n} 0
+ {e6} 0 {e6+0.3n} {vdd} {e6+hold} {vdd} {e6+hold+0.3n} 0
+ {r0} 0 {r0+0.3n} {vdd} {r0+50n} {vdd} {r0+50.3n} 0
+ {r1} 0 {r1+0.3n} {vdd} {r1+50n} {vdd} {r1+50.3n} 0
+ {r2} 0 {r2+0.3n} {vdd} {r2+50n} {vdd} {r2+50.3n} 0
+ {r3} 0 {r3+0.3n} {vdd} {r3+50n} {vdd} {r3+50.3n} 0
+ {r4} 0 {r4+0.3n} {vdd} {r4+50n} {vdd} {r4+50.3n} 0
+ {r5} 0 {r5+0.3n} {vdd} {r5+50n} {vdd} {r5+50.3n} 0
+ {r6} 0 {r6+0.3n} {vdd} {r6+50n} {vdd} {r6+50.3n} 0
+ {r7} 0 {r7+0.3n} {vdd} {r7+50n} {vdd} {r7+50.3n} 0
+ {r8} 0 {r8+0.3n} {vdd} {r8+50n} {vdd} {r8+50.3n} 0
+ {r9} 0 {r9+0.3n} {vdd})
VINP inp_src 0 PWL(0 {cm0+x0/2}
+ {r1+2n} {cm0+x0/2} {r1+3n} {cm1+x1/2}
+ {r2+2n} {cm1+x1/2} {r2+3n} {cm2+x2/2}
+ {r3+2n} {cm2+x2/2} {r3+3n} {cm3+x3/2}
+ {r4+2n} {cm3+x3/2} {r4+3n} {cm4+x4/2}
+ {r5+2n} {cm4+x4/2} {r5+3n} {cm5+x5/2}
+ {r6+2n} {cm5+x5/2} {r6+3n} {cm6+x6/2}
+ {r7+2n} {cm6+x6/2} {r7+3n} {cm7+x7/2}
+ {r8+2n} {cm7+x7/2} {r8+3n} {cm8+x8/2})
VINN inn_src 0 PWL(0 {cm0-x0/2}
+ {r1+2n} {cm0-x0/2} {r1+3n} {cm1-x1/2}
+ {r2+2n} {cm1-x1/2} {r2+3n} {cm2-x2/2}
+ {r3+2n} {cm2-x2/2} {r3+3n} {cm3-x3/2}
+ {r4+2n} {cm3-x3/2} {r4+3n} {cm4-x4/2}
+ {r5+2n} {cm4-x4/2} {r5+3n} {cm5-x5/2}
+ {r6+2n} {cm5-x5/2} {r6+3n} {cm6-x6/2}
+ {r7+2n} {cm6-x6/2} {r7+3n} {cm7-x7/2}
+ {r8+2n} {cm7-x7/2} {r8+3n} {cm8-x8/2})

* sources through real impedances
RCLK clk_src clk 50
RINP inp_src vinp {rsource}
RINN inn_src vinn {rsource}
VEN en_src 0 PWL(0 0 1n 0 1.3n {vdd})
REN en_src en 50

* device under test, our ph2 held until the load has decided
XDUT vdd 0 vref vinp vinn voutp voutn clk en ready dhi dlo ph2 load_ph2 residue_stage
XLOAD vdd_load 0 vref_load clk voutp voutn lph1 load_ph2 ldhi ldlo next_stage

* KLU takes about a tenth off the run time, and this deck runs no .noise
.option klu

.save v(clk) v(ph2) v(lph1) v(voutp) v(voutn) v(vinp) v(vinn) v(dhi) v(dlo) v(ldhi) v(ldlo) v(ready)
.save v(xdut.xph.timeout_fall) v(xdut.xph.done_both) v(xdut.vgp) v(xdut.vgn) v(xdut.ibias1) v(xdut.ibias2)
.save v(vmid) v(vref) i(vdd) i(vref)

.control
* A first, short pass times the second conversion after amp_en with the edges 30 ns apart
* (clock falling at 125 ns and rising at 140 ns). Every clock low time is then set so that the
* load samples 40 ns after our ph2 rises. Both delays are gate delays and a decision at x = 0,
* which the faster edges and the amplifiers' start-up hardly change: at sf_cold ph2 came 16 ps
* later here than one conversion on, and the load's sample 0.2 ps later.
option reltol=1e-3
alterparam tw=30n
alterparam hold=15n
reset
tran 1n 150n
meas tran ph2_start when v(ph2)=v(vmid) rise=1 td=125n
meas tran load_sample when v(lph1)=v(vmid) fall=1 td=140n
let low = 40n + (ph2_start - 125n) - (load_sample - 140n)
alterparam tw = $&edge_step
alterparam hold = $&hold_step
alterparam low_time = $&low

* nine conversions after ready; the times are kept as text, since the next run starts a new plot
let ready_at = 20n + 5 * edge_step + hold_step + low
let tlast = ready_at + 9 * (50n + low)
let tend = tlast + 15n
set tready_text = "$&ready_at"
set tlast_text = "$&tlast"
reset
* trtol 21 lets the step control take three times the default truncation error, while
* Newton still converges to reltol 1e-4. It takes a third fewer time points. At sf_cold
* error_pct reads 1.805%, 1.825% and 1.860% at trtol 2, 7 and 21, so the longer steps
* overstate the error, and elsewhere they move it by under 0.003% (see the design notes).
option reltol=1e-4 trtol=21
tran 0.25n $&tend

* power over the conversions after ready, a whole number of clock periods
meas tran vdd_current avg i(vdd) from=$tready_text to=$tlast_text
meas tran vref_current avg i(vref) from=$tready_text to=$tlast_text
meas tran vref_volts avg v(vref) from=$tready_text to=$tlast_text
meas tran supply find v(vmid) at=10n
let power_mw = -(2*supply*vdd_current + vref_volts*vref_current)*1e3
print power_mw
set wr_singlescale
set wr_vecnames
wrdata residue.data v(clk) v(ph2) v(lph1) v(voutp) v(voutn) v(vinp) v(vinn) v(dhi) v(dlo) v(ldhi) v(ldlo) v(ready) v(xdut.xph.timeout_fall) v(xdut.xph.done_both) v(xdut.vgp) v(xdut.vgn) v(xdut.ibias1) v(xdut.ibias2) v(vmid)
.endc
