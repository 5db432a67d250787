# Design notes

Each entry is a failure met while building the stage, with its cause and the fix. Each entry names its run, and its figures are from the schematic unless it names the extracted core. Run A is the first cut's whole signoff run on commit 4fbad96, run D the whole run of commit 30607cf, the CI run is `.ci/run` on a clean clone of commit dddea99, a bench run is `signoff sim` of the named bench with `--samples 0`, and a scratch run is a copy of a deck run by hand in ngspice outside the project. Run E is the whole `signoff run signoff/residue_stage.toml -j 6` of merge commit cdfdeec, and run C `.ci/run` on a clean clone of commit a81d913.

## Amplifier

**Current mirrors on pfet_01v8 at L = 0.15 um copied badly.** The short plain PMOS has a large output conductance and a high threshold, so the tail and second-stage currents came out far from the diode's. Every PMOS current source is now a pfet_01v8_lvt at L = 1 um on an internal supply (vdda), behind a wide plain pfet_01v8 header that opens in power-down. No lvt device then has the supply across it when the amplifier is off.

**Plain pfet_01v8 at long channel barely conducts.** At L = 2 um and Vsg = 1 V a W = 4 um device carried about 0.17 uA at tt (scratch run of one device). Analog PMOS devices use the lvt flavour.

**Cascode gain.** The first cut of the telescopic stage had cascodes in moderate inversion with little gm/gds to spare, and the DC gain came out well short. The cascodes were widened into weak inversion (W = 600 um, L = 1 um).

**Phase margin with the nulling resistor.** With Rz near 380 ohm the zero sat below the second pole and the margin was low. Rz was raised to about 640 ohm (res_high_po, W = 2 um, L = 2.5 um), judged in scratch runs of the amplifier's AC bench.

**Slew-limited second stage.** In the residue bench run at tt the residue for x = +-0.45 V came out 0.87% low, and the output overshot to 0.94 V before settling. The class-A pull-up (XM10) gave only 150 uA, while a rising output has to charge about 4 pF including Cc, so the output slewed at about 37 V/us and the first stage saturated meanwhile. XM10 was doubled to 300 uA. The same bench run then gave 0.087% at tt, and active power rose from 1.49 mW to 1.94 mW.

**Residue error at the corners, three attempts.** With the stronger pull-up the residue bench run at the four other corners gave, with tt from the run above, 0.087% at tt, 0.34% at ss_hot, 0.42% at sf_cold, 0.71% at fs_cold and 0.65% at ff_hot. The misses at fs_cold and ff_hot are gain errors, and the residues at ss_hot and sf_cold carry about 0.3% of the previous residue with the opposite sign, which is settling of the next stage's sampling charge. Two further amplifiers were run over the five corners as residue bench runs in a scratch copy of the project. A second stage three times wider (XM9, W = 720 um) with the pair at L = 0.75 um raised the DC gain at every corner and gave 0.16%, 0.59%, 0.66%, 0.40% and 0.06%. Adding a 400 uA tail to that gave 0.16%, 0.49%, 0.52%, 1.22% and 0.06%, with 2.21 mW at tt and the reset margin down to 34 degrees at fs_cold. Neither is better at its worst corner, so the stage keeps the first amplifier and the function row stays open at fs_cold and ff_hot.

**Amplifier noise.** The noise bench gives 420 to 521 uV at 70 C against 200 uV (run A and the CI run). In scratch runs of the noise deck, at tt 57% of the amplification-phase noise comes from the NMOS mirror (XM7, XM8), which runs in weak inversion with more gm than the input pair, and 15% from the second stage. The phase-1 term hardly moves with Cr, because most of its power lies between 100 and 200 MHz, above the reset crossover, and it follows Rz, which sits in series with Cr. In scratch copies a long, narrow mirror (W = 50 um, L = 4 um) halved the amplification term but pushed the first stage out of saturation, and Cc = 3 pF gave 205 uV for that term alone. This needs a lower-noise first stage within the headroom and is still open.

**DC gain at the fast-PMOS corner.** In bench runs of the loop bench, made before the pull-up change, the low-frequency loop gain is 78 dB at tt but 57 dB at fs_cold and 63 dB at ff_hot, because the PMOS cascode (XM3, XM4) leaves saturation at fs_cold and the pair (XM1) at ff_hot. With VX at 0.375 V and the re-centred bias both corners have 80 dB or more (see below).

**Native mirror has no operating point.** In this kit nfet_03v3_nvt is a depletion device (Vth of -0.09 to -0.29 V over the five corners). At W = 40 um, L = 0.5 um and 150 uA its diode sits at 0.03 to 0.07 V while its saturation voltage is 0.11 to 0.19 V (scratch run of one device). In the low-voltage cascode mirror the gates sit on x, above the mirror's drains, so a native mirror would need its drain below its gate and still be saturated, which it cannot. An ota bench run on a copy of commit 0e4a112 with XM7 and XM8 native put x at 0 V at four of the five corners. The mirror stays nfet_01v8_lvt, made wide and short (W = 400 um, L = 0.5 um) to keep x low at fs.

**Cascode bias from I times R.** With VX at 0.375 V the PMOS cascodes left saturation at fs_cold (-91 mV) and ff_hot (-38 mV), and the tail had 47 mV at sf_cold (ota bench, inputs at 0.375 V, real bias). Raising XRR alone could not serve both fs_cold and ff_hot, because vgc follows the bias current, which is 22 uA at fs_cold and 29 uA at ff_hot. A native diode (XMRN) now sits under XRR, so vgc rises where the NMOS is slow, which is exactly where x and o1 sit high. vgc runs from 45 mV (sf_cold) to 160 mV (fs_cold). The tail and every PMOS source were widened four times for the top margin at sf_cold, the pair went to L = 0.75 um for a higher Vsg at fs, and XM9 to W = 1080 um so that its lower Vgs keeps o1 under d2.

**Gain read through a loaded output.** The ota bench closed its DC loop with a 1 kH inductor and read the gain at 1 Hz, where the inductor is 6.3 kohm across an output of about 7 kohm. The gain read 3.5 dB low (76.4 dB instead of 80.0 dB at fs_cold, commit d70490c). The inductor is now 1 GH.

**Reset capacitor behind Rz.** With Cr switched in from nz, raising it from 4.4 pF to 6 pF moved the reset crossover at fs_cold from 75 MHz to 77 MHz and the reset margin stayed at 43 to 45 degrees (loop bench runs). Above the Rz zero the compensation looks resistive, so Cr neither set the crossover nor filtered the second stage's noise. XMCR now connects Cr to o1. Its on-resistance (about 150 ohm at W = 8 um) replaces the nulling resistor, since at W = 20 um the right-half-plane zero left 41 degrees at tt and at W = 4 um the margin fell to 21 degrees at fs_cold. The mirror at L = 1 um added a pole that left 43 degrees at ff_hot, and at L = 0.5 um the reset margin is 47 to 58 degrees (loop bench runs of commit c79035a).

**Loop bench output shift.** The loop bench shifted vout 0.15 V above vg to sit near 0.4 V, which with VX at 0.375 V put it at 0.525 V and failed the bench's operating-point check. The shift is now 25 mV.

**Bias current spread.** The beta multiplier gives 13.2 uA at sf_cold and 28.8 uA at ff_hot against 19.5 uA at tt, so one amplifier draws 401 uA at sf_cold and 973 uA at ff_hot (638 uA at tt, ota bench). Only tt counts for the power rows, but the low current sets the slowest settling at sf_cold.

**fs_hot crossing.** The ota bench at fs, 1.35 V and 70 C (`--corner fs_cold --at temp=70`, commit c79035a) gives a headroom of -21 mV (XM3, XM4) and A0 = 68.4 dB. The first cut gave -167 mV and 34 dB there. Hot lowers the pair's Vsg more than it lowers x and o1, so the window is about 70 mV short. This crossing is not met.

**Known answer of the charge method.** One unit between two closed lvt switches gives 0.81 to 0.86 of kT/C in the noise bench (every corner, commit c79035a), while the same unit between plain resistors gives 0.99. The integration is therefore right and the kit's noise model of an on-switch is low by about 15% in power. The switches' share of the phase-1 term (110 to 137 uV) is then about 8% low in amplitude, and the row noise_known_answer is missed for this reason.

**Residue with the re-centred amplifier.** The residue bench (commit c79035a) gives 0.116% at tt and 0.445% at fs_cold, against 0.087% and 0.71% for the first cut, and 1.98 mW at tt. A copy of commit 7b62886 gave 0.236% at sf_cold. At fs_cold the differential output is flat to within 0.01% over the last 10 ns of phase 2 and sits 0.12 to 0.19% above the ideal residue, and it then steps by another 0.2 to 0.25% within 2 ns of the load's sampling instant (0.1 to 0.14% at tt). The step coincides with the next stage's switches opening, so it is not the amplifier's settling, and its cause was not traced further.

**Amplifier noise, three attempts.** Each figure is the noise bench at tt and 70 C.

| Attempt | Input | Phase 2 | Phase 1 charge | Result |
|---|---|---|---|---|
| Re-centred amplifier, commit 0e4a112 | 553 uV | 241 uV | 497 uV | headroom and gain met |
| Tail 400 uA, pull-up 200 uA, Cc = 3 pF | 530 uV | 212 uV | 486 uV | pair margin 50 mV at fs_cold |
| Native mirror | not measured | | | no operating point, see above |
| Cr onto o1, short mirror, commit c79035a | 418 uV | 237 uV | 344 uV | kept |

Over the corners the kept amplifier gives 368 to 503 uV (fs_cold worst). In phase 2 the pair alone makes about 97 uV at Cc = 2 pF, and the lvt mirror in weak inversion has about twice the pair's gm (3.5 mS against 1.85 mS), so it leads both phases (89 uV a device in phase 2, 105 uV in phase 1), followed by XM9 (110 uV a side in phase 1). The mirror's share can only fall with a lower gm at the same current, which needs strong inversion and about 0.25 V more on x, and a scratch run with W = 60 um and L = 4 um put the headroom at -180 mV at fs_cold. The noise row stays open.

**Reset ringing at sf_cold, three attempts.** The residue bench on commit a017c49 gives the figures below. At sf_cold the reset loop rings at about 33 MHz and decays only about fivefold every half period, so 50 ns after a 0.48 V residue vg still swings by about 1 mV and the clock falls at whatever point of the ring it has reached (-328 uV there). The following x = 0.1 conversion then reads 0.8% high, because the phase-2 loop (15.6 MHz) also has not finished and both errors add. At fs_cold the reset is faster (62 MHz) but rings at 83 MHz and decays only 2.5-fold every half period, since XMCR, a slow NMOS there, leaves Cr partly off o1. Each attempt below ran on a copy of commit a017c49 with only the change named.

| Attempt | Loop bench, worst margins | Residue bench: error_pct and reset_error_pct at sf_cold, fs_cold, tt |
|---|---|---|
| Kept (commit a017c49) | diff 68.5, cm 53.9, reset 46.8 deg | 0.796 / 0.069, 0.461 / 0.058, 0.136 / 0.012 |
| Bias core resized (ota bench only) | not run | not run |
| Cc = 1.5 pF, Rz about 640 or 870 ohm | cm 42.4 to 43.7, reset 41.3 to 42.8 deg | not run |
| Cc = 1.75 pF, Rz about 1.1 kohm | diff 67.1, cm 51.0, reset 46.4 deg | 0.907 / 0.095, 0.405 / 0.031, 0.186 / 0.006 |
| As above with XMCR W = 10 um and XRS L = 11.6 um | diff 67.6, cm 51.6, reset 45.5 deg | 1.183 / 0.141, 0.377 / 0.004, 0.229 / 0.012 |

The bias attempt tried to move current toward sf_cold. With the core and output devices of the beta multiplier at W/L = 10 the current at sf_cold fell to 0.60 of tt, against 0.68 now, and at W/L = 1/8 (W = 0.5 um, L = 4 um) sf_cold rose to 0.80 of tt but ss_hot fell to 0.57 and fs_cold to 0.75. The spread only moves between corners. Below 1.5 pF for Cc the common-mode loop, which crosses at about twice the differential one, loses its margin first. A larger Rz brings back 1 to 2 degrees. Widening XMCR pulls Cr back in at fs_cold (reset margin 57 degrees there) but takes the reset margin at ff_hot under 45 degrees at W = 10 um in the stage without the bias change. Every faster variant fixed fs_cold and made sf_cold worse, because the end of phase 1 moved to a worse point of the reset ring, so the amplifier is kept as on commit a017c49. Meeting both rows at sf_cold needs the reset loop about 1.5 times faster there with the ff_hot margin kept, which asks for a bias current that tracks the PMOS pair over the corners rather than a compensation change.

