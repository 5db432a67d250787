Model bench of the residue stage: parameter runs and a slow differential ramp in one deck
* model/bench.py puts the kit header, the cells and the capacitor readout in, runs it, and
* fits nothing: every model parameter but the noise is read from the runs below. The noise
* comes from a run of the noise bench's deck at the same corner.

.param vref_level=0.5 rsource=100

* supplies, the load has its own
VDD vdd 0 {vdd}
VDDL vdd_load 0 {vdd}
VREF vref_src 0 {vref_level}
RREF vref_src vref 2
VREFL vref_load_src 0 {vref_level}
RREFL vref_load_src vref_load 2
VMID vmid 0 {vdd/2}

* ---------------------------------------------------------------------------------------
* Stage under test, as in the residue bench
* ---------------------------------------------------------------------------------------

* conversion schedule
* The first conversion after ready is at zero input and gives the output offset. The ramp
* then climbs from -0.46 V in steps of 0.16 V and comes back between its rising points, so
* it crosses both thresholds twice and no point lies within 15 mV of a threshold.
.param x0=0
.param x1=-0.46 x2=-0.30 x3=-0.14 x4=0.02 x5=0.18 x6=0.34
.param x7=0.42 x8=0.26 x9=0.10 x10=-0.06 x11=-0.22 x12=-0.38
.param cm=0.4 low=50n

* wake-up as in the residue bench: six edges wake_step apart from 20 ns (amp_en at the third),
* the sixth held high for wake_hold so that the amplifiers start up in reset, then ready (r0)
* after one clock low time, then conversions every period
* With 100 ns edges the amplifiers ran wake-up conversions half biased, and what the reset left
* of them put the zero-input conversion 3 mV off at ss_hot in one draw.
.param wake_step=20n wake_hold=360n
.param tw={wake_step} hold={wake_hold}
.csparam edge_step={wake_step}
.csparam hold_step={wake_hold}
.param e6={20n+5*tw}
.param r0={e6+hold+low}
.param period={50n+low}
.param conversions=13
.param tstop={r0+conversions*period+15n}
VWAKE wake_src 0 PWL(0 0
+ {20n} 0 {20n+0.3n} {vdd} {20n+tw/2} {vdd} {20n+tw/2+0.3n} 0
+ {20n+1*tw} 0 {20n+1*tw+0.3n} {vdd} {20n+1*tw+tw/2} {vdd} {20n+1*tw+tw/2+0.3n} 0
+ {20n+2*tw} 0 {20n+2*tw+0.3n} {vdd} {20n+2*tw+tw/2} {vdd} {20n+2*tw+tw/2+0.3n} 0
+ {20n+3*tw} 0 {20n+3*tw+0.3n} {vdd} {20n+3*tw+tw/2} {vdd} {20n+3*tw+tw/2+0.3n} 0
+ {20n+4*tw} 0 {20n+4*tw+0.3n} {vdd} {20n+4*tw+tw/2} {vdd} {20n+4*tw+tw/2+0.3n} 0
+ {e6} 0 {e6+0.3n} {vdd} {e6+hold} {vdd} {e6+hold+0.3n} 0)
* the running clock starts at r0, in series with the wake-up edges
VRUN clk_src wake_src PULSE(0 {vdd} {r0} 0.3n 0.3n 49.7n {period})

