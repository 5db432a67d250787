Power-down current of the residue stage, clock running and clock stopped
.include ../circuit/residue_stage.spice
.include ../circuit/core.spice

.param vref_level=0.5 rsource=100 cm=0.4

* clock swing, zero for the stopped-clock run
.param clock_high={vdd}

* supplies
* The load's ladder and switches draw from a reference of their own, so the
* current in VDD and VREF is the macro's alone.
VDD vdd 0 {vdd}
VREF vref_src 0 {vref_level}
RREF vref_src vref 2
VDDL vdd_load 0 {vdd}
VREFL vref_load 0 {vref_level}
VMID vmid 0 {vdd/2}

* clock running, en held low
VCLK clk_src 0 PULSE(0 {clock_high} 100n 0.3n 0.3n 49.7n 100n)
VEN en_src 0 0
VINP inp_src 0 {cm}
VINN inn_src 0 {cm}

* sources through real impedances
RCLK clk_src clk 50
REN en_src en 50
RINP inp_src vinp {rsource}
RINN inn_src vinn {rsource}
VNEXT next_quiet 0 0

XDUT vdd 0 vref vinp vinn voutp voutn clk en ready dhi dlo ph2 load_ph2 residue_stage

* next stage's input network on the inverted clock, as in the residue bench
XLCK clk 0 0 vdd_load vdd_load load_clk sky130_fd_sc_hd__inv_2
XLLAD vref_load 0 vdd_load load_hi load_lo load_vx ladder
XLNET voutp voutn load_vgp load_vgn load_vx load_vx vref_load 0 lph1 lph1d load_ph2 lpos lneg lgte llte sc_network
XLCHI vdd_load 0 voutp voutn load_hi load_lo lcclk ldhi_raw ldhi_bar ldone_hi strongarm
XLCLO vdd_load 0 voutp voutn load_lo load_hi lcclk ldlo_bar ldlo_raw ldone_lo strongarm
XLPH load_clk vdd_load ldone_hi ldone_lo ldhi_raw ldlo_raw next_quiet lph1 lph1c lph1d load_ph2 lcclk lpos lneg lgte llte ldhi ldlo vdd_load 0 phases

* KLU takes a quarter off the run time, and this deck runs no .noise
.option klu

* The comparators' set-reset latches keep their last decision in power-down, and the
* operating point leaves them on the metastable point, where each latch draws about
* 35 uA for as long as nothing disturbs it. We start them in the d = 0 state, as noise
* would. .nodeset is lost in the gmin stepping, so this takes .ic.
.ic v(xdut.dhi_raw)=0 v(xdut.dhi_bar)={vdd} v(xdut.dlo_raw)=0 v(xdut.dlo_bar)={vdd}
.ic v(ldhi_raw)=0 v(ldhi_bar)={vdd} v(ldlo_raw)=0 v(ldlo_bar)={vdd}

.save v(clk) v(vmid) i(vdd) i(vref)

.control
* A failed measure keeps the value it had, so each one starts from 1 and is checked.
let vdd_running = 1
let vref_running = 1
let vdd_stopped = 1
let vref_stopped = 1
let clock_edges = -1
let clock_peak = 1e3
let mid = 0

* clock running, averaged once the power-down state has settled
tran 1n 3u
meas tran vdd_running avg i(vdd) from=2u to=3u
meas tran vref_running avg i(vref) from=2u to=3u
meas tran clock_edges when v(clk)=v(vmid) rise=20

alterparam clock_high = 0
reset

* clock stopped low
tran 1n 3u
meas tran vdd_stopped avg i(vdd) from=2u to=3u
meas tran vref_stopped avg i(vref) from=2u to=3u
meas tran clock_peak max v(clk) from=0 to=3u
meas tran mid find v(vmid) at=1u

let valid = 1
if clock_edges < 0
  echo "Error: the clock did not run in the first pass"
  let valid = 0
end
if clock_peak > mid
  echo "Error: the clock did not stop in the second pass"
  let valid = 0
end
if vdd_running > 0.5 | vref_running > 0.5 | vdd_stopped > 0.5 | vref_stopped > 0.5
  echo "Error: a supply current could not be averaged"
  let valid = 0
end

if valid > 0
  let current_ua = -(vdd_running + vref_running) * 1e6
  let clock_stopped_ua = -(vdd_stopped + vref_stopped) * 1e6
  let clock_delta_ua = current_ua - clock_stopped_ua
  let vdd_ua = -vdd_running * 1e6
  let vref_ua = -vref_running * 1e6
  print vdd_ua vref_ua
  print current_ua clock_stopped_ua clock_delta_ua
end
.endc
