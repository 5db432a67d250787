Input-referred noise of the residue stage at the sampling instant and in amplification
.include ../circuit/ota.spice
.include ../circuit/sc_network.spice
.include ../build/extracted/noise_wire.spice

* The figure is an estimate. ngspice has no periodic noise analysis, so each phase
* is analysed as a stationary circuit and the sampled powers are added.

.param vref_level=0.5 rsource=100 common_mode=0.4
.param reset_phase=0 shift=0
.param unit_cap=0.25p parasitic_cap=0.3p

* supplies and reference
VDD vdd 0 {vdd}
VREF vref_src 0 {vref_level}
RREF vref_src vref 2

* input through the source resistance
VINP inp_src 0 {common_mode}
VINN inn_src 0 {common_mode}
RINP inp_src vinp {rsource}
RINN inn_src vinn {rsource}

XBIAS vdd 0 vdd ibias1 ibias2 bias
XLAD vref 0 vdd tap_hi tap_lo vx ladder

* phase lines held in the reset (reset_phase=1) or amplification state, d = 0
VPH1 ph1_src 0 {reset_phase*vdd}
RPH1 ph1_src ph1 50
RPH1C ph1_src ph1c 50
RPH1D ph1_src ph1d 50
VPH2 ph2_src 0 {(1-reset_phase)*vdd}
RPH2 ph2_src ph2 50
RGTE ph2_src gte 50
RLTE ph2_src lte 50
VLOW low_src 0 0
RPOS low_src pos 50
RNEG low_src neg 50

* core schematic, amplifier outputs closed onto the feedback plates
* The extracted core leaves some unit bottom plates unnamed, which the charge sum below reads,
* and its operating point fails in this deck, so the noise is taken on the schematic blocks.
.subckt core_schematic vinp vinn voutp voutn fbp fbn vgp vgn vref vx ibias1 ibias2 amp_en ready ph1 ph1c ph1d ph2 pos neg gte lte vdd vss
XAP vdd vss vgp vx voutp ibias1 amp_en ph1c ready ota
XAN vdd vss vgn vx voutn ibias2 amp_en ph1c ready ota
XNET vinp vinn vgp vgn fbp fbn vref vss ph1 ph1d ph2 pos neg gte lte sc_network
.ends core_schematic
XC vinp vinn voutp voutn voutp voutn vgp vgn vref vx ibias1 ibias2 vdd vdd ph1 ph1c ph1d ph2 pos neg gte lte vdd 0 core_schematic

* DC path for the floating virtual grounds in the amplification state, which gives
* the reset operating point (outputs at VX). 1 Tohm is too high, because the open
* reset switch leaks about 1 pA at 70 C and would pull the outputs to 1.2 V. The
* resistors are noiseless since the stage has none there.
RDCP voutp vgp 1G noisy=0
RDCN voutn vgn 1G noisy=0

