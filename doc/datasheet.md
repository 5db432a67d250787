# Residue stage datasheet

The residue stage is the first stage of a low-voltage pipelined ADC on SKY130. It samples a differential input at 10 MS/s, decides d = -1, 0 or +1 with two comparators at ±VREF/4, and hands the residue 2·x − d·VREF to the next stage. It runs from one 1.35 to 1.65 V supply over 0 to 70 C. The stage is pseudo-differential: each side has its own single-ended amplifier, and cross-coupled feedback capacitors set the common-mode gain to 1 without a common-mode feedback circuit, as in "Efficient common-mode feedback circuits for pseudo-differential switched-capacitor stages", Section 3.

Each side samples on four MIM units of 0.25 pF. Three units (Ccm1) feed back from the side's own output and one (Ccm2) from the opposite output, so the differential feedback is 2 units and the gain is 2. In phase 2 each sampling unit's bottom plate goes to VREF or to ground, as the decision asks. Every switch is an NMOS.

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

The core (both amplifiers, the capacitor array and its switches) is a drawn layout of 4 by 4 MIM units in common centroid inside a ring of dummies, with the amplifiers mirrored on either side.

![Layout of the core, drawn by layout/core.py](core_layout.png)

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.35 to 1.65 V, 0 V | one supply for the analog blocks and the logic |
| vref | input | 0.5 V | reference, also feeds the threshold ladder and sets vx |
| vinp, vinn | input | 0.4 V ± 0.25 V each | differential input, full scale ±0.5 V |
| voutp, voutn | output | 0.4 V ± 0.25 V each | residue, valid from the end of phase 2 until ph2 falls |
| clk | input | 10 MHz, 50% duty | high is the sampling phase |
| en | input | logic | low is power-down; en must be low while vdd comes up, since en low is the sequencer's only reset |
| ready | output | logic | high from the seventh clock after en rises |
| dhi, dlo | output | logic | decision, d = dhi − dlo, both high count as +1 |
| ph2 | output | logic | this stage's amplification phase, for the previous stage's next_ph2 |
| next_ph2 | input | logic | the next stage's ph2; our ph2 is held until it rises, or a timeout |

## Operating conditions

| Quantity | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.35 | 1.5 | 1.65 | V |
| Temperature | 0 | 27 | 70 | C |
| Reference vref | | 0.5 | | V |
| Input common mode | 0.35 | 0.4 | 0.45 | V |
| Differential input | −0.5 | | +0.5 | V |
| Clock | | 10 | | MHz |
| Load | | next stage (one sc_network and two comparators) | | |
| en low time | 50 | | | ns |

The sign-off runs at five corners: tt (1.5 V, 27 C), ss_hot (1.35 V, 70 C, resistors and capacitors high), sf_cold (1.35 V, 0 C, high), fs_cold (1.35 V, 0 C, low) and ff_hot (1.65 V, 70 C, low). In this PDK sf is a slow PMOS with a fast NMOS, and fs the reverse.

## Operation

In phase 1 (clk high) both amplifiers are unity-gain buffers that hold their virtual grounds at vx (0.375 V), and the sampling units track the input. The reset switches open first, then the input switches (ph1d), so the sample is taken on the bottom plates. The comparators are strobed as ph1 falls. The comparator thresholds move outward as the input common mode rises, and they are not measured at 0.35 or 0.45 V. Phase 2 starts when both comparators are done, or after a timeout of six delay cells (2.6 ns at ff_hot to 9.4 ns at sf_cold), and lasts until the next clock edge and the next stage's ph2 have both risen. The next stage samples the residue at its own ph1 falling edge, about 40 ns into our phase 2.

### Power modes

| Mode | en | Clock | Current sources | Outputs | Consumption |
|---|---|---|---|---|---|
| Power-down | low | stopped by the clock gate | off (Vgs = 0) | voutp, voutn pulled to vss; dhi, dlo, ready low | 0.55 uA at most (1.65 V, 70 C, fs_cold, clock running, run L) |
| Waking | high | running | bias from the first clock, amplifiers from the third | not valid until ready | |
| Active | high, ready high | running | on | residue each period | 2.02 mW from vdd and vref at 1.5 V, 27 C, tt |

