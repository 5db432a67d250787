Model bench of the residue stage: parameter runs and a slow differential ramp in one deck
* model/bench.py puts the kit header, the cells and the capacitor readout in front of this
* body, runs it and fits nothing: every model parameter is read from the runs below.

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

* wake-up edges every tw from 20 ns, the seventh (ready) at r0, then conversions every period
.param tw=100n
.param r0={20n+6*tw}
.param period={50n+low}
.param conversions=13
.param tstop={r0+conversions*period+15n}
VWAKE wake_src 0 PWL(0 0
+ {20n} 0 {20n+0.3n} {vdd} {20n+tw/2} {vdd} {20n+tw/2+0.3n} 0
+ {20n+1*tw} 0 {20n+1*tw+0.3n} {vdd} {20n+1*tw+tw/2} {vdd} {20n+1*tw+tw/2+0.3n} 0
+ {20n+2*tw} 0 {20n+2*tw+0.3n} {vdd} {20n+2*tw+tw/2} {vdd} {20n+2*tw+tw/2+0.3n} 0
+ {20n+3*tw} 0 {20n+3*tw+0.3n} {vdd} {20n+3*tw+tw/2} {vdd} {20n+3*tw+tw/2+0.3n} 0
+ {20n+4*tw} 0 {20n+4*tw+0.3n} {vdd} {20n+4*tw+tw/2} {vdd} {20n+4*tw+tw/2+0.3n} 0
+ {20n+5*tw} 0 {20n+5*tw+0.3n} {vdd} {20n+5*tw+tw/2} {vdd} {20n+5*tw+tw/2+0.3n} 0)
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

* ---------------------------------------------------------------------------------------
* Amplifier copy for loop gain, noise and settling
* ---------------------------------------------------------------------------------------

* A second core with its own bias, ladder and next-stage load, as in the loop bench. copy_reset=1
* puts it in the reset phase (ph1 high, next stage amplifying) for the noise left on vg,
* copy_reset=0 in the amplification phase with d = 0. In the transient it steps to d = +1 at
* tstep, so its differential output falls by VREF, which gives the slew rate and the
* settling time constant.
.param copy_reset=0 tstep=100n vout_shift=0.025
VON on_src 0 {vdd}
VCMC cmc_src 0 {cm}
* input for .noise, which stops without an AC source
VNIN noise_in 0 dc 0 ac 1
RNIN noise_in 0 1k
VAMP amp_level 0 {vdd*(1-copy_reset)}
VRST rst_level 0 {vdd*copy_reset}
VLTEC lte_src 0 PWL(0 {vdd*(1-copy_reset)} {tstep} {vdd*(1-copy_reset)} {tstep+0.3n} 0)
VPOSC pos_src 0 PWL(0 0 {tstep+0.5n} 0 {tstep+0.8n} {vdd*(1-copy_reset)})
RREFC vref_src vref_c 2
RENC on_src en_c 50
RPH1C rst_level ph1_c 50
RPH1CC rst_level ph1c_c 50
RPH1DC rst_level ph1d_c 50
RPH2C amp_level ph2_c 50
RPOSC pos_src pos_c 50
RNEGC rst_level neg_c 50
RGTEC amp_level gte_c 50
RLTEC lte_src lte_c 50
RINPC cmc_src vinp_c {rsource}
RINNC cmc_src vinn_c {rsource}
XBIASC vdd 0 en_c ibias1_c ibias2_c bias
XLADC vref_c 0 en_c tap_hi_c tap_lo_c vx_c ladder
XCOREC vinp_c vinn_c voutp_c voutn_c fbp_c fbn_c vgp_c vgn_c vref_c vx_c ibias1_c ibias2_c en_c
+ ph1_c ph1c_c ph1d_c ph2_c pos_c neg_c gte_c lte_c vdd 0 core

