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

* conversion schedule: input x and common mode, clock low time
* Each large residue of either sign is followed by a small one, since what the reset
* leaves of a large residue on vg weighs most on the next, small one.
.param x0=0 cm0=0.4 low0=50n
.param x1=0 cm1=0.4 low1=50n
.param x2=0.49 cm2=0.4 low2=50n
.param x3=0.1 cm3=0.4 low3=50n
.param x4=-0.49 cm4=0.4 low4=50n
.param x5=-0.1 cm5=0.4 low5=50n
.param x6=0.45 cm6=0.4 low6=50n
.param x7=-0.45 cm7=0.4 low7=50n
.param x8=0 cm8=0.45 low8=50n
.param x9=0 cm9=0.35 low9=50n

* wake-up edges every 30 ns, the seventh (ready) at r0
* The wake bench covers the wake-up at the real clock. Here the sequencer's six first
* edges come faster, which saves 600 ns of simulated time, and the bias still has 230 ns
* to start before the warm-up conversion.
.param r0=200n
.param r1={r0+50n+low0}
.param r2={r1+50n+low1}
.param r3={r2+50n+low2}
.param r4={r3+50n+low3}
.param r5={r4+50n+low4}
.param r6={r5+50n+low5}
.param r7={r6+50n+low6}
.param r8={r7+50n+low7}
.param r9={r8+50n+low8}
.param r10={r9+50n+low9}
.param tstop={r10+15n}
VCLK clk_src 0 PWL(0 0
+ 20n 0 20.3n {vdd} 35n {vdd} 35.3n 0
+ 50n 0 50.3n {vdd} 65n {vdd} 65.3n 0
+ 80n 0 80.3n {vdd} 95n {vdd} 95.3n 0
+ 110n 0 110.3n {vdd} 125n {vdd} 125.3n 0
+ 140n 0 140.3n {vdd} 155n {vdd} 155.3n 0
+ 170n 0 170.3n {vdd} 185n {vdd} 185.3n 0
+ {r0} 0 {r0+0.3n} {vdd} {r0+50n} {vdd} {r0+50.3n} 0
+ {r1} 0 {r1+0.3n} {vdd} {r1+50n} {vdd} {r1+50.3n} 0
+ {r2} 0 {r2+0.3n} {vdd} {r2+50n} {vdd} {r2+50.3n} 0
+ {r3} 0 {r3+0.3n} {vdd} {r3+50n} {vdd} {r3+50.3n} 0
+ {r4} 0 {r4+0.3n} {vdd} {r4+50n} {vdd} {r4+50.3n} 0
+ {r5} 0 {r5+0.3n} {vdd} {r5+50n} {vdd} {r5+50.3n} 0
+ {r6} 0 {r6+0.3n} {vdd} {r6+50n} {vdd} {r6+50.3n} 0
+ {r7} 0 {r7+0.3n} {vdd} {r7+50n} {vdd} {r7+50.3n} 0
+ {r8} 0 {r8+0.3n} {vdd} {r8+50n} {vdd} {r8+50.3n} 0
+ {r9} 0 {r9+0.3n} {vdd} {r9+50n} {vdd} {r9+50.3n} 0
+ {r10} 0 {r10+0.3n} {vdd})
VINP inp_src 0 PWL(0 {cm0+x0/2}
+ {r1+2n} {cm0+x0/2} {r1+3n} {cm1+x1/2}
+ {r2+2n} {cm1+x1/2} {r2+3n} {cm2+x2/2}
+ {r3+2n} {cm2+x2/2} {r3+3n} {cm3+x3/2}
+ {r4+2n} {cm3+x3/2} {r4+3n} {cm4+x4/2}
+ {r5+2n} {cm4+x4/2} {r5+3n} {cm5+x5/2}
+ {r6+2n} {cm5+x5/2} {r6+3n} {cm6+x6/2}
+ {r7+2n} {cm6+x6/2} {r7+3n} {cm7+x7/2}
+ {r8+2n} {cm7+x7/2} {r8+3n} {cm8+x8/2}
+ {r9+2n} {cm8+x8/2} {r9+3n} {cm9+x9/2})
VINN inn_src 0 PWL(0 {cm0-x0/2}
+ {r1+2n} {cm0-x0/2} {r1+3n} {cm1-x1/2}
+ {r2+2n} {cm1-x1/2} {r2+3n} {cm2-x2/2}
+ {r3+2n} {cm2-x2/2} {r3+3n} {cm3-x3/2}
+ {r4+2n} {cm3-x3/2} {r4+3n} {cm4-x4/2}
+ {r5+2n} {cm4-x4/2} {r5+3n} {cm5-x5/2}
+ {r6+2n} {cm5-x5/2} {r6+3n} {cm6-x6/2}
+ {r7+2n} {cm6-x6/2} {r7+3n} {cm7-x7/2}
+ {r8+2n} {cm7-x7/2} {r8+3n} {cm8-x8/2}
+ {r9+2n} {cm8-x8/2} {r9+3n} {cm9-x9/2})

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
.save v(xdut.xph.timeout_fall) v(xdut.xph.done_both) v(xdut.vgp) v(xdut.vgn) v(vmid) v(vref) i(vdd) i(vref)

.control
* A first, short pass times a wake-up conversion (clock falling at 155 ns and rising at
* 170 ns). Every clock low time is then set so that the load samples 40 ns after our ph2
* rises. Both delays are gate delays and a decision at x = 0, which the faster wake-up
* clock does not change.
option reltol=1e-3
tran 1n 180n
meas tran ph2_start when v(ph2)=v(vmid) rise=1 td=155n
meas tran load_sample when v(lph1)=v(vmid) fall=1 td=170n
let low = 40n + (ph2_start - 155n) - (load_sample - 170n)
alterparam low0 = $&low
alterparam low1 = $&low
alterparam low2 = $&low
alterparam low3 = $&low
alterparam low4 = $&low
alterparam low5 = $&low
alterparam low6 = $&low
alterparam low7 = $&low
alterparam low8 = $&low
alterparam low9 = $&low
let tend = 200n + 10 * (50n + low) + 15n
reset
option reltol=1e-4
tran 0.25n $&tend
meas tran vdd_current avg i(vdd) from=200n to=1100n
meas tran vref_current avg i(vref) from=200n to=1100n
meas tran vref_volts avg v(vref) from=200n to=1100n
meas tran supply find v(vmid) at=10n
let power_mw = -(2*supply*vdd_current + vref_volts*vref_current)*1e3
print power_mw
set wr_singlescale
set wr_vecnames
wrdata residue.data v(clk) v(ph2) v(lph1) v(voutp) v(voutn) v(vinp) v(vinn) v(dhi) v(dlo) v(ldhi) v(ldlo) v(ready) v(xdut.xph.timeout_fall) v(xdut.xph.done_both) v(xdut.vgp) v(xdut.vgn) v(vmid)
.endc