### Wake-up sequence

| Clock after en rises | Event |
|---|---|
| 1 | bias_en: bias generator and ladder on |
| 3 | amp_en: amplifiers and phase generator on |
| 7 | ready |
| 8 | first residue with ready high, about 800 ns after en |

en must rise at least 1 ns before the clock edge that is to count as the first, and stay low for at least 50 ns once it falls. en must be low while vdd comes up, since en low is the sequencer's only reset. With the next stage's input network as the load (its feedback plates held at its vx from its ladder), the first residue with ready high lies within 0.015% of full scale of its steady-state value at every corner and at ss, 1.35 V, 0 C, for inputs of +0.5, +0.3 and -0.5 V (wake rows, run L). At sf_cold, with a residue stage of this design as the next stage, the first residue near +0.5 V is not within 0.5% (measured with that load outside the project's benches).

The plot is the wake bench's first run at tt in run L, which wakes the stage at x = +0.5 V, with the extracted core.

![Wake-up at the typical corner](wake_up.png)

## Performance

Every row of the specification and every own row, with its limit and its worst figure over the corners and, where the row has them, over the fixed-seed mismatch draws. The column Source says where the figure comes from: the extracted core (the core from its layout with the fingers merged, every other block from its schematic), the schematic, the Python model, Icarus or the OpenROAD flow. Run L is `.ci/run` on a clean clone of commit 5179595, the whole `signoff run` of signoff/residue_stage.toml and signoff/core.toml.

| Row | Limit | Worst | Where | Source | Run | Status |
|---|---|---|---|---|---|---|
| Residue error, typical corner | ≤ 0.5% | 0.268% | tt | extracted | L | met |
| Residue error, every corner | ≤ 0.5% | 1.92% | sf_cold | extracted | L | missed at sf_cold, ss_hot (0.66%), fs_cold (0.54%) |
| Residue error with mismatch | ≤ 0.5% | 3.90% | sf_cold, draw 2 | extracted | L | missed (14 of 30 draws, none at tt or ff_hot) |
| Output offset, untrimmed | ≤ 110 mV | 3.28 mV | fs_cold, draw 1 | extracted | L | met |
| Comparator threshold error, untrimmed, at an input common mode of 0.4 V | ≤ 110 mV | 40.9 mV | ff_hot, draw 6 | schematic | L | met |
| Threshold error plus offset, at an input common mode of 0.4 V | ≤ 110 mV | 44.2 mV | | | L | met |
| Common-mode gain | 0.8 to 1.2 | 0.996 to 0.998 | ff_hot | extracted | L | met |
| First residue after enable against steady state, inputs +0.5, +0.3 and -0.5 V | ≤ 0.5% | 0.0146% | sf_cold | extracted | L | met |
| The same at ss, 1.35 V, 0 C, passives high (own row) | ≤ 0.5% | 0.0063% | ss_hot at 0 C | extracted | L | met |
| Time from enable to the first residue with ready | ≤ 1000 ns | 800 ns | ss_hot | extracted | L | met |
| Active power, 1.5 V, 27 C, tt | ≤ 2.4 mW | 2.03 mW | tt | extracted | L | met |
| Power-down current, 1.65 V, 70 C | ≤ 2 uA | 0.55 uA | fs_cold | extracted | L | met |
| Input-referred noise, 70 C (estimate) | ≤ 200 uV | 514 uV | fs_cold | schematic with the drawn wire | L | missed |
| Phase margin, differential loop | ≥ 60 deg | 69.8 deg | ff_hot | extracted | L | met |
| Phase margin, common-mode loop | ≥ 45 deg | 55.4 deg | ff_hot | extracted | L | met |
| Phase margin, reset | ≥ 45 deg | 56.4 deg | ff_hot | extracted | L | met |
| Bias start-up to 1% | ≤ 200 ns | 111.5 ns | fs_cold | schematic | L | met |
| Model against transistors, slow ramp | ≤ 1 mV rms | 0.664 mV | ss_hot, draw 2 | model and extracted | L | met |
| Model against transistors, first six conversions (own row) | ≤ 1 mV rms | 0.164 mV | tt | model and extracted | L | met |
| Ten-bit pipeline SNDR, ss_hot with mismatch (stretch) | ≥ 52 dB | 56.18 dB | ss_hot, draw 2 | model | L | met |
| Sequencer bench failures, reset test unknown outputs | 0 | 0, 0 | | Icarus | L | met |
| Router violations | 0 | 0 | | flow | L | met |
| Setup slack, slow and fast corners, 5% derate | ≥ 0 ns | 0.93 ns | fast, recovery of en | flow | L | met |
| Hold slack, slow and fast corners, 5% derate | ≥ 0 ns | 0.26 ns | fast | flow | L | met |
| Amplifier supply current, tt (own row) | ≤ 700 uA | 656 uA | tt | schematic | L | met |
| Power-down current, clock running less stopped (own row) | ≤ 0.2 uA | 0.083 uA | tt | extracted | L | met |
| dhi and dlo in power-down (own row) | ≤ 100 mV | 0.004 mV | fs_cold | extracted | L | met |
| Noise known answer, one unit between two switches (own row) | 0.9 to 1.1 | 0.826 | ff_hot | schematic | L | missed |
| Noise known answer, one unit between two resistors (own row) | 0.9 to 1.1 | 0.991 | fs_cold | schematic | L | met |
| Next-stage wrong decisions (own row) | 0 | 0 | | extracted | L | met |
| Amplification time to the next stage's sample (own row) | ≤ 40.5 ns | 40.19 ns | ss_hot | extracted | L | met |
| Reset error left on vg (own row) | ≤ 0.05% | 0.112% | sf_cold | extracted | L | missed at sf_cold and fs_cold |
| Tail bias lines' difference at the sampling instants (own row) | ≤ 0.1 mV | 0.019 mV | sf_cold | extracted | L | met |
| Phase-2 timeout (own row) | ≤ 10 ns | 9.41 ns | sf_cold | schematic | L | met |
| Sampled comparator kick at x = ±0.49 V (own row) | ≤ 0.1% | 0.0045% | sf_cold | extracted | L | met |
| Amplifier headroom, output at vx (own row) | ≥ 50 mV | 59.9 mV | fs_cold | schematic | L | met |
| Amplifier DC gain, output at vx (own row) | ≥ 80 dB | 81.5 dB | fs_cold | schematic | L | met |
| Core alone, residue error | ≤ 0.5% | 0.153% | fs_cold | extracted | L | met |

The missed rows stand on the project's pending list with their best figures. The residue rows are judged on residues of 0.1 V that follow residues of 0.48 V and an over-range input of -0.6 V, and they miss at the slow-PMOS corners, where the reset leaves up to 0.8 mV of the previous residue on the virtual grounds (reset error row). The reset's time constant Cr,tot/gm1 is 4.9 ns at sf_cold, where about 3.7 ns would be needed, and the drawn core's couplings around the amplifiers add to it. The noise row misses at every corner, and the bench's own first-order floor (258 to 340 uV, see Noise) already lies above the limit, because the unity-gain reset stores the amplifier's noise on the virtual grounds.

### Residue transfer

The Python model in model/ gives the residue from the capacitor values, the loop gain, the output offset, the comparator thresholds, the input-referred noise and the settling. The model bench reads every one of them from simulations at the corner being judged, in the same ngspice session as a slow ramp of the transistor stage: the stage's own capacitor draws and its zero-input offset from the ramp's circuit, and the loop gain, noise, slew rate and time constant from an amplifier copy. The plot shows the model's transfer with the transistor conversions of one model bench run at tt without mismatch (the first run of `make transfer`, commit 3727357), and the difference at each conversion, where the model takes the decision that the transistors took. Over the whole transfer, 96 conversions in eight such runs, the model follows the transistors within 0.30 mV rms and 0.63 mV at worst (doc/longer_sweeps.md).

![Residue transfer, transistors and model](residue_transfer.png)

### Noise

ngspice has no periodic noise analysis, so the input-referred noise is an estimate from .noise in each phase, taken at 70 C. The phase-1 term is the charge left on the virtual grounds when ph1 opens, summed over every capacitor on them and referred to the input. It holds the switches' sampled noise, which is divided by the measured known-answer ratio (one unit between two closed switches gives 0.85 of kT/C in the kit's models), so the switches count full kT/C. The phase-2 term is the amplifiers' noise at the output, divided by the gain. The bench keeps the schematic devices, since its operating point fails on the extracted core, and adds the drawn core's wire on vg and on the outputs, read from the extraction when the bench runs (183 and 186 fF on vgp and vgn, 678 and 674 fF on the outputs).

