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
* The first conversion after ready is at zero input and gives the offset; the wake bench
* judges that first conversion against the steady state.
.param x0=0 cm0=0.4 low0=50n
.param x1=0.49 cm1=0.4 low1=50n
.param x2=0.1 cm2=0.4 low2=50n
.param x3=-0.49 cm3=0.4 low3=50n
.param x4=-0.1 cm4=0.4 low4=50n
.param x5=0 cm5=0.45 low5=50n
.param x6=0 cm6=0.35 low6=50n

* wake-up edges every tw from 20 ns, the seventh (ready) at r0
* The main pass wakes the stage at the real 10 MHz clock. With the edges 30 ns apart the
* amplifiers had 120 ns from amp_en to ready, and at sf_cold their bias line (20 uA into
* the mirrors' gates) and then the cascode line vbn (10 uA) take about 300 ns to come up,
* so one mismatch draw and the extracted core still carried the start-up into the
* zero-input conversion. Only the first, timing pass keeps 30 ns edges.
.param tw=100n
.param r0={20n+6*tw}
.param r1={r0+50n+low0}
.param r2={r1+50n+low1}
.param r3={r2+50n+low2}
.param r4={r3+50n+low3}
.param r5={r4+50n+low4}
.param r6={r5+50n+low5}
.param r7={r6+50n+low6}
.param tstop={r7+15n}
VCLK clk_src 0 PWL(0 0
+ {20n} 0 {20n+0.3n} {vdd} {20n+tw/2} {vdd} {20n+tw/2+0.3n} 0
+ {20n+1*tw} 0 {20n+1*tw+0.3n} {vdd} {20n+1*tw+tw/2} {vdd} {20n+1*tw+tw/2+0.3n} 0
+ {20n+2*tw} 0 {20n+2*tw+0.3n} {vdd} {20n+2*tw+tw/2} {vdd} {20n+2*tw+tw/2+0.3n} 0
+ {20n+3*tw} 0 {20n+3*tw+0.3n} {vdd} {20n+3*tw+tw/2} {vdd} {20n+3*tw+tw/2+0.3n} 0
+ {20n+4*tw} 0 {20n+4*tw+0.3n} {vdd} {20n+4*tw+tw/2} {vdd} {20n+4*tw+tw/2+0.3n} 0
+ {20n+5*tw} 0 {20n+5*tw+0.3n} {vdd} {20n+5*tw+tw/2} {vdd} {20n+5*tw+tw/2+0.3n} 0
+ {r0} 0 {r0+0.3n} {vdd} {r0+50n} {vdd} {r0+50.3n} 0
+ {r1} 0 {r1+0.3n} {vdd} {r1+50n} {vdd} {r1+50.3n} 0
+ {r2} 0 {r2+0.3n} {vdd} {r2+50n} {vdd} {r2+50.3n} 0
+ {r3} 0 {r3+0.3n} {vdd} {r3+50n} {vdd} {r3+50.3n} 0
+ {r4} 0 {r4+0.3n} {vdd} {r4+50n} {vdd} {r4+50.3n} 0
+ {r5} 0 {r5+0.3n} {vdd} {r5+50n} {vdd} {r5+50.3n} 0
+ {r6} 0 {r6+0.3n} {vdd} {r6+50n} {vdd} {r6+50.3n} 0
+ {r7} 0 {r7+0.3n} {vdd})
VINP inp_src 0 PWL(0 {cm0+x0/2}
+ {r1+2n} {cm0+x0/2} {r1+3n} {cm1+x1/2}
+ {r2+2n} {cm1+x1/2} {r2+3n} {cm2+x2/2}
+ {r3+2n} {cm2+x2/2} {r3+3n} {cm3+x3/2}
+ {r4+2n} {cm3+x3/2} {r4+3n} {cm4+x4/2}
+ {r5+2n} {cm4+x4/2} {r5+3n} {cm5+x5/2}
+ {r6+2n} {cm5+x5/2} {r6+3n} {cm6+x6/2})
VINN inn_src 0 PWL(0 {cm0-x0/2}
+ {r1+2n} {cm0-x0/2} {r1+3n} {cm1-x1/2}
+ {r2+2n} {cm1-x1/2} {r2+3n} {cm2-x2/2}
+ {r3+2n} {cm2-x2/2} {r3+3n} {cm3-x3/2}
+ {r4+2n} {cm3-x3/2} {r4+3n} {cm4-x4/2}
+ {r5+2n} {cm4-x4/2} {r5+3n} {cm5-x5/2}
+ {r6+2n} {cm5-x5/2} {r6+3n} {cm6-x6/2})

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
* A first, short pass times a wake-up conversion with the edges 30 ns apart (clock
* falling at 155 ns and rising at 170 ns). Every clock low time is then set so that the
* load samples 40 ns after our ph2 rises. Both delays are gate delays and a decision at
* x = 0, which neither the faster edges nor the amplifiers' start-up change.
option reltol=1e-3
alterparam tw=30n
reset
tran 1n 180n
meas tran ph2_start when v(ph2)=v(vmid) rise=1 td=155n
meas tran load_sample when v(lph1)=v(vmid) fall=1 td=170n
let low = 40n + (ph2_start - 155n) - (load_sample - 170n)
alterparam tw=100n
alterparam low0 = $&low
alterparam low1 = $&low
alterparam low2 = $&low
alterparam low3 = $&low
alterparam low4 = $&low
alterparam low5 = $&low
alterparam low6 = $&low
* ready at 620 ns, then seven conversions; the times are kept as text, since the next
* run starts a new plot
let period = 50n + low
let tend = 620n + 7 * period + 15n
let tlast = 620n + 7 * period
set tlast_text = "$&tlast"
reset
option reltol=1e-4
tran 0.25n $&tend
* power over the seven conversions after ready, a whole number of clock periods
meas tran vdd_current avg i(vdd) from=620n to=$tlast_text
meas tran vref_current avg i(vref) from=620n to=$tlast_text
meas tran vref_volts avg v(vref) from=620n to=$tlast_text
meas tran supply find v(vmid) at=10n
let power_mw = -(2*supply*vdd_current + vref_volts*vref_current)*1e3
print power_mw
set wr_singlescale
set wr_vecnames
wrdata residue.data v(clk) v(ph2) v(lph1) v(voutp) v(voutn) v(vinp) v(vinn) v(dhi) v(dlo) v(ldhi) v(ldlo) v(ready) v(xdut.xph.timeout_fall) v(xdut.xph.done_both) v(xdut.vgp) v(xdut.vgn) v(vmid)
.endc
