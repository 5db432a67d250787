Sampled comparator kickback at x = +-0.49, comparators clocked and held precharged
.include ../circuit/core.spice
.include ../circuit/sc_network.spice
.include next_stage.spice

.param vref_level=0.5 rsource=100 cm=0.4 x=0.49

* The two runs differ only in where the input comparators' clock comes from. RCKS and RHOLD
* are bench wiring, swapped by alterparam in place of a second netlist, so both runs keep one
* mismatch draw. The decisions always come from a second comparator pair on a copy of the input.
.param rclk=1 rhold=1T

* supplies
VDD vdd 0 {vdd}
VDDL vdd_load 0 {vdd}
VREF vref_src 0 {vref_level}
RREF vref_src vref 2
VMID vmid 0 {vdd/2}

* clock, enable, input: +x sampled at 450 ns (warm-up) and 550 ns, -x at 650 ns
* The clock stays high, the amplifiers in reset, for the first 450 ns: at sf_cold their
* bias line and cascode line vbn take about 300 ns to come up, and a conversion run before
* that rang on into the measured ones (3.3% at sf_cold).
VCLK clk_src 0 PWL(0 {vdd} 450n {vdd} 450.3n 0 500n 0 500.3n {vdd} 550n {vdd} 550.3n 0
+ 600n 0 600.3n {vdd} 650n {vdd} 650.3n 0 700n 0 700.3n {vdd})
RCLK clk_src clk 50
VEN en_src 0 PWL(0 0 5n 0 5.3n {vdd})
REN en_src en 50
VINP inp_src 0 PWL(0 {cm+x/2} 602n {cm+x/2} 603n {cm-x/2})
VINN inn_src 0 PWL(0 {cm-x/2} 602n {cm-x/2} 603n {cm+x/2})
RINP inp_src vinp {rsource}
RINN inn_src vinn {rsource}
RINPD inp_src vinp_copy {rsource}
RINND inn_src vinn_copy {rsource}

* stage without its sequencer, amplifiers on from the start
XBIAS vdd 0 en ibias1 ibias2 bias
XLAD vref 0 en tap_hi tap_lo vx ladder
XPH clk en done_hi done_lo dhi_raw dlo_raw load_ph2 ph1 ph1c ph1d ph2 cclk pos neg gte lte dhi dlo vdd 0 phases
XCORE vinp vinn voutp voutn voutp voutn vgp vgn vref vx ibias1 ibias2 en vdd ph1 ph1c ph1d ph2 pos neg gte lte vdd 0 core
CWCLK cclk 0 20f

* deciding pair on the input copy
XDHI vdd 0 vinp_copy vinn_copy tap_hi tap_lo cclk en dhi_raw dhi_bar done_hi strongarm
XDLO vdd 0 vinp_copy vinn_copy tap_lo tap_hi cclk en dlo_bar dlo_raw done_lo strongarm

* pair on the stage input, clocked or held precharged
* An equal pair on the input copy takes the clock whenever the input pair is held, so
* cclk, ph1 and the taps carry the same load in both runs. Without it, ph1 fell 17 ps
* later and vx sat 4.7 mV higher in the held run at fs_cold, and those two made most
* of the 0.24% that the residue moved there.
RCKS cclk cclk_input {rclk}
RHOLD cclk_input 0 {rhold}
RCKD cclk cclk_dummy {rhold}
RHOLDD cclk_dummy 0 {rclk}
XQHI vdd 0 vinp_copy vinn_copy tap_hi tap_lo cclk_dummy en qhi qhi_bar qdone_hi strongarm
XQLO vdd 0 vinp_copy vinn_copy tap_lo tap_hi cclk_dummy en qlo_bar qlo qdone_lo strongarm
XSHI vdd 0 vinp vinn tap_hi tap_lo cclk_input en shi shi_bar sdone_hi strongarm
XSLO vdd 0 vinp vinn tap_lo tap_hi cclk_input en slo_bar slo sdone_lo strongarm

* next stage's input network, on our reference here
XLOAD vdd_load 0 vref clk voutp voutn lph1 load_ph2 ldhi ldlo next_stage

* this deck runs no .noise, so it can use KLU
.option klu

.save v(voutp) v(voutn) v(lph1) v(vmid) v(cclk_input) v(cclk_dummy) v(dhi) v(dlo)

.control
option reltol=1e-4

* clocked
tran 0.25n 710n
meas tran read_pos when v(lph1)=v(vmid) fall=1 td=595n
meas tran read_neg when v(lph1)=v(vmid) fall=1 td=695n
let vdiff = v(voutp) - v(voutn)
meas tran clocked_pos find vdiff at=read_pos
meas tran clocked_neg find vdiff at=read_neg
meas tran dhi_pos find v(dhi) at=read_pos
meas tran dlo_neg find v(dlo) at=read_neg
meas tran strobe_swing max v(cclk_input) from=550n to=600n
* the first run's values are kept as text, since the next run starts a new plot
set clocked_pos_text = "$&clocked_pos"
set clocked_neg_text = "$&clocked_neg"
set dhi_pos_text = "$&dhi_pos"
set dlo_neg_text = "$&dlo_neg"
set strobe_swing_text = "$&strobe_swing"

* held precharged
alterparam rclk = 1T
alterparam rhold = 1
reset
* reset drops the options set before it, and this run at reltol 1e-3 read 0.034% at sf_cold
* against 0.0034% with both runs at 1e-4, so most of the old figure was the two tolerances
option reltol=1e-4
tran 0.25n 710n
meas tran held_read_pos when v(lph1)=v(vmid) fall=1 td=595n
meas tran held_read_neg when v(lph1)=v(vmid) fall=1 td=695n
let held_vdiff = v(voutp) - v(voutn)
meas tran held_pos find held_vdiff at=held_read_pos
meas tran held_neg find held_vdiff at=held_read_neg
meas tran held_swing max v(cclk_input) from=550n to=600n
meas tran dummy_swing max v(cclk_dummy) from=550n to=600n

let clocked_pos = $clocked_pos_text
let clocked_neg = $clocked_neg_text
let dhi_pos = $dhi_pos_text
let dlo_neg = $dlo_neg_text
let strobe_swing = $strobe_swing_text

* Both runs must take d = +1 then -1, strobe in the first and stay precharged in the second.
let vdd_level = v(vmid)[0] * 2
if dhi_pos < vdd_level/2 | dlo_neg < vdd_level/2 | strobe_swing < vdd_level/2 | held_swing > 0.1 | dummy_swing < vdd_level/2
  echo Error: the decisions or the comparator clocks are not as intended
else
  let ideal = 2 * 0.49 - 0.5
  let kick_pos = 100 * abs(clocked_pos - held_pos) / ideal
  let kick_neg = 100 * abs(clocked_neg - held_neg) / ideal
  let sampled_kick_pct = kick_pos
  if kick_neg > kick_pos
    let sampled_kick_pct = kick_neg
  end
  print clocked_pos held_pos clocked_neg held_neg
  print sampled_kick_pct
end
.endc
