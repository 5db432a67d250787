Wake-up bench of the residue stage, loaded by the next stage's input network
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

* clock and enable
* en rises 1 ns after a rising edge, while the clock gate's latch is shut, so the
* first gated edge is a whole period later and the wake-up is the longest one.
VCLK clk_src 0 PULSE(0 {vdd} 20n 0.3n 0.3n 49.7n 100n)
VEN en_src 0 PWL(0 0 21n 0 21.3n {vdd})

* input, set by the control section before each run
VINP inp_src 0 DC 0
VINN inn_src 0 DC 0

* sources through real impedances
RCLK clk_src clk 50
REN en_src en 50
RINP inp_src vinp {rsource}
RINN inn_src vinn {rsource}

* device under test, our ph2 held until the load has decided
XDUT vdd 0 vref vinp vinn voutp voutn clk en ready dhi dlo ph2 load_ph2 residue_stage

XLOAD vdd_load 0 vref_load clk voutp voutn lph1 load_ph2 ldhi ldlo next_stage

* KLU takes about a tenth off the run time, and this deck runs no .noise
.option klu

.save v(en) v(clk) v(ready) v(ph2) v(lph1) v(voutp) v(voutn) v(vinp) v(vinn) v(vref) v(dhi) v(dlo) v(vmid)

.control
* The error is the difference of two residues that carry the same integration error. Against
* this deck at reltol 1e-4, these tolerances move the error from 0.0129 to 0.0133% at tt and
* from 0.0152 to 0.0146% at sf_cold in a fifth of the iterations (scratch runs, extracted core).
option reltol=2e-3 trtol=21

* inputs
* +-0.5 V, the ends of the full scale, give the largest residues (0.5 V), where a line still
* settling after the wake-up shows most. +0.3 V decides d = +1 with 175 mV to spare on the
* comparator, so its first residue goes through the decision and the reference switches as
* well as the gain.
let cm = 0.4
let inputs = vector(3)
let inputs[0] = 0.5
let inputs[1] = 0.3
let inputs[2] = -0.5

* Each run wakes the stage at one input, held from the start, and reads its first residue at
* about 821 ns and its steady-state residue two conversions later. Over the three conversions
* after that, the residue at +0.5 V moved by 0.018 mV at most at tt and sf_cold (scratch runs,
* extracted core), under a two-hundredth of the limit.
let held = 2
let last = held + 1

let first_mv = vector(3)
let steady_mv = vector(3)
let ideal_mv = vector(3)
let d_first = vector(3)
let d_steady = vector(3)
let ready_all = vector(3) - 1
let first_all = vector(3) - 1
let valid = 1
let run = 0

