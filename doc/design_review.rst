Design review
=============

The plan of the residue stage was read against the specification by reviewers who had no part in it, and each fault they could show with a worked case was fixed in the plan before design started. A second reading of the plan added R10 to R12, a review of the first cut R13 to R23, the model and flow work R24 to R27, a review of the corners and the drawn core R28 to R34, and a reading of the plan revised with them R35 to R39. The table keeps every finding with the bench or run that now covers it. A status of "open" means the bench runs but the row is not met yet, and the row stands on the pending list with its best figure. Figures of R1 to R12 are from the schematic, from the `.ci/run` run on a clean clone of commit dddea99 unless a cell names a scratch run (a deck copied and run by hand in ngspice) or a bench run (`signoff sim` of one bench). Figures of R13 to R23 name their runs.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run, status
   * - R1
     - high
     - Amplifier noise left on vg when ph1 opens reaches the input multiplied by about 1.8, not 1, because Ccm2 and the vg parasitics hold charge too. The total came to 217 uV at 70 C with Cc = 2 pF.
     - Cc stays at 2 pF and Cr (4.4 pF) is switched in parallel in phase 1 by ph1c.
     - The noise bench measures the factor with a core transient that holds the two amplifiers' references 1 mV apart when ph1 opens (1.70 at tt), and uses the charge sum of R12. Open: the stage gives 420 to 521 uV, because the amplifier's own noise is about twice the budget (mirror M7, M8 in weak inversion) and the phase-1 noise peaks above the reset crossover.
   * - R2
     - high
     - A fixed 8 ns delay to the start of phase 2 stretches to about 20 ns at the slow corners, and phase 2 then lasts only 25 to 30 ns.
     - ph2 rises when both comparators are done, with a timeout of six delay buffers after the clock falls (2.6 ns at ff_hot, 9.1 ns at sf_cold, scratch run of the phases block).
     - The residue bench prints the phase-2 width and the margin from done to the timeout. The decision bench runs both comparators and phases 0.1 mV from the nominal thresholds and holds the timeout under 10 ns (row phase2_timeout). The comparators' own thresholds sit about 11 mV outside the nominal ones at tt (comparator bench), so those inputs are not 0.1 mV from the real thresholds. A comparator 25 mV past its threshold is done at least 1.1 ns before the timeout at every corner (same scratch run).
   * - R3
     - high
     - Reference switches that open before the next stage samples inject about 3 mV into its sample at d = +-1.
     - ph2 falls after the clock rises and after the next stage's ph2, ph1 rises only after ph2 has fallen, and the residue bench reads the residue at the sampling instant of a next-stage network on the inverted clock.
     - Residue bench at every corner, with the next-stage load and its own phases block.
   * - R4
     - high
     - Sequencer flip-flops toggling on a running clock take 1.6 to 1.8 uA of the 2 uA power-down budget.
     - A kit clock gate (dlclkp) enabled by en stops the clock ahead of the sequencer and phases.
     - Power-down bench with the clock running and stopped, every corner at 1.65 V and 70 C. The difference is held under 0.2 uA by an own row (powerdown_clock), 0.18 uA at worst (ff_hot, bench run with the delay buffers).
   * - R5
     - medium
     - In phase 1 the Ccm2 units bridge the two sides, so the differential reset load is about 2.4 pF, and the reset switch adds a pole and a zero.
     - Cr band-limits the reset loop and the reset switch stays under 150 ohm.
     - Loop bench in the reset state with both sides broken at once, differential and common-mode injection. Open at fs_cold (39 deg against 45), where the first stage leaves saturation.
   * - R6
     - medium
     - At fs (fast PMOS, slow NMOS) and 1.35 V the first stage's output window is about 30 mV.
     - fs_cold is a locked corner. Pair body on vdd, wide second stage, and the higher VX tap as fallback.
     - Amplifier operating-point bench at every corner, rows amplifier_headroom (50 mV) and amplifier_gain (80 dB). Open: headroom is negative at fs_cold and ff_hot, and the residue error reaches 0.71% at fs_cold. The VX fallback is not built.
   * - R7
     - medium
     - A comparator strobing while ph1 is still on kicks charge into the sampling units, up to 1.7% of the residue at x = +-0.49 V.
     - The comparator clock is taken from the ph1 gate net.
     - Kick bench: x = +-0.49 V with the input comparators clocked and held precharged, the decisions coming from a second pair on a copy of the input. Row sampled_kick (0.1%). Open: 0.07% at tt but 0.22% at fs_cold and 0.14% at ff_hot, The cause is not found yet. In a scratch run at fs_cold the comparator clock crosses half supply 0.17 ns after ph1 has fallen to 0.4 V, so the strobe does not come ahead of the reset switches' turn-off.
   * - R8
     - medium
     - The run count and RELTOL = 1e-4 put the sign-off near 30 minutes with no margin.
     - 6 mismatch samples a corner, 2 for the model.
     - The CPU time of each bench at tt and the wall time of the whole run are recorded in the README.
   * - R9
     - not a fault
     - It was held that alterparam and reset draw new mismatch values.
     - None needed.
     - The comparator bench reads the ladder tap after every reset and fails if it moves. The model bench is not built yet.
   * - R10
     - high
     - Our ph2 waited only for the next stage's ph1 to fall, so the reset switches could pull our outputs towards VX while the next stage's comparators were still deciding on them.
     - New macro port next_ph2. ph2 falls only after the clock has risen and the next stage's ph2 has risen, or after a seven-cell timeout.
     - The residue bench's load is a real phases block whose ph2 drives next_ph2, and the next stage's decisions are checked against the ideal residue (row next_stage_decisions).
   * - R11
     - high
     - The residue was read after about 45 ns of amplification, not the specified 40 ns.
     - The residue bench times ph2 and the load's sampling instant in a short first pass, then sets the clock's low time so that the load samples 40 ns after ph2 rises.
     - Row amplify_time holds the longest amplification in the residue bench under 40.5 ns.
   * - R12
     - high
     - The reset noise held on Ccm1 and Ccm2 is missed when only the vg voltage is taken from .noise.
     - The phase-1 term is the total charge on vg, summed over every capacitor on it, divided by the sampling capacitance.
     - Noise bench, phase1_charge_uv next to the factor estimate phase1_factor_uv. Open with R1.
   * - R13
     - high
     - At fs_cold the mirror's diode sits at 0.57 V and the PMOS cascode has 64 mV across it against 126 mV of saturation voltage, so A0 falls to 45 dB and the residue error to 0.71%.
     - VX = 3·VREF/4 = 0.375 V (ladder tap, u3 and u4 on VREF in phase 2). The tail and every PMOS source were widened, the pair went to L = 0.75 um, and a native diode under the cascode bias resistor lifts vgc where the NMOS is slow.
     - Rows amplifier_headroom and amplifier_gain, met at the five corners (64.8 mV and 81.5 dB worst, both fs_cold, ota bench runs at commit c79035a). Open at the crossings fs, 1.35 V, 70 C (-21 mV, 68.4 dB) and ff, 1.35 V, 70 C (42 mV, 79.0 dB), listed as pending.
   * - R14
     - high
     - The noise bench gave 476 uV at tt and 70 C, led by the mirror in phase 2 and by XM9, the mirror and Rz in phase 1.
     - Cr is switched onto o1 instead of behind Rz, so it band-limits the second stage too, and the mirror is wide and short.
     - Noise bench, which prints each term and the three largest devices of each phase. Open: 368 to 503 uV (noise bench runs at commit c79035a). The lvt mirror in weak inversion has about twice the pair's gm, and a lower-gm mirror needs about 0.25 V more on x than fs_cold leaves.
   * - R15
     - high
     - The whole sign-off took 396 CPU-minutes, about 200 minutes on a 2-core machine.
     - TSTEP 0.25 ns, KLU, a faster wake-up clock and a shorter first pass in the residue bench, the next-stage load written once with lighter logic, and the extracted core's fingers merged back into multi-finger devices.
     - The residue bench wakes the stage at the real clock since commit 30607cf and takes 4.3 CPU-minutes at tt on the extracted core. Open: the whole run of commit 30607cf took 211 CPU-minutes (README, run D), over its 150 CPU-minute budget, listed as pending.
   * - R16
     - high
     - With en low the comparators' output latches hold their last state, and after a supply ramp they sit at mid-rail and draw about 35 uA each.
     - Each StrongARM takes amp_en, which opens the outp pull-up and pulls outp low, and dhi and dlo leave phases through and2 gates on amp_en.
     - Power-down bench entered from a running conversion (en falling in phase 2, d = +1 held), with no .ic. Row powerdown_decisions holds dhi and dlo under 100 mV (0.002 mV worst), and powerdown_current is 0.085 to 0.291 uA (bench runs at commit 8351598).
   * - R17
     - medium
     - The residue moved by 0.22% at fs_cold between comparators clocked and held precharged.
     - None in the circuit. The held run moved the comparator clock's load and the vx tap, which shifted ph1's edge. The kick bench now keeps the same clock load in both runs.
     - Row sampled_kick, 0.012 to 0.043% over the five corners on the extracted core (run D of the README, commit 30607cf). The kick bench holds the amplifiers in reset for their first 450 ns since that commit, as their start-up at sf_cold had rung into the measured conversions (3.3%).
   * - R18
     - low
     - next_ph2 toggled cells that amp_en did not gate, 0.1 uA of the 0.2 uA clock budget in power-down.
     - next_ph2 passes an and2 with amp_en ahead of any other cell.
     - Row powerdown_clock, 0.069 to 0.083 uA (bench runs at commit 8351598).
   * - R19
     - low
     - The decision bench's inputs were about 3 to 11 mV inside the comparators' own thresholds, so the timeout path was never reached.
     - The deck bisects each comparator's threshold first and then steps 0.1 mV either side of it.
     - Row phase2_timeout, 2.6 to 9.4 ns (decision bench runs at commit d71dbd1).
   * - R20
     - high
     - A larger Cc at the same closed-loop bandwidth needs 1.5 to 2 times the tail current, which breaks the power row.
     - Cc stays at 2 pF, and each amplifier is held to 700 uA at tt by an own row (amplifier_current).
     - Row amplifier_current, 638 uA at tt, and active_power, 1.97 mW on the extracted core at tt (residue bench run at commit aa21d21).
   * - R21
     - high
     - An lvt mirror at half the pair's gm/Id raises the diode by 0.14 to 0.34 V, which fs_cold cannot take.
     - A native mirror was tried and dropped. nfet_03v3_nvt is a depletion device in this kit (Vth -0.09 to -0.29 V), and in the low-voltage cascode mirror its gates would sit above its drains, so it cannot be saturated. The only native device is the diode under the cascode bias resistor.
     - Ota bench run with a native mirror on a copy of commit 0e4a112 (x at 0 V at four corners). The noise row stays open (R14).
   * - R22
     - high, in part wrong
     - The first cut's noise bench added an analytic kT/C on top of the charge term, which already holds the switches' sampled noise.
     - No analytic term. The charge method gets a known-answer circuit, one unit between two closed switches, and a copy with resistors.
     - Row noise_known_answer. Open: 0.83 to 0.87 with the switches and 0.99 with resistors, so the kit's on-switch noise model reads low and the switches' share is about 8% low in amplitude.
   * - R23
     - high
     - What the reset leaves of a large residue on vg is sampled into the next, smaller residue.
     - The residue bench converts 0, +0.49, -0.2, -0.6 (over range), +0.2, +0.3, -0.3, +0.05 and -0.05 V, so every decision region gives residues near 0.1 V of both signs and each large residue is followed by a small one, and prints the differential vg at each clock falling edge as a share of the previous residue.
     - Row reset_settling. Open: 0.111% at sf_cold and 0.059% at fs_cold on the extracted core with the new inputs (bench runs of commit 1744258), see R28.
   * - R24
     - medium
     - The model's noise parameter sums the copy's vg noise in reset and its output noise in phase 2 through the MIM units alone, without the vg parasitics, the amplifier's input capacitance or the charge factor of the noise bench, so it reads lower than the noise bench.
     - The model bench runs the noise bench's deck at its own corner and takes that bench's estimate as the model's noise, with the drawn core's wire on vg and the outputs, the charge factor and the switches at full kT/C.
     - Rows pipeline_sndr and model_agreement. Closed: 382 and 388 uV and 56.35 to 56.52 dB at ss_hot with two draws (bench run uncommitted on top of commit 7cea2c6), and 330 to 496 uV and 54.64 to 57.29 dB at the five corners without mismatch (`make pipeline-corners` of commit b6e90df).
   * - R25
     - medium
     - en is asynchronous to clk. A rise within 1 ns of a clock edge, or a low pulse shorter than half a period, is not timed, and the first edge may be missed or the flops released too early.
     - The flow times en for recovery from 1 ns before the edge and for removal from 50 ns after it. The datasheet gives both as operating conditions.
     - Rows flow_setup and flow_hold (0.93 ns recovery slack, 47.9 ns removal slack, flow bench of commit 7e0d4c4). The logic bench drives en 1 ns before and after edges.
   * - R26
     - low
     - amp_en rises during the clock's high phase, so the first clock pulse that the phase generator passes is shortened by the sequencer's delay.
     - None. The first residue after ready is the one judged, and it comes two periods later.
     - Wake bench, every corner (wake error 0.0013% at worst, run D).
   * - R27
     - low
     - The PDK has its 1.35 V slow library only at -40 C, outside the 0 to 70 C range, and the flow has one set of extraction rules for both corners.
     - The flow times ss_n40C_1v35 and ff_n40C_1v65, which bracket the supply, with a 5% derate. The clock period is 100 ns and the sequencer holds a three-bit counter, so the temperature is not expected to matter, but no 0 to 70 C library was timed.
     - Rows flow_setup and flow_hold.
   * - R28
     - high
     - The reset does not settle at sf_cold. Each vg jumps by about 60 mV at the start of phase 1 and rings at 25 to 35 MHz, leaving 0.3 to 0.5 mV of vgp - vgn at the sampling instant without mismatch (reset_settling 0.242%) and up to 1.5 mV with it (residue 2.05%). The NMOS-referenced bias gives 13 uA at sf_cold.
     - The bias is a beta multiplier on two pfet_01v8_lvt at the pair's L and density, and the tail's diode closes through a copy of the pair, so the pair's gm rises from 1.25 to 1.45 mS at sf_cold. Cr sits behind about 430 ohm, which puts the Cr branch's zero near the second pole and adds 4 to 10 degrees of reset margin. The 4 ns target for Cr,tot/gm1 is not reached (4.93 ns at sf_cold, 5.00 ns at ss_hot), for the reason given in the design notes.
     - Rows reset_settling and residue. Open: on the old inputs the extracted core gave 0.057% at sf_cold. The new inputs (R23 below, and a 0.1 V residue after the over-range input) give 0.030 to 0.048% at tt, ss_hot and ff_hot and 0.059% and 0.111% at fs_cold and sf_cold (bench runs of commit 1744258, extracted core). The floor at sf_cold, Cr,tot/gm1 under about 3.7 ns, and three recorded attempts are in the design notes.
   * - R29
     - high
     - XM10 hangs on the tail's line, and each output also runs beside its own ibias line (30 fF in the extraction of commit bed851b), so the output's swing kicks the two tails' lines in opposite directions.
     - XM10 has a bias line of its own (XMQS, XMQN, XMQK, XMPB2) behind about 40 kohm, and the tail's lines run on their own channel tracks under a vdd shield. Each output's coupling to its tail line is 0 in the extraction. XM10 and XMPB2 sit behind a header of their own (XMHDRO), since the kick that XM10's own gate-drain wiring (30 fF) puts on pbf changed XM10's current and, through the shared header, vdda, which the tail's line follows.
     - Row bias_kick on the residue bench's bias_kick_mv. Met: 0.005 to 0.038 mV on the extracted core over the five corners with three mismatch draws each (bench runs of commit c8cb94d), against 0.17 to 0.42 mV before.
   * - R30
     - high
     - The noise row has no floor to stand against.
     - To be taken with the noise work on the amplifier that the reset work leaves.
     - Noise bench, which prints gm1, alpha, Cc, Cr,tot, beta_d and F and the first-order floor of each term (258 to 340 uV), and three levers in the design notes (a bleed, a wider pair, an output band limit), none kept. Closed with the row pending at 381 to 514 uV (run G).
   * - R31
     - medium
     - The noise bench estimates on the schematic core, without the drawn core's wire capacitance on vg and the outputs.
     - scripts/wire_caps.py reads the wire capacitance of named nets and pairs from the extraction. The noise deck is to take it at run time.
     - Noise bench, which reads the extraction's wire on vgp, vgn, voutp and voutn when it runs (183, 186, 678 and 674 fF) and prints it. Closed (run G).
   * - R32
     - medium
     - The kit's on-switch noise is 0.82 to 0.87 of kT/C, so the switches' share reads low.
     - The switches' term divided by the measured ratio, and an own row on the resistor copy.
     - Noise bench, which divides the switches' share by known_ratio, and row noise_resistor_known_answer, met at 0.991 (run G). Row noise_known_answer stays on the pending list. Closed.
   * - R33
     - medium
     - No planted circuit fault is judged in CI on a figure of the model.
     - A short own model row at tt and a fault aimed at it (R39).
     - Row model_short_agreement and fault cr_switched_in_amplification (Cr switched in during phase 2), which the model cannot follow. Closed: 0.166 mV rms without the fault and 152 mV with it (model_short bench runs at tt, uncommitted on top of commit 7cea2c6). The decoder fault stays on function_tt.
   * - R34
     - low
     - The array sat at one end of a 1136 by 159 um strip, with each output carrying 0.6 pF of wire and each vg 0.19 pF.
     - The array sits between the two amplifiers, each amplifier runs outward from its input pair to its compensation beside its second stage, and the vg lines are short. A replica of each reset switch's wiring from the other feedback net balances the coupling that the reset switch adds in parallel with Ccm1.
     - DRC, LVS and core_function (signoff/core.toml). Closed: 1303.5 by 145 um, vgp and vgn 183 and 186 fF, voutp and voutn 559 and 555 fF, core_function 0.11 to 0.31% with the residue bench's order of inputs (design notes).
   * - R35
     - high
     - The noise floor was taken with gamma = 0.5, F = 1.8 and beta 0.21; with the drawn core's vg and gamma = 0.65 it is near 230 uV at fs_cold.
     - The floor goes in the design notes with the design's own figures.
     - Noise bench and design notes (floors by corner at commit 423eb6e). Closed: the bench's own floor at fs_cold is 340 uV, and 206 uV even with alpha = 0.
   * - R36
     - high
     - A decoupling capacitor that holds ibias to 0.1 mV must be about 75 pF, which the bias current cannot charge within the wake-up.
     - No decoupling capacitor. XM10 on its own line, the tail's lines away from the outputs.
     - Wake rows at every corner (run E) and the bias_kick row, see R29.
   * - R37
     - high
     - Raising Cr,tot for noise slows the reset, and paying with current breaks the power and headroom rows.
     - Cr,tot stays at 6.4 pF and the pair's gm is held by the bias. A band limit switched in late in phase 1 was tried on the loop bench and left 3 to 12 degrees of reset margin without Cr, so none is added.
     - Rows reset_settling and residue, loop bench margins (55.6 to 59.5 degrees for the reset on the extracted core).
   * - R38
     - medium
     - A bleed of two thirds of the pair's current cuts a cascode off at every reset.
     - No bleed is built. At most half, if one is tried for noise.
     - A bleed of half the pair's current was tried (design notes, "Amplifier noise, levers that keep the reset"). It halved alpha but left the noise at 515 uV at fs_cold and the headroom at 46 mV at ff_hot, so no bleed is built. Closed.
   * - R39
     - medium
     - A fault on model_agreement reruns four model benches, about 20 CPU-minutes.
     - An own model row at tt on a short ramp.
     - Bench model_short, the model bench on its first six conversions with no noise run and no pipeline, at tt without mismatch, since signoff takes samples only from 2 up. Closed, but one run takes 319 s of CPU against 472 s for a model bench run at tt, side by side on commit b6e90df, most of it in the wake-up before the first conversion (design notes, "Short model row and the fault aimed at it").
   * - R40
     - high
     - A full-scale first residue after wake-up read 0.76% off at ss, 1.35 V, 0 C: XM10's gate line still settled through XRPB.
     - XRPB bypassed until ready rises.
     - Wake bench at ±0.5 and +0.3 V, every corner, and row wake_error_slow_cold. Closed.
