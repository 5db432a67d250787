# Residue stage

This is a hard macro for SKY130: the pseudo-differential 1.5-bit front residue stage of a low-voltage pipelined ADC. It samples a 1 V peak-to-peak differential input at 10 MS/s and hands 2·Vin − d·Vref to the next stage, from a single 1.35 to 1.65 V supply over 0 to 70 C. Every switch is an NMOS, and the two single-ended halves are tied together by cross-coupled feedback capacitors. Each side samples on 4 units of 0.25 pF, Ccm1 (3 units) runs from each output to its own virtual ground and Ccm2 (1 unit) from the opposite output. The differential gain is then 2 and the common-mode gain 1, with no common-mode feedback circuit, as in "Efficient common-mode feedback circuits for pseudo-differential switched-capacitor stages", Section 3.

The design is a first cut at transistor level. Every block is a hand-written SPICE subcircuit, the wake-up sequencer is synthesised from SystemVerilog into kit cells and simulated at transistor level, and the core is not drawn yet.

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

RESULTS_TABLE

## Set-up and use

The sign-off tool `signoff` must be installed; it is the project's sign-off and only its last line SIGNOFF PASS means signed off. The kit (sky130A under $PDK_ROOT), ngspice, Yosys with read_slang, Icarus Verilog and Python 3 with pip are needed too. On a fresh machine two commands do all the set-up and work:

    make residue    # the main job: the residue bench at the typical corner
    make test       # installs the Python packages, builds the sequencer, runs every own test

`.ci/run` runs `make test`, then `signoff run` whole on each configuration in signoff/, and prints signoff/pending, the list of rows and parts not met or not built yet.

## Layout of the project

| Folder | Contents |
|---|---|
| circuit/ | one SPICE subcircuit a file, with the reasons for the sizes beside the devices |
| rtl/, tb/ | sequencer and its Icarus testbenches |
| scripts/ | gate netlist to SPICE, with the kit's pin order |
| bench/ | ngspice decks, one per bench, and the residue bench's figure script |
| signoff/ | configuration, the copied limits and the pending list |
| tests/ | own tests, and tests/faults/ with the planted faults |
| doc/ | design review table and design notes |