**Bias referenced to the pair, and the tail's copy at sf_cold.** The beta multiplier is now built on two pfet_01v8_lvt at the pair's L (0.75 um) and, at tt, the pair's current density (XMPR, W = 13.33 um at 10 uA, and XMPK, four times wider, with its body on its own source above a res_high_po of about 11 kohm). Its NMOS mirror and the two 20 uA sinks are plain nfet_01v8 at L = 2 um, so no lvt device holds the supply in power-down. The reference device's gm times R stays at 1.14 to 1.25 over the corners (scratch run of the bias alone), so the pair's gm follows 1/R, which the passives corner moves by 12% either way. The current itself hardly moved, because both cores sit near weak inversion, where the current goes as temperature over R whichever device sets it. The pair's gm at sf_cold was lost mostly in the tail's mirror: the tail had 0.19 V across it there and copied 12.7 times the bias current instead of 15. The bias diode XMPB now closes through a copy of the pair at its density (XMPBP, gate on inp), so it sits at the tail's Vds, and the tail copies 14.96 to 15.03 times at every corner but ff_hot (15.44, where XMPBP is in triode and XMPB is an ordinary diode again). Figures from the ota bench, which now prints pair_gm_ms and reset_tau_ns (Cc plus Cr read from the instances at each corner, over XM1's gm), schematic, before on commit bed851b and after on commit 9561d34:

| Corner | Bias current, before and after | Pair gm, mS | Cc + Cr, pF | reset_tau_ns | Supply, uA |
|---|---|---|---|---|---|
| tt | 19.50, 19.53 uA | 1.714, 1.755 | 6.39 | 3.73, 3.64 | 638, 655 |
| ss_hot | 17.67, 16.58 uA | 1.427, 1.431 | 7.15 | 5.01, 5.00 | 563, 551 |
| sf_cold | 13.21, 13.63 uA | 1.248, 1.451 | 7.15 | 5.73, 4.93 | 401, 467 |
| fs_cold | 22.21, 22.48 uA | 1.813, 1.860 | 5.66 | 3.12, 3.04 | 720, 738 |
| ff_hot | 28.80, 28.36 uA | 2.103, 2.093 | 5.66 | 2.69, 2.70 | 973, 976 |

**Reset ringing on the second pole, three attempts.** Each attempt kept the new bias and the second stage's own line (below), and the figures are residue bench runs at sf_cold on the schematic core, with loop bench margins on the schematic core.

| Attempt | Reset margin, worst | error_pct, reset_error_pct at sf_cold |
|---|---|---|
| Before (commit bed851b) | 47.0 deg at ff_hot (extracted core) | 0.740, 0.083 |
| New bias, Cr = 4.4 pF behind XMCR alone | 46.3 deg at ff_hot | 0.954, 0.162 |
| Cr = 3.4 pF, XMCR W = 8 um | 39.5 deg at ff_hot | 0.192, 0.306 |
| Cr = 4.4 pF behind XRCR (about 430 ohm) and XMCR W = 16 um (commit 9561d34) | 56.4 deg at ff_hot | 0.148, 0.006 |

A copy of the residue deck that wrote vg, the outputs and every bias line (second attempt) showed why the faster bias alone made it worse. At the start of phase 1 vgp - vgn steps to 150 mV and rings at 38 MHz, losing only 5.7 times every half period, an envelope time constant of 7.5 ns, and 0.6 mV is left at the sampling instant. For two poles with a margin near 50 degrees the decay rate is half the second pole, whatever gm1/Cr,tot is, so a higher gm1 or a smaller Cr only moved the ring's phase at the sampling instant and cut the damping. The second pole is low because o1 carries XM9's gate (W = 1080 um). The series resistor puts the Cr branch's zero near that pole, which raises the reset margin by 4 to 10 degrees (loop bench: 57.5 to 59.5 degrees at tt, ss_hot and sf_cold, 56.0 and 55.6 at fs_cold and ff_hot, extracted core), and the reset now settles within a few nanoseconds of its first overshoot. XMCR's own Ron could not be that resistor: at W = 5 um it gave 42.8 degrees at ff_hot but 26.1 degrees at fs_cold, where the slow NMOS doubles it, so XMCR is now wide and the poly sets the value. Cr switched in only for the end of phase 1 was tried on the loop bench first: without Cr the reset margin is 3 to 12 degrees at every corner, so the large step cannot be taken on Cc alone. Narrower cascodes (XM3, XM4 at W = 400 um with their replica) raised the reset margin by 2.5 degrees but left 36.7 mV of headroom and 79.6 dB of gain at fs_cold.

**Reset time constant target missed.** reset_tau_ns is 4.93 ns at sf_cold and 5.00 ns at ss_hot against the 4 ns aimed at, so the ota bench's figure has no row of its own. With the pair's gm held to 1/R, Cr,tot/gm1 goes as the product of the MIM and res_high_po corners, both high at sf_cold and ss_hot (1.12 and 1.12 over tt), so 4 ns there needs 3.2 ns at tt. Cr = 3.4 pF behind the same resistor (reset_tau_ns 4.14 at sf_cold) kept 47.6 degrees at ff_hot but left 0.046% of reset error at sf_cold, eight times the kept design's, and a pair gm 23% higher needs about 90 uA more tail at tt, which takes the amplifier over its 700 uA row (655 uA now) and eats the 59 mV left at the top of the stack at sf_cold. The target was set for the reset's settling, and reset_settling is met with a tenth of its limit on the schematic (above), so Cr stays at 4.4 pF.

**Second stage on its own bias line.** XM10's gate no longer shares ibias with the tail. A 10 uA PMOS copy from ibias (XMQS) feeds a plain NMOS diode (XMQN), whose copy (XMQK) pulls 10 uA from a PMOS diode of XM10's own (XMPB2, W = 16 um, so XM10 carries 30 times). nq goes to vss and pb2 to vdd in power-down. In the first noise bench run with this line, XMQK and XMQN each put about 65 uV into the phase-1 noise at tt (the line's noise reaches the output 30 times larger), which took the total from 414 to 459 uV. XM10's gate is now fed through about 20 kohm of res_high_po (XRPB), which with XM10's own gate capacitance filters above about 3 MHz, and no decoupling capacitor is added. The residue bench's probe copy on the extracted core at sf_cold (commit 9561d34) gives, at the sampling instants, 0.04 to 0.26 mV between ibias1 and ibias2 (0.3 to 0.7 mV before), up to 2.2 mV between the two amplifiers' XM10 gates and 2.3 mV between their vbn lines.

**Bias start-up after a supply ramp.** With the plain NMOS mirror and the old start-up devices, the start bench gave 540 ns at sf_cold from a supply ramp (bench run of commit 9561d34). The lvt XMS2 pulled start low once ngate reached 0.45 V, before the plain mirror conducted, and the narrow XMS1 then fed too little current for the core to leave the zero state. XMS2 is now a plain nfet_01v8, so start is held until ngate is near its running level, and XMS1 is W = 2 um. The start bench gives 78 to 111 ns (fs_cold worst, from the ramp), against 144.5 ns before.

**Power-down leakage of the bias core.** The power-down bench (schematic, commit 8df39c8) gives 0.09 to 0.44 uA, highest at fs_cold (against 0.29 uA on commit bed851b). In power-down XMPK holds the supply at Vgs = 0 and leaks 0.23 uA there (scratch run of the bias alone at fs, 1.65 V and 70 C), since it is much wider than the old core's PMOS. A plain nfet_01v8 in its drain left it too little gate drive at 1.35 V (one amplifier then drew 63 uA at fs_cold and 164 uA at ss_hot, against 738 and 551 uA, ota bench), and a plain PMOS header on the resistor added its own resistance to R and slowed the start from enable to 203.5 ns at sf_cold, so neither is kept and the row is met with the leak.

**Noise with the new amplifier.** The noise bench at 70 C (schematic, five corners) gives 431, 388, 383, 509 and 491 uV at tt, ss_hot, sf_cold, fs_cold and ff_hot, against 414, 372, 365, 498 and 473 uV on commit bed851b. The increase is in phase 1 (313 to 336 uV at tt): XRCR adds about 48 uV and XM9 rises from 109 to 121 uV a side, since Cr behind a resistor filters XM9 less above the zero. The phase-2 term is unchanged (235 uV at tt).


**Stage figures with the new bias and reset damping.** Residue bench runs without mismatch of commit 9561d34 (the start-up and power-down changes of commit 8df39c8 leave the running circuit as it is), on the core's schematic and on its extraction regenerated from that commit (`make layout extracted`, which passes `signoff run signoff/core.toml --only drc,lvs`), with loop bench margins on the extraction and ota bench figures on the schematic:

| Corner | error_pct, schematic | reset_error_pct, schematic | error_pct, extracted | reset_error_pct, extracted | Margins diff, cm, reset (deg) | Headroom, gain |
|---|---|---|---|---|---|---|
| tt | 0.127 | 0.0071 | 0.186 | 0.026 | 69.4, 56.3, 57.5 | 136 mV, 89.8 dB |
| ss_hot | 0.240 | 0.0185 | 0.370 | 0.039 | 70.2, 58.0, 58.8 | 140 mV, 88.9 dB |
| sf_cold | 0.148 | 0.0057 | 0.267 | 0.059 | 70.6, 58.3, 59.5 | 59 mV, 92.0 dB |
| fs_cold | 0.391 | 0.0021 | 0.066 | 0.038 | 69.8, 56.8, 56.0 | 60 mV, 81.5 dB |
| ff_hot | 0.058 | 0.0055 | 0.384 | 0.017 | 69.1, 55.7, 55.6 | 84 mV, 82.6 dB |

Active power at tt is 2.03 mW (1.98 mW before) and one amplifier draws 655 uA there. On commit bed851b the extracted core gave 0.242% of reset error and the schematic 0.083% at sf_cold. The kick bench gives 0.010 to 0.031% (sf_cold worst), the start bench 111 ns at worst, the wake bench 0.020% at worst (ss_hot) with the first residue at 800 ns, and the power-down bench 0.44 uA, 0.078 uA between clock running and stopped, and under 1 uV on dhi and dlo (all schematic, commit 8df39c8).

**Reset error on the extracted core at sf_cold.** The one miss without mismatch is reset_error_pct at sf_cold on the extraction, 0.059% after the -0.2 V residue. A copy of the residue deck that wrote the bias lines shows two parts. The bench takes the first conversion after ready as its reference, and at that instant (670 ns) XM10's gate line is still 2.5 mV above its final level and ibias 0.3 mV, so the reference vg sits 68 uV below the steady zero-input value; measured against the steady value (the second zero-input conversion) the worst share is 0.038%. The rest follows the two vbn lines, which differ by 95 mV early in phase 1 and still by 2.5 mV at the sampling instant, and XM10's gate lines, 1.3 mV apart there. Two variants were run on the regenerated extraction at sf_cold: XRPB halved to about 10 kohm gave 0.063%, and with XM10's line also at 20 uA (XMQK W = 8 um, XMPB2 W = 32 um) 0.047%, for 9 uA more at tt and 438 uV of noise at tt against 431 uV. Neither is kept, since the figure follows the drawn coupling, which the core's layout is being redrawn for, and the second costs noise.

**Residue with mismatch at sf_cold and fs_cold.** `signoff sim signoff/residue_stage.toml residue --corner sf_cold,fs_cold --samples 6` on commit 8df39c8 (extracted core, the CI seed) gives 0.036 to 0.143% at fs_cold and 0.088 to 0.556% at sf_cold, where draw 4 misses (0.21, 0.16, 0.09, 0.56, 0.24 and 0.25% for draws 1 to 6). On commit bed851b six of those 30 draws missed, up to 2.05% at sf_cold. In draw 4 the reset leaves 425 uV on vg after the +0.48 V residue and 358 uV after the -0.48 V one (0.089% and 0.075%), and the following 0.2 V residues read 0.55% and 0.41% large, while its zero-input conversions move from -3.62 to -4.06 mV over the run. The mismatch thus enlarges the same two parts seen without it, the lines still settling after wake-up and the vbn and XM10 gate lines' slow tails after each large residue. The residue row at ss_hot, tt and ff_hot with mismatch was not run for this change.

**Reset memory on the drawn core with the new inputs.** The residue bench's new inputs judge residues of 0.1 V right after residues of 0.48 V and after the over-range input (-0.7 V), so what the reset leaves of the previous residue on vg now sets the figure. On the extracted core (merge commit cdfdeec, `signoff run signoff/residue_stage.toml -j 6`, run E) error_pct was 0.74% at tt and 2.96% at sf_cold, reset_error_pct 0.065% and 0.148%, and bias_kick_mv 0.27 and 0.46 mV, against 0.164%, 0.215%, 0.013 to 0.018% and 0.06 to 0.09 mV on the schematic core. At sf_cold the reset after the over-range input starts from -437 mV of differential vg, slews for about 10 ns at about 21 V/us a side, overshoots to +108 mV and leaves +1.04 mV at the sampling instant (bench waveforms of run E). Copies of the sf_cold deck of commit cdfdeec with chosen C elements of the extraction taken out showed where the drawn core adds its share:

| C elements taken out | error_pct | reset_error_pct | bias_kick_mv |
|---|---|---|---|
| none (run E) | 2.96 | 0.148 | 0.46 |
| every coupling of an amplifier's inner net, except to vdd and vss | 0.99 | 0.061 | 0.09 |
| inner nets to vgp, vgn, voutp, voutn, fbp, fbn, vx, ibias1, ibias2 | 1.64 | 0.094 | 0.09 |
| inner nets among themselves | 2.41 | 0.127 | 0.47 |
| voutp and voutn to XM10's gate line (pbf), 30 fF each | 2.04 | 0.112 | 0.10 |
| tail to ibias (30 fF each) | 2.74 | 0.138 | 0.44 |
| every coupling of ibias1 and ibias2 to inner nets | 2.69 | 0.136 | 0.45 |
| vg to tail, d1 and d2 (27 fF a side) | 2.81 | 0.142 | 0.46 |
| vgc and vbn to anything but the rails | 2.73 | 0.142 | 0.47 |
| o1 to anything but the rails | 2.81 | 0.142 | 0.46 |

No one coupling carries it except XM10's gate-drain wiring, which alone accounts for the bias-line figure: the output's swing kicks pbf, and pbf reaches ibias through vdda (32 fF and 38 fF). The rest is spread over the amplifiers' many-finger devices, whose gate and drain columns run side by side.

**Bias lines, three attempts.** Each attempt is a bench run of the residue bench at tt and sf_cold on the extracted core, against run E.

| Attempt | error_pct tt, sf_cold | reset_error_pct tt, sf_cold | bias_kick_mv tt, sf_cold |
|---|---|---|---|
| Run E, XRPB about 20 kohm | 0.74, 2.96 | 0.066, 0.148 | 0.27, 0.46 |
| ibias at 40 uA (bias outputs and XMPB doubled) and vbn at 20 uA | 0.83, 3.21 | 0.069, 0.172 | 0.27, 0.48 |
| XRPB about 1 kohm, 5 kohm, 60 kohm, 80 kohm (sf_cold, copies of the same deck) | 4.81, 4.56, 2.24, 834 | 0.205, 0.202, 0.119, 307 | 0.34, 0.43, 0.27, 3.2 |
| XRPB about 40 kohm (kept, commit 1744258, read 0.5 ns ahead of the load's edge) | 0.26, 1.89 | 0.048, 0.111 | 0.21, 0.35 |

Stiffer tail and cascode lines changed nothing, so the lines' impedance is not what holds the memory. A fast XM10 line follows the kick while the reset settles and moves XM10's current then, which is worse, and a slow one carries the kick through phase 1 as a near constant. At about 80 kohm the line is not up when the first conversion runs. With about 40 kohm the copy of that deck gave 2.06% against 2.96%, the wake bench 0.0068 to 0.0083% at ss_hot and sf_cold, and the noise bench at tt 428 uV against 431 uV (bench runs of commit 1744258).

**XM10 behind a header of its own.** A copy of the residue deck of commit 8686144 at sf_cold that also wrote vdda and pbf of both amplifiers showed where bias_kick_mv came from. At the +0.2 V conversion after the over-range input, pbf differed between the amplifiers by 3.2 mV, vdda by 0.27 mV and ibias by 0.35 mV, while the tails' Vsg differed by only 0.08 mV. The tail's line follows vdda because XMPB is referenced to it, and XM10, then on vdda, changed its current by about 11 uA with the kick on its gate, which the header (about 20 ohm) turned into a step of vdda. Each row below changes one thing, on the extracted core without mismatch at sf_cold. The rows up to the ideal capacitors are that deck and copies of it with the extraction edited, and the others residue bench runs of scratch variants of the circuit and layout, the last one committed as c8cb94d:

| Change | bias_kick_mv | error_pct | Other |
|---|---|---|---|
| none (commit 8686144) | 0.350 | 1.89 | |
| header three times wider (W = 600 um) | 0.136 | 1.89 | |
| 10 pF from pbf to vdda, XRPB about 10 kohm | 0.280 | 181 | the 10 uA line slews 10 pF at only 1 V/us, so XM10 was not up for the conversions |
| ideal 30, 45, 60 fF from the other output to pbf | 0.080, 0.068, 0.174 | 1.42, 1.17, 0.91 | |
| drawn 40 fF MIM from the other output (W = 8, L = 2.5 um), header W = 600 um, other output through the channel | 0.035 | 2.15 | each output's track now ran beside the other amplifier's inner nets (12 fF to d2, 10 fF to vgc) |
| as above with the two outputs on met4 over the upper row, 6 um apart | 0.033 | 1.76 | wake bench at sf_cold 62%: amplifier n's reset rang during the wake-up conversions; with L = 1.6 um the first residue was still wrong |
| XM10 and XMPB2 on vdd | 0.022 | 1.76 | power-down bench 2.36 uA at fs, 1.65 V, 70 C, against 2 uA |
| XM10 and XMPB2 behind their own header (XMHDRO, kept) | 0.023 | 1.83 | power-down 0.50 uA, wake bench 0.0078% |

A capacitor from the other output cancels the kick, since the two outputs swing apart, but it ties the two amplifiers' loops together, and while the bias lines were still settling after enable the reset of one amplifier rang. The same neutralisation on two of the CI's mismatch draws of the old extraction gave 3.00% and 3.39% against 2.61% and 3.36%, so it did not help the residue row with mismatch either. The 30 fF itself is part of XM10's drawing. XM10 extracted alone in a scratch cell gives 29.3 fF from drain to gate, about 21 fF of it between the li of the drain columns and the poly fingers beside them, so it scales with W and no finger arrangement removes it. With XM10 on its own header the kick still reaches pbf, but XM10's current change no longer moves vdda. The tail lines then differ by 0.009 mV at tt and 0.023 mV at sf_cold, and by at most 0.038 mV over the five corners with three mismatch draws each (residue bench runs of commit c8cb94d, extracted core).

**First residue after a wake-up at full scale.** The wake bench held x = +0.3 V, whose residue of 0.1 V hid a slow line, and gave 0.013% at worst in run G. With the input at +0.49 or -0.49 V the same deck gave 0.60% and 0.68% at sf_cold, with the first residue 6 to 7 mV larger than the steady-state one (bench runs of commit 2597fd0 with the input changed, extracted core). XMPB2OFF holds pb2 at vdd until amp_en rises at the third clock, so XM10's gate line pbf starts at vdd. Only XMQK's 10 uA pulls it down, through XRPB (about 40 kohm) into XM10's gate, and the line then settles with a time constant of about 90 ns. At the first residue with ready high, pbf still sat 7 to 8 mV above its level in both amplifiers, so XM10 pulled up less, and the error grew with the residue. A shorter XRPB would speed the line in operation too, where a fast line follows the output's kick and adds to the reset memory (see "Bias lines, three attempts"), so XRPB is now bypassed only until ready rises. A pfet_01v8_lvt alone across it (W = 4 um, L = 0.35 um, gate on ready) left 0.14% at sf_cold, because pbf sits only 0.59 V above vss there and the device hardly conducted (pbf still 7.6 mV high at 800 ns). An nfet_01v8_lvt beside it (W = 4 um, L = 0.15 um), with its gate on ready's complement from an inverter in each amplifier, closes the gap at every corner.

The new devices move the amplifiers' drawing, and the reset memory at the slow-PMOS corners follows the couplings of the amplifiers' many-finger devices (see "Reset memory on the drawn core with the new inputs"), so four placements were drawn and each run through the residue bench at sf_cold, ss_hot and fs_cold without mismatch (bench runs uncommitted on top of commit 2597fd0, extracted core):

| Placement | error_pct, sf_cold, ss_hot, fs_cold | reset_error_pct, same corners |
|---|---|---|
| commit 2597fd0, no bypass | 1.860, 0.604, 0.514 | 0.110, 0.049, 0.059 |
| all four devices on XM10's line, ready and its complement on tracks among the static lines | 1.943, 0.629, 0.538 | 0.113, 0.050, 0.059 |
| the same with the bypass held off | 2.044, 0.613, 0.542 | 0.118, 0.053, 0.059 |
| the same with ready and its complement on tracks beside the switching lines (55 fF from ph1c) | 2.554, 0.702, 0.566 | 0.139, 0.057, 0.062 |
| all four at the rows' outer ends, which made 19 fF between pb2 and pbf | 1.796, 0.644, 0.513 | 0.108, 0.055, 0.061 |
| bypass on XM10's line, inverter at the rows' outer ends (kept) | 1.924, 0.659, 0.541 | 0.112, 0.049, 0.058 |

The kept placement holds reset_settling at ss_hot with the margin that it had and moves the function figure at sf_cold by 3%. The core gains the port ready and one channel track, and grows from 1334.5 by 145 um to 1410.0 by 146 um.

The wake bench first woke the stage at +0.49, +0.3 and -0.49 V and reported the worst. Its first run held each input in turn for five conversions and read all three steady-state residues, and the other two stopped after their first residue. At the old tolerances that deck took 2.2 times the old deck's transient iterations, so it runs at reltol 2e-3 and trtol 21. At that tolerance a residue read on the load's sampling edge moved by up to 0.25 mV with where the time points fell, since the load's switches kick the outputs there, so every residue is read 1 ns ahead of the edge. Over the five corners that deck gave 0.0025 to 0.65% on commit 2597fd0 (0.16% at ss_hot, 0.65% at sf_cold) and 0.0050 to 0.0157% with the kept bypass (bench runs uncommitted on top of it, extracted core).

The wake row holds at every corner of the specification's ranges, and the sign-off corners meet slow transistors at 1.35 V only at 70 C. At ss, 1.35 V, 0 C with the passives high, the stage of commit 2597fd0 read 0.77% at -0.5 V against 0.29% at ss_hot, and the first three-input deck with its inputs at ±0.5 V still read 0.64% there with a largest step of 0.1 ns. The bench now wakes the stage at the ends of the full scale, +0.5 and -0.5 V, and at +0.3 V, each in its own run, which reads its steady-state residue two conversions after the first at the same input. Over the three conversions after that the residue at +0.5 V moved by 0.018 mV at most at tt and sf_cold. The stage's configuration holds the same figure to 0.5% at that crossing (own row wake_error_slow_cold, ss_hot taken to 0 C). On commit 2597fd0 this deck gives 0.0018, 0.017, 0.29, 0.65 and 0.011% at ff_hot, tt, ss_hot, sf_cold and fs_cold and 0.77% at the crossing, and on commit 5179595 0.0039 to 0.0146% over the five corners (sf_cold worst) and 0.0063% at the crossing (bench runs, extracted core). Against a largest step of 0.1 ns the deck's 1 ns moves the error from 0.0050 to 0.0063% at the crossing and from 0.0130 to 0.0146% at sf_cold, and against reltol 1e-4 its tolerances move it from 0.0129 to 0.0133% at tt and from 0.0152 to 0.0146% at sf_cold (scratch runs of the deck of commit 5179595). A first version read the steady-state residue three conversions after the first, and its six runs took 1.3% more transient iterations than the five of the deck before. Read two conversions after the first, the six runs take 141657 iterations over the five corners and the crossing, against 153746 for the five runs of the deck of commit 5b7ff75 and 151812 for the one-input deck of commit 2597fd0 (ngspice `rusage`, on the circuit of commit 5b7ff75), 0.92 and 0.93 of them.

In run L, the clean-clone CI run of commit 5179595, the function row reads 1.92% at sf_cold against 1.86% in run G, but the residue row with mismatch 3.90% against 2.81%. The extraction has eight more devices, and ngspice draws the mismatch in the order in which the netlist expands, so each sample of the fixed seed now falls on other devices. The residue bench at sf_cold with six draws for each of seeds 1 to 3 (`signoff sim signoff/residue_stage.toml residue --corner sf_cold --samples 6 --seed N`) gives a worst draw of 2.81, 5.21 and 4.51% on commit 2597fd0 and 3.90, 3.58 and 2.70% on the circuit and layout of commit 5b7ff75, and a mean over the 18 draws of 2.25% on both. The residue bench at tt took 154 s and 151 s run side by side on the two commits, the core bench 80 s and 84 s. The power-down bench reads 0.55 uA at fs_cold against 0.50 uA, while an operating point of the whole macro in power-down (fs, 1.65 V, 70 C) gives 0.4846 uA on both, so the difference is settling that the bench's window still holds 1.3 us after en falls.

**Floor of the reset after the over-range input.** The residue of 0.1 V that follows the over-range input may carry at most about 0.3 mV of reset memory once gain, mismatch and charge injection have their 0.2%. What vg keeps reaches the output about 3.7 times larger, so the reset must leave under about 80 uV of a differential vg that starts at up to 0.44 V, which is 8.6 time constants. At sf_cold about 10 ns of the 42 ns from ph1 rising to the sampling instant go to slewing, so the linear part needs Cr,tot/gm1 under about 3.7 ns there. The ota bench gives 4.93 ns (Cr,tot 7.2 pF with the MIM high, gm1 1.45 mS), which leaves e^-6.5 of 0.44 V, about 0.66 mV, close to the 0.8 mV the stage leaves now. Reaching 3.7 ns asks for gm1 near 1.95 mS at sf_cold, a third more than now, which in moderate inversion costs about 80% more tail current and breaks the 700 uA row at tt and the 59 mV top margin at sf_cold, or for Cr near 2.5 pF, which the second pole (XM9's gate on o1) cannot carry (Cr = 3.4 pF gave 0.306% of reset error, above). At tt (3.64 ns) and ff_hot (2.70 ns) the same estimate stays under the limit, as the bench shows. The slow-PMOS corners stay on the pending list with this floor. The layout lever (couplings of the amplifiers' inner nodes, above) is the next work.

**Noise on the drawn core's wire, and its floor by corner.** The noise bench keeps its schematic devices, since its operating point fails on the extracted core, and now adds the drawn core's wire on vg and the outputs. `make extracted` writes the include build/extracted/noise_wire.spice from the merged extraction with scripts/wire_caps.py, counting each feedback plate as part of its output, as the stage ties them. That gives 183 and 186 fF on vgp and vgn and 678 and 674 fF on voutp and voutn. vg keeps its couplings to the other vg (11 fF), to its own output (35 to 36 fF) and to the other output (13 to 14 fF), and each output keeps those across Cr (188 to 192 fF), across Cc (82 fF), to o1 (66 to 72 fF) and to XM10's gate (30 fF). The rest is lumped to ground. The switches' share of the phase-1 charge is divided by known_ratio in power, so it counts full kT/C, and the post script prints the first-order floor of each term beside the measured one. The floors take gamma = 0.65 and alpha from the phase-2 noise of the mirror (XM7, XM8) over the pair's, Cc and Cr,tot with the drawn wire across them, and beta_d and F from the measured unit, the vg parasitic and the wire. The switches' floor is 2kT F/(4Cu), the kT/C of the charge on both virtual grounds referred through the sampling units. Every figure below is from noise bench runs of commit 423eb6e at 70 C (schematic devices with the drawn core's wire capacitance), in uV unless a unit is given.

| Corner | gm1 (mS), alpha | Cc, Cr,tot (pF), beta_d, F | Phase 2, floor | Phase-1 amplifier, floor | Switches corrected, floor | input_uv, floor_uv | Largest device in phase 1 |
|---|---|---|---|---|---|---|---|
| tt | 1.72, 3.25 | 2.09, 6.73, 0.202, 2.06 | 223, 176 | 342, 181 | 131, 140 | 433, 289 | XM9, 122 a side |
| ss_hot | 1.43, 3.02 | 2.33, 7.50, 0.207, 1.98 | 203, 160 | 300, 161 | 126, 129 | 387, 261 | XM9, 103 a side |
| sf_cold | 1.43, 2.92 | 2.33, 7.50, 0.208, 1.98 | 201, 158 | 296, 159 | 121, 129 | 381, 258 | XM9, 106 a side |
| fs_cold | 1.82, 3.96 | 1.87, 6.00, 0.193, 2.20 | 255, 206 | 415, 222 | 154, 154 | 514, 340 | XM8, 144 a side |
| ff_hot | 2.09, 3.64 | 1.87, 6.00, 0.196, 2.16 | 250, 198 | 400, 210 | 140, 153 | 496, 327 | XM9, 145 a side |

The floor is set by the first stage's phase-1 term, F^2 4kT gamma (1 + alpha)/Cr,tot, at every corner, with the phase-2 term within 1% of it at ss_hot and sf_cold, and it is highest at fs_cold, where the capacitors are low (F = 2.20, Cr,tot = 6.0 pF) and the mirror's alpha is highest. The switches' corrected term lies within 9% under its own floor, which shows that the charge method and the correction count what kT/C predicts. The measured amplifier terms are about 1.25 times their floor in phase 2 and 1.9 times in phase 1, where XM9 (146 to 204 uV in both amplifiers together), XM10's line (96 to 113 uV) and the resistors and switch in series with Cc and Cr (84 to 104 uV) come on top of the first stage. Even a silent second stage leaves 258 to 340 uV. With alpha = 0 the floor at fs_cold would still be 206 uV, because the switches alone take 154 uV of it and leave 128 uV for both amplifier terms, and alpha = 1 with Cc = 3 pF and Cr,tot = 8 pF gives 222 uV. The same bench of commit 0bdad42, run beside it on the schematic core alone with the kit's switch noise, gave 427, 383, 378, 506 and 489 uV at tt, ss_hot, sf_cold, fs_cold and ff_hot, against 433, 387, 381, 514 and 496 uV now. The wire lowers the phase-2 term (236 to 223 uV at tt), since it adds to Cc and to the output load, and raises the phase-1 charge (356 to 367 uV at tt) through F, which rises from 1.88 to 2.06 with the 0.17 pF that the wire adds to Cp. The switch correction adds about 3 uV to input_uv. The five corners took 74 s of CPU before and 70 s after in one pair of runs side by side, and 80 s and 82 s in another, so the bench costs what it did.

**Amplifier noise, levers that keep the reset.** Three levers that need no more current were tried, each alone on a scratch branch from commit 499101a, with the noise bench at tt and fs_cold (70 C, drawn wire, switches at full kT/C), the ota and loop benches at the five corners and, for the one that kept every margin, the residue bench at sf_cold on the schematic core beside the unchanged circuit.

| Attempt | Noise at tt | Noise at fs_cold | alpha at fs_cold | What it broke |
|---|---|---|---|---|
| Kept amplifier | 433 uV | 514 uV | 3.96 | |
| Half the pair's current bled from d1 and d2 into two nfet_01v8 sinks (W = 30 um, L = 2 um, 75 uA each on nq) | 444 uV | 515 uV | 1.98 | headroom 46 mV at ff_hot (50 mV row) |
| Pair twice as wide (W = 400 um, L = 0.75 um), nearer weak inversion | 476 uV | 581 uV | 3.60 | reset margin 42.9 degrees at fs_cold (45 degree row) |
| 2 pF from each output to vss, switched in by ph1c | 418 uV | 500 uV | 3.96 | residue at sf_cold 3.01% against 0.43%, reset error 0.173% against 0.026% |

The bleed halves alpha, as the first-order floor predicts, but the measured total does not move. The mirror's share falls (145 to 106 uV a device in phase 1 at fs_cold), while the sinks add theirs and XM9 (140 uV a side) then leads phase 1. The wider pair raises gm1 by a fifth (Cr,tot/gm1 falls from 4.93 to 4.21 ns at sf_cold), but its 0.3 pF more on vg raises F, and the faster reset loop lets more of the second stage's noise onto vg. The output band limit takes XM9 out of the largest devices in phase 1 and saves 15 uV, but the output then has to charge 2 pF more through the large step at the start of phase 1, so the reset no longer settles. A band limit that waits for the step needs a later edge than ph1c, which the phases block does not have, and the 15 uV it can save leaves the row 2.5 times over its limit. None is kept, and the amplifier stays as it is.


## Floors of the pending rows

Each row that stays on the pending list is set against what the design's own figures allow, to first order.

| Row | Best figure | What sets it, and whether the limit can be reached |
|---|---|---|
| residue, function, reset_settling, crossing_residue | 3.90%, 1.92%, 0.112% (run L, commit 5179595; the residue row's draws moved with the netlist, see "First residue after a wake-up at full scale") | The reset after the over-range input at sf_cold, see "Floor of the reset after the over-range input". It needs Cr,tot/gm1 under about 3.7 ns where the ota bench gives 4.93 ns, which costs about 80% more tail current (over the 700 uA row and the 59 mV top margin at sf_cold) or a Cr that the second pole cannot carry. Not reachable with this amplifier. The drawn core's couplings around the amplifiers add to it, which a redrawn amplifier may remove. |
| noise | 514 uV at fs_cold (run L, drawn wire, switches at full kT/C) | The bench prints its own floor beside each term (see "Noise on the drawn core's wire, and its floor by corner"). The first stage and the switches alone give 258 to 340 uV, highest at fs_cold, where the phase-1 term (222 uV with F = 2.20, Cr,tot = 6.0 pF and alpha = 3.96) leads, and the switches take 154 uV. Even alpha = 0 leaves 206 uV at fs_cold, and alpha = 1 with Cc = 3 pF and Cr,tot = 8 pF leaves 222 uV, while raising Cc and Cr,tot needs gm1 of about 2.3 mS (1 + alpha) at sf_cold to keep the settling, over 700 uA of tail. Not reachable with a unity-gain reset in this power. The three levers that need no more current (a bleed, a wider pair, an output band limit in phase 1) gave 500 to 581 uV at fs_cold or broke a margin or the reset (see "Amplifier noise, levers that keep the reset"). |
| noise_known_answer | 0.826 (run L) | The kit's noise model of an on-switch at Vds = 0, which gives 0.82 to 0.87 of kT/C where the same unit between resistors gives 0.99. No design change moves it. |
| crossing_fs_hot | -20.2 mV, 68.7 dB (ota bench at the crossing, commit 1744258; commit c8cb94d within 0.2 mV) | At fs, 1.35 V and 70 C the pair's Vsg falls more than x and o1, so the first stage's window is about 70 mV short. It needs a cascode bias that follows the pair's Vsg with temperature, not yet tried. |
| crossing_ff_hot_low_supply | 42.4 mV, 79.2 dB (same runs) | The same window at ff, 1.35 V and 70 C, 8 mV short of the 50 mV margin. |
| signoff_time | 139.4 CPU-minutes (run L), and 254.1 in run K, whose wake deck ran one conversion longer, while the machine ran 1.3 to 2.2 times slower | The locked rows ask for 35 residue bench runs and 4 model runs. At 5.2 and 7.6 minutes each in run F (3.9 and 6.5 minutes in run C, 245 CPU-minutes in all) they alone took 211 CPU-minutes, so 150 could not be reached with that residue deck. With the present decks the same rows took 87 CPU-minutes in run L and 166 in run K, so the machine's speed decides whether 150 holds. The residue deck of commits 8686144 and d5d35b3 needs 66547 and 66225 transient iterations (ngspice `rusage`, tt), while their CPU times side by side read 251 and 313 s in one pair of runs and 327 and 289 s in the next, so the machine's speed, not the circuit, moved the total. |

## Phases

**Phase-2 timeout shorter than the comparators.** With three dlygate4sd3 cells the timeout came 0.19 ns after both comparators were done at tt, and before them at ss_hot, ss_cold and ff_hot (scratch run of the phases block with both comparators and the ladder, input 25 mV past the threshold). Six such cells gave 2.5 ns at ff_hot, 4.1 ns at tt, 3.4 ns at ss_hot and 9.0 ns at sf_cold in the same scratch run, which left ss_hot only 0.06 ns of margin, because the kit's delay cells are slow where the PMOS is slow while the comparators are slowest at ss. The six cells are now clkdlybuf4s50 (see the leaky delay cell below), giving 2.6 ns at ff_hot, 4.1 ns at tt, 6.9 ns at ss_hot and 9.1 ns at sf_cold, at least 1.1 ns behind the comparators at each.

**Phase-2 end timeout shorter than the next stage.** Our ph2 waits for the next stage's ph2, with a timeout from the rising clock. At four cells that timeout was shorter than the next stage's own decision time, so our outputs could be reset while the next stage was still deciding. It is now seven cells, one more than the phase-2 timeout.

**Leaky delay cell at ss.** The power-down bench gave 5.4 uA at ss_hot, 1.65 V and 70 C (run A). In the kit's ss models one device of sky130_fd_sc_hd__dlygate4sd3_1 conducts at Vgs = 0, so each of the 14 cells leaked about 0.37 uA. The phases block now uses clkdlybuf4s50_1, which leaks a few nA there, and the power-down bench run gives 0.16 uA at ss_hot and 0.43 uA at worst (ff_hot). The new cells are slower at ss, which also gave the ss_hot timeout 3.6 ns of margin over the comparators.

**Clock-running current.** With the clock running in power-down, scratch runs of the power-down deck showed about 0.1 uA going into the next stage's ph2 toggling our next_ph2 input, which drove an or2 and an a21o that amp_en did not gate, and about 0.06 uA into the clock gate. The difference to a stopped clock was 0.16 to 0.18 uA against the 0.2 uA row. next_ph2 now passes an and2 with amp_en before anything else, and the power-down bench run at ff_hot gives 0.087 uA (commit de3122f).

**Comparator latches undefined in power-down.** With en low the StrongARM's output latch had both inputs low and kept its last state, so dhi stayed high through power-down after d = +1, and after a supply ramp the latch sat at mid-rail drawing about 35 uA. The power-down bench hid this with .ic. Each comparator now takes amp_en, and while it is low a series PMOS opens the outp pull-up and an NMOS pulls outp low, so the latch rests at outp low and outn high. On the low comparator that leaves dlo_raw high, which would decode as d = -1, so dhi and dlo leave phases through and2 gates on amp_en. The power-down bench, now entered from a conversion that took d = +1 with en falling in phase 2 and with no .ic, gives 0.30 uA at ff_hot, and dhi and dlo stay below 2 uV (commit de3122f).

## Benches and tools

**Next-stage load sampled at the wrong instant.** The first load in the residue bench had its virtual grounds tied to its vx, so it sampled on ph1d, one gate later than its reset switches, and the kick of its own comparators reached our outputs before that. The load's virtual grounds now float behind its reset switches, as in a real stage.

**ss corner stops in the model check.** At ss some hd cell devices fail BSIM4's parameter check and ngspice aborts. `set ng_nomodcheck` is needed (the signoff header sets it too).

**Whole-stage operating point.** The DC solution of the whole stage needs gmin stepping. ngspice falls back to a transient operating point silently when that fails, so every bench that reads idle current takes it from a transient.

**Loop gain by voltage injection.** In scratch runs a single voltage injection at the break overstated the margins by 6 to 16 degrees and crossed 0 dB more than once, because the feedback plates are not a high impedance next to the amplifier's output. The loop bench uses double injection (voltage and current).

**Comparator bench printed its figure after an error.** The threshold search echoed an error line when the mismatch draw moved or a decision was unclean, and then printed the figure anyway. It now withholds threshold_error_mv after any such error.

**Measures on expressions.** ngspice's meas refused `v(voutp)-v(voutn)` and products of node voltages, and vectors of the first transient were gone after reset started a new plot. The kick and decision benches build each expression with let first, and the kick bench carries the first run's values across as text.

**Decision check before ph2.** The decision bench first checked the decision lines from a fixed 8 ns after the clock fell. At ss_hot ph2 rose 8.5 ns after the clock for an input at the threshold, so the check saw the lines mid-transition and failed. It now starts 1 ns after ph2 rises.

**Amplifier gain with a level shift in the loop.** To read the DC gain with the output at 0.4 V, a 0.15 V source was put in series with the amplifier bench's 1 kH loop inductor. The AC run then gave gains that rose with frequency and a 0.45 MHz crossover, so the change was dropped and the bench reads the gain with the output at vx.

**Noise bench DC path.** A 1 Tohm path for the floating virtual grounds let the open reset switch's leakage (about 1 pA at 70 C) pull the outputs to 1.2 V in the operating point. The path is 1 Gohm and noiseless.

**Residue bench CPU time.** The residue bench took 689 s of CPU at tt (bench run, commit 167fb69), against 3 minutes for CI. ngspice's time there grows with simulated time almost whatever the circuit does, because every kit-cell edge forces short steps. In a scratch run of the deck's first 500 ns at RELTOL 1e-4 it took 105 s with the next-stage load, 35 s without it and 86 s without the load's comparators, so most of it goes into the load's and our own kit cells. The deck now runs with KLU and TSTEP 0.25 ns, starts the sequencer with six edges 30 ns apart (ready at 200 ns instead of 800 ns), times the clock from a wake-up conversion in a 180 ns first pass, and its load drops the two timeout chains of its phases block. A looser RELTOL of 3e-4 would have saved another quarter, but it moved error_pct by 0.007% at tt and 0.025% at fs_cold, and TSTEP 0.5 ns moved fs_cold from 1.25% to 0.40%, so both stay. A first cut of the lighter load, with its own simpler gates in place of the phases logic, moved error_pct at fs_cold by 0.07%, where the residue after a large one is far from settled and follows the load's edges closely. The load is now the phases logic gate for gate without the timeout chains. The residue bench now takes 158 s of CPU at tt on commit d71dbd1, and 150 s to 183 s at the other corners. On the old input order and the circuit of commit 167fb69 it gives error_pct 0.1254% at tt and 1.245% at fs_cold, against 0.1279% and 1.226% from the old deck (bench runs of scratch copies).

**Residue bench CPU time with the real wake-up.** Waking the stage at the real clock added 420 ns to the residue bench's main pass, so the two conversions at x = +-0.45 V were dropped (a residue of 0.4 V tells nothing that 0.48 V does not) and the warm-up conversion after ready too, since the specification's wake row already holds the first conversion after ready to the steady state. The main pass is now 1.33 us with seven conversions. ngspice's statistics of a scratch copy of the sf_cold deck (old schedule, schematic, run alone) put 74% of the time into device evaluation and 13% into factoring, with 14,819 accepted and 5,193 rejected time points. Three ways to take fewer points were tried on that copy: RELTOL 1e-3 halved the points but moved error_pct from 0.741% to 0.690%, RELTOL 3e-4 took a third fewer points and gave 0.725%, and a maximum step of 0.5 ns or 1 ns saved only 11 to 16% of the points and moved error_pct to 0.774% and 0.889%. The looser RELTOLs err towards a smaller error and the longer steps move it by up to 0.15%, so RELTOL stays at 1e-4 and the step at 0.25 ns. About 44% of the points now fall in the wake-up, and about three quarters of the devices are kit-cell transistors (the sequencer 245, the phases block 308, the load's logic about 200, against 98 in the core). The bench takes 4.4 CPU-minutes at tt on the merged extraction (bench run of commit 30607cf, six other runs sharing the machine).

**Residue bench CPU time against the sign-off budget.** Run F spent 180.8 of its 286.8 CPU-minutes in the 35 residue bench runs. ngspice's statistics of the tt deck (commit 0bdad42, run by hand with `rusage all`) put 239 of 334 s into device evaluation and 33 s into factoring, over 17,723 time points. Each clock edge costs 150 to 300 points at steps near 15 ps, while the kit cells, the comparators and the load switch, and the rest of the period runs at the 0.25 ns maximum step. Each variant below changes one setting of the main pass of a copy of the deck. Device bypass (`option bypass=1`) cut the load time by a third but gave error_pct 0.803% at tt against 0.246%, so ngspice's bypass is not usable with these models. A hold of 160 ns in place of 360 ns before ready left the amplifiers unsettled (offset 3.7 mV, error_pct 4.06%). Changing RELTOL in the middle of a run (stop, option, resume) has no effect, since the options are read when the analysis starts. CHGTOL 1e-13 took half the points but moved sf_cold by +0.107%. What remains is the truncation-error allowance, TRTOL:

| Main pass | tt | sf_cold | sf_cold, draw 1 | fs_cold | ss_hot | ff_hot | CPU at tt | CPU at sf_cold |
|---|---|---|---|---|---|---|---|---|
| TRTOL 2 | | 1.805% | | | | | | 408 s |
| TRTOL 7 (before) | 0.2462% | 1.8251% | 2.777% | 0.5123% | 0.6065% | 0.2062% | 333 s | 328 s |
| TRTOL 21 (now) | 0.2480% | 1.8599% | | 0.5145% | 0.6040% | 0.2062% | 209 s | 251 s |
| RELTOL 3e-4 | 0.2484% | 1.8579% | 2.814% | | | | 195 s | 253 s |
| maximum step 0.125 ns | 0.2433% | | | | | | 327 s | |

The figures are error_pct without mismatch unless a draw is named. The CPU times are ngspice's user time in runs that shared the machine with other work, and only the TRTOL 7 and 21 runs at sf_cold ran at the same time, so the times are rough. The longer steps overstate the error where the reset's memory of the over-range residue dominates (sf_cold, the conversion after x = -0.6 V: 761 uV left on vg at TRTOL 7, 772 uV at 21 and 757 uV at 2), and move the other corners by under 0.003%. The residue bench now runs its main pass at TRTOL 21 with RELTOL kept at 1e-4 for Newton's iterations. The wake, kick and model decks keep their own settings.

**Shorter decision, wake and power-down decks, and the kick deck's tolerance.** After run F the decision deck's first clock fall moved to 5 ns, its search runs stop 20 ns after the second fall and change the input with alter instead of a reset, the wake deck reads its late residue 1 us after the first with a 1 ns largest step, and the power-down deck's clock became a PULSE of 25 pulses, so that KLU no longer stalls on the B source that stopped it. In runs side by side with the decks of commit 0bdad42 at tt, sf_cold and ss_hot (extracted core, schematic for the decision deck) they took 0.81, 0.60 and 0.70 of the old CPU time. The thresholds and the power-down figures stayed within 0.00001 uA or unchanged, the timeout moved by under 0.01 ns and wake error_pct by at most 0.0063%. Three figures in these decks are not converged in the step. The decision timeout at sf_cold reads 9.41 ns with the 0.1 ns step and 9.10 ns with 0.02 ns, which errs towards the limit. The power-down clock_delta_ua at tt reads 0.070, 0.080 and 0.086 uA with a largest step of 2, 1 and 0.5 ns, and the currents are still decaying in both windows. The kick deck set reltol 1e-4 before the held run's reset, which drops it, so the held run ran at 1e-3 and the clocked one at 1e-4. With both at 1e-4 the sampled kick is 0.0003%, 0.0034% and 0.0016% at tt, sf_cold and ss_hot against 0.0235%, 0.0338% and 0.0134% with the mixed tolerances (scratch runs of commit 0bdad42), so most of the old figure was the two tolerances. The held run now sets it after its reset, which costs about a third more CPU in that deck. The comparator deck resets the circuit 20 times a run, and alter in place of alterparam might save about 10 s of its 22 s, which has not been tried.

**Reset error hidden by the input order.** The residue bench ran its inputs as 0.1, -0.1, 0.45, -0.45, 0.49, -0.49 V, so no small residue followed a large one and what the reset leaves of a large residue never weighed on a small one. The schedule is now 0, 0.49, 0.1, -0.49, -0.1, 0.45, -0.45 V after the warm-up, and the figure script prints the differential vg left at each sampling instant as a share of the previous residue. We first read vg where ph1 crosses half supply. By then the reset switches are off and vg has moved by up to 1 mV with the input switches' own charge, in proportion to the input, which gave 0.48% at tt. vg is now read where the clock falls, before ph1 moves, and the figure is 0.004% at tt (residue bench run, commit c5a67f6). At fs_cold the new order shows what the old one hid: error_pct is 2.12% (1.25% with the old order), the residue of x = 0.1 V after x = 0.49 V comes out 4.2 mV high, and vg keeps up to 0.20% of the previous residue when the clock falls (residue bench run, commit d71dbd1). That is the amplifier's settling at fs_cold, where its first stage leaves saturation.

**Decision bench off the comparators' thresholds.** The decision bench put its inputs 0.1 mV from the nominal thresholds, so at tt both comparators were about 3 mV past their own thresholds and decided long before the timeout, and the timeout path went untested. The deck now bisects each comparator's threshold first, on the same evaluation that the timing runs use, and then steps 0.1 mV either side of it. At tt the thresholds are 128.16 mV and -128.59 mV, and ph2 now comes from the timeout, 4.37 ns after the clock against a timeout of 4.22 ns (decision bench run, commit c5a67f6). Vectors made with let after a tran are lost at the next reset, so the deck makes every vector that outlives a run before the first one. Over the corners the timeout is 4.22 ns at tt, 7.01 ns at ss_hot, 9.41 ns at sf_cold, 5.82 ns at fs_cold and 2.62 ns at ff_hot (decision bench runs, commit d71dbd1).

**Power-down bench started from .ic.** The power-down bench started in power-down with .ic on the comparators' latches, which hid their undefined state and never showed what a conversion leaves behind. It now wakes the stage, takes d = +1 and drops en 20 ns into phase 2, with no .ic, and checks that ready rose and dhi was high before en fell. One transient serves both figures: the clock runs until 2.51 us and then stops, and the current is averaged over whole clock periods from 2.0 to 2.5 us and from 2.6 to 3.1 us. At tt, 1.65 V and 70 C it gives 0.120 uA with the clock running and 0.083 uA for the clock's share, and dhi and dlo stay below 2 uV (power-down bench run, commit 8351598).

**KLU stalls the power-down deck.** With the lighter next-stage load, the power-down deck with .option klu took over 4 minutes for its first 200 ns at tt, against 6 s without KLU and 44 s for 1 us with the full load and KLU (scratch runs of the deck). The residue and wake decks still gain from KLU with the same load (158 s against 176 s and 133 s against 145 s at tt), so only the power-down deck leaves it out.

**Sampled kick that came from the kick bench.** The kick bench moved the residue by 0.22% at fs_cold and 0.14% at ff_hot between comparators clocked and held precharged (0.24% at fs_cold with VX at 0.375 V). A scratch copy of the fs_cold deck that wrote vg and the input showed that the strobe came 0.27 ns after ph1 had passed 0.9 V, when the reset switches are already off, and that vg differed between the two runs before the sampling instant. In the held run the two held comparators came off cclk and off the taps, so ph1 fell 17 ps later, vx sat 4.7 mV higher, and the input, which ph1's own edge moves by about 1 mV in 0.1 ns, was sampled at another point of that edge. A delay in front of the comparator clock (a buf_1 ahead of the inv_4) did not help (0.25%). The kick bench now switches the clock between the input pair and an equal pair on the input copy, so both runs load cclk, ph1 and the taps alike. The sampled kick is then 0.034% at tt, 0.019% at ss_hot, 0.041% at sf_cold, 0.033% at fs_cold and 0.024% at ff_hot (kick bench runs, commit d71dbd1), and no change to the circuit was needed.

**Load copied with its old wiring.** The wake and power-down decks took the next-stage load from the residue bench before the load's virtual grounds were freed, and the wake deck also fed the load from our vref. Both now use the residue bench's load wiring and their own reference.

**Power-down bench step.** With TSTEP 5 ns in place of 1 ns the power-down bench took 3.5 minutes a corner, as before (bench runs of all five corners in a scratch clone of commit 3727357), because the running clock's edges set the step, and the clock-delta figure moved from 0.079 to 0.061 uA at sf_cold. The step stays at 1 ns.

**Every finger a device in the extraction.** Magic extracts each finger of the amplifier as its own transistor, 1182 devices against about 100 in the schematic, and the residue bench on that netlist took 8.2 minutes at tt against about 2.6 on the schematic (bench runs at commit 5953181, four at once on 8 cores). scripts/merge_fingers.py merges the fingers that share all four nets, the model and the length back into one device with nf, summing W and the junction areas and perimeters, and the stage's configuration names its output as core's extracted netlist. Every wiring capacitance stays. The residue bench then takes 4.7 CPU-minutes at tt and gives 0.197% against 0.219% on the unmerged netlist (same runs). A merged device takes one mismatch draw where the fingers would take one each, which is how the schematic draws it too.

**Stage on the extracted core breaks at the cold corners.** In the clean-clone CI run of commit aa21d21, where the stage's benches used the extracted core with its fingers merged, the runs at sf_cold went wrong: the residue bench gave an offset of 101 mV, 22 mV of differential vg at every sampling instant and a residue error of 51.7%, and the kick bench 2.66%. fs_cold gave 2.23%. The CI run of commit 72364d2, on the core's schematic, then gave 3.32% of sampled kick at sf_cold and one mismatch draw at sf_cold with no usable zero-input conversion. The residue bench at sf_cold on the merged extraction listed conversion by conversion showed that only the zero-input conversion was wrong (0.101 V where the others were within 0.3%), and Magic's unmerged extraction gave the same fault, smaller (offset 10.3 mV, bench runs of commit 08c3451), so the merge was not the cause. A scratch copy of the kick deck at sf_cold that wrote the amplifier's inner nodes showed the cause: from enable, the bias line of each amplifier (20 uA into about 6 pF of mirror gates) takes about 150 ns to come down, and then the NMOS cascode line vbn (10 uA into the gates of XM5 and XM6) another 150 ns to come up. Until vbn is up the first stage has no gain, and the outputs swing between 0 and 0.7 V; they settle about 300 ns after enable. The residue bench woke the sequencer with its edges 30 ns apart, which left the amplifiers 120 ns from amp_en to ready, and the kick bench measured its first conversions 350 ns after enable. The product's own wake-up gives them 400 ns, since the sequencer raises amp_en at the third clock edge and ready at the seventh. The residue bench now wakes the stage at the real 10 MHz clock, and the kick bench holds the amplifiers in reset for the first 450 ns. With that, the residue bench at sf_cold on the merged extraction gives 0.214% with an offset of 1.9 mV, the kick bench 0.043% at sf_cold and 0.024% at tt, and in the whole run of commit 30607cf (run D of the README) function is met at all five corners (0.12 to 0.30%) on the extracted core, while the residue row with mismatch still misses at sf_cold and fs_cold (up to 2.05%), where the reset loop rings (bench runs of commit 30607cf, which ran the same decks and circuits), and the stage's configuration names the merged extraction again. The wake bench, which runs the real sequence, met wake_error at every corner throughout. The start-up itself could be shortened with stronger cascode and bias lines; it fits the 400 ns that the sequencer gives, so it is left as it is.

**Noise bench on the extracted core.** With core extracted, the noise deck's operating point failed at tt and fell back to a transient one that had not finished after 16 CPU-minutes (bench run at commit 5953181), and one unit's bottom plate, which the charge sum reads, has no name of its own in the extraction. The noise deck now builds the core from the ota and sc_network schematics in a local subcircuit, so its figure stays a schematic estimate (414 uV at tt, against 418 uV with the estimated wire loads).

**Ccm2 fault after the core was drawn.** The planted Ccm2 fault patches circuit/sc_network.spice, which the stage's benches no longer simulate once core is extracted from its layout, so function_tt could not catch it. It now runs in the core's configuration, where LVS finds the schematic and the layout apart.

**Residue bench with small residues.** The residue bench now converts nine inputs after ready, in this order:

| Conversion | x (V) | Common mode (V) | d | Ideal residue (V) | Role |
|---|---|---|---|---|---|
| 1 | 0 | 0.40 | 0 | 0 | offset, and the wake row's first conversion |
| 2 | +0.49 | 0.40 | +1 | +0.48 | large positive residue |
| 3 | -0.20 | 0.40 | -1 | +0.10 | small residue after a large one |
| 4 | -0.60 | 0.40 | -1 | -0.70 | over range, printed and left out of error_pct, and the large negative residue |
| 5 | +0.20 | 0.40 | +1 | -0.10 | small residue after the over-range one |
| 6 | +0.30 | 0.40 | +1 | +0.10 | |
| 7 | -0.30 | 0.40 | -1 | -0.10 | |
| 8 | +0.05 | 0.45 | 0 | +0.10 | common-mode step, judged for error too |
| 9 | -0.05 | 0.35 | 0 | -0.10 | common-mode step, judged for error too |

Every decision region gives residues near +0.1 and -0.1 V, where what the reset leaves of the previous residue weighs most. The over-range input serves as the large negative residue and the two common-mode steps as the small residues of d = 0, so the schedule grew by two conversions and not five. cm_gain is taken between the two steps, at x = +0.05 and -0.05 V, because a symmetric stage has the same output common mode at x and -x. It gave 1.0029 at sf_cold, as the old steps at x = 0 did. The figure script fails when a decision region lacks a residue near either +0.1 or -0.1 V, when no small residue follows a large one of either sign, when no judged conversion follows the over-range input, or when the steps are at neither the same nor the mirrored input. Note that a step judged for error also carries the stage's offset change with common mode: in the old bench the zero-input output moved by 0.30 mV for +50 mV of common mode at sf_cold and by 0.04 mV at tt (bench runs of commit bed851b, extracted core), which is 0.3% and 0.04% of a 0.1 V residue.

**Function missed at tt with the new inputs.** The harder inputs show what the reset leaves. On the extracted core at tt the residue of x = +0.2 V after the over-range input comes out 0.58% off (vg keeps 130 uV of the -0.7 V residue) and that of x = -0.2 V after x = +0.49 V 0.50%, so function_tt misses at 0.576% (bench run of commit 7458306). At sf_cold error_pct is 3.24%, again at x = +0.2 V after the over-range input, and reset_error_pct 0.557% (bench run of commit 738835a). These are the reset faults of design review R28 that the old inputs (residues of 0.2 V and more) hid, and they stand on the pending list.

**Bias-line figure.** The bench saves ibias1 and ibias2 and prints bias_kick_mv, the largest change of ibias1 - ibias2 at the sampling instants against the zero-input conversion. On the extracted core it is 0.64 mV at tt and 0.97 mV at sf_cold (bench runs of commits 7458306 and 738835a), against the own row's 0.1 mV, the largest at the conversion after the over-range input, since XM10 hangs on the tail's line there. The figure script is also imported by the model bench and the datasheet plots, whose decks save no bias lines, so only the bias-line figure requires those two columns.

**Residue bench CPU time with nine conversions.** Each added conversion costs about 12 s of CPU, and with 100 ns edges the wake-up took 620 ns of the main pass and about 5,600 of its 13,300 time points at sf_cold. The wake-up must leave the zero-input conversion as it would be after a long run of conversions, which three schedules tried on scratch copies of the deck at sf_cold (extracted core) did not:
1. Edges 30 ns apart up to amp_en and 75 ns after it (ready at 430 ns) gave an offset of 1.215 mV against 1.880 mV. The wake conversions ran on half-biased amplifiers (vg 26 mV apart at 343 ns), and the reset leaves about 1% of such a step for the next conversion.
2. The clock held high for 300 ns after amp_en, with the amplifiers in reset, and then 30 ns edges gave 1.923 mV, and a 200 ns hold 3.07 mV. In reset at sf_cold the amplifiers swing by up to 0.7 V until about 420 ns, while vbn comes up after ibias, and vg settles to 1 uV by 480 ns (a copy with a 700 ns hold).
3. The deck now runs six edges 20 ns apart and holds the sixth high for 360 ns, so the amplifiers start up in reset and one clean conversion precedes ready (at 524 ns, against 614 ns with 100 ns edges). Against the same deck with 100 ns edges it gives, at sf_cold, an offset of 1.88264 mV against 1.87987 mV, error_pct 3.23746% against 3.23854%, reset_error_pct 0.5569% against 0.5575%, cm_gain 1.00286 against 1.00295 and bias_kick_mv 0.970 against 0.972, and at tt an offset of 2.40264 mV against 2.40779 mV and error_pct 0.5786% against 0.5815% (bench runs of scratch copies of commit 738835a).

The hold costs only the largest step (4 time points a ns), but the edges around amp_en cost as much as before, so the wake-up still takes about 5,000 of 15,000 points at sf_cold. TSTEP 0.5 ns moved error_pct at sf_cold from 3.237% to 3.371% and took 236 s against 230 s, with fewer points but more iterations each, so it stays at 0.25 ns. The timing pass took 28 to 37 s at sf_cold (1,068 accepted and 407 rejected time points, 5.7 iterations each), about 15% of the run, so it now times the second conversion after amp_en and ends at 150 ns instead of 180 ns. At sf_cold ph2 comes 16 ps later there than one conversion on, and at tt the change moved error_pct by 0.002% and the amplification time by 34 ps.

With old and new bench running at once at tt, each alone on a core among six to eight ngspice runs on the 8 cores (load 5.5 to 7.8), the old bench took 164 s of CPU and the new one 171 s, 4.6% more (`/usr/bin/time` on `signoff sim signoff/residue_stage.toml residue --corner tt --samples 0`, commit 7458306 and scratch copies of the old deck of commit bed851b). The same pair under a load of 4.6 to 6 took 255 s and 277 s before the timing pass was shortened. So the new bench is not yet paid for. The last 4.6% wait for a shorter hold, which the amplifier's start-up sets.

**Residue bench after the new bias.** With the amplifier's bias referenced to a pfet_01v8_lvt, the second stage on a bias line of its own and a resistor in series with Cr (merge commit f2918b6), the drawn core no longer matches its schematic, and `signoff sim` refuses the old extraction. Until the core is redrawn the residue bench runs the schematic core (`--schematic`). On commit f2918b6 it gives error_pct 0.164%, reset_error_pct 0.013%, bias_kick_mv 0.063 mV and 2.02 mW at tt, and 0.215%, 0.018% and 0.089 mV at sf_cold. Over six mismatch draws at sf_cold (`signoff sim signoff/residue_stage.toml residue --corner sf_cold --schematic --samples 6`) error_pct is 0.128 to 0.343%, the offset 0.68 to 3.27 mV and bias_kick_mv 0.083 to 0.094 mV. The same deck with 100 ns edges gave 0.214441% against 0.215345% at sf_cold, reset_error_pct 0.0175975% against 0.0176026% and the same bias_kick_mv. The schematic without mismatch has no offset to compare (7 nV), so the hold of 360 ns, set for the old bias, stays until a run with mismatch shows a shorter one gives the same offset. The planted decoder fault still fails function_tt there, with 502% (a copy of the project with the patch, tt, schematic core).

## Model

model/stage.py gives the residue from the charge kept on each virtual ground between the end of phase 1 and phase 2, with every unit's own capacitance and the rule by which its bottom plate goes to VREF. The differential result is scaled by T/(1 + T) with T the loop gain in phase 2, then settled over the amplification time with the copy's slew rate and time constant, and the zero-input offset is added. model/bench.py reads the unit capacitances of the stage under test from ngspice (`@c...[capacitance]`), finds each unit's role from the switches around it in the netlist, and takes the offset from the first conversion after ready, which the comparison leaves out.

**Noise run stopped with no input source.** The first model deck gave its .noise analyses the common-mode source of the copy, which has no AC value. ngspice then printed "Too many iterations without convergence" and aborted the noise analysis, although `op` had converged just before. The deck now has its own source with `ac 1` for the noise runs.

**Plot numbers after noise runs.** The loop-gain expressions named their plots ac1 to ac4, as in the loop bench, but the two noise runs before them leave ac plots of their own, so the names pointed at the wrong plots. Each AC result is now kept as text right after its run.

**DC path of the copy.** At 1e15 ohm in place of 1 Gohm the copy's vg sat where the switches' leakage put it, and the operating point put the outputs at 1.49 V. The copy keeps 1 Gohm (noiseless) and reads the loop gain at 1 kHz, where the resistor changes its size by 0.3%.

**Model bench time.** With the amplifier and comparator copies in the stage's circuit, the run at tt took 13 minutes, because the transient evaluated the copies' devices at every step and the unsynchronised comparator clock added breakpoints. The copies are now a second circuit, loaded from the deck's control section, and the stage's transient carries only the stage and its load (6.4 minutes at tt). ngspice keeps options with their circuit, so the stage runs with KLU while the copies' noise runs do not.

**Model bench time, second cut.** A run took about 7 CPU-minutes, and the stage's transient was three quarters of it. Its 0.25 ns step limit and reltol were tried apart on scratch copies of the tt and ss_hot decks. A 1 ns limit saved an eighth of the iterations but moved the transistor residues by up to 0.23 mV at ss_hot (residue_rms_mv 0.525 to 0.617 mV, draw 1), while reltol 1e-3 halved the iterations and moved them by 26 uV at most. The stage's transient now runs at 1e-3 with the 0.25 ns limit. The copies' transient to 1.2 us ran at 0.1 ns only for the step response, so the step stops at 200 ns and the comparator ramp runs on its own with a 2 ns limit. The ramp keeps reltol 1e-4, since at 1e-3 one decision flipped in three of four draws and moved a threshold by 4.8 mV. Side by side with commit 0bdad42 (`signoff sim` at tt and ss_hot, two draws each, extracted core), a run takes 200 to 250 CPU-seconds against 390 to 430, residue_rms_mv moves by 6 uV at most, sndr_db by 0.02 dB and the thresholds by under 0.1 uV.

**ngspice notes inside echoed values.** In a scratch copy of the model deck without the copies' transient, a "Note: Starting dynamic gmin stepping" from standard error landed inside a spare capacitor's echoed line in the log, because ngspice buffers its standard output and not its standard error, and that capacitor could not be read. Any change to the deck can move the place where this happens. model/bench.py now keeps standard error in run.err and searches both files for errors.

**Same draw after reset.** The model reads the stage's unit capacitances before the timing pass, and the ramp runs after two resets. The bench reads the first unit again after the last reset and stops if it moved, so a reset that drew the mismatch anew could not pass unseen. In the run of commit 2914f36 at ss_hot with two draws it had not moved.

**Planted decoder fault.** tests/faults/gte_decoded_without_inversion.patch decodes gte with a plain and2. A model bench run at tt with the patch gave 336 mV rms between model and transistors, against 0.31 mV without it, and the typical-corner function row read 103% in `signoff run --only faults`. The fault is judged on function_tt, one residue bench run, because on model_agreement it would rerun four model benches, about 30 CPU-minutes.

**Offset of the model bench after the new bias.** In run E the model row read 3.30 mV rms at ss_hot, draw 1, against 1 mV, with every ramp point 2 to 4.5 mV above the model. The model takes the stage's offset from the first conversion after ready, and with 100 ns wake edges the amplifiers ran wake-up conversions half biased, whose reset memory moved that conversion by about 3 mV. model.sp now wakes the stage as the residue bench does (edges 20 ns apart, the sixth clock held high for 360 ns so that the amplifiers start up in reset), and the row reads 0.16 to 0.53 mV (`signoff sim signoff/residue_stage.toml model --corner tt,ss_hot --samples 2` on commit 1744258, and run C). The ±1 mV scatter of the ramp points about the model is the reset memory, which the model does not carry.

**Planted decoder fault without a passing row.** In run E function_tt missed (0.74%), and the sign-off reported that the decoder fault aimed at it could catch nothing. Once the XM10 line's resistor and the reading instant brought function_tt to 0.256%, the fault was caught again (504% in run C). The fault stays on function_tt.

**Short model row and the fault aimed at it.** A circuit fault judged on model_agreement would rerun the four model bench runs, so the bench model_short runs `model/bench.py --short`: the model bench's deck ended 15 ns after the sixth conversion after ready (zero, then −0.46, −0.30, −0.14, +0.02 and +0.18 V, which take all three decisions), with no noise run and no pipeline. Its own row model_short_agreement holds residue_rms_mv to the 1 mV of model_agreement, at tt only, since a fault reruns its row at every corner the row has. It runs without mismatch, because signoff takes samples only from 2 up. tests/faults/cr_switched_in_amplification.patch drives ph1c through an inverter in place of the buffer, so Cr is switched in during phase 2 instead of phase 1. The model takes its settling from its amplifier copy, whose phase lines are its own, so it cannot follow. model_short at tt on the extracted core gave 0.166 mV rms (0.240 mV worst) on commit b6e90df, and 152 mV rms with the patch (228 mV worst, at x = +0.18 V), uncommitted on top of 7cea2c6.

A model_short run is not a small share of a model run. Side by side at tt on commit b6e90df, model_short took 319 s of CPU and the model bench 472 s, and the patched short run took 302 s beside an unpatched one of 288 s. Most of it comes before the first conversion. In a copy of the model deck at tt timed with ngspice's `rusage`, the wake-up up to ready took about 88 s, the timing pass 17 to 20 s and the parameter circuit's 1.2 us transient 46 s, and each conversion adds about 12 s. So 2 CPU-minutes would need a shorter wake-up, and the wake-up is what keeps the zero conversion's offset right (see "Offset of the model bench after the new bias").

**Model noise from the noise bench's deck.** The model's noise took the copy's vg noise in reset times the units on vg over the sampling units, and its output noise in phase 2 over the gain, on the extracted copy. That left out the charge factor with the vg parasitic, and the switches' noise across the bottom plates and its correction to full kT/C. model/bench.py now writes bench/noise.sp into the folder noise/ beside its own deck, with the run's header and the same include of the drawn core's wire (build/extracted/noise_wire.spice), runs it at the model run's corner, temperature and draw, and takes noise_input as that bench's input_uv: the phase-2 term plus the charge held on vg in phase 1, with the switches' share divided by known_ratio in power. The copies' own noise runs are gone from the model deck. At ss_hot with two draws, run side by side, the old parameter gave 383 and 389 uV and the new one 382 and 388 uV (uncommitted on top of 7cea2c6), so pipeline_sndr moved from 56.34 and 56.49 dB to 56.35 and 56.52 dB. The two methods nearly agree on this design, but only the new one carries the terms the noise bench counts. At ss_hot and ff_hot (70 C) the model's noise equals the noise bench's 387 and 496 uV. The noise deck adds about 17 s of CPU to each model run (the ss_hot deck rerun by hand), and the pair of runs took 927 s before and 1028 s after.

## Sequencer

**Liberty read after synthesis.** Yosys has to read the Liberty file with `-lib` before `synth`, otherwise the cells are unknown to it.

**Power-gating cells.** abc picked sky130_fd_sc_hd lpflow cells, some of which carry extra supply pins. They are excluded with `-dont_use *lpflow*`.

**Unknown start in the testbench.** The first testbench left en unknown at time zero, so the reset test reported unknown outputs that the design never produces. en is driven from time zero.

**abc hangs with a long TMPDIR.** The Makefile runs Yosys with TMPDIR=/tmp.

**Power grid on a small die.** The first flow run, on a 40 um die with a 30 um core, stopped in the power grid step (PDN-0185), because the platform's met5 straps (pitch 27.2 um, offset 13.6 um) need about 29 um of core height. The die is now 50 um square with a 40 um core, 21% of it used after the clock tree.

**Removal of en at the slow corner.** The second flow run timed en from 1 ns after a clock edge to 1 ns before one, the two extremes of the logic bench. At ss_n40C_1v35 the removal slack was -1.12 ns, since dfrtp_1 needs 2.25 ns of removal there and the clock tree adds 1.1 ns, and the hold repair gave up (RSZ-0064) because the recovery check (0.95 ns of slack) leaves it no room. A removal failure needs en to rise just after an edge that reached the flops, but the gate passes an edge only while en is high, so en would first have to fall and rise again within a few ns. The minimum input delay of en is now its shortest low time, half a period (50 ns), and the removal slack is 47.9 ns. Recovery is still timed from 1 ns before the edge.

**SPEF on one corner only.** The flow's final report reads 6_final.spef without a corner, and the fast corner then misses the extracted wire load (0.0034 pF instead of 0.0037 pF on en, and 0.952 ns instead of 0.932 ns of recovery slack). flow/corner_timing.tcl reads the SPEF for each corner and times the final layout with the committed SDC, and the figures come from its report.

## Layout

layout/core.py draws core with klayout.db (`make layout` writes build/gds/core.gds, and layout/plot_core.py draws doc/core_layout.png from it). It reads the device sizes and nets from circuit/core.spice, circuit/ota.spice and circuit/sc_network.spice, so a resized amplifier needs no edit. A device that is not in the placement lists is placed by its nets: one that reaches XM10's gate through nets other than the supplies and the tail's line goes beside XM10, one on the compensation's own nodes goes beside the compensation, and any other joins the bias devices of its type. The script stops if a device is missing, if XM1 and XM2 differ, or if the array table no longer holds the network's units.

The core is two rows on either side of one routing channel, with the array in the middle of the upper row and an amplifier on each side of it, mirrored. Each amplifier is laid out from the array outward, so its input pair and reset switch sit next to the array's spine of their own virtual ground and its compensation sits at the outer end beside its second stage.

| Row | Each amplifier, from the array outward | Middle |
|---|---|---|
| Upper | input pair, XMT, PMOS bias devices with XMHDR, XRR, NMOS bias devices with XM5 and XM6, XM10 with the devices of its own bias line, XMCR, XRCR, Rz, Cc, Cr | reset switch p and its replica, array, replica and reset switch n |
| Lower | XM4, XM3, XM8, XM7, XMO1OFF, XM9, XMPARK | input and reference switches, p side then n side |

The 16 MIM units sit in a 4 by 4 array inside a ring of 20 dummies, at a pitch of 12.6 by 17.5 um. Each p unit has its n partner at the point reflection about the centre, and the sampling units and the feedback units of each side have their centroid there too:

| Row | Column 1 | Column 2 | Column 3 | Column 4 |
|---|---|---|---|---|
| 1 | bp1 (vgp) | bn4 (vgn) | bn2 (vgn) | bp3 (vgp) |
| 2 | fbp (vgp) | fbn (vgn) | fbp (vgn) | fbp (vgp) |
| 3 | fbn (vgn) | fbn (vgp) | fbp (vgp) | fbn (vgn) |
| 4 | bn3 (vgn) | bp2 (vgp) | bp4 (vgp) | bn1 (vgn) |

Each entry gives the bottom plate and, in parentheses, the top plate. The bottom plates go down to met2 lanes under each column through a 0.5 um met3 strip below the capm, because Magic's rules keep via2 out from under the capm. The top plates join met4 lines between the rows, vgp lines to a spine on the left (amplifier p's side) and vgn lines to one on the right. In each gap the vgp line runs 1.46 um above the row below and the vgn line 1.87 um below the strips of the row above, 1.5 um from each other. The dummies have their top plate shorted to their bottom plate, and the ring is tied to vss.

Beside each reset switch, on the array's side, sits a replica of the switch's wiring (li and met1 columns, straps, poly finger and pickups, with no diffusion, so no device), whose drain is on the other side's feedback net and whose poly is on vss. It adds to Ccm2 the coupling that the reset switch adds to Ccm1 (see "Gain error of the feedback units" below).

Every net but the virtual grounds runs in the channel on a met2 track, reached by a straight met3 line from each terminal. The rows use alternate columns, so lines from the two rows never meet. The tail lines (ibias1, ibias2 and, in each amplifier, the nets on the gate of XMT and on XM10's bias line) take the tracks nearest the upper row, and vdd's track runs below them over their whole length as a shield. The phase and decision lines (ph1, ph1c, ph1d, ph2, pos, neg, gte, lte) take the tracks nearest the lower row, where most of their switches are, with vss's track above them. Apart from XM10's own gate while it is on ibias, no tail line shares an x range with an output track. Each virtual ground runs on met4 from its array spine, 1 um above the reset switch and the input pair, to the pair's far gate bar, which carries the half of the pair on vg (the half on vx takes the gate bar beside the channel).

| Check | Result | Run |
|---|---|---|
| DRC, KLayout deck and Magic full rules | no violation | `signoff run signoff/core.toml -j 2`, commit f61107c (commit 6f4007d before the replicas); `signoff run signoff/core.toml --only drc,lvs`, commit c8cb94d |
| LVS | 118 devices and 23 ports match at commit c8cb94d (116 at commit f61107c, 135 reported at commit 6f4007d) | same runs |
| Planted faults (array_top_plates_swapped, ccm2_own_output) | both caught by LVS | same run |
| Size | 1334.5 x 145 um with XM10's own header (commit c8cb94d), 1303.5 x 145 um (1291 x 145 um before the reset switch replicas, 1160 x 142 um before the amplifier's new bias devices, 1136 x 159 um at commit bed851b) | same run |

The wire capacitance below is the sum of Magic's C elements on a net (wire and coupling, no device capacitance) in the extraction that `make extracted` writes, read with `python3 scripts/wire_caps.py build/extracted/core.spice vgp vgn voutp voutn --pair voutp/ibias1 --pair voutn/ibias2 --pair voutp/ibias2 --pair voutn/ibias1 --pair vgp/vgn`. The noise bench can take its vg and output loads from the same command.

| Net or pair | Commit bed851b | Commit 42c5324 | Commit 6f4007d | Commit f61107c | Commit c8cb94d |
|---|---|---|---|---|---|
| vgp | 187.3 fF | 178.5 fF | 178.4 fF | 183.2 fF | 183.3 fF |
| vgn | 195.5 fF | 181.2 fF | 181.1 fF | 186.4 fF | 186.4 fF |
| voutp | 601.6 fF | 557.2 fF | 559.2 fF | 559.2 fF | 557.0 fF |
| voutn | 607.2 fF | 555.3 fF | 555.0 fF | 555.0 fF | 552.8 fF |
| voutp to ibias1 | 29.97 fF | 29.84 fF | 0 | 0 | 0 |
| voutn to ibias2 | 29.92 fF | 30.11 fF | 0 | 0 | 0 |
| voutp to ibias2 | 0 | 0 | 0 | 0 | 0 |
| voutn to ibias1 | 0.04 fF | 0 | 0 | 0 | 0 |
| vgp to vgn | 19.2 fF | 11.3 fF | 11.3 fF | 11.3 fF | 11.3 fF |

Commit 42c5324 is the new floorplan with the amplifier of commit bed851b, where XM10's gate is still on ibias, and commit 6f4007d the same floorplan after the amplifier's bias change, where XM10 has a bias line of its own (pb2 from XMQS, XMQN, XMQK and XMPB2, filtered by XRPB into pbf). Commit f61107c adds the reset switch replicas, and commit c8cb94d XM10's own header beside XM10. A 0 means that Magic wrote no capacitor between the two nets.

Most of these totals belong to the devices' own drawing, which no floorplan moves. Of voutp's 557 fF on commit 42c5324, 274 fF is the met4-over-met3 overlap that Magic reports across Cc and Cr (to nz and ncr), which sits in parallel with those capacitors and not to ground, 71 fF is XM9's gate wiring beside its drain columns (to o1, also in parallel with Cc), 31 fF and 30 fF are XM10's source and gate columns, and 143 fF goes to vss, mostly from the drain columns and straps of XM9 and XM10 and the bottom plates of Cc and Cr. The channel track of the old layout was only about 40 fF of it. Of vgp's 179 fF, about 90 fF is the same plate overlap inside the eight units and 27 fF is the input pair's gate wiring beside its tail and drain columns. The floorplan took the output tracks and the tail lines apart, so the 30 fF that remained between each output and its tail line on commit 42c5324 was XM10's own gate-to-drain wiring. On commit 6f4007d it sits between each output and its own pbf (29.9 fF), and the tail lines have none.

The core bench (bench/core.sp) drives the phase and decision lines through 300 ohm, feeds 20 uA bias sinks built like the bias block's outputs, and loads the outputs with an sc_network and two comparators. The error is taken from conversions at x = 0.49, 0.1, -0.49 and -0.1 V, in the residue bench's order, against x = 0, 40 ns into ph2 and 0.5 ns before the load's sampling edge. Up to commit f61107c the bench used x = 0.45, -0.45 and 0.2 V (see "Gain of the whole stage" below).

| Corner | Extracted core, commit 54eb850, new conversions | Extracted core, commit f61107c | Extracted core, commit 6f4007d | Extracted core, commit 42c5324 | Extracted core, commit bed851b | Extracted core, commit aa21d21 | Schematic, commit c6061a0 |
|---|---|---|---|---|---|---|---|
| tt | 0.273% | 0.129% | 0.311% | 0.333% | 0.337% | 0.337% | 0.052% |
| ss_hot | 0.106% | 0.026% | 0.357% | 0.453% | not run | 0.436% | 0.717% |
| sf_cold | 0.164% | 0.039% | 0.343% | 0.481% | 0.468% | 0.468% | 0.260% |
| fs_cold | 0.313% | 0.119% | 0.386% | 0.344% | not run | 0.365% | not run |
| ff_hot | 0.240% | 0.105% | 0.388% | 0.421% | not run | 0.459% | not run |

The first column comes from `signoff sim signoff/core.toml core --corner CORNER --samples 0` at commit 54eb850, with the residue bench's conversions in its order (see "Gain of the whole stage" below). The second comes from `signoff run signoff/core.toml -j 2` at commit f61107c, with the reset switch replicas, the next two from `signoff run signoff/core.toml -j 1` at commits 6f4007d and 42c5324, all of which ended SIGNOFF PASS, and the bed851b column from `signoff sim signoff/core.toml core --corner sf_cold,tt --samples 0` on a copy of commit bed851b. The aa21d21 column is from `signoff run signoff/core.toml --only spec` with the amplifier of commit c79035a, and the schematic one from `signoff sim signoff/core.toml core --schematic --samples 0` at commit c6061a0 (reltol 1e-4), with the amplifier of branch amp at 0e4a112. A run takes about 34 CPU-seconds a corner. Going from reltol 1e-4 to 1e-3 moved the figure by under 0.01% at tt and sf_cold, while a 0.5 ns step moved it by 0.2%, so the step stays at 0.2 ns.

The residue bench at sf_cold (`signoff sim signoff/residue_stage.toml residue --corner sf_cold --samples 0`, extracted core, no mismatch) gave the figures below. With the amplifier of commit bed851b the new floorplan is worse, for the reason given under "Reset memory at sf_cold" below, and with the amplifier's bias change both figures fall to about 0.05%.

| Layout and amplifier | error_pct | reset_error_pct | offset_mv |
|---|---|---|---|
| Commit bed851b | 0.221% | 0.242% | 1.88 |
| Commit 5603e0e, amplifier of bed851b | 1.547% | 0.263% | 0.03 |
| Commit 42c5324, amplifier of bed851b | 1.424% | 0.248% | 0.04 |
| Commit 6f4007d, amplifier with its own second-stage bias | 0.044% | 0.057% | 0.02 |
| Commit f61107c, reset switch replicas | 0.377% | 0.057% | 0.08 |

**Bench reads an old extraction.** build/extracted/core.spice is written only by `signoff extract`, so after a layout change it still holds the old netlist. `signoff sim` extracts again on its own, and its own cells.spice is the one to read. The residue stage's benches read build/extracted/core_fingers.spice, so `make extracted` must run after every layout change.

**Via2 under the capm.** The first array had its bottom-plate vias under the capm, which Magic rejects (capm.8, 420 errors). A strip of bottom plate below each capm now carries them. A 0.94 um strip came within 1.34 um of the next row's capm (capm.11), so the strip is 0.5 um.

**Poly resistor heads.** Square contacts on the res_high_po heads failed Magic's licon.1c. The heads now carry 0.19 by 2.0 um contact slots and are 2.2 um long, as the kit's resistors are.

**Virtual grounds in the channel.** With vgp and vgn on channel tracks, the extracted core at tt gave 1.08% with 12 mV of offset (commit fe39fe2). Each vg track lay beside other tracks for hundreds of microns and crossed every line on its way, 5 to 13 fF to ph1, amp_en and fb. Moving both to met4 rails beside their rows gave 0.41% and 2.4 mV (commit 39094b9).

**vg lines over the bottom-plate strips.** The vgn line between two rows lay over the strips of the row above, which coupled each unit's bottom plate to the other side's virtual ground, about 1 fF a unit. With the rows 14 um apart the lines clear the strips, and tt went from 0.41% to 0.35% (commit c6061a0).

**New devices of the amplifier.** The amplifier's bias change added a bias line for XM10 (XMQS, XMQN, XMQNOFF, XMQK, XMPB2, XMPB2OFF, XRPB), a cascode of the bias diode (XMPBP) and a resistor in series with Cr (XRCR). The script first placed every device it did not list with the bias devices of its type, which would have put XRCR about 300 um from Cr. It now follows the nets from XM10's gate and from the compensation's own nodes (ncr, nz) through devices it does not list, and places what it finds beside XM10 and beside the compensation. Their nets join the quiet tracks when they reach XM10's gate.

**Lone device without a tap column.** A well group of one small device (the reset switches, XMCR) used every pickup column of its span for its own terminals, so its tap had none. Such a group is now drawn 3.2 um longer.

**Tail line coupling stayed at 30 fF.** The first cut of the new floorplan (commit dafb00e) separated the output tracks from the tail lines completely, and voutp to ibias1 went only from 30.0 to 29.8 fF. The coupling is inside XM10, whose gate bar and gate columns run beside its own drain columns, so it cannot leave while XM10's gate is on ibias. It goes to zero once XM10 has its own bias line (see above).

**vgp to vgn inside the array.** The two lines in each row gap were 0.4 um apart and gave 19.2 fF between the virtual grounds. At 1.4 um (pitch 15.5 um) it was 13.8 fF, and with the lines in the middle of a 6.5 um gap (pitch 17.5 um) 11.3 fF.

**Gain error of the feedback units.** On the first cut of the new floorplan core_function read 0.516% at sf_cold against 0.468% for commit bed851b (`signoff run signoff/core.toml -j 2`, commit dafb00e). Copies of that run's sf_cold deck with chosen C elements taken out of the extracted netlist showed a capacitor ratio error: without the couplings of vgp and vgn to the bottom-plate nets it gave 0.127%. On commit 6eebb6b each feedback net carried about 2 fF more coupling to its own virtual ground than its three units and one cross unit would give at the sampling units' figures, and since the gain is Cs/(Ccm1 - Ccm2), that took about 0.3% off it at every corner.

The array is not where it comes from. The met2 lanes of the feedback units cross fewer row gaps under the vg lines than those of the sampling units (9 gap crossings for fbp's lanes, 7 for fbn's, 10 for each side's sampling lanes), and with both reset switches left out of the drawing the feedback nets came within 0.15 fF of the sampling units' figures (a scratch copy of commit 6eebb6b extracted with the same Magic commands as `signoff extract`). With the switches back, fbp to vgp rose by 2.03 fF and fbn to vgn by 2.15 fF. XMRP joins fbp to vgp, so its own drain and source wiring is a capacitor in parallel with Ccm1 that the schematic does not have, and XMRN does the same on the n side. The two 12 um columns of the switch sit 0.33 um apart. Extracted alone the switch gives 1.82 fF, of which about 0.57 fF is the met1 columns, 0.54 fF the li columns and the rest its straps and pickups. The remaining 0.2 to 0.3 fF comes from its lines to the channel and the rail.

The columns are set by the device, so the coupling is matched rather than drawn away. Beside each reset switch sits a replica of its wiring without diffusion, from the other side's feedback net to the same virtual ground (fbn to vgp on the p side, fbp to vgn on the n side). It adds to Ccm2 what the switch adds to Ccm1, so Ccm1 - Ccm2 keeps its two units. The replica keeps the switch's grid phase, so its pickups fall in the same places, and it stands one grid column further off than the usual 2 um gap, because the straps of the left one of the pair couple to the right one's source (0.31 fF of difference between switch and replica at the usual gap, 0.19 fF with one more column and also with three more).

The couplings below come from `make layout extracted` and `python3 scripts/wire_caps.py build/extracted/core.spice --pair fbp/vgp --pair fbn/vgp --pair fbn/vgn --pair fbp/vgn --pair xnet_bp1/vgp ...`. The excess is Ccm1 - Ccm2 against half of Cs on the same virtual ground, both counted from wire couplings only, for example (fbp/vgp - fbn/vgp) - (sum of bp/vgp - sum of bn/vgp)/2 on vgp.

| Coupling | Commit 6eebb6b | Commit f61107c (replicas) |
|---|---|---|
| fbp to vgp (three units) | 35.35 fF | 35.36 fF |
| fbn to vgp (one unit) | 11.49 fF | 13.43 fF |
| fbn to vgn (three units) | 36.26 fF | 36.24 fF |
| fbp to vgn (one unit) | 12.07 fF | 14.09 fF |
| each sampling unit to its own vg | 10.99 to 11.46 fF | unchanged |
| sampling units of one side to the other vg, sum | 0.77 fF (bn to vgp), 0.83 fF (bp to vgn) | unchanged |
| excess on vgp | 2.13 fF | 0.19 fF |
| excess on vgn | 1.90 fF | -0.13 fF |

What is left is under 0.1 fF for each of the two differential units, with opposite signs on the two sides. The replicas add 4.8 fF to vgp and 5.3 fF to vgn in all, which counts in the loop's feedback factor like any other wire on vg. core_function fell from 0.311 to 0.129% at tt and from 0.343 to 0.039% at sf_cold (table above, `signoff run signoff/core.toml -j 2`, commit f61107c, SIGNOFF PASS), and tt and fs_cold now hold most of what remains.

**Residue stage gain after the replicas.** The replicas take the core bench to 0.13% at worst, but the residue bench moved the other way: at sf_cold error_pct went from 0.044% to 0.377% and at tt from 0.160% to 0.405% (`signoff sim signoff/residue_stage.toml residue --corner sf_cold,tt --samples 0`, extracted core, commits 6eebb6b and f61107c). Listed with `python3 bench/residue_figures.py --list`, every conversion at tt now reads high, +0.90 mV at x = 0.1 V and +1.34 mV at x = 0.49 V, where commit 6eebb6b read +0.05 and -0.56 mV. In the residue stage the gain is therefore about 0.35% above what the core bench gives, and on commit 6eebb6b the reset switch's coupling cancelled it. Its source is outside the core's drawing, and "Gain of the whole stage" below takes it apart. The residue bench still meets its 0.5% limit at both corners, and reset_settling at sf_cold (0.057%) was already over its 0.05% limit before the change.

**Phase line beside the amplifiers' inner nodes.** On commit 5603e0e ph1c, which runs the whole channel to XMCR at both outer ends, lay beside o1 of amplifier p (15.9 fF), vdda of amplifier n (15.6 fF), both tails and vgc of amplifier p (5 fF each), so each ph1c edge kicked the two amplifiers differently. The phase and decision lines now take their own tracks under vss (commit 42c5324), and o1 of amplifier p has 1.0 fF to ph1c, as on commit bed851b. The residue bench at sf_cold moved only from 1.547% to 1.424%.

**Reset memory at sf_cold.** On the new layout the residue bench's error comes from the two conversions at x = ±0.1 V that follow the ±0.49 V ones, which read 2.9 mV too large in the sign of the previous residue (commit 42c5324; -0.4 mV, in the other sign, on commit bed851b). The reset leaves -0.66 mV on vg after a +0.48 V residue and +0.67 mV after -0.48 V, against +0.26 and -0.24 mV on commit bed851b. Two copies of that run with the extracted netlist edited showed where it comes from. Without the C elements between each output and its tail line (XM10's own 30 fF) error_pct fell to 1.077% and reset_error_pct to 0.232%, while 21 fF added between ibias1 and ibias2 (as the old channel had them side by side) changed nothing (1.422%). So about a quarter of the memory is the output kicking the tail line through XM10, which goes once XM10 has its own bias line. The rest is the reset ring described under Amplifier (about 1 mV left on vg 50 ns after a 0.48 V residue at sf_cold): the layout moved the point of the ring at which ph1 opens, and the old layout happened to sample it nearer a zero crossing. With the amplifier's bias change merged (commit 6f4007d) the reset leaves -0.20 mV and +0.17 mV after the ±0.48 V residues, and the bench gives 0.044% and 0.057%.

**Gain of the whole stage.** After the replicas the residue bench read 0.405% at tt where the core bench read 0.129%, on the same extraction (commit c2b78ac, `signoff sim signoff/residue_stage.toml residue --corner tt --samples 0` and `signoff sim signoff/core.toml core --corner tt --samples 0`, extracted core; the core bench gives 0.129% on the finger-merged netlist too). Almost all of the difference lies in how the two benches measured, in two ways, and the stage's bias block adds a little at sf_cold. The figures below come from those commands at tt and sf_cold on commit c2b78ac and from scratch copies of their run decks, each with one change.

The residue bench takes the outputs where the next stage's lph1 crosses vdd/2, and by then that stage's sampling edge has been under way for about 0.1 ns. lph1 couples through the next stage's reset switches onto its vg, and its bottom plates follow through input switches whose resistance depends on the signal. Both of our outputs drop by 1 to 2 mV, and their difference grows by 0.66 mV at a 0.48 V residue (0.14%) up to the crossing and swings by several mV right after it. This is the next stage's own sampling error, which belongs in that stage's gain, just as our own input sampling edge is part of ours. Taken 0.5 ns before the crossing (as the core bench reads 0.5 ns before its load's edge), the same waveforms give error_pct 0.277% at tt and 0.217% at sf_cold, against 0.405% and 0.377%. Between 3 ns and 0.2 ns before the crossing the tt reading moves by under 0.03 mV, and the sf_cold one, where the amplifier is still settling, by 0.17 mV at 0.48 V, so the exact lead matters little. bench/residue_figures.py now takes the outputs 0.5 ns before the crossing (READ_LEAD, commit 98d2ff2, with a test whose output step starts 0.2 ns before the crossing), and leaves the amplification times on the crossing.

The order of the conversions is the second part. What the reset leaves on vg after a large residue adds to the next conversion in that residue's sign (-0.11 to -0.13 mV on vg after +0.49 V at tt). The residue bench puts x = ±0.1 V right after ±0.49 V on purpose. The old core bench read its small conversion (0.2 V) after -0.45 V, where the memory took error away, and its worst figure was the 0.45 V conversion after x = 0. A scratch core bench with twelve conversions at tt read x = 0.1 V at +0.306 mV after x = 0 and +0.527 mV after 0.49 V, and x = 0.2 V at +0.473 mV after -0.45 V and +0.778 mV after 0.45 V. The core bench now runs the residue bench's inputs of that commit in their order (0, 0, 0.49, 0.1, -0.49, -0.1 V; the residue bench has since moved to nine conversions with an over-range input), and the worst of its conversions is x = 0.1 V after 0.49 V at every corner we ran.

The rest is the stage's own blocks. Each of the following was put into a scratch copy of the core bench alone, with the residue bench's order, or taken out of a scratch copy of the residue bench.

| Block of the stage | Change at x = 0.1 V, tt | Change at x = 0.1 V, sf_cold | Change at x = 0.49 V, sf_cold |
|---|---|---|---|
| Bias block in place of the ideal 10 uA reference | +0.016 mV | +0.117 mV (core bench), +0.044 mV (residue bench) | +0.33 mV (core bench), +0.46 mV (residue bench) |
| Ladder's vx in place of 0.375 V through 2 kohm and 2 pF | under 0.001 mV | under 0.001 mV | -0.005 mV |
| Both comparators on vinp and vinn, strobed as ph1 falls | -0.001 mV (residue bench, comparators fed from copies of the inputs), +0.0015 mV at x = 0.2 V (core bench, old order) | not run | not run |
| Next stage's comparators, fed from copies of our outputs | -0.006 mV at the crossing | not run | not run |

The ladder's vx moves from 370 to 380 mV at tt between the sampling and the reading, but both amplifiers see it alike. vref is 499.97 mV at the sampling instant and 499.98 mV at the reading, so the nominal 0.5 V in the residue bench's ideal costs under 0.01%. With the bias block replaced by the core bench's reference and the outputs read 0.5 ns early, the residue bench at sf_cold gives +0.158, +0.389, +0.012 and -0.348 mV for x = 0.49, 0.1, -0.49 and -0.1 V, against +0.126, +0.327, +0.041 and -0.290 mV in the new core bench, so what remains of the phase lines, the load and the comparators is under 0.07 mV there.

| Step, x = +0.1 V after +0.49 V | tt | sf_cold |
|---|---|---|
| Residue bench, read at the lph1 crossing | +0.810 mV, 0.405% | +0.754 mV, 0.377% |
| Same waveforms, read 0.5 ns earlier | +0.554 mV, 0.277% | +0.433 mV, 0.217% |
| Residue bench, read 0.5 ns earlier, bias block replaced | not run | +0.389 mV, 0.194% |
| New core bench | +0.545 mV, 0.273% | +0.327 mV, 0.164% |
| Scratch core bench, x = 0.1 V after x = 0 | +0.306 mV, 0.153% | not run |

At tt the 0.276% between the two benches is thus 0.128% from the reading instant, 0.144% from the choice and order of the conversions (0.129% at 0.45 V after x = 0 in the old core bench, 0.273% at 0.1 V after 0.49 V in the new one) and 0.004% from the stage's blocks. On commit 6eebb6b the core's own gain was about 0.3% low, which cancelled the first two parts and gave the 0.16% that the residue bench read there. The new core bench reads 0.273% at tt and 0.164% at sf_cold (`signoff sim signoff/core.toml core --corner tt` and `--corner sf_cold`, `--samples 0`, commit 54eb850, extracted core). The core's own part is its gain at x = 0.1 V after x = 0 (0.15% at tt).

## Crossings

Each block's shortest bench was run once, outside CI, at the crossings of the specification's ranges with `signoff sim sweeps/crossings.toml BENCH --corner ... --samples 0` (the corners are defined in sweeps/crossings.toml, and `make crossings` runs the whole set). The amplifier, loop, start-up and noise benches ran on commit 65bc8de, which holds the amplifier that is kept, and the comparator and decision benches on commit a017c49, which holds the comparators' enable. The noise bench sets 70 C itself, so its figure at a cold crossing is that of the hot one. Every figure is from the schematic.

| Crossing | Process, supply, temperature, passives | Headroom (mV) | A0 (dB) | Margins diff, cm, reset (deg) | Start-up (ns) | Noise at 70 C (uV) | Threshold error (mV) | Phase-2 timeout (ns) |
|---|---|---|---|---|---|---|---|---|
| ss_cold | ss, 1.35 V, 0 C, high | 108.9 | 91.4 | 71.0, 57.6, 62.8 | 118.5 | 374.1 | 1.8 | 9.3 |
| ss_cold_plow | ss, 1.35 V, 0 C, low | 50.4 | 91.0 | 68.3, 52.8, 54.8 | 113.5 | 487.0 | 0.1 | 9.3 |
| ss_hot_plow | ss, 1.35 V, 70 C, low | 84.2 | 87.4 | 68.0, 52.8, 54.7 | 97.5 | 487.0 | 2.6 | 7.0 |
| ff_hot_lowv | ff, 1.35 V, 70 C, low | 41.9 | 79.0 | 68.0, 53.1, 49.1 | 95.0 | 470.1 | 8.2 | 4.6 |
| ff_hot_lowv_phigh | ff, 1.35 V, 70 C, high | 39.1 | 80.3 | 70.6, 57.2, 52.1 | 106.5 | 372.2 | 10.6 | 4.6 |
| fs_hot | fs, 1.35 V, 70 C, low | -21.3 | 68.4 | 69.3, 55.0, 57.3 | 101.5 | 503.0 | 8.4 | 5.0 |
| fs_hot_phigh | fs, 1.35 V, 70 C, high | -28.3 | 70.0 | 71.4, 58.4, 59.8 | 118.0 | 379.8 | 11.1 | 5.0 |
| fs_cold_phigh | fs, 1.35 V, 0 C, high | 69.6 | 83.1 | 71.7, 58.8, 65.4 | 154.5 | 379.8 | 11.4 | 5.8 |
| sf_hot | sf, 1.35 V, 70 C, high | 119.8 | 90.1 | 70.4, 56.9, 52.0 | 95.5 | 367.7 | 2.8 | 6.5 |
| sf_hot_plow | sf, 1.35 V, 70 C, low | 62.9 | 88.9 | 67.3, 51.9, 48.4 | 98.0 | 458.8 | 0.9 | 6.5 |
| ff_cold | ff, 1.65 V, 0 C, low | 134.2 | 89.9 | 67.9, 52.4, 45.7 | 73.5 | 477.3 | 20.9 | 2.7 |
| ff_cold_phigh | ff, 1.65 V, 0 C, high | 124.2 | 90.2 | 70.8, 57.3, 49.9 | 70.0 | 377.8 | 23.8 | 2.7 |

The limits are 50 mV of headroom, 80 dB of gain, 60, 45 and 45 degrees of margin, 200 ns of start-up, 200 uV of noise, 110 mV for the threshold error and 10 ns for the timeout. Two crossings miss the amplifier's rows and stand on the pending list. At fs, 1.35 V and 70 C the PMOS cascodes are 21 to 28 mV out of saturation and A0 falls to 68 to 70 dB, because the hot pair's Vsg falls more than x and o1 do. At ff, 1.35 V and 70 C the headroom is 39 to 42 mV and A0 79.0 dB with the passives low. The noise misses everywhere, as it does at the locked corners.

The residue bench ran at the same twelve crossings on the merged extraction of the core (`signoff sim sweeps/crossings.toml ota residue --corner ... --samples 0`, commit c8cb94d, with XM10 behind its own header; on commit 1744258, before that change, error_pct and reset_error_pct were within 0.15% and 0.01% of the figures below and bias_kick_mv was 0.14 to 0.45 mV, and the first run, on commit 30607cf with the old inputs, missed only at sf_hot and ff_hot_lowv_phigh with 1.35% and 1.32%). The limits are 0.5% for error_pct, 0.05% for reset_error_pct and 0.1 mV for bias_kick_mv.

| Crossing | error_pct | offset_mv | reset_error_pct | bias_kick_mv | power_mw | amplify_max_ns |
|---|---|---|---|---|---|---|
| ss_cold | 2.788 | 0.09 | 0.199 | 0.007 | 1.30 | 40.19 |
| ss_cold_plow | 1.309 | 0.12 | 0.090 | 0.010 | 1.80 | 40.17 |
| ss_hot_plow | 0.803 | 0.12 | 0.050 | 0.011 | 2.13 | 40.18 |
| ff_hot_lowv | 0.132 | 0.12 | 0.032 | 0.009 | 2.36 | 40.16 |
| ff_hot_lowv_phigh | 0.390 | 0.09 | 0.036 | 0.025 | 1.70 | 40.17 |
| fs_hot | 0.248 | 0.12 | 0.023 | 0.010 | 2.48 | 40.23 |
| fs_hot_phigh | 0.618 | 0.09 | 0.048 | 0.028 | 1.78 | 40.23 |
| fs_cold_phigh | 0.370 | 0.09 | 0.060 | 0.017 | 1.48 | 40.21 |
| sf_hot | 0.369 | 0.09 | 0.057 | 0.026 | 1.51 | 40.18 |
| sf_hot_plow | 0.765 | 0.12 | 0.053 | 0.013 | 2.09 | 40.19 |
| ff_cold | 0.272 | 0.14 | 0.035 | 0.004 | 2.83 | 40.10 |
| ff_cold_phigh | 0.111 | 0.10 | 0.042 | 0.013 | 2.08 | 40.11 |

Five crossings miss the residue row, all where the PMOS is slow or the bias current is low (ss_cold 2.79%, ss_cold_plow 1.31%, ss_hot_plow 0.80%, sf_hot_plow 0.77%, fs_hot_phigh 0.62%), for the reason given under "Floor of the reset after the over-range input". Five miss reset_settling. The bias-line row is met at all twelve (0.004 to 0.028 mV). next_stage_wrong is 0 and cm_gain 0.996 to 0.998 at every crossing. The power is only a row at tt and 1.5 V; at ff, 1.65 V it reaches 2.82 mW. The misses stand on the pending list.

The amplifier and loop benches ran again at the four crossings at 1.35 V and 70 C with the fast PMOS or both fast (`signoff sim sweeps/crossings.toml ota loop --corner fs_hot,fs_hot_phigh,ff_hot_lowv,ff_hot_lowv_phigh --samples 0`, commit 1744258). The headroom is -20.2 and -25.5 mV at fs_hot (passives low and high) with A0 68.7 and 70.1 dB, and 42.4 and 41.3 mV at ff_hot_lowv with 79.2 and 80.4 dB, as before the bias change, and commit c8cb94d gives the same to within 0.2 mV and 0.1 dB. The margins are 69.0 to 72.8 degrees differential, 54.3 to 60.6 common mode and 53.9 to 63.2 in reset.
