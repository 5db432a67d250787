Residue bench of the residue stage, loaded by the next stage's input network
.include ../circuit/residue_stage.spice
.include ../circuit/core.spice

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
.param x0=0 cm0=0.4 low0=50n
.param x1=0 cm1=0.4 low1=50n
.param x2=0.1 cm2=0.4 low2=50n
.param x3=-0.1 cm3=0.4 low3=50n
.param x4=0.45 cm4=0.4 low4=50n
.param x5=-0.45 cm5=0.4 low5=50n
.param x6=0.49 cm6=0.4 low6=50n
.param x7=-0.49 cm7=0.4 low7=50n
.param x8=0 cm8=0.45 low8=50n
.param x9=0 cm9=0.35 low9=50n
.param r0=800n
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
+ 100n 0 100.3n {vdd} 150n {vdd} 150.3n 0
+ 200n 0 200.3n {vdd} 250n {vdd} 250.3n 0
+ 300n 0 300.3n {vdd} 350n {vdd} 350.3n 0
+ 400n 0 400.3n {vdd} 450n {vdd} 450.3n 0
+ 500n 0 500.3n {vdd} 550n {vdd} 550.3n 0
+ 600n 0 600.3n {vdd} 650n {vdd} 650.3n 0
+ 700n 0 700.3n {vdd} 750n {vdd} 750.3n 0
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
VEN en_src 0 PWL(0 0 101n 0 101.3n {vdd})
REN en_src en 50
VNEXT next_quiet 0 0

* device under test, our ph2 held until the load has decided
XDUT vdd 0 vref vinp vinn voutp voutn clk en ready dhi dlo ph2 load_ph2 residue_stage

* next stage's input network on the inverted clock
* Its feedback plates sit at its vx, where its amplifiers hold them in reset, and its
* virtual grounds float once its reset switches open, so it samples on lph1 falling.
XLCK clk 0 0 vdd_load vdd_load load_clk sky130_fd_sc_hd__inv_2
XLLAD vref_load 0 vdd_load load_hi load_lo load_vx ladder
XLNET voutp voutn load_vgp load_vgn load_vx load_vx vref_load 0 lph1 lph1d load_ph2 lpos lneg lgte llte sc_network
XLCHI vdd_load 0 voutp voutn load_hi load_lo lcclk ldhi_raw ldhi_bar ldone_hi strongarm
XLCLO vdd_load 0 voutp voutn load_lo load_hi lcclk ldlo_bar ldlo_raw ldone_lo strongarm
XLPH load_clk vdd_load ldone_hi ldone_lo ldhi_raw ldlo_raw next_quiet lph1 lph1c lph1d load_ph2 lcclk lpos lneg lgte llte ldhi ldlo vdd_load 0 phases

.save v(clk) v(ph2) v(lph1) v(voutp) v(voutn) v(vinp) v(vinn) v(dhi) v(dlo) v(ldhi) v(ldlo) v(ready)
.save v(xdut.xph.timeout_fall) v(xdut.xph.done_both) v(xdut.ph1) v(vmid) v(vref) i(vdd) i(vref)

.control
* A first, short pass times the first conversion after ready with the nominal clock. Every
* clock low time is then set so that the load samples 40 ns after our ph2 rises.
option reltol=1e-3
tran 0.1n 910n
meas tran ph2_start when v(ph2)=v(vmid) rise=1 td=850n
meas tran load_sample when v(lph1)=v(vmid) fall=1 td=900n
let low = 40n + (ph2_start - 850n) - (load_sample - 900n)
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
let tend = 1.315u + 10 * low
reset
option reltol=1e-4
tran 0.05n $&tend
meas tran vdd_current avg i(vdd) from=800n to=1700n
meas tran vref_current avg i(vref) from=800n to=1700n
meas tran vref_volts avg v(vref) from=800n to=1700n
meas tran supply find v(vmid) at=10n
let power_mw = -(2*supply*vdd_current + vref_volts*vref_current)*1e3
print power_mw
set wr_singlescale
set wr_vecnames
wrdata residue.data v(clk) v(ph2) v(lph1) v(voutp) v(voutn) v(vinp) v(vinn) v(dhi) v(dlo) v(ldhi) v(ldlo) v(ready) v(xdut.xph.timeout_fall) v(xdut.xph.done_both) v(vmid)
.endc