For the first stage alone the terms are v² = kT·γ(1+α)/(βd·Cc) in phase 2 and v² = F²·4kT·γ(1+α)/Cr,tot in phase 1, with γ = 0.65, α the mirror's noise power over the pair's, βd the feedback factor in phase 2 and F = (4Cu + Cp + 2Cu)/4Cu the charge factor. The switches add 2kT·F/(4Cu). The noise bench prints each of these figures from its own run beside the measured term (noise bench runs of commit 423eb6e, in uV):

| Corner | α | F | Phase 2, floor | Phase 1 amplifier, floor | Switches, floor | Total, floor |
|---|---|---|---|---|---|---|
| tt | 3.25 | 2.06 | 223, 176 | 342, 181 | 131, 140 | 433, 289 |
| ss_hot | 3.02 | 1.98 | 203, 160 | 300, 161 | 126, 129 | 387, 261 |
| sf_cold | 2.92 | 1.98 | 201, 158 | 296, 159 | 121, 129 | 381, 258 |
| fs_cold | 3.96 | 2.20 | 255, 206 | 415, 222 | 154, 154 | 514, 340 |
| ff_hot | 3.64 | 2.16 | 250, 198 | 400, 210 | 140, 153 | 496, 327 |

The row's 200 uV is out of reach with a unity-gain reset in this power. The reset stores the amplifier's noise on vg multiplied by F, and Cc and Cr,tot cannot grow without slowing the settling at sf_cold. Even with α = 0 the floor at fs_cold is 206 uV, because the switches alone take 154 uV. The second stage (XM9) and XM10's line add most of what lies above the floor in phase 1. A bleed of half the pair's current, a pair twice as wide and an output band limit in phase 1 were tried, and none lowered the worst corner without breaking another row (design notes).