repeat 3
  let p = cm + inputs[run] / 2
  let n = cm - inputs[run] / 2
  alter vinp dc = $&p
  alter vinn dc = $&n
  * A largest step of 1 ns (TSTEP stays 0.5 ns) took a tenth off the run time against 0.5 ns,
  * and 2 ns moved the residues by 1 mV. Against 0.1 ns it moves the error from 0.0050 to
  * 0.0063% at ss, 1.35 V, 0 C and from 0.0130 to 0.0146% at sf_cold (scratch runs, extracted
  * core). The run ends at least 3.5 ns after the load samples the steady-state residue.
  tran 0.5n 1.025u 0 1n

  * A failed measure keeps the value it had, so each one starts from -1 and is checked.
  let t_enable = -1
  let t_ready = -1
  let t_start = -1
  let t_first = -1
  meas tran t_enable when v(en)=v(vmid) rise=1
  if t_enable < 0
    echo "Error: en never rose"
    let valid = 0
  else
    meas tran t_ready when v(ready)=v(vmid) rise=1 td=$&t_enable
    if t_ready < 0
      echo "Error: ready never rose after en"
      let valid = 0
    else
      meas tran t_start when v(ph2)=v(vmid) rise=1 td=$&t_ready
      if t_start < 0
        echo "Error: no amplification phase after ready"
        let valid = 0
      else
        meas tran t_first when v(lph1)=v(vmid) fall=1 td=$&t_start
        if t_first < 0
          echo "Error: the load never sampled the first residue"
          let valid = 0
        end
      end
    end
  end

  * First residue, read while ph2 still holds it; dhi and dlo both high count as d = +1.
  * Each residue is read 1 ns ahead of the load's sampling edge, where the load's switches
  * kick the outputs. Read on the edge, where the time points fall decided the reading,
  * the residues scattered by up to 0.25 mV at trtol 21 against 0.01 mV at reltol 1e-4.
  if valid > 0
    let read = t_first - 1n
    meas tran mid find v(vmid) at=$&read
    meas tran ph2_first find v(ph2) at=$&read
    meas tran first_p find v(voutp) at=$&read
    meas tran first_n find v(voutn) at=$&read
    meas tran dhi_first find v(dhi) at=$&read
    meas tran dlo_first find v(dlo) at=$&read
    if ph2_first < mid
      echo "Error: ph2 fell before the load sampled the first residue"
      let valid = 0
    end
    let first_mv[run] = (first_p - first_n) * 1e3
    let d_first[run] = (dhi_first gt mid) - (dlo_first gt mid) * (dhi_first lt mid)
    let ready_all[run] = (t_ready - t_enable) * 1e9
    let first_all[run] = (t_first - t_enable) * 1e9
  end

  * steady-state residue of this run's input, on the same checks
  if valid > 0
    let t_steady = -1
    meas tran t_steady when v(lph1)=v(vmid) fall=$&last td=$&t_start
    if t_steady < 0
      echo "Error: the load never sampled the steady-state residue"
      let valid = 0
    else
      let read = t_steady - 1n
      meas tran ph2_steady find v(ph2) at=$&read
      meas tran steady_p find v(voutp) at=$&read
      meas tran steady_n find v(voutn) at=$&read
      meas tran dhi_steady find v(dhi) at=$&read
      meas tran dlo_steady find v(dlo) at=$&read
      meas tran in_p find v(vinp) at=$&read
      meas tran in_n find v(vinn) at=$&read
      meas tran vref_steady find v(vref) at=$&read
      if ph2_steady < mid
        echo "Error: ph2 fell before the load sampled the steady-state residue"
        let valid = 0
      end
      let steady_mv[run] = (steady_p - steady_n) * 1e3
      let d_steady[run] = (dhi_steady gt mid) - (dlo_steady gt mid) * (dhi_steady lt mid)
      let ideal_mv[run] = (2 * (in_p - in_n) - d_steady[run] * vref_steady) * 1e3
    end
  end

  if valid > 0 & run eq 0
    * waveforms for the datasheet's wake-up plot
    set wr_singlescale
    set wr_vecnames
    wrdata wake.data v(en) v(clk) v(ready) v(ph2) v(lph1) v(voutp) v(voutn) v(vmid)
  end
  let run = run + 1
end

* each first residue against the steady-state residue of its input
if valid > 0
  let errors_pct = 100 * abs(first_mv - steady_mv) / 1e3
  let index = 0
  repeat 3
    let x_mv = inputs[index] * 1e3
    let d = d_first[index]
    let first = first_mv[index]
    let steady = steady_mv[index]
    let off_pct = errors_pct[index]
    echo "x $&x_mv mV: d $&d, first $&first mV, steady $&steady mV, error $&off_pct %"
    if d_first[index] ne d_steady[index]
      echo "Error: the first and the steady-state conversion took different decisions"
      let valid = 0
    end
    * A dead stage gives two equal residues, so the steady-state residue must first lie
    * near the ideal residue. 50 mV covers the systematic offset.
    if abs(steady_mv[index] - ideal_mv[index]) > 50
      echo "Error: a steady-state residue is more than 50 mV from 2x - d*vref"
      let valid = 0
    end
    let index = index + 1
  end
end
if valid > 0
  let ready_ns = vecmax(ready_all)
  let first_residue_ns = vecmax(first_all)
  let error_pct = vecmax(errors_pct)
  print ready_ns first_residue_ns error_pct
end
.endc
