Loop gain of the residue amplifiers in the amplification and reset configurations
.include ../circuit/core.spice
.include ../circuit/sc_network.spice

.param vref_level=0.5 vin_cm=0.4 rsource=100

* The amplification loop has no DC path to vg, so a 1 Gohm resistor per side closes it from fb,
* inside the broken loop. Its pole sits below 100 Hz. The source in series sets vout 25 mV above
* vg, that is near 0.4 V as at the end of a zero residue, instead of at vx.
.param vout_shift=0.025

* supplies, reference and control levels
VDD vdd 0 {vdd}
VREF vref_src 0 {vref_level}
VON on_src 0 {vdd}
VOFF off_src 0 0
VCM cm_src 0 {vin_cm}

* Both configurations are built side by side, each with its own bias, ladder and next-stage load,
* and every run injects into both. The copies share only ideal sources.

* amplification: ph2 high, d = 0 (gte and lte high), next stage sampling
RREFA vref_src vref_a 2
RENA on_src en_a 50
RPH1A off_src ph1_a 50
RPH1CA off_src ph1c_a 50
RPH1DA off_src ph1d_a 50
RPH2A on_src ph2_a 50
RPOSA off_src pos_a 50
RNEGA off_src neg_a 50
RGTEA on_src gte_a 50
RLTEA on_src lte_a 50
RINPA cm_src vinp_a {rsource}
RINNA cm_src vinn_a {rsource}
XBIASA vdd 0 en_a ibias1_a ibias2_a bias
XLADA vref_a 0 en_a tap_hi_a tap_lo_a vx_a ladder
XCOREA vinp_a vinn_a voutp_a voutn_a fbp_a fbn_a vgp_a vgn_a vref_a vx_a ibias1_a ibias2_a en_a vdd
+ ph1_a ph1c_a ph1d_a ph2_a pos_a neg_a gte_a lte_a vdd 0 core

* vg DC path
VSHIFTPA fbp_a dcp_a {vout_shift}
VSHIFTNA fbn_a dcn_a {vout_shift}
RDCPA dcp_a vgp_a 1G
RDCNA dcn_a vgn_a 1G

* next stage in its sampling phase
RLPH1A on_src lph1_a 50
RLPH1DA on_src lph1d_a 50
RLPH2A off_src lph2_a 50
RLCKA off_src lcclk_a 50
XLLADA vref_a 0 on_src load_hi_a load_lo_a load_vx_a ladder
XLNETA voutp_a voutn_a load_vx_a load_vx_a load_vx_a load_vx_a vref_a 0 lph1_a lph1d_a lph2_a
+ 0 0 0 0 sc_network
XLCHIA vdd 0 voutp_a voutn_a load_hi_a load_lo_a lcclk_a vdd lhp_a lhn_a lhd_a strongarm
XLCLOA vdd 0 voutp_a voutn_a load_lo_a load_hi_a lcclk_a vdd llp_a lln_a lld_a strongarm

* reset: ph1, ph1c and ph1d high, ph2 low, next stage amplifying
RREFR vref_src vref_r 2
RENR on_src en_r 50
RPH1R on_src ph1_r 50
RPH1CR on_src ph1c_r 50
RPH1DR on_src ph1d_r 50
RPH2R off_src ph2_r 50
RPOSR off_src pos_r 50
RNEGR off_src neg_r 50
RGTER off_src gte_r 50
RLTER off_src lte_r 50
RINPR cm_src vinp_r {rsource}
RINNR cm_src vinn_r {rsource}
XBIASR vdd 0 en_r ibias1_r ibias2_r bias
XLADR vref_r 0 en_r tap_hi_r tap_lo_r vx_r ladder
XCORER vinp_r vinn_r voutp_r voutn_r fbp_r fbn_r vgp_r vgn_r vref_r vx_r ibias1_r ibias2_r en_r vdd
+ ph1_r ph1c_r ph1d_r ph2_r pos_r neg_r gte_r lte_r vdd 0 core

RLPH1R off_src lph1_r 50
RLPH1DR off_src lph1d_r 50
RLPH2R on_src lph2_r 50
RLGTER on_src lgte_r 50
RLLTER on_src llte_r 50
RLCKR on_src lcclk_r 50
XLLADR vref_r 0 on_src load_hi_r load_lo_r load_vx_r ladder
XLNETR voutp_r voutn_r load_vx_r load_vx_r load_vx_r load_vx_r vref_r 0 lph1_r lph1d_r lph2_r
+ 0 0 lgte_r llte_r sc_network
XLCHIR vdd 0 voutp_r voutn_r load_hi_r load_lo_r lcclk_r vdd lhp_r lhn_r lhd_r strongarm
XLCLOR vdd 0 voutp_r voutn_r load_lo_r load_hi_r lcclk_r vdd llp_r lln_r lld_r strongarm

* Loop breaks between vout and fb on both sides, Tian's double injection.
* Each break holds a 0 V probe source for the voltage runs and a current source into the fb side
* for the current runs, so the fb capacitors see the amplifier's real output impedance and the
* result needs no replica load.
VPRBPA voutp_a fbp_a dc 0 ac 0
VPRBNA voutn_a fbn_a dc 0 ac 0
IINJPA 0 fbp_a dc 0 ac 0
IINJNA 0 fbn_a dc 0 ac 0
VPRBPR voutp_r fbp_r dc 0 ac 0
VPRBNR voutn_r fbn_r dc 0 ac 0
IINJPR 0 fbp_r dc 0 ac 0
IINJNR 0 fbn_r dc 0 ac 0

.control
set num_threads=1
let failed = 0
let checked = 0