The breakdown below is an older noise bench run at tt and 70 C (commit f8e5358, the second step of `make plots`, schematic blocks without the drawn wire or the switch correction), which gave 414 uV in all.

![Noise breakdown](noise_breakdown.png)

### Ten-bit pipeline

Eight model stages, each with its own capacitor draw, and a 2-bit flash form a 10-bit pipeline with digital correction. Every stage takes the first stage's loop gain, offset, thresholds, noise and settling, since the redundancy absorbs offsets and threshold errors within ±125 mV. The stage noise is the noise bench's estimate, run by the model bench at the same corner and temperature, so the SNDR below carries the drawn core's wire, the charge factor and the switches at full kT/C.

| Corner | Stage noise (uV) | SNDR (dB) | Worst DNL (LSB) | Worst INL (LSB) | Source |
|---|---|---|---|---|---|
| tt | 397 | 56.15 | 0.203 | 0.171 | model, `make pipeline-corners` of commit b6e90df |
| ss_hot | 387 | 56.38 | 0.188 | 0.267 | same run |
| sf_cold | 330 | 57.29 | 0.195 | 0.187 | same run |
| fs_cold | 459 | 55.17 | 0.227 | 0.263 | same run |
| ff_hot | 496 | 54.64 | 0.227 | 0.227 | same run |
| ss_hot, 2 mismatch draws | 382 to 388 | 56.35 to 56.52 | | | model, bench run uncommitted on top of commit 7cea2c6 |

No code is missing at any corner. The SNDR is set by the stage noise, which lies well above the 0.28 mV rms of the 10-bit quantisation.
