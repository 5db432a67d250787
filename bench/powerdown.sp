Power-down current of the residue stage, entered from a running conversion
.include ../circuit/residue_stage.spice
.include ../circuit/core.spice
.include ../circuit/sc_network.spice
.include next_stage.spice

.param vref_level=0.5 rsource=100 cm=0.4

* x = +0.3 V takes d = +1, so dhi is high when en falls
.param x=0.3

* supplies
* The load's ladder and switches draw from a reference of their own, so the
* current in VDD and VREF is the macro's alone.
VDD vdd 0 {vdd}
VREF vref_src 0 {vref_level}
RREF vref_src vref 2
VDDL vdd_load 0 {vdd}
VREFL vref_load 0 {vref_level}
VMID vmid 0 {vdd/2}

* clock, 25 pulses and then held low from 2.5 us
* en rises at 1 ns and falls at 720 ns, 20 ns into the amplification phase of the
* first conversion after ready.
VCLK clk_src 0 PULSE(0 {vdd} 50n 0.3n 0.3n 49.7n 100n 25)
VEN en_src 0 PWL(0 0 1n 0 1.3n {vdd} 720n {vdd} 720.3n 0)
VINP inp_src 0 {cm+x/2}
VINN inn_src 0 {cm-x/2}

* sources through real impedances
RCLK clk_src clk 50
REN en_src en 50
RINP inp_src vinp {rsource}
RINN inn_src vinn {rsource}

XDUT vdd 0 vref vinp vinn voutp voutn clk en ready dhi dlo ph2 load_ph2 residue_stage
XLOAD vdd_load 0 vref_load clk voutp voutn lph1 load_ph2 ldhi ldlo next_stage

* KLU stalled this deck while a B source stopped the clock (no end after 500 s at tt), so
* the clock is a PULSE of 25 pulses. Against the deck of commit 0bdad42, without KLU, every
* figure at tt, sf_cold and ss_hot stayed within 0.00001 uA (runs side by side, uncommitted
* on top of 0bdad42, extracted core).
.option klu

.save v(clk) v(en) v(ready) v(dhi) v(dlo) v(vmid) i(vdd) i(vref)

.control
* A failed measure keeps the value it had, so each one starts out of range and is checked.
let vdd_running = 1
let vref_running = 1
let vdd_stopped = 1
let vref_stopped = 1
let ready_rise = -1
let dhi_before = -1
let dlo_peak = 1e3
let clock_edges = -1
let clock_peak = 1e3
let decision_peak = 1e3
let mid = 0

tran 1n 3.1u

* Both windows are whole clock periods, over 1.3 us after en fell, so the ladder
* taps and the bias lines have settled. The clock stops between them.
meas tran vdd_running avg i(vdd) from=2.0u to=2.5u
meas tran vref_running avg i(vref) from=2.0u to=2.5u
meas tran vdd_stopped avg i(vdd) from=2.6u to=3.1u
meas tran vref_stopped avg i(vref) from=2.6u to=3.1u

* conversion running when en fell, clock running and then stopped
meas tran ready_rise when v(ready)=v(vmid) rise=1
meas tran dhi_before find v(dhi) at=719n
meas tran clock_edges when v(clk)=v(vmid) rise=24
meas tran clock_peak max v(clk) from=2.52u to=3.1u
meas tran decision_peak max v(dhi) from=1.5u to=3.1u
meas tran dlo_peak max v(dlo) from=1.5u to=3.1u
meas tran mid find v(vmid) at=1u

let valid = 1
if ready_rise < 0 | ready_rise > 720n
  echo "Error: ready did not rise before en fell"
  let valid = 0
end
if dhi_before < mid
  echo "Error: the stage had not taken d = +1 when en fell"
  let valid = 0
end
if clock_edges < 2u
  echo "Error: the clock did not run after en fell"
  let valid = 0
end
if clock_peak > mid
  echo "Error: the clock did not stop"
  let valid = 0
end
if vdd_running > 0.5 | vref_running > 0.5 | vdd_stopped > 0.5 | vref_stopped > 0.5 | decision_peak > 100 | dlo_peak > 100
  echo "Error: a supply current or a decision level could not be measured"
  let valid = 0
end

if valid > 0
  let current_ua = -(vdd_running + vref_running) * 1e6
  let clock_stopped_ua = -(vdd_stopped + vref_stopped) * 1e6
  let clock_delta_ua = current_ua - clock_stopped_ua
  let vdd_ua = -vdd_running * 1e6
  let vref_ua = -vref_running * 1e6
  let decision_peak_mv = 1e3 * decision_peak
  if dlo_peak > decision_peak
    let decision_peak_mv = 1e3 * dlo_peak
  end
  print vdd_ua vref_ua decision_peak_mv
  print current_ua clock_stopped_ua clock_delta_ua
end
.endc
