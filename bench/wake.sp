Wake-up bench of the residue stage, loaded by the next stage's input network
.include ../circuit/residue_stage.spice
.include ../circuit/core.spice
.include ../circuit/sc_network.spice
.include next_stage.spice

.param vref_level=0.5 rsource=100

* constant input
* x = +0.3 V decides d = +1 with 175 mV to spare on the comparator, so the first
* residue goes through the decision and the reference switches as well as the gain.
.param x=0.3 cm=0.4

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
VCLK clk_src 0 PULSE(0 {vdd} 100n 0.3n 0.3n 49.7n 100n)
VEN en_src 0 PWL(0 0 101n 0 101.3n {vdd})
VINP inp_src 0 {cm+x/2}
VINN inn_src 0 {cm-x/2}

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
* Both residues carry the same integration error, so reltol 1e-3 is enough. Against
* 1e-4 it moved each residue by 40 uV and their difference by 3 uV, in a third of the time.
option reltol=1e-3
* The late residue is read 1 us after the first. There it lay within 9 uV of the residue
* 2 us after the first at tt, sf_cold and ss_hot (wake bench runs of commit 0bdad42,
* extracted core). A largest step of 1 ns (TSTEP stays 0.5 ns) takes off another tenth.
* Against the deck of commit 0bdad42 the two moved error_pct from 0.0013, 0.0078 and
* 0.0093% to 0.0031, 0.0133 and 0.0030% at tt, sf_cold and ss_hot, and first_residue_ns
* by at most 0.01 ns (runs side by side, uncommitted on top of 0bdad42, extracted core).
tran 0.5n 2.05u 0 1n

* A failed measure keeps the value it had, so each one starts from -1 and is checked.
let t_enable = -1
let t_ready = -1
let t_start = -1
let t_first = -1
let t_late = -1
let ph2_first = -1
let ph2_late = -1
let valid = 0

* edges
meas tran t_enable when v(en)=v(vmid) rise=1
if t_enable < 0
  echo "Error: en never rose"
else
  meas tran t_ready when v(ready)=v(vmid) rise=1 td=$&t_enable
  if t_ready < 0
    echo "Error: ready never rose after en"
  else
    meas tran t_start when v(ph2)=v(vmid) rise=1 td=$&t_ready
    if t_start < 0
      echo "Error: no amplification phase after ready"
    else
      meas tran t_first when v(lph1)=v(vmid) fall=1 td=$&t_start
      if t_first < 0
        echo "Error: the load never sampled the first residue"
      else
        let late_from = t_first + 0.95u
        meas tran t_late when v(lph1)=v(vmid) fall=1 td=$&late_from
        if t_late < 0
          echo "Error: the load never sampled the residue 1 us later"
        else
          let valid = 1
        end
      end
    end
  end
end

* both residues read while ph2 still holds them
if valid > 0
  meas tran ph2_first find v(ph2) at=$&t_first
  meas tran ph2_late find v(ph2) at=$&t_late
  meas tran mid find v(vmid) at=$&t_first
  if ph2_first < mid
    echo "Error: ph2 fell before the load sampled the first residue"
    let valid = 0
  end
  if ph2_late < mid
    echo "Error: ph2 fell before the load sampled the late residue"
    let valid = 0
  end
end

* residues and decisions, dhi and dlo both high count as d = +1
if valid > 0
  meas tran first_p find v(voutp) at=$&t_first
  meas tran first_n find v(voutn) at=$&t_first
  meas tran late_p find v(voutp) at=$&t_late
  meas tran late_n find v(voutn) at=$&t_late
  meas tran dhi_first find v(dhi) at=$&t_first
  meas tran dlo_first find v(dlo) at=$&t_first
  meas tran dhi_late find v(dhi) at=$&t_late
  meas tran dlo_late find v(dlo) at=$&t_late
  meas tran in_p find v(vinp) at=$&t_late
  meas tran in_n find v(vinn) at=$&t_late
  meas tran vref_late find v(vref) at=$&t_late
  let d_first = (dhi_first gt mid) - (dlo_first gt mid) * (dhi_first lt mid)
  let d_late = (dhi_late gt mid) - (dlo_late gt mid) * (dhi_late lt mid)
  let first_mv = (first_p - first_n) * 1e3
  let late_mv = (late_p - late_n) * 1e3
  let ideal_mv = (2 * (in_p - in_n) - d_late * vref_late) * 1e3
  print d_first first_mv late_mv ideal_mv
  if d_first ne d_late
    echo "Error: the first and the late conversion took different decisions"
  else
* A dead stage gives two equal residues, so the late one must first lie near
* the ideal residue. 50 mV covers the systematic offset.
    if abs(late_mv - ideal_mv) > 50
      echo "Error: the late residue is more than 50 mV from 2x - d*vref"
    else
      let first_residue_ns = (t_first - t_enable) * 1e9
      let error_pct = 100 * abs(first_mv - late_mv) / 1e3
      let ready_ns = (t_ready - t_enable) * 1e9
      print ready_ns first_residue_ns error_pct
    end
  end
end

* waveforms for the datasheet's wake-up plot
set wr_singlescale
set wr_vecnames
wrdata wake.data v(en) v(clk) v(ready) v(ph2) v(lph1) v(voutp) v(voutn) v(vmid)
.endc