* vg DC path in the amplification phase
* The switches' leakage needs it at the operating point. Against the 2 pF on each vg its pole
* lies near 80 Hz, so the loop gain is read at 1 kHz, where the resistor changes its size by
* 0.3% and the amplifier's dominant pole (near 20 kHz) by less. It is noiseless, or its kT/C
* would stand in for the amplifier's noise.
VSHIFTPC fbp_c dcp_c {vout_shift}
VSHIFTNC fbn_c dcn_c {vout_shift}
RDCPC dcp_c vgp_c 1G noisy=0
RDCNC dcn_c vgn_c 1G noisy=0

* next stage of the copy, sampling while it amplifies and amplifying while it resets
RLPH1C amp_level lph1_c 50
RLPH1DC amp_level lph1d_c 50
RLPH2C rst_level lph2_c 50
RLGTEC rst_level lgte_c 50
RLLTEC rst_level llte_c 50
RLCKC rst_level lcclk_c 50
XLLADC vref_c 0 on_src load_hi_c load_lo_c load_vx_c ladder
XLNETC voutp_c voutn_c load_vx_c load_vx_c load_vx_c load_vx_c vref_c 0 lph1_c lph1d_c lph2_c
+ 0 0 lgte_c llte_c sc_network
XLCHIC vdd 0 voutp_c voutn_c load_hi_c load_lo_c lcclk_c vdd lhp_c lhn_c lhd_c strongarm
XLCLOC vdd 0 voutp_c voutn_c load_lo_c load_hi_c lcclk_c vdd llp_c lln_c lld_c strongarm

* loop breaks between vout and fb, for voltage and current injection
VPRBPC voutp_c fbp_c dc 0 ac 0
VPRBNC voutn_c fbn_c dc 0 ac 0
IINJPC 0 fbp_c dc 0 ac 0
IINJNC 0 fbn_c dc 0 ac 0

* ---------------------------------------------------------------------------------------
* Comparator copies for the thresholds
* ---------------------------------------------------------------------------------------

* Both comparators with their own ladder, clocked at 10 MHz from 200 ns. Each sees a slow ramp
* from 60 mV below to 60 mV above its nominal threshold, about 3 mV a decision.
.param ramp_start=200n ramp_stop={tstop}
VCKT ckt_in 0 PULSE({vdd} 0 {ramp_start} 0.2n 0.2n 49.8n 100n)
XCKT ckt_in 0 0 vdd vdd cclk_t sky130_fd_sc_hd__inv_2
XLADT vref 0 vdd tap_hi_t tap_lo_t vx_t ladder
VXHT xhi_src 0 PWL(0 {vref_level/4-0.06} {ramp_start} {vref_level/4-0.06} {ramp_stop} {vref_level/4+0.06})
VXLT xlo_src 0 PWL(0 {-vref_level/4-0.06} {ramp_start} {-vref_level/4-0.06} {ramp_stop} {-vref_level/4+0.06})
EHP hip_src 0 VOL={cm + v(xhi_src)/2}
EHN hin_src 0 VOL={cm - v(xhi_src)/2}
ELP lop_src 0 VOL={cm + v(xlo_src)/2}
ELN lon_src 0 VOL={cm - v(xlo_src)/2}
RHP hip_src hip_t 200
RHN hin_src hin_t 200
RLP lop_src lop_t 200
RLN lon_src lon_t 200
XCHIT vdd 0 hip_t hin_t tap_hi_t tap_lo_t cclk_t vdd dhi_t dhi_bar_t done_hi_t strongarm
XCLOT vdd 0 lop_t lon_t tap_lo_t tap_hi_t cclk_t vdd dlo_bar_t dlo_t done_lo_t strongarm
XLDT1 dhi_t 0 0 vdd vdd ldt1 sky130_fd_sc_hd__inv_1
XLDT2 dhi_bar_t 0 0 vdd vdd ldt2 sky130_fd_sc_hd__inv_1
XLDT3 dlo_t 0 0 vdd vdd ldt3 sky130_fd_sc_hd__inv_1
XLDT4 dlo_bar_t 0 0 vdd vdd ldt4 sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------------------------------
* Capacitor draws for the model's later pipeline stages
* ---------------------------------------------------------------------------------------

