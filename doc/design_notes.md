# Design notes

Each entry is a failure met while building the first cut, with its cause and the fix. Every figure is from the schematic, and each entry names its run. Run A is the whole signoff run described in the README, the CI run is `.ci/run` on a clean clone of commit dddea99, a bench run is `signoff sim` of the named bench with `--samples 0`, and a scratch run is a copy of a deck run by hand in ngspice outside the project.

## Amplifier

**Current mirrors on pfet_01v8 at L = 0.15 um copied badly.** The short plain PMOS has a large output conductance and a high threshold, so the tail and second-stage currents came out far from the diode's. Every PMOS current source is now a pfet_01v8_lvt at L = 1 um on an internal supply (vdda), behind a wide plain pfet_01v8 header that opens in power-down. No lvt device then has the supply across it when the amplifier is off.

**Plain pfet_01v8 at long channel barely conducts.** At L = 2 um and Vsg = 1 V a W = 4 um device carried about 0.17 uA at tt (scratch run of one device). Analog PMOS devices use the lvt flavour.

**Cascode gain.** The first cut of the telescopic stage had cascodes in moderate inversion with little gm/gds to spare, and the DC gain came out well short. The cascodes were widened into weak inversion (W = 600 um, L = 1 um).

**Phase margin with the nulling resistor.** With Rz near 380 ohm the zero sat below the second pole and the margin was low. Rz was raised to about 640 ohm (res_high_po, W = 2 um, L = 2.5 um), judged in scratch runs of the amplifier's AC bench.

**Slew-limited second stage.** In the residue bench run at tt the residue for x = +-0.45 V came out 0.87% low, and the output overshot to 0.94 V before settling. The class-A pull-up (XM10) gave only 150 uA, while a rising output has to charge about 4 pF including Cc, so the output slewed at about 37 V/us and the first stage saturated meanwhile. XM10 was doubled to 300 uA. The same bench run then gave 0.087% at tt, and active power rose from 1.49 mW to 1.94 mW.

**Residue error at the corners, three attempts.** With the stronger pull-up the residue bench run at the four other corners gave, with tt from the run above, 0.087% at tt, 0.34% at ss_hot, 0.42% at sf_cold, 0.71% at fs_cold and 0.65% at ff_hot. The misses at fs_cold and ff_hot are gain errors, and the residues at ss_hot and sf_cold carry about 0.3% of the previous residue with the opposite sign, which is settling of the next stage's sampling charge. Two further amplifiers were run over the five corners as residue bench runs in a scratch copy of the project. A second stage three times wider (XM9, W = 720 um) with the pair at L = 0.75 um raised the DC gain at every corner and gave 0.16%, 0.59%, 0.66%, 0.40% and 0.06%. Adding a 400 uA tail to that gave 0.16%, 0.49%, 0.52%, 1.22% and 0.06%, with 2.21 mW at tt and the reset margin down to 34 degrees at fs_cold. Neither is better at its worst corner, so the stage keeps the first amplifier and the function row stays open at fs_cold and ff_hot.

**Amplifier noise.** The noise bench gives 420 to 521 uV at 70 C against 200 uV (run A and the CI run). In scratch runs of the noise deck, at tt 57% of the amplification-phase noise comes from the NMOS mirror (XM7, XM8), which runs in weak inversion with more gm than the input pair, and 15% from the second stage. The phase-1 term hardly moves with Cr, because most of its power lies between 100 and 200 MHz, above the reset crossover, and it follows Rz, which sits in series with Cr. In scratch copies a long, narrow mirror (W = 50 um, L = 4 um) halved the amplification term but pushed the first stage out of saturation, and Cc = 3 pF gave 205 uV for that term alone. This needs a lower-noise first stage within the headroom and is still open.

**DC gain at the fast-PMOS corner.** In bench runs of the loop bench, made before the pull-up change, the low-frequency loop gain is 78 dB at tt but 57 dB at fs_cold and 63 dB at ff_hot, because the PMOS cascode (XM3, XM4) leaves saturation at fs_cold and the pair (XM1) at ff_hot. This is still open. The fallback in the plan is a higher VX tap.

## Phases

