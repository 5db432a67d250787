# Residue stage

This is a hard macro for SKY130: the pseudo-differential 1.5-bit front residue stage of a low-voltage pipelined ADC. It samples a 1 V peak-to-peak differential input at 10 MS/s and hands 2·Vin − d·Vref to the next stage, from a single 1.35 to 1.65 V supply over 0 to 70 C. Every switch is an NMOS, and the two single-ended halves are tied together by cross-coupled feedback capacitors. Each side samples on 4 units of 0.25 pF, Ccm1 (3 units) runs from each output to its own virtual ground and Ccm2 (1 unit) from the opposite output. The differential gain is then 2 and the common-mode gain 1, with no common-mode feedback circuit, as in "Efficient common-mode feedback circuits for pseudo-differential switched-capacitor stages", Section 3.

Every block is a hand-written SPICE subcircuit, and the wake-up sequencer is synthesised from SystemVerilog into kit cells and simulated at transistor level. The core (both amplifiers, the capacitor array and its switches) is drawn by a klayout.db script, layout/core.py, and the stage's benches simulate its extracted netlist. The other blocks are simulated as schematics.

```
          vinp, vinn ─┬───────────────────────────────────────────────┐
                      │      ┌──────────────── core ───────────────┐  │
   vref ─┬────────────┼─────▶│ sc_network: 2 x 8 MIM units, NMOS   │──┼─▶ voutp
         │            │      │ input, reference and reset switches │──┼─▶ voutn
         ▼            ▼      │ ota (p), ota (n)                    │  │
      ladder ──▶ strongarm hi, lo ──dhi, dlo──▶ phases ──▶ ph1 ph1c ph1d ph2 pos neg gte lte
       taps, vx ─────────────────────────────▶ (vx to both ota)   ▲      │
   clk ─▶ clock gate (en) ─▶ sequencer ─ bias_en ─▶ bias ─ ibias ─▶ ota   ├─▶ ph2
                                 └─ amp_en ─▶ phases, ota  ready ─▶      └── next_ph2
```

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.35 to 1.65 V, 0 V | one supply for analog and logic |
| vref | input | 0.5 V | reference, also feeds the threshold ladder |
| vinp, vinn | input | 0.4 V ± 0.25 V each | stage input |
| voutp, voutn | output | 0.4 V ± 0.25 V each | residue, valid from the end of phase 2 until ph2 falls |
| clk | input | 10 MHz, 50% | high is the sampling phase |
| en | input | logic | low is power-down; en must be low while vdd comes up, since en low is the sequencer's only reset |
| ready | output | logic | high from the seventh clock after en |
| dhi, dlo | output | logic | decision, d = dhi − dlo |
| ph2 | output | logic | our amplification phase, for the previous stage's next_ph2 |
| next_ph2 | input | logic | the next stage's ph2; our ph2 is held until it rises, or a timeout |

## Results