* drawn wire of vg and the outputs, from the core's extraction (make extracted)
* vg keeps its couplings to the other vg and to both outputs, and each output those to
* Cr, Cc, o1 and XM10's gate, which lie across the compensation or carry the kick. The rest
* (rails, bottom plates, the amplifier's other inner nets, the other output) is lumped to
* ground. The lumps to ground are checked in the control block, since an include written
* for another layout could leave one negative.
.param wire_vgp_ground = {wire_vgp - wire_vgp_vgn - wire_vgp_voutp - wire_vgp_voutn}
.param wire_vgn_ground = {wire_vgn - wire_vgp_vgn - wire_vgn_voutn - wire_vgn_voutp}
.param wire_voutp_ground = {wire_voutp - wire_vgp_voutp - wire_vgn_voutp - wire_voutp_xap_ncr2
+ - wire_voutp_xap_nz - wire_voutp_xap_o1 - wire_voutp_xap_pbf}
.param wire_voutn_ground = {wire_voutn - wire_vgn_voutn - wire_vgp_voutn - wire_voutn_xan_ncr2
+ - wire_voutn_xan_nz - wire_voutn_xan_o1 - wire_voutn_xan_pbf}
.subckt drawn_wire vgp vgn voutp voutn ncr2p nzp o1p pbfp ncr2n nzn o1n pbfn
CGP vgp 0 {wire_vgp_ground}
CGN vgn 0 {wire_vgn_ground}
CGG vgp vgn {wire_vgp_vgn}
COWNP vgp voutp {wire_vgp_voutp}
COWNN vgn voutn {wire_vgn_voutn}
COTHERP vgp voutn {wire_vgp_voutn}
COTHERN vgn voutp {wire_vgn_voutp}
COP voutp 0 {wire_voutp_ground}
CON voutn 0 {wire_voutn_ground}
CCRP voutp ncr2p {wire_voutp_xap_ncr2}
CCCP voutp nzp {wire_voutp_xap_nz}
CO1P voutp o1p {wire_voutp_xap_o1}
CPBP voutp pbfp {wire_voutp_xap_pbf}
CCRN voutn ncr2n {wire_voutn_xan_ncr2}
CCCN voutn nzn {wire_voutn_xan_nz}
CO1N voutn o1n {wire_voutn_xan_o1}
CPBN voutn pbfn {wire_voutn_xan_pbf}
.ends drawn_wire
XWIRE vgp vgn voutp voutn xc.xap.ncr2 xc.xap.nz xc.xap.o1 xc.xap.pbf xc.xan.ncr2 xc.xan.nz xc.xan.o1 xc.xan.pbf
+ drawn_wire

* capacitance probes
VUNIT unit_top 0 dc 0 ac 1
XUNIT unit_top 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
IPROBE 0 vgp dc 0 ac 1u

* simulator temperature, for kT
BTEMP temperature 0 V = temper

* known-answer circuit: one unit between a reset-sized and an input-sized switch, both closed
VKNOWNTOP known_top_src 0 0.375
VKNOWNBOTTOM known_bottom_src 0 {common_mode}
XKNOWNTOP known_top_src vdd known_top 0 sky130_fd_pr__nfet_01v8_lvt W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XKNOWNBOTTOM known_bottom_src vdd known_bottom 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XKNOWNCAP known_top known_bottom sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03

* the same with plain resistors, which checks the integration apart from the switch model
RKNOWNTOP known_top_src known_top_r 150
RKNOWNBOTTOM known_bottom_src known_bottom_r 400
XKNOWNCAPR known_top_r known_bottom_r sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03

* Charge held on the virtual grounds when ph1 opens, summed over every capacitor on
* vg and divided by the sampling capacitance, p side minus n side. The sampling
* units end on their bottom plates, Ccm1 on the own output and Ccm2 on the other,
* and the wire on ground, the other vg and both outputs.
BCHARGE charge 0 V = ({unit_cap}*(8*v(vgp) - v(xc.xnet.bp1) - v(xc.xnet.bp2) - v(xc.xnet.bp3) - v(xc.xnet.bp4)
+ - 3*v(voutp) - v(voutn)) + {parasitic_cap}*v(vgp)
+ + {wire_vgp}*v(vgp) - {wire_vgp_vgn}*v(vgn) - {wire_vgp_voutp}*v(voutp) - {wire_vgp_voutn}*v(voutn)
+ - {unit_cap}*(8*v(vgn) - v(xc.xnet.bn1) - v(xc.xnet.bn2) - v(xc.xnet.bn3) - v(xc.xnet.bn4)
+ - 3*v(voutn) - v(voutp)) - {parasitic_cap}*v(vgn)
+ - {wire_vgn}*v(vgn) + {wire_vgp_vgn}*v(vgp) + {wire_vgn_voutn}*v(voutn) + {wire_vgn_voutp}*v(voutp))
+ / (4*{unit_cap})

* Referral factor copy. The core ties both amplifiers' reference inputs to vx, so
* this copy is built from the core's own cells and drawn wire with the two
* references apart, and shift moves them during phase 1 only.
RCOPYREF vref_src vref_copy 2
RCOPYINP inp_src vinp_copy {rsource}
RCOPYINN inn_src vinn_copy {rsource}
XCOPYBIAS vdd 0 vdd ibias1_copy ibias2_copy bias
XCOPYLAD vref_copy 0 vdd tap_hi_copy tap_lo_copy vx_copy ladder
VSHIFTP vxp_copy vx_copy PWL(0 0 40n 0 40.3n {shift/2} 104n {shift/2} 104.3n 0)
VSHIFTN vxn_copy vx_copy PWL(0 0 40n 0 40.3n {-shift/2} 104n {-shift/2} 104.3n 0)
XCOPYAP vdd 0 vgp_copy vxp_copy voutp_copy ibias1_copy vdd ph1c_copy vdd ota
XCOPYAN vdd 0 vgn_copy vxn_copy voutn_copy ibias2_copy vdd ph1c_copy vdd ota
XCOPYNET vinp_copy vinn_copy vgp_copy vgn_copy voutp_copy voutn_copy vref_copy 0 ph1_copy ph1d_copy ph2_copy
+ pos_copy neg_copy gte_copy lte_copy sc_network
XCOPYWIRE vgp_copy vgn_copy voutp_copy voutn_copy xcopyap.ncr2 xcopyap.nz xcopyap.o1 xcopyap.pbf
+ xcopyan.ncr2 xcopyan.nz xcopyan.o1 xcopyan.pbf drawn_wire
CCOPYVX vx_copy 0 40f

* one conversion at d = 0: ph1 opens at 100 ns, ph1d and ph1c 1 ns later, ph2 at 104 ns
VCOPYPH1 ph1_copy_src 0 PWL(0 {vdd} 100n {vdd} 100.3n 0)
VCOPYPH1D ph1d_copy_src 0 PWL(0 {vdd} 101n {vdd} 101.3n 0)
VCOPYPH2 ph2_copy_src 0 PWL(0 0 104n 0 104.3n {vdd})
VCOPYDEC decision_copy_src 0 PWL(0 0 104.2n 0 104.5n {vdd})
RCOPYPH1 ph1_copy_src ph1_copy 50
RCOPYPH1D ph1d_copy_src ph1d_copy 50
RCOPYPH1C ph1d_copy_src ph1c_copy 50
RCOPYPH2 ph2_copy_src ph2_copy 50
RCOPYGTE decision_copy_src gte_copy 50
RCOPYLTE decision_copy_src lte_copy 50
RCOPYPOS low_src pos_copy 50
RCOPYNEG low_src neg_copy 50

.control
set num_threads=1
set numdgt=10
set failed = 0

* unit and vg parasitic capacitance at 10 MHz, amplification state
ac lin 1 10meg 10meg
set unit_text = 0
set parasitic_text = 0
set caps_read = 0
let unit = -imag(i(vunit)) / (2*pi*real(frequency))
let held = unit * (8*v(vgp) - v(xc.xnet.bp1) - v(xc.xnet.bp2) - v(xc.xnet.bp3) - v(xc.xnet.bp4) - 3*v(voutp) - v(voutn))
let wire_vg = @c.xwire.cgp[capacitance] + @c.xwire.cgg[capacitance] + @c.xwire.cownp[capacitance] + @c.xwire.cotherp[capacitance]
let held = held + wire_vg*v(vgp) - @c.xwire.cgg[capacitance]*v(vgn) - @c.xwire.cownp[capacitance]*v(voutp) - @c.xwire.cotherp[capacitance]*v(voutn)
let parasitic = real((1u / j(2*pi*real(frequency)) - held) / v(vgp))
if unit > 0.15p
  if parasitic > 0.05p
    set unit_text = "$&unit"
    set parasitic_text = "$&parasitic"
    set caps_read = 1
    let unit_cap_ff = unit * 1e15
    let parasitic_cap_ff = parasitic * 1e15
    echo unit_cap_ff = $&unit_cap_ff
    echo parasitic_cap_ff = $&parasitic_cap_ff
  end
end
if $caps_read eq 0
  echo Error: unit or virtual-ground parasitic capacitance not measured
  set failed = 1
end

set temperature_text = -300
destroy all
op
let temperature_c = v(temperature)
set temperature_text = "$&temperature_c"
if $temperature_text < -100
  echo Error: simulator temperature not read
  set failed = 1
else
  echo temperature_c = $temperature_text
end

* drawn wire as placed, in fF
let wire_vgp_ff = 1e15 * (@c.xwire.cgp[capacitance] + @c.xwire.cgg[capacitance] + @c.xwire.cownp[capacitance]
+ + @c.xwire.cotherp[capacitance])
let wire_vgn_ff = 1e15 * (@c.xwire.cgn[capacitance] + @c.xwire.cgg[capacitance] + @c.xwire.cownn[capacitance]
+ + @c.xwire.cothern[capacitance])
let wire_compp_ff = 1e15 * (@c.xwire.ccrp[capacitance] + @c.xwire.cccp[capacitance] + @c.xwire.co1p[capacitance]
+ + @c.xwire.cpbp[capacitance])
let wire_compn_ff = 1e15 * (@c.xwire.ccrn[capacitance] + @c.xwire.cccn[capacitance] + @c.xwire.co1n[capacitance]
+ + @c.xwire.cpbn[capacitance])
let wire_voutp_ff = 1e15 * (@c.xwire.cop[capacitance] + @c.xwire.cownp[capacitance] + @c.xwire.cothern[capacitance]) + wire_compp_ff
let wire_voutn_ff = 1e15 * (@c.xwire.con[capacitance] + @c.xwire.cownn[capacitance] + @c.xwire.cotherp[capacitance]) + wire_compn_ff
let wire_vg_vg_ff = 1e15 * @c.xwire.cgg[capacitance]
let wire_vg_own_ff = 1e15 * @c.xwire.cownp[capacitance]
let wire_vg_other_ff = 1e15 * @c.xwire.cotherp[capacitance]
let lumps_negative = (@c.xwire.cgp[capacitance] lt 0) + (@c.xwire.cgn[capacitance] lt 0)
+ + (@c.xwire.cop[capacitance] lt 0) + (@c.xwire.con[capacitance] lt 0)
echo wire_vgp_ff = $&wire_vgp_ff
echo wire_vgn_ff = $&wire_vgn_ff
echo wire_voutp_ff = $&wire_voutp_ff
echo wire_voutn_ff = $&wire_voutn_ff
echo wire_vg_vg_ff = $&wire_vg_vg_ff
echo wire_vg_own_ff = $&wire_vg_own_ff
echo wire_vg_other_ff = $&wire_vg_other_ff
set wire_read = 0
if lumps_negative > 0
  echo Error: a part of the drawn wire lumped to ground is negative
  set failed = 1
else
  if wire_vgp_ff < 1
    echo Error: no drawn wire on vg
    set failed = 1
  else
    set wire_read = 1
  end
end
set wire_vg_text = "$&wire_vgp_ff"
set wire_own_text = "$&wire_vg_own_ff"
set wire_other_text = "$&wire_vg_other_ff"
set wire_pair_text = "$&wire_vg_vg_ff"

* pair's gm and the compensation, amplifier p
let gm1_ms = 1e3 * @m.xc.xap.xm1.msky130_fd_pr__pfet_01v8_lvt[gm]
let cc_instance_pf = 1e12 * @c.xc.xap.xcc.c1[capacitance]
let cr_instance_pf = 1e12 * @c.xc.xap.xcr.c1[capacitance]
echo gm1_ms = $&gm1_ms
set cc_text = "$&cc_instance_pf"
set cr_text = "$&cr_instance_pf"

* Integrals start at 10 kHz, since the reset auto-zeroes slower noise and the
* 1 Gohm path shapes the response below about 1 kHz. The decade above each upper
* limit is run apart to show that the integral has converged. The sampled charge
* reaches higher than the amplification noise because of the switches, so its
* integral and the known answer's run to 100 GHz.
destroy all
set filetype=ascii
set amplify_power = 0
noise v(voutp,voutn) vunit dec 20 10k 10G 1
if onoise_total > 0
  set amplify_power = "$&onoise_total"
  write noise_phase2.raw
end
destroy all
set amplify_tail = 1
noise v(voutp,voutn) vunit dec 20 10G 100G
if onoise_total >= 0
  set amplify_tail = "$&onoise_total"
end

* Known answer for the charge method: the noise across the unit, integrated as the
* charge term is, must give kT/C of the measured unit.
destroy all
set known_power = 0
noise v(known_top,known_bottom) vunit dec 20 10k 100G
if onoise_total > 0
  set known_power = "$&onoise_total"
end
destroy all
set known_tail = -1
noise v(known_top,known_bottom) vunit dec 20 100G 1T
if onoise_total >= 0
  set known_tail = "$&onoise_total"
end
destroy all
set resistor_power = 0
noise v(known_top_r,known_bottom_r) vunit dec 20 10k 100G
if onoise_total > 0
  set resistor_power = "$&onoise_total"
end

* thermal noise of every poly resistor, single-ended output
destroy all
noise v(voutp) vunit dec 10 10k 10G 1
set quiet = 0
foreach resistor xc.xap.xrr xc.xap.xrz xc.xap.xrcr xc.xap.xrpb xc.xan.xrr xc.xan.xrz xc.xan.xrcr xc.xan.xrpb xbias.xrs
  set name = "onoise_total_r.$resistor"
  let thermal = 0
  let thermal = {$name}.rbody_thermal
  if thermal > 1n
  else
    echo Error: no thermal noise from $resistor
    set quiet = 1
  end
end
foreach index 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40
  set name = "onoise_total_r.xlad.xr$index"
  let thermal = 0
  let thermal = {$name}.rbody_thermal
  if thermal > 1n
  else
    echo Error: no thermal noise from xlad.xr$index
    set quiet = 1
  end
end
if $quiet
  set failed = 1
end

* reset state with the measured capacitances
alterparam reset_phase = 1
* A zero capacitance would make the charge source divide by zero and stall the
* transient below, so the defaults stay when the measurement failed.
if $caps_read
  alterparam unit_cap = $unit_text
  alterparam parasitic_cap = $parasitic_text
end
reset
destroy all
set charge_power = 0
noise v(charge) vunit dec 20 10k 100G 1
if onoise_total > 0
  set charge_power = "$&onoise_total"
  write noise_phase1.raw
end
destroy all
set charge_tail = 1
noise v(charge) vunit dec 20 100G 1T
if onoise_total >= 0
  set charge_tail = "$&onoise_total"
end
destroy all
set ground_power = 0
noise v(vgp,vgn) vunit dec 20 10k 10G
if onoise_total > 0
  set ground_power = "$&onoise_total"
end

* referral factor from the output step with the references 1 mV apart
* The shift is applied at 40 ns, is still there when ph1 opens at 100 ns and is
* removed as ph2 rises, so it is the offset that the reset leaves on vg.
save voutp_copy voutn_copy vgp_copy vgn_copy
alterparam shift = 1m
reset
destroy all
set shifted_out = 1
set shifted_ground = 1
tran 0.05n 150n 0 0.05n
if time[length(time)-1] > 149.9n
  let out_diff = v(voutp_copy) - v(voutn_copy)
  let ground_diff = v(vgp_copy) - v(vgn_copy)
  meas tran shifted_out_v find out_diff at=148n
  meas tran shifted_ground_v find ground_diff at=99.5n
  set shifted_out = "$&shifted_out_v"
  set shifted_ground = "$&shifted_ground_v"
end

alterparam shift = 0
reset
destroy all
set plain_out = 1
set plain_ground = 1
tran 0.05n 150n 0 0.05n
if time[length(time)-1] > 149.9n
  let out_diff = v(voutp_copy) - v(voutn_copy)
  let ground_diff = v(vgp_copy) - v(vgn_copy)
  meas tran plain_out_v find out_diff at=148n
  meas tran plain_ground_v find ground_diff at=99.5n
  set plain_out = "$&plain_out_v"
  set plain_ground = "$&plain_ground_v"
end

setplot const
set referral_read = 0
let unread = abs($shifted_out) + abs($shifted_ground) + abs($plain_out) + abs($plain_ground)
if unread > 0.5
  echo Error: a referral transient did not finish or was not measured
  set failed = 1
else
  let referral_factor = ($plain_out - $shifted_out) / 2m
  let held_shift_mv = ($shifted_ground - $plain_ground) * 1e3
  echo held_shift_mv = $&held_shift_mv

  * Half the shift on vg at the sampling instant shows that it was applied in
  * time. The rest of a shortfall is the amplifier's own reset error.
  if held_shift_mv < 0.5
    echo Error: the reference shift was not on the virtual grounds when ph1 opened
    set failed = 1
  else
    if referral_factor < 1
      echo Error: referral factor below 1
      set failed = 1
    else
      echo referral_factor = $&referral_factor
      set referral_read = 1
    end
  end
end

* Terms at the input, each given only when it was measured. The switches' sampled
* noise is in the phase-1 charge, and the post script scales their share to full kT/C
* by known_ratio and adds the terms into input_uv.
let kt = boltz * ($temperature_text - kelvin)

if $known_power > 0
  if $known_tail >= 0
    if $caps_read
      let known_ratio = ($known_power^2 + $known_tail^2) / (kt / $unit_text)
      echo known_ratio = $&known_ratio
      let resistor_ratio = $resistor_power^2 / (kt / $unit_text)
      echo known_resistor_ratio = $&resistor_ratio
    end
  end
else
  echo Error: known-answer noise integral missing
  set failed = 1
end

* Figures of the first-order floor, from the measured unit and vg parasitic, the drawn
* wire and amplifier p's instances. In reset the own output sits on vg and the other vg
* and output move against it, and in amplification the outputs move apart.
if $caps_read
  if $wire_read
    let cp = $parasitic_text + 1e-15 * ($wire_vg_text - $wire_own_text + $wire_other_text + $wire_pair_text)
    let charge_factor = (6 * $unit_text + cp) / (4 * $unit_text)
    let vg_total = 8 * $unit_text + $parasitic_text + 1e-15 * ($wire_vg_text + $wire_pair_text)
    let beta_d = (2 * $unit_text + 1e-15 * ($wire_own_text - $wire_other_text)) / vg_total
    let cp_ff = cp * 1e15
    echo cp_ff = $&cp_ff
    echo charge_factor = $&charge_factor
    echo beta_d = $&beta_d
  end
end

* Cc with the drawn wire across it (out to nz and o1), and Cr,tot as the reset loop sees
* it, Cc and Cr with the wire from out to Cr's plate
let cc_pf = $cc_text + 1e12 * (@c.xwire.cccp[capacitance] + @c.xwire.co1p[capacitance])
let cr_tot_pf = cc_pf + $cr_text + 1e12 * @c.xwire.ccrp[capacitance]
echo cc_pf = $&cc_pf
echo cr_tot_pf = $&cr_tot_pf

if $amplify_power > 0
  let amplify = $amplify_power^2 / 4
  let amplify_uv = 1e6 * sqrt(amplify)
  let amplify_tail_pct = 100 * $amplify_tail^2 / $amplify_power^2
  echo amplify_uv = $&amplify_uv
  echo amplify_tail_pct = $&amplify_tail_pct
  if amplify_tail_pct > 2
    echo Error: amplification-phase integral not converged at 10 GHz
    set failed = 1
  end
else
  echo Error: amplification-phase noise integral missing
  set failed = 1
end

if $charge_power > 0
  if $caps_read
    let charge = $charge_power^2 + $charge_tail^2
    let phase1_charge_uv = 1e6 * sqrt(charge)
    let phase1_tail_pct = 100 * $charge_tail^2 / $charge_power^2
    echo phase1_charge_uv = $&phase1_charge_uv
    echo phase1_tail_pct = $&phase1_tail_pct
    if phase1_tail_pct > 2
      echo Error: reset charge integral not converged at 100 GHz
      set failed = 1
    end
  end
else
  echo Error: reset charge noise integral missing
  set failed = 1
end

if $ground_power > 0
  if $referral_read
    let phase1_factor_uv = 1e6 * $ground_power * referral_factor
    echo phase1_factor_uv = $&phase1_factor_uv
  end
else
  echo Error: virtual-ground noise integral missing
  set failed = 1
end

if $failed
  echo Error: a noise term failed, so input_uv is not given
end
.endc

.end