**Phase-2 timeout shorter than the comparators.** With three dlygate4sd3 cells the timeout came 0.19 ns after both comparators were done at tt, and before them at ss_hot, ss_cold and ff_hot (scratch run of the phases block with both comparators and the ladder, input 25 mV past the threshold). Six such cells gave 2.5 ns at ff_hot, 4.1 ns at tt, 3.4 ns at ss_hot and 9.0 ns at sf_cold in the same scratch run, which left ss_hot only 0.06 ns of margin, because the kit's delay cells are slow where the PMOS is slow while the comparators are slowest at ss. The six cells are now clkdlybuf4s50 (see the leaky delay cell below), giving 2.6 ns at ff_hot, 4.1 ns at tt, 6.9 ns at ss_hot and 9.1 ns at sf_cold, at least 1.1 ns behind the comparators at each.

**Phase-2 end timeout shorter than the next stage.** Our ph2 waits for the next stage's ph2, with a timeout from the rising clock. At four cells that timeout was shorter than the next stage's own decision time, so our outputs could be reset while the next stage was still deciding. It is now seven cells, one more than the phase-2 timeout.

**Leaky delay cell at ss.** The power-down bench gave 5.4 uA at ss_hot, 1.65 V and 70 C (run A). In the kit's ss models one device of sky130_fd_sc_hd__dlygate4sd3_1 conducts at Vgs = 0, so each of the 14 cells leaked about 0.37 uA. The phases block now uses clkdlybuf4s50_1, which leaks a few nA there, and the power-down bench run gives 0.16 uA at ss_hot and 0.43 uA at worst (ff_hot). The new cells are slower at ss, which also gave the ss_hot timeout 3.6 ns of margin over the comparators.

**Clock-running current.** With the clock running in power-down, scratch runs of the power-down deck show that about 0.1 uA goes into the next stage's ph2 toggling our next_ph2 input, which drives an or2 and an a21o that amp_en does not gate, and about 0.06 uA into the clock gate. The difference to a stopped clock is 0.16 to 0.18 uA against the 0.2 uA row (power-down bench run, every corner). Gating next_ph2 with amp_en would give margin and is not done yet.

**Comparator latches undefined in power-down.** With en low the StrongARM's output latch has both inputs low, and in scratch runs the operating point left it at mid-rail, where each latch draws about 35 uA until something disturbs it. The power-down bench starts the latches in a defined state with .ic. A real stage settles on its own, but dhi and dlo have no defined level in power-down, and a reset input to the latch is still to be added.

**Sampled kick at fs_cold and ff_hot.** The kick bench run moves the residue by 0.22% at fs_cold and 0.14% at ff_hot between comparators clocked and held precharged, against 0.07% at tt. A scratch run of the fs_cold deck shows the comparator clock crossing half supply 0.17 ns after ph1 has fallen to 0.4 V and 1.2 ns before ph1d falls, so the strobe does not come ahead of the reset switches. The charge on the floating virtual grounds should then not depend on the kick, and the path it takes is still to be found.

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

**Load copied with its old wiring.** The wake and power-down decks took the next-stage load from the residue bench before the load's virtual grounds were freed, and the wake deck also fed the load from our vref. Both now use the residue bench's load wiring and their own reference.

## Sequencer

**Liberty read after synthesis.** Yosys has to read the Liberty file with `-lib` before `synth`, otherwise the cells are unknown to it.

**Power-gating cells.** abc picked sky130_fd_sc_hd lpflow cells, some of which carry extra supply pins. They are excluded with `-dont_use *lpflow*`.

**Unknown start in the testbench.** The first testbench left en unknown at time zero, so the reset test reported unknown outputs that the design never produces. en is driven from time zero.

**abc hangs with a long TMPDIR.** The Makefile runs Yosys with TMPDIR=/tmp.

## Layout

layout/core.py draws core with klayout.db (`make layout` writes build/gds/core.gds, and layout/plot_core.py draws doc/core_layout.png from it). It reads the device sizes and nets from circuit/core.spice, circuit/ota.spice and circuit/sc_network.spice, so a resized amplifier needs no edit. A device that is not in its placement lists is still placed at the end of its row, and the script stops if a device is missing or if the array table no longer holds the network's units.

The 16 MIM units sit in a 4 by 4 array inside a ring of 20 dummies, at a pitch of 12.6 by 14 um. Each p unit has its n partner at the point reflection about the centre, and the sampling units and the feedback units of each side have their centroid there too:

| Row | Column 1 | Column 2 | Column 3 | Column 4 |
|---|---|---|---|---|
| 1 | bp1 (vgp) | bn4 (vgn) | bn2 (vgn) | bp3 (vgp) |
| 2 | fbp (vgp) | fbn (vgn) | fbp (vgn) | fbp (vgp) |
| 3 | fbn (vgn) | fbn (vgp) | fbp (vgp) | fbn (vgn) |
| 4 | bn3 (vgn) | bp2 (vgp) | bp4 (vgp) | bn1 (vgn) |

