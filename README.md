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

Every figure below comes from the schematic (no layout is drawn yet), worst over the corners tt, ss_hot, sf_cold, fs_cold and ff_hot and, where the row has them, 6 mismatch samples a corner. Run A is the whole `signoff run signoff/residue_stage.toml` on the tree of commit 4fbad96 with the wake and power-down decks that commit 3e81f72 added. Its phases block still used dlygate4sd3 delay cells. Run B is `signoff sim signoff/residue_stage.toml kick powerdown --corner tt,ss_hot,sf_cold,fs_cold,ff_hot --samples 0` with the delay buffers of commit 3e81f72, and run C is the residue bench at tt on the same commit, the command that `make residue` runs.

| Row | Limit | Worst | Where | Run | Status |
|---|---|---|---|---|---|
| Residue error, typical corner (function_tt) | ≤ 0.5% | 0.086% | tt | C | met |
| Residue error, every corner (function) | ≤ 0.5% | 0.71% | fs_cold | A | missed |
| Residue error with mismatch (residue) | ≤ 0.5% | 0.84% | fs_cold, sample 3 | A | missed |
| Output offset | ≤ 110 mV | 3.5 mV | sf_cold, sample 6 | A | met |
| Comparator threshold error | ≤ 110 mV | 38.2 mV | ff_hot, sample 6 | A | met |
| Threshold error plus offset (goal) | ≤ 110 mV | 41.8 mV | | A | met |
| Common-mode gain | 0.8 to 1.2 | 0.999 to 1.005 | | A | met |
| Wake error | ≤ 0.5% | 0.0003% | tt | A | met |
| Wake time | ≤ 1000 ns | 800 ns | ss_hot | A | met |
| Active power | ≤ 2.4 mW | 1.94 mW | tt | C | met |
| Power-down current, 1.65 V, 70 C | ≤ 2 uA | 0.43 uA | ff_hot | B | met |
| Power-down current, clock running less stopped | ≤ 0.2 uA | 0.18 uA | ff_hot | B | met |
| Input-referred noise, 70 C (estimate) | ≤ 200 uV | 521 uV | ff_hot | A | missed |
| Phase margin, differential | ≥ 60 deg | 74.6 deg | fs_cold | A | met |
| Phase margin, common mode | ≥ 45 deg | 63.8 deg | fs_cold | A | met |
| Phase margin, reset | ≥ 45 deg | 38.8 deg | fs_cold | A | missed |
| Bias start-up | ≤ 200 ns | 148 ns | fs_cold | A | met |
| Sequencer bench failures, unknown outputs | 0 | 0, 0 | Icarus | A | met |
| Next-stage wrong decisions | 0 | 0 | | A | met |
| Amplification time to the next stage's sample | ≤ 40.5 ns | 40.2 ns | fs_cold | A | met |
| Phase-2 timeout | ≤ 10 ns | 9.1 ns | sf_cold | A | met |
| Sampled comparator kick at x = ±0.49 V | ≤ 0.1% | 0.22% | fs_cold | B | missed |
| Amplifier headroom, output at vx | ≥ 50 mV | −89 mV | fs_cold | A | missed |
| Amplifier DC gain, output at vx | ≥ 80 dB | 45 dB | fs_cold | A | missed |
| Model agreement, pipeline SNDR, OpenROAD flow | | | | | not built |

The noise figure is an estimate from .noise in each phase plus kT/C, since ngspice has no periodic noise analysis. signoff/pending lists every missed row with its reason, and doc/design_notes.md the attempts made so far.

Run A took 60 minutes of wall time on 8 cores and 372 CPU-minutes, and `.ci/run` on a clean clone of commit dddea99 took 59 minutes and 396 CPU-minutes, so the sign-off is about twice the 30 minutes that CI aims at. That run ended SIGNOFF OPEN, with every failed row on the pending list and the planted Ccm2 fault caught by function_tt. The time of one run of each bench at tt, taken from run A, is below. Each run is one ngspice thread, and 8 of them shared the 8 cores, so these wall times stand for CPU time.

| Bench | Time at tt |
|---|---|
| residue | 10.6 min |
| kick | 3.1 min |
| wake | 2.8 min |
| powerdown | 1.8 min |
| decision | 1.1 min |
| comparator | 18 s |
| noise | 8 s |
| startup | 5 s |
| loop | 4 s |
| ota | 1 s |

The residue bench runs 35 times (5 corners, and 6 samples at each), which is most of the sign-off time.

## Set-up and use

The sign-off tool `signoff` must be installed. It is the project's sign-off, and only its last line SIGNOFF PASS means signed off. The kit (sky130A under $PDK_ROOT), ngspice, Yosys with read_slang, Icarus Verilog, Magic, netgen, KLayout with its Python module ($PYTHON_EXE) and Python 3 with pip are needed too. On a fresh machine two commands do all the set-up and work:

    make residue    # the main job: the residue bench at the typical corner
    make test       # installs the Python packages, builds the sequencer and the core's layout
                    # and extraction, runs every own test

`.ci/run` runs `make test`, then `signoff run` whole on each configuration in signoff/ (residue_stage.toml for the whole stage, core.toml for the drawn core with its DRC, LVS and extracted bench), prints each run's wall and CPU time, and prints signoff/pending, the list of rows and parts not met or not built yet. `make crossings` runs each block's shortest bench at the crossings of the specification's ranges, outside CI.

## Layout of the project

| Folder | Contents |
|---|---|
| circuit/ | one SPICE subcircuit a file, with the reasons for the sizes beside the devices |
| rtl/, tb/ | sequencer and its Icarus testbenches |
| scripts/ | gate netlist to SPICE with the kit's pin order, and the finger merge of the extracted core |
| layout/ | klayout.db script that draws core, and the script for its picture |
| sweeps/ | the crossings configuration, run outside CI |
| bench/ | ngspice decks, one per bench, and the residue bench's figure script |
| signoff/ | configuration, the copied limits and the pending list |
| tests/ | own tests, and tests/faults/ with the planted faults |
| doc/ | design review table, design notes and the layout picture |