* input staircase, each step 2 ns into the sampling phase
VINP inp_src 0 PWL(0 {cm+x0/2}
+ {r0+1*period+2n} {cm+x0/2} {r0+1*period+3n} {cm+x1/2}
+ {r0+2*period+2n} {cm+x1/2} {r0+2*period+3n} {cm+x2/2}
+ {r0+3*period+2n} {cm+x2/2} {r0+3*period+3n} {cm+x3/2}
+ {r0+4*period+2n} {cm+x3/2} {r0+4*period+3n} {cm+x4/2}
+ {r0+5*period+2n} {cm+x4/2} {r0+5*period+3n} {cm+x5/2}
+ {r0+6*period+2n} {cm+x5/2} {r0+6*period+3n} {cm+x6/2}
+ {r0+7*period+2n} {cm+x6/2} {r0+7*period+3n} {cm+x7/2}
+ {r0+8*period+2n} {cm+x7/2} {r0+8*period+3n} {cm+x8/2}
+ {r0+9*period+2n} {cm+x8/2} {r0+9*period+3n} {cm+x9/2}
+ {r0+10*period+2n} {cm+x9/2} {r0+10*period+3n} {cm+x10/2}
+ {r0+11*period+2n} {cm+x10/2} {r0+11*period+3n} {cm+x11/2}
+ {r0+12*period+2n} {cm+x11/2} {r0+12*period+3n} {cm+x12/2})
VINN inn_src 0 PWL(0 {cm-x0/2}
+ {r0+1*period+2n} {cm-x0/2} {r0+1*period+3n} {cm-x1/2}
+ {r0+2*period+2n} {cm-x1/2} {r0+2*period+3n} {cm-x2/2}
+ {r0+3*period+2n} {cm-x2/2} {r0+3*period+3n} {cm-x3/2}
+ {r0+4*period+2n} {cm-x3/2} {r0+4*period+3n} {cm-x4/2}
+ {r0+5*period+2n} {cm-x4/2} {r0+5*period+3n} {cm-x5/2}
+ {r0+6*period+2n} {cm-x5/2} {r0+6*period+3n} {cm-x6/2}
+ {r0+7*period+2n} {cm-x6/2} {r0+7*period+3n} {cm-x7/2}
+ {r0+8*period+2n} {cm-x7/2} {r0+8*period+3n} {cm-x8/2}
+ {r0+9*period+2n} {cm-x8/2} {r0+9*period+3n} {cm-x9/2}
+ {r0+10*period+2n} {cm-x9/2} {r0+10*period+3n} {cm-x10/2}
+ {r0+11*period+2n} {cm-x10/2} {r0+11*period+3n} {cm-x11/2}
+ {r0+12*period+2n} {cm-x11/2} {r0+12*period+3n} {cm-x12/2})

* sources through real impedances
RCLK clk_src clk 50
RINP inp_src vinp {rsource}
RINN inn_src vinn {rsource}
VEN en_src 0 PWL(0 0 1n 0 1.3n {vdd})
REN en_src en 50

* device under test, our ph2 held until the load has decided
XDUT vdd 0 vref vinp vinn voutp voutn clk en ready dhi dlo ph2 load_ph2 residue_stage
XLOAD vdd_load 0 vref_load clk voutp voutn lph1 load_ph2 ldhi ldlo next_stage

* KLU takes about a tenth off the transient. It breaks .noise, which model/bench.py runs in
* the noise bench's own deck.
.option klu

.control
set num_threads=1
let failed = 0

* The copies have no part in the ramp, so they are a circuit of their own, and the
* stage's transient does not carry their devices. Loading it makes it circuit 1 and
* this deck's circuit 2.
source params.cir

* amplification phase
op
let out_amp = v(voutp_c)
echo operating point: vout $&out_amp V amplifying
if abs(v(voutp_c) - 0.4) > 0.05 or abs(v(voutn_c) - 0.4) > 0.05
  echo Error: the copy is not at its amplification operating point
  let failed = 1
end