Each entry gives the bottom plate and, in parentheses, the top plate. The bottom plates go down to met2 lanes under each column through a 0.5 um met3 strip below the capm, because Magic's rules keep via2 out from under the capm. The top plates join met4 lines between the rows, vgp lines to a spine on the right and vgn lines to one on the left. The dummies have their top plate shorted to their bottom plate, and the ring is tied to vss.

The switches of the p side follow the array in the upper row, those of the n side start the lower row, and the two amplifiers face each other across a routing channel at the same x, mirrored. The input pair of each amplifier is one interleaved device (XM1 and XM2 alternating every two fingers, with a shared source), placed first so that the virtual ground route is short. Every other net runs in the channel on a met2 track, reached by a straight met3 line from each terminal. The rows use alternate columns, so lines from the two rows never meet. The virtual grounds stay out of the channel. Each runs on met4 along the far side of its own row and drops straight to its reset switch and its input pair, and vgn crosses the channel once, beside the array.

| Check | Result | Run |
|---|---|---|
| DRC, KLayout deck and Magic full rules | no violation | `signoff run signoff/core.toml --only drc,lvs`, commit c6061a0 |
| LVS | 98 devices and 23 ports match | same run |
| Size | 1176 x 159 um | same run |

The core bench (bench/core.sp) drives the phase and decision lines through 300 ohm, feeds 20 uA bias sinks built like the bias block's outputs, and loads the outputs with an sc_network and two comparators. The error is taken from conversions at x = 0.45, -0.45 and 0.2 V against x = 0, 40 ns into ph2.

| Corner | Extracted core | Schematic |
|---|---|---|
| tt | 0.350% | 0.052% |
| ss_hot | 0.373% | 0.717% |
| sf_cold | 0.669% | 0.260% |
| fs_cold | 0.381% | not run |
| ff_hot | 0.498% | not run |

The extracted figures come from `signoff run signoff/core.toml -j 1` at commit 2a1b5bb, the schematic ones from `signoff sim signoff/core.toml core --schematic --samples 0` at commit c6061a0 (same bench at reltol 1e-4), both with the amplifier of branch amp at 0e4a112. The row allows 0.5%, so sf_cold misses it on the extracted core and ss_hot on the schematic. In both the error is largest for x = +0.45 V, where voutp is highest, and the amplifier's gain loss there is the first suspect. A run takes about 34 CPU-seconds a corner. Going from reltol 1e-4 to 1e-3 moved the figure by under 0.01% at tt and sf_cold, while a 0.5 ns step moved it by 0.2%, so the step stays at 0.2 ns.

With core extracted in the models configuration, the residue bench at tt gave error_pct 0.375%, offset 2.37 mV, cm_gain 0.9996 and 1.98 mW (`signoff sim` of the residue bench at tt, no mismatch, commit be4c281, with sc_network included in the deck for the next-stage load, since it is no longer a listed cell).

**Bench reads an old extraction.** build/extracted/core.spice is written only by `signoff extract`, so after a layout change it still holds the old netlist. `signoff sim` extracts again on its own, and its own cells.spice is the one to read.

**Via2 under the capm.** The first array had its bottom-plate vias under the capm, which Magic rejects (capm.8, 420 errors). A strip of bottom plate below each capm now carries them. A 0.94 um strip came within 1.34 um of the next row's capm (capm.11), so the strip is 0.5 um.

**Poly resistor heads.** Square contacts on the res_high_po heads failed Magic's licon.1c. The heads now carry 0.19 by 2.0 um contact slots and are 2.2 um long, as the kit's resistors are.

**Virtual grounds in the channel.** With vgp and vgn on channel tracks, the extracted core at tt gave 1.08% with 12 mV of offset (commit fe39fe2). Each vg track lay beside other tracks for hundreds of microns and crossed every line on its way, 5 to 13 fF to ph1, amp_en and fb. Moving both to met4 rails beside their rows gave 0.41% and 2.4 mV (commit 39094b9).

**vg lines over the bottom-plate strips.** The vgn line between two rows lay over the strips of the row above, which coupled each unit's bottom plate to the other side's virtual ground, about 1 fF a unit. With the rows 14 um apart the lines clear the strips, and tt went from 0.41% to 0.35% (commit c6061a0). The feedback units still see about 0.8 fF more than the sampling units, which is not found yet.