Run L is `.ci/run` on a clean clone of commit 5179595 with an empty HOME: `signoff run` whole on signoff/residue_stage.toml and then on signoff/core.toml, 8 runs at a time on 8 cores. It exited 0, with SIGNOFF OPEN for the stage (every failed item stands on signoff/pending) and SIGNOFF PASS for the core. Each figure is the worst over the corners tt, ss_hot, sf_cold, fs_cold and ff_hot and, where the row has them, over 6 mismatch draws a corner. The core (both amplifiers, the capacitor array and its switches) is simulated from its extracted layout with the fingers merged (column Netlist: extracted); the other blocks from their schematics. The comparator, decision, start-up, amplifier and noise benches hold no extracted core (the noise bench builds the core from its schematics and adds the drawn core's wire capacitance on vg and the outputs), so their rows are from schematics, the logic rows run in Icarus and the flow rows time the routed sequencer with the flow's own extraction on the ss_n40C_1v35 and ff_n40C_1v65 libraries.

The residue bench converts 0, +0.49, -0.2, -0.6 (over range, printed and left out of error_pct), +0.2, +0.3, -0.3, +0.05 and -0.05 V after ready, so its rows judge residues of 0.1 V right after residues of 0.48 V and after the over-range input. On those inputs the extracted core keeps too much of the previous residue on the virtual grounds at the slow-PMOS corners, and the residue rows miss there (see doc/design_notes.md, "Reset memory on the drawn core with the new inputs" and "Floor of the reset after the over-range input").

| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| Residue error, typical corner (function_tt) | ≤ 0.5% | 0.268% | tt | extracted | met |
| Residue error, every corner (function) | ≤ 0.5% | 1.92% | sf_cold | extracted | missed at sf_cold, ss_hot, fs_cold |
| Residue error with mismatch (residue) | ≤ 0.5% | 3.90% | sf_cold, draw 2 | extracted | missed (14 of 30 draws) |
| Output offset | ≤ 110 mV | 3.28 mV | fs_cold, draw 1 | extracted | met |
| Comparator threshold error, at an input common mode of 0.4 V | ≤ 110 mV | 40.9 mV | ff_hot, draw 6 | schematic | met |
| Threshold error plus offset (goal), at an input common mode of 0.4 V | ≤ 110 mV | 44.2 mV | | | met |
| Common-mode gain | 0.8 to 1.2 | 0.996 to 0.998 | ff_hot | extracted | met |
| Wake error, inputs +0.5, +0.3 and -0.5 V | ≤ 0.5% | 0.0146% | sf_cold | extracted | met |
| Wake error at ss, 1.35 V, 0 C, passives high (own row wake_error_slow_cold) | ≤ 0.5% | 0.0063% | ss_hot at 0 C | extracted | met |
| Wake time | ≤ 1000 ns | 800 ns | ss_hot | extracted | met |
| Active power | ≤ 2.4 mW | 2.03 mW | tt | extracted | met |
| Amplifier current (own row) | ≤ 700 uA | 656 uA | tt | schematic | met |
| Power-down current, 1.65 V, 70 C | ≤ 2 uA | 0.55 uA | fs_cold | extracted | met |
| Power-down current, clock running less stopped | ≤ 0.2 uA | 0.083 uA | tt | extracted | met |
| dhi and dlo in power-down (own row) | ≤ 100 mV | 0.004 mV | fs_cold | extracted | met |
| Input-referred noise, 70 C (estimate) | ≤ 200 uV | 514 uV | fs_cold | schematic with drawn wire (note) | missed |
| Noise known answer, one unit and two switches (own row) | 0.9 to 1.1 | 0.826 | ff_hot | schematic | missed |
| Noise known answer, one unit and two resistors (own row) | 0.9 to 1.1 | 0.991 | fs_cold | schematic | met |
| Phase margin, differential | ≥ 60 deg | 69.8 deg | ff_hot | extracted | met |
| Phase margin, common mode | ≥ 45 deg | 55.4 deg | ff_hot | extracted | met |
| Phase margin, reset | ≥ 45 deg | 56.4 deg | ff_hot | extracted | met |
| Bias start-up | ≤ 200 ns | 111 ns | fs_cold | schematic | met |
| Sequencer bench failures, unknown outputs | 0 | 0, 0 | Icarus | | met |
| Next-stage wrong decisions (own row) | 0 | 0 | | extracted | met |
| Amplification time to the next stage's sample (own row) | ≤ 40.5 ns | 40.19 ns | ss_hot | extracted | met |
| Reset error left on vg (own row) | ≤ 0.05% | 0.112% | sf_cold | extracted | missed at sf_cold and fs_cold |
| Tail bias lines' difference at the sampling instants (own row bias_kick) | ≤ 0.1 mV | 0.019 mV | sf_cold | extracted | met |
| Phase-2 timeout (own row) | ≤ 10 ns | 9.41 ns | sf_cold | schematic | met |
| Sampled comparator kick at x = ±0.49 V (own row) | ≤ 0.1% | 0.0045% | sf_cold | extracted | met |
| Amplifier headroom, output at vx (own row) | ≥ 50 mV | 59.9 mV | fs_cold | schematic | met |
| Amplifier DC gain, output at vx (own row) | ≥ 80 dB | 81.5 dB | fs_cold | schematic | met |
| Core alone, residue error (core_function) | ≤ 0.5% | 0.153% | fs_cold | extracted | met |
| Sequencer router violations, OpenROAD flow (flow_routing) | 0 | 0 | | routed | met |
| Sequencer setup slack, slow and fast libraries, 5% derate (flow_setup) | ≥ 0 ns | 0.93 ns | fast, recovery of en | routed | met |
| Sequencer hold slack, slow and fast libraries, 5% derate (flow_hold) | ≥ 0 ns | 0.26 ns | fast | routed | met |
| Model against transistors, slow ramp (model_agreement) | ≤ 1 mV rms | 0.664 mV | ss_hot, draw 2 | model and extracted | met |
| Model against transistors, first six conversions, tt (own row model_short_agreement) | ≤ 1 mV rms | 0.164 mV | tt | model and extracted | met |
| Ten-bit pipeline of model stages, ss_hot with mismatch (pipeline_sndr, stretch) | ≥ 52 dB | 56.18 dB | ss_hot, draw 2 | model | met |

The three planted faults of the stage were caught (sequencer_ready_sixth_clock by logic_bench with 18 failures, gte_decoded_without_inversion by function_tt at 504%, and cr_switched_in_amplification, a Cr switch driven by an inverter in place of its buffer, by the short model row at 148 mV rms), and both of the core by LVS. The core's DRC found no violation and LVS matched 126 devices and 24 ports. The noise figure is an estimate from .noise in each phase plus the charge left on the virtual grounds, since ngspice has no periodic noise analysis. The noise bench adds the drawn core's wire capacitance, read from the extraction when it runs, to its schematic core, and counts the switches at full kT/C; its own first-order floor is 258 to 340 uV (Design notes, "Noise on the drawn core's wire, and its floor by corner"). The residue bench's main pass now runs at TRTOL 21, which overstates error_pct at sf_cold by about 0.035% against the default and moves the other corners by under 0.003% (Design notes, "Residue bench CPU time against the sign-off budget"), and the kick bench's held run keeps reltol 1e-4. The wake bench wakes the stage at +0.5, +0.3 and -0.5 V and reports the worst first residue, an own row judges it at ss, 1.35 V, 0 C as well, and XM10's gate line is bypassed until ready rises, since it was still settling at the first residue (Design notes, "First residue after a wake-up at full scale"). The residue row's figure went from 2.81% in run G to 3.90% because the fixed seed's draws now fall on other devices of the larger netlist, while the mean over 18 draws at sf_cold stayed at 2.25% (same entry). doc/datasheet.md gives every row with its source and run, the power modes, the wake-up sequence and the main curves. signoff/pending lists every missed row with its reason, and doc/design_notes.md the attempts, the floors and the residue bench at the twelve crossings of the specification's ranges.

Run L took 20.7 minutes of wall time for its two sign-off runs and 139.4 CPU-minutes in all (134.1 for the stage, 5.3 for the core), with no other simulation on the machine. That is under the budget of 150 and about 70 minutes on a 2-core machine, but the budget does not hold on every run: run K, the clean-clone CI run of commit ed14ccd, whose wake deck read each steady-state residue one conversion later and is otherwise the same work, took 254.1 (247.0 and 7.1), with every bench 1.3 to 2.2 times as long as in run L, and run M, of commit 4c90c6a (documents only on top of commit 5179595), took 170.2 (163.5 and 6.7). The budget is 150 CPU-minutes so that CI also finishes inside its 120 minutes on a 2-core machine, and the row stands pending up to 200, which run K passed, so signoff_time stays on the pending list. Run G, on commit 35eac1b, took 194.3 and run F, on commit d5d35b3, 286.8. The wake bench's six runs take 0.93 of the transient iterations of the five runs of its one-input deck (Design notes, "First residue after a wake-up at full scale"), and side by side the core's eight new devices left the residue bench's time as it was and added about 5% to the core bench's. This machine's speed moves by up to a factor of two between runs, so CPU times here compare only runs made side by side. The time of one run of each bench at tt in run L, taken from its run folders, and how many runs each bench makes, is below. Each run is one ngspice thread, and 8 runs shared the 8 cores, so these wall times stand for CPU time and their sum reads a little over it.

| Bench | One run at tt | Runs | Minutes, all runs |
|---|---|---|---|
| residue | 2.1 min | 35 (5 corners, 6 draws at each) | 76.2 |
| model | 2.8 min | 4 (tt and ss_hot, 2 draws at each) | 10.4 |
| comparator | 18 s | 30 | 9.0 |
| decision | 1.5 min | 5 | 7.7 |
| kick | 1.8 min | 5 | 7.5 |
| powerdown | 1.3 min | 5 | 6.8 |
| wake | 1.0 min | 6 (5 corners and ss at 0 C) | 6.6 |
| model_short | 1.9 min | 1 | 1.9 |
| noise | 11 s | 5 | 1.0 |
| startup | 7 s | 5 | 0.6 |
| loop | 6 s | 5 | 0.5 |
| ota | under 1 s | 5 | 0.1 |
| flow, logic | about 1 min | 1 | about 1 |

The three planted faults of the stage rerun the logic bench, one residue bench run at tt and one short model run (124 s of wall time in all in run L).

## Set-up and use

The sign-off tool `signoff` must be installed. It is the project's sign-off, and only its last line SIGNOFF PASS means signed off. The kit (sky130A under $PDK_ROOT), ngspice, Yosys with read_slang, OpenROAD-flow-scripts ($FLOW_HOME, by default /opt/orfs/flow), Icarus Verilog, Magic, netgen, KLayout with its Python module ($PYTHON_EXE) and Python 3 with pip are needed too. On a fresh machine two commands do all the set-up and work:

    make residue    # the main job: the residue bench at the typical corner
    make test       # installs the Python packages, builds the sequencer and the core's layout
                    # and extraction, runs every own test

`.ci/run` runs `make test`, then `signoff run` whole on each configuration in signoff/ (residue_stage.toml for the whole stage, core.toml for the drawn core with its DRC, LVS and extracted bench), prints each run's wall and CPU time, and prints signoff/pending, the list of rows and parts not met or not built yet. `make flow` runs the sequencer through the stock OpenROAD flow in build/flow, times the routed layout at both library corners and prints the router violations and the worst setup and hold slack. It takes about 1 CPU-minute, and the bench flow runs it in every sign-off. `make crossings` runs each block's shortest bench at the crossings of the specification's ranges, outside CI. `make transfer` and `make pipeline-corners` run the longer sweeps (the transistor stage's transfer against the model at tt, and the model pipeline's INL, DNL and SNDR at every corner), whose results are in doc/longer_sweeps.md. `make plots` runs the wake, noise (70 C) and model benches at tt into build/plots/ and redraws doc/wake_up.png, doc/noise_breakdown.png and doc/residue_transfer.png from them, also outside CI.

## Layout of the project

| Folder | Contents |
|---|---|
| circuit/ | one SPICE subcircuit a file, with the reasons for the sizes beside the devices |
| rtl/, tb/ | sequencer and its Icarus testbenches |
| flow/ | the sequencer's OpenROAD flow configuration, constraints, run script and figure script |
| scripts/ | gate netlist to SPICE with the kit's pin order, the finger merge of the extracted core, the wire capacitance of extracted nets, and the datasheet plots |
| layout/ | klayout.db script that draws core, and the script for its picture |
| sweeps/ | the crossings and longer-sweep configurations, run outside CI |
| bench/ | ngspice decks, one per bench, and the residue bench's figure script |
| model/ | the stage's Python model, the ten-bit pipeline of model stages, the model bench's script and the longer sweeps' report |
| signoff/ | configuration, the copied limits and the pending list |
| tests/ | own tests, and tests/faults/ with the planted faults |
| doc/ | datasheet with its plots, longer sweeps' results, design review table, design notes and the layout picture |