* loop gains by double injection, as in the loop bench, at 1 kHz
* Each result is kept as text, so no line depends on how ngspice numbers the ac plots.
save v(voutp_c) v(voutn_c) v(fbp_c) v(fbn_c) i(vprbpc) i(vprbnc)
alter @vprbpc[acmag] = 1
alter @vprbnc[acmag] = -1
ac lin 1 1k 1k
let injected = -(v(voutp_c) - v(voutn_c)) / (v(fbp_c) - v(fbn_c))
let part = real(injected)
set tv_diff_re = "$&part"
let part = imag(injected)
set tv_diff_im = "$&part"
alter @vprbnc[acmag] = 1
ac lin 1 1k 1k
let injected = -(v(voutp_c) + v(voutn_c)) / (v(fbp_c) + v(fbn_c))
let part = real(injected)
set tv_cm_re = "$&part"
let part = imag(injected)
set tv_cm_im = "$&part"
alter @vprbpc[acmag] = 0
alter @vprbnc[acmag] = 0
alter @iinjpc[acmag] = 1
alter @iinjnc[acmag] = -1
ac lin 1 1k 1k
let injected = -(i(vprbpc) - i(vprbnc)) / (i(vprbpc) - i(vprbnc) + 2)
let part = real(injected)
set ti_diff_re = "$&part"
let part = imag(injected)
set ti_diff_im = "$&part"
alter @iinjnc[acmag] = 1
ac lin 1 1k 1k
let injected = -(i(vprbpc) + i(vprbnc)) / (i(vprbpc) + i(vprbnc) + 2)
let part = real(injected)
set ti_cm_re = "$&part"
let part = imag(injected)
set ti_cm_im = "$&part"
alter @iinjpc[acmag] = 0
alter @iinjnc[acmag] = 0
let tv_diff = $tv_diff_re + j($tv_diff_im)
let ti_diff = $ti_diff_re + j($ti_diff_im)
let tv_cm = $tv_cm_re + j($tv_cm_im)
let ti_cm = $ti_cm_re + j($ti_cm_im)
let t_diff = (tv_diff * ti_diff - 1) / (tv_diff + ti_diff + 2)
let t_cm = (tv_cm * ti_cm - 1) / (tv_cm + ti_cm + 2)
let loop_diff = mag(t_diff)
let loop_cm = mag(t_cm)
echo param loop_gain_diff = $&loop_diff
echo param loop_gain_cm = $&loop_cm

* copy's step to d = +1
* The step is read on the 0.1 ns grid up to 170 ns, so this run stops at 200 ns, where the
* comparator copies' clock starts. Slew rate and time constant came out exactly as from the
* single run to 1.2 us (model bench at tt and ss_hot, two draws each, extracted core,
* uncommitted on top of 0bdad42, side by side with 0bdad42).
option reltol=1e-4
save v(voutp_c) v(voutn_c)
tran 0.1n 200n
set wr_singlescale
set wr_vecnames
wrdata params.data v(voutp_c) v(voutn_c)

* comparator copies' threshold ramp
* Only the decisions are read, so a 2 ns step will do. In the same runs every decision stayed
* and no threshold moved by more than 0.04 uV. reltol stays at 1e-4 here, because at 1e-3 a
* decision next to a threshold flipped in three of the four draws and moved it by 4.8 mV.
save v(cclk_t) v(dhi_t) v(dhi_bar_t) v(dlo_t) v(dlo_bar_t) v(xhi_src) v(xlo_src) v(vmid)
tran 2n 1.2u
wrdata thresholds.data v(cclk_t) v(dhi_t) v(dhi_bar_t) v(dlo_t) v(dlo_bar_t) v(xhi_src) v(xlo_src) v(vmid)

* spare capacitor draws
* @spares@

* the stage
setcirc 2

* capacitors of the stage under test, as drawn in this sample
* @capacitors@

* timing pass, as in the residue bench: the clock low time that puts the load's sample 40 ns
* after our ph2 rises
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
alterparam low = $&low
let tend = 20n + 5 * edge_step + hold_step + low + 13 * (50n + low) + 15n
reset
* @recheck@
* The 0.25 ns step limit sets the residues' accuracy here, and reltol hardly does. At 1e-3 the
* transient needs less than half the iterations of 1e-4, and residue_rms_mv moved by 6 uV at most
* (0.525 to 0.519 mV at ss_hot, draw 1, same runs). A 1 ns step at 1e-4 moved that draw to
* 0.617 mV (hand run of its deck), so the step stays.
option reltol=1e-3
save v(clk) v(ph2) v(lph1) v(voutp) v(voutn) v(vinp) v(vinn) v(dhi) v(dlo) v(ldhi) v(ldlo) v(ready)
save v(xdut.xph.timeout_fall) v(xdut.xph.done_both) v(xdut.vgp) v(xdut.vgn) v(vmid)
tran 0.25n $&tend
set wr_singlescale
set wr_vecnames
wrdata model.data v(clk) v(ph2) v(lph1) v(voutp) v(voutn) v(vinp) v(vinn) v(dhi) v(dlo) v(ldhi) v(ldlo) v(ready) v(xdut.xph.timeout_fall) v(xdut.xph.done_both) v(xdut.vgp) v(xdut.vgn) v(vmid)
if failed
  echo Error: a parameter run is not valid
end
.endc

.end