* operating point check: a dead bias leaves the outputs at vss
op
let out_amp = v(voutp_a)
let out_reset = v(voutp_r)
let vx_reset = v(vx_r)
echo operating point: vout $&out_amp V amplifying, $&out_reset V in reset, vx $&vx_reset V
if abs(v(voutp_a) - 0.4) > 0.05 or abs(v(voutn_a) - 0.4) > 0.05
  echo Error: amplification copy is not at its operating point
  let failed = 1
end
if abs(v(voutp_r) - v(vx_r)) > 0.05 or abs(v(voutn_r) - v(vx_r)) > 0.05
  echo Error: reset copy is not at its operating point
  let failed = 1
end

save v(voutp_a) v(voutn_a) v(fbp_a) v(fbn_a) i(vprbpa) i(vprbna)
save v(voutp_r) v(voutn_r) v(fbp_r) v(fbn_r) i(vprbpr) i(vprbnr)

* differential voltage injection
alter @vprbpa[acmag] = 1
alter @vprbna[acmag] = -1
alter @vprbpr[acmag] = 1
alter @vprbnr[acmag] = -1
ac dec 20 1 3G
let tv_diff_amp = -(v(voutp_a) - v(voutn_a)) / (v(fbp_a) - v(fbn_a))
let tv_diff_reset = -(v(voutp_r) - v(voutn_r)) / (v(fbp_r) - v(fbn_r))

* common-mode voltage injection
alter @vprbna[acmag] = 1
alter @vprbnr[acmag] = 1
ac dec 20 1 3G
let tv_cm_amp = -(v(voutp_a) + v(voutn_a)) / (v(fbp_a) + v(fbn_a))
let tv_cm_reset = -(v(voutp_r) + v(voutn_r)) / (v(fbp_r) + v(fbn_r))

* differential current injection
alter @vprbpa[acmag] = 0
alter @vprbna[acmag] = 0
alter @vprbpr[acmag] = 0
alter @vprbnr[acmag] = 0
alter @iinjpa[acmag] = 1
alter @iinjna[acmag] = -1
alter @iinjpr[acmag] = 1
alter @iinjnr[acmag] = -1
ac dec 20 1 3G
let ti_diff_amp = -(i(vprbpa) - i(vprbna)) / (i(vprbpa) - i(vprbna) + 2)
let ti_diff_reset = -(i(vprbpr) - i(vprbnr)) / (i(vprbpr) - i(vprbnr) + 2)

* common-mode current injection
alter @iinjna[acmag] = 1
alter @iinjnr[acmag] = 1
ac dec 20 1 3G
let ti_cm_amp = -(i(vprbpa) + i(vprbna)) / (i(vprbpa) + i(vprbna) + 2)
let ti_cm_reset = -(i(vprbpr) + i(vprbnr)) / (i(vprbpr) + i(vprbnr) + 2)

* loop gains from both injections
let t_diff_amp = (ac1.tv_diff_amp * ac3.ti_diff_amp - 1) / (ac1.tv_diff_amp + ac3.ti_diff_amp + 2)
let t_cm_amp = (ac2.tv_cm_amp * ti_cm_amp - 1) / (ac2.tv_cm_amp + ti_cm_amp + 2)
let t_diff_reset = (ac1.tv_diff_reset * ac3.ti_diff_reset - 1) / (ac1.tv_diff_reset + ac3.ti_diff_reset + 2)
let t_cm_reset = (ac2.tv_cm_reset * ti_cm_reset - 1) / (ac2.tv_cm_reset + ti_cm_reset + 2)

* Phase margin at the single 0 dB crossing. A loop that never crosses or crosses more than once
* gets no figure. The phase must start near 0 deg, or the loop is not negative feedback.
let freq = frequency
let points = length(freq)
let index = vector(points - 1)
let logf = log10(real(freq))
foreach loop diff_amp cm_amp diff_reset cm_reset
  unlet t gain phase above change crossings low_phase k share crossover margin
  let t = t_$loop
  let gain = db(t)
  let phase = cph(t) * 180 / pi
  let above = gain ge 0
  let change = abs(above[1,points-1] - above[0,points-2])
  let crossings = mean(change) * (points - 1)
  let low_phase = phase[0]
  let pm_$loop = -1
  if crossings ne 1
    echo Error: loop gain $loop crosses 0 dB $&crossings times, no phase margin
    let failed = 1
  else
    if abs(low_phase) > 30
      echo Error: loop gain $loop starts at $&low_phase deg, wrong sign
      let failed = 1
    else
      let k = mean(change * index) * (points - 1)
      let share = gain[k] / (gain[k] - gain[k+1])
      let crossover = 10^(logf[k] + share * (logf[k+1] - logf[k])) / 1e6
      let margin = 180 + phase[k] + share * (phase[k+1] - phase[k])
      let pm_$loop = margin
      let low_gain = gain[0]
      echo loop $loop: crossover $&crossover MHz, margin $&margin deg, gain at 1 Hz $&low_gain dB
      let checked = checked + 1 + 0 * margin
    end
  end
end

if checked < 4
  echo Error: only $&checked of 4 loops measured
  let failed = 1
end

if failed
  echo Error: loop bench not valid, no phase margin given
else
  let pm_reset = pm_diff_reset
  if pm_cm_reset < pm_reset
    let pm_reset = pm_cm_reset
  end
  echo pm_diff_deg = $&pm_diff_amp
  echo pm_cm_deg = $&pm_cm_amp
  echo pm_reset_diff_deg = $&pm_diff_reset
  echo pm_reset_cm_deg = $&pm_cm_reset
  echo pm_reset_deg = $&pm_reset
end
.endc

.end