* Seven sets of 16 units as drawn in the core, each set one model stage's array, so that
* every stage of the model pipeline has its own mismatch draw.
.subckt spare_array a
XU1 a 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XU2 a 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XU3 a 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XU4 a 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XU5 a 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XU6 a 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XU7 a 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XU8 a 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XU9 a 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XU10 a 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XU11 a 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XU12 a 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XU13 a 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XU14 a 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XU15 a 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XU16 a 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
.ends spare_array
VSPARE spare 0 0
XSPARE2 spare spare_array
XSPARE3 spare spare_array
XSPARE4 spare spare_array
XSPARE5 spare spare_array
XSPARE6 spare spare_array
XSPARE7 spare spare_array
XSPARE8 spare spare_array

* KLU takes about a tenth off the transient; it breaks .noise, so it is set only before the
* transient runs (see the control section)

.control
set num_threads=1
let failed = 0

* reset phase: noise on the virtual grounds when ph1 opens
alterparam copy_reset=1
reset
op
if abs(v(voutp_c) - v(vgp_c)) > 0.02 or abs(v(voutn_c) - v(vgn_c)) > 0.02
  echo Error: the copy is not in reset at its operating point
  let failed = 1
end
noise v(vgp_c, vgn_c) VNIN dec 20 1k 10G
let noise_vg_reset = noise2.onoise_total
echo param noise_vg_reset_v = $&noise_vg_reset

* amplification phase
alterparam copy_reset=0
reset
op
let out_amp = v(voutp_c)
echo operating point: vout $&out_amp V amplifying
if abs(v(voutp_c) - 0.4) > 0.05 or abs(v(voutn_c) - 0.4) > 0.05
  echo Error: the copy is not at its amplification operating point
  let failed = 1
end
noise v(voutp_c, voutn_c) VNIN dec 20 1k 10G
let noise_out_amp = noise4.onoise_total
echo param noise_out_amplify_v = $&noise_out_amp

* loop gains by double injection, as in the loop bench, at 1 kHz
* Each result is kept as text, since the noise runs above also leave ac plots behind and
* the numbering of the next ones is not fixed.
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

* capacitors of the stage under test, as drawn in this sample
* @capacitors@

* timing pass, as in the residue bench: the clock low time that puts the load's sample 40 ns
* after our ph2 rises
option klu
option reltol=1e-3
alterparam tw=30n
reset
tran 1n 180n
meas tran ph2_start when v(ph2)=v(vmid) rise=1 td=155n
meas tran load_sample when v(lph1)=v(vmid) fall=1 td=170n
let low = 40n + (ph2_start - 155n) - (load_sample - 170n)
alterparam tw=100n
alterparam low = $&low
let tend = 620n + 13 * (50n + low) + 15n
reset
option reltol=1e-4
save v(clk) v(ph2) v(lph1) v(voutp) v(voutn) v(vinp) v(vinn) v(dhi) v(dlo) v(ldhi) v(ldlo) v(ready)
save v(xdut.xph.timeout_fall) v(xdut.xph.done_both) v(xdut.vgp) v(xdut.vgn) v(vmid)
save v(voutp_c) v(voutn_c) v(cclk_t) v(dhi_t) v(dhi_bar_t) v(dlo_t) v(dlo_bar_t) v(xhi_src) v(xlo_src)
tran 0.25n $&tend
set wr_singlescale
set wr_vecnames
wrdata model.data v(clk) v(ph2) v(lph1) v(voutp) v(voutn) v(vinp) v(vinn) v(dhi) v(dlo) v(ldhi) v(ldlo) v(ready) v(xdut.xph.timeout_fall) v(xdut.xph.done_both) v(xdut.vgp) v(xdut.vgn) v(vmid) v(voutp_c) v(voutn_c) v(cclk_t) v(dhi_t) v(dhi_bar_t) v(dlo_t) v(dlo_bar_t) v(xhi_src) v(xlo_src)
if failed
  echo Error: a parameter run is not valid
end
.endc

.end
