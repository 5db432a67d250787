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
| en | input | logic | low is power-down |
| ready | output | logic | high from the seventh clock after en |
| dhi, dlo | output | logic | decision, d = dhi − dlo |
| ph2 | output | logic | our amplification phase, for the previous stage's next_ph2 |
| next_ph2 | input | logic | the next stage's ph2; our ph2 is held until it rises, or a timeout |

## Results

Run D is the whole `signoff run signoff/residue_stage.toml` on commit 30607cf, 8 runs at a time on 8 cores, followed by `signoff run signoff/core.toml`. Each figure is the worst over the corners tt, ss_hot, sf_cold, fs_cold and ff_hot and, where the row has them, over 6 mismatch draws a corner. The core (both amplifiers, the capacitor array and its switches) is simulated from its extracted layout with the fingers merged (column Netlist: extracted); the other blocks from their schematics. The comparator, decision, start-up, amplifier and noise benches hold no extracted core (the noise bench builds the core from its schematics), so their rows are from schematics, and the logic rows run in Icarus. Run D ended SIGNOFF FAIL only because signoff/pending still named rows that it met; with those rows taken off the list, every failed item of it stands on the list. signoff/core.toml ended SIGNOFF PASS.

| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| Residue error, typical corner (function_tt) | ≤ 0.5% | 0.137% | tt | extracted | met |
| Residue error, every corner (function) | ≤ 0.5% | 0.302% | fs_cold | extracted | met |
| Residue error with mismatch (residue) | ≤ 0.5% | 2.05% | sf_cold, draw 6 | extracted | missed (6 of 30 draws) |
| Output offset | ≤ 110 mV | 4.23 mV | ff_hot, draw 6 | extracted | met |
| Comparator threshold error | ≤ 110 mV | 40.9 mV | ff_hot, draw 6 | schematic | met |
| Threshold error plus offset (goal) | ≤ 110 mV | 45.1 mV | | | met |
| Common-mode gain | 0.8 to 1.2 | 1.0007 to 1.0036 | fs_cold | extracted | met |
| Wake error | ≤ 0.5% | 0.0013% | fs_cold | extracted | met |
| Wake time | ≤ 1000 ns | 800 ns | ss_hot | extracted | met |
| Active power | ≤ 2.4 mW | 1.98 mW | tt | extracted | met |
| Amplifier current (own row) | ≤ 700 uA | 638 uA | tt | schematic | met |
| Power-down current, 1.65 V, 70 C | ≤ 2 uA | 0.286 uA | ff_hot | extracted | met |
| Power-down current, clock running less stopped | ≤ 0.2 uA | 0.079 uA | sf_cold | extracted | met |
| dhi and dlo in power-down (own row) | ≤ 100 mV | 0.0008 mV | ff_hot | extracted | met |
| Input-referred noise, 70 C (estimate) | ≤ 200 uV | 498 uV | fs_cold | schematic | missed |
| Noise known answer, one unit and two switches (own row) | 0.9 to 1.1 | 0.826 | ff_hot | schematic | missed |
| Phase margin, differential | ≥ 60 deg | 69.2 deg | ff_hot | extracted | met |
| Phase margin, common mode | ≥ 45 deg | 55.3 deg | ff_hot | extracted | met |
| Phase margin, reset | ≥ 45 deg | 47.0 deg | ff_hot | extracted | met |
| Bias start-up | ≤ 200 ns | 144.5 ns | fs_cold | schematic | met |
| Sequencer bench failures, unknown outputs | 0 | 0, 0 | Icarus | | met |
| Next-stage wrong decisions (own row) | 0 | 0 | | extracted | met |
| Amplification time to the next stage's sample (own row) | ≤ 40.5 ns | 40.23 ns | ss_hot | extracted | met |
| Reset error left on vg (own row) | ≤ 0.05% | 0.242% | sf_cold | extracted | missed |
| Phase-2 timeout (own row) | ≤ 10 ns | 9.41 ns | sf_cold | schematic | met |
| Sampled comparator kick at x = ±0.49 V (own row) | ≤ 0.1% | 0.043% | sf_cold | extracted | met |
| Amplifier headroom, output at vx (own row) | ≥ 50 mV | 64.8 mV | fs_cold | schematic | met |
| Amplifier DC gain, output at vx (own row) | ≥ 80 dB | 81.5 dB | fs_cold | schematic | met |
| Core alone, residue error (core_function) | ≤ 0.5% | 0.468% | sf_cold | extracted | met |
| Sequencer router violations, OpenROAD flow (flow_routing) | 0 | 0 | | routed | met |
| Sequencer setup slack, slow and fast libraries, 5% derate (flow_setup) | ≥ 0 ns | 0.93 ns | fast, recovery of en | routed | met |
| Sequencer hold slack, slow and fast libraries, 5% derate (flow_hold) | ≥ 0 ns | 0.26 ns | fast | routed | met |
| Model against transistors, slow ramp (model_agreement) | ≤ 1 mV rms | 0.392 mV | tt, draw 1 | model and extracted | met |
| Ten-bit pipeline of model stages, ss_hot with mismatch (pipeline_sndr, stretch) | ≥ 52 dB | 56.19 dB | ss_hot, draw 1 | model | met |

The noise figure is an estimate from .noise in each phase plus the charge left on the virtual grounds, since ngspice has no periodic noise analysis. The three flow rows are not from run D but from `signoff sim signoff/residue_stage.toml flow --corner tt`, which times the routed sequencer with the flow's extracted parasitics on the ss_n40C_1v35 and ff_n40C_1v65 libraries. The two model rows are from `signoff sim signoff/residue_stage.toml model --corner tt,ss_hot --samples 2` (run M). doc/datasheet.md gives every row with its source and run, the power modes, the wake-up sequence and the main curves. signoff/pending lists every missed row with its reason, and doc/design_notes.md the attempts made so far and the residue bench at the twelve crossings of the specification's ranges, where it misses at 1.35 V and 70 C with the passives high.

Run D took 26.7 minutes of wall time and 206 CPU-minutes for the stage, and 1.4 minutes and 5.4 CPU-minutes for the core. `.ci/run` on a clean clone of commit a14134e, with an empty HOME, took 27.5 minutes of wall time and 188 CPU-minutes in all (181.8 for the stage with the model and flow benches and the two planted faults, 5.7 for the core), ended with SIGNOFF PASS for the core, SIGNOFF OPEN for the stage and exit status 0, and gave the figures of run D, run M and the flow bench above. Two more such runs, on commit 2cd7393 (the same circuits, decks and scripts) and on commit abfcfb4 (the model bench's script tidied), took 29.5 and 29.3 minutes and 203 and 200 CPU-minutes (197.8 and 194.3 for the stage, 5.3 and 5.2 for the core) with the same figures, verdicts and exit status. Earlier clean-clone runs without the model took 181 (commit 4b1d97e) and 204 CPU-minutes (commit 933540b), so the time varies by about 10% from run to run. The whole sign-off is over its budget of 150 CPU-minutes (pending row signoff_time), and takes about 95 to 105 minutes on a 2-core machine. The time of one run of each bench at tt in the CI run of commit a14134e, and how many runs each bench makes, is below. Each run is one ngspice thread, and 8 runs shared the 8 cores, so these wall times stand for CPU time.

| Bench | One run at tt | Runs | CPU-minutes |
|---|---|---|---|
| residue | 3.1 min | 35 (5 corners, 6 draws at each) | 103.2 |
| model | 5.0 min | 4 (tt and ss_hot, 2 draws at each) | 20.5 |
| wake | 2.8 min | 5 | 13.9 |
| powerdown | 2.2 min | 5 | 11.6 |
| decision | 2.1 min | 5 | 10.7 |
| comparator | 19 s | 30 | 9.7 |
| kick | 1.2 min | 5 | 6.6 |
| noise | 11 s | 5 | 1.0 |
| flow | 52 s | 1 | 0.9 |
| loop | 7 s | 5 | 0.6 |
| startup | 6 s | 5 | 0.6 |
| ota | 1 s | 5 | 0.0 |
| logic | under 1 s | 1 | 0.0 |

The two planted faults of the stage rerun the logic bench and one residue bench run at tt (157 s in all).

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
| scripts/ | gate netlist to SPICE with the kit's pin order, the finger merge of the extracted core, and the datasheet plots |
| layout/ | klayout.db script that draws core, and the script for its picture |
| sweeps/ | the crossings and longer-sweep configurations, run outside CI |
| bench/ | ngspice decks, one per bench, and the residue bench's figure script |
| model/ | the stage's Python model, the ten-bit pipeline of model stages, the model bench's script and the longer sweeps' report |
| signoff/ | configuration, the copied limits and the pending list |
| tests/ | own tests, and tests/faults/ with the planted faults |
| doc/ | datasheet with its plots, longer sweeps' results, design review table, design notes and the layout picture |
