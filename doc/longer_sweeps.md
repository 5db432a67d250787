# Longer sweeps

These sweeps take too long for CI and run as make targets. Each result below names its run, and a sweep that fails is recorded here as it stands.

## Transfer of the transistor stage at tt

`make transfer` runs the model bench eight times at tt without mismatch, with the ramp moved by 0, 20, 40 to 140 mV and wrapped into ±0.48 V, so 96 conversions cover 48 input levels 20 mV apart, each converted twice, once on the rising and once on the falling part of the ramp. Each run compares the extracted stage with the model, whose parameters come from the same run. The table below is the output of `python3 model/sweep_report.py transfer` on the run of commit b6e90df (the same `signoff sim` command as the make target, 2 runs at a time, 56.8 CPU-minutes in all).

The model follows the transistors within 0.161 mV rms and 0.310 mV at worst over the whole range, with 0.163, 0.140 and 0.174 mV rms at d = −1, 0 and +1. The differences follow the residue, as a gain about 0.07% above the model's, and leave 0.06 mV rms about that line. The model does not hold that gain, since its own comes from the capacitors and the loop gain alone. On commit 3727357, before the bias referenced to a pfet_01v8_lvt device, XM10's own bias line and the model bench's present wake-up, the same sweep gave 0.300 mV rms and 0.625 mV at worst.

96 conversions, model against transistors: 0.161 mV rms, worst 0.310 mV

| x (V) | d | Transistors (mV) | Model (mV) | Difference (mV) |
|---|---|---|---|---|
| -0.4800 | -1 | -460.06 | -459.82 | -0.245 |
| -0.4800 | -1 | -460.03 | -459.82 | -0.210 |
| -0.4600 | -1 | -420.06 | -419.82 | -0.240 |
| -0.4600 | -1 | -420.02 | -419.82 | -0.191 |
| -0.4400 | -1 | -380.05 | -379.83 | -0.222 |
| -0.4400 | -1 | -379.99 | -379.83 | -0.160 |
| -0.4200 | -1 | -340.03 | -339.84 | -0.197 |
| -0.4200 | -1 | -339.98 | -339.84 | -0.143 |
| -0.4000 | -1 | -300.07 | -299.84 | -0.222 |
| -0.4000 | -1 | -300.01 | -299.84 | -0.168 |
| -0.3800 | -1 | -259.99 | -259.85 | -0.136 |
| -0.3800 | -1 | -259.98 | -259.85 | -0.128 |
| -0.3600 | -1 | -219.96 | -219.86 | -0.101 |
| -0.3600 | -1 | -219.94 | -219.86 | -0.083 |
| -0.3400 | -1 | -179.93 | -179.86 | -0.066 |
| -0.3400 | -1 | -179.92 | -179.86 | -0.062 |
| -0.3200 | -1 | -139.90 | -139.87 | -0.030 |
| -0.3200 | -1 | -139.89 | -139.87 | -0.022 |
| -0.3000 | -1 | -99.93 | -99.87 | -0.053 |
| -0.3000 | -1 | -99.85 | -99.87 | +0.026 |
| -0.2800 | -1 | -59.89 | -59.88 | -0.008 |
| -0.2800 | -1 | -59.85 | -59.88 | +0.025 |
| -0.2600 | -1 | -19.85 | -19.89 | +0.038 |
| -0.2600 | -1 | -19.81 | -19.89 | +0.074 |
| -0.2400 | -1 | +20.19 | +20.11 | +0.081 |
| -0.2400 | -1 | +20.23 | +20.11 | +0.121 |
| -0.2200 | -1 | +60.23 | +60.10 | +0.124 |
| -0.2200 | -1 | +60.27 | +60.10 | +0.168 |
| -0.2000 | -1 | +100.26 | +100.10 | +0.166 |
| -0.2000 | -1 | +100.31 | +100.10 | +0.216 |
| -0.1800 | -1 | +140.30 | +140.09 | +0.206 |
| -0.1800 | -1 | +140.30 | +140.09 | +0.207 |
| -0.1600 | -1 | +180.32 | +180.08 | +0.238 |
| -0.1600 | -1 | +180.33 | +180.08 | +0.245 |
| -0.1400 | -1 | +220.31 | +220.08 | +0.231 |
| -0.1400 | -1 | +220.36 | +220.08 | +0.281 |
| -0.1200 | +0 | -240.11 | -239.85 | -0.258 |
| -0.1200 | +0 | -240.05 | -239.85 | -0.202 |
| -0.1000 | +0 | -200.08 | -199.86 | -0.218 |
| -0.1000 | +0 | -200.02 | -199.86 | -0.161 |
| -0.0800 | +0 | -160.04 | -159.87 | -0.176 |
| -0.0800 | +0 | -159.99 | -159.86 | -0.126 |
| -0.0600 | +0 | -120.00 | -119.87 | -0.132 |
| -0.0600 | +0 | -119.94 | -119.87 | -0.070 |
| -0.0400 | +0 | -79.96 | -79.88 | -0.088 |
| -0.0400 | +0 | -79.90 | -79.88 | -0.024 |
| -0.0200 | +0 | -39.93 | -39.88 | -0.046 |
| -0.0200 | +0 | -39.91 | -39.88 | -0.024 |
| +0.0000 | +0 | +0.10 | +0.11 | -0.015 |
| +0.0000 | +0 | +0.11 | +0.11 | -0.000 |
| +0.0200 | +0 | +40.13 | +40.11 | +0.027 |
| +0.0200 | +0 | +40.14 | +40.11 | +0.034 |
| +0.0400 | +0 | +80.12 | +80.10 | +0.026 |
| +0.0400 | +0 | +80.18 | +80.10 | +0.078 |
| +0.0600 | +0 | +120.17 | +120.09 | +0.073 |
| +0.0600 | +0 | +120.22 | +120.09 | +0.124 |
| +0.0800 | +0 | +160.20 | +160.09 | +0.118 |
| +0.0800 | +0 | +160.24 | +160.09 | +0.154 |
| +0.1000 | +0 | +200.24 | +200.08 | +0.158 |
| +0.1000 | +0 | +200.30 | +200.08 | +0.223 |
| +0.1200 | +0 | +240.27 | +240.08 | +0.199 |
| +0.1200 | +0 | +240.34 | +240.08 | +0.263 |
| +0.1400 | +1 | -220.09 | -219.85 | -0.234 |
| +0.1400 | +1 | -220.02 | -219.85 | -0.168 |
| +0.1600 | +1 | -180.09 | -179.86 | -0.229 |
| +0.1600 | +1 | -180.05 | -179.86 | -0.192 |
| +0.1800 | +1 | -140.05 | -139.87 | -0.183 |
| +0.1800 | +1 | -140.02 | -139.87 | -0.154 |
| +0.2000 | +1 | -100.04 | -99.87 | -0.163 |
| +0.2000 | +1 | -100.01 | -99.87 | -0.137 |
| +0.2200 | +1 | -59.99 | -59.88 | -0.115 |
| +0.2200 | +1 | -59.97 | -59.88 | -0.091 |
| +0.2400 | +1 | -19.97 | -19.89 | -0.082 |
| +0.2400 | +1 | -19.96 | -19.89 | -0.071 |
| +0.2600 | +1 | +20.09 | +20.11 | -0.022 |
| +0.2600 | +1 | +20.14 | +20.11 | +0.028 |
| +0.2800 | +1 | +60.13 | +60.10 | +0.027 |
| +0.2800 | +1 | +60.18 | +60.10 | +0.077 |
| +0.3000 | +1 | +100.12 | +100.10 | +0.026 |
| +0.3000 | +1 | +100.23 | +100.10 | +0.129 |
| +0.3200 | +1 | +140.15 | +140.09 | +0.059 |
| +0.3200 | +1 | +140.16 | +140.09 | +0.073 |
| +0.3400 | +1 | +180.19 | +180.08 | +0.109 |
| +0.3400 | +1 | +180.20 | +180.08 | +0.117 |
| +0.3600 | +1 | +220.22 | +220.08 | +0.138 |
| +0.3600 | +1 | +220.24 | +220.08 | +0.158 |
| +0.3800 | +1 | +260.26 | +260.07 | +0.184 |
| +0.3800 | +1 | +260.27 | +260.07 | +0.196 |
| +0.4000 | +1 | +300.20 | +300.07 | +0.139 |
| +0.4000 | +1 | +300.29 | +300.07 | +0.227 |
| +0.4200 | +1 | +340.31 | +340.06 | +0.254 |
| +0.4200 | +1 | +340.33 | +340.06 | +0.267 |
| +0.4400 | +1 | +380.33 | +380.05 | +0.281 |
| +0.4400 | +1 | +380.36 | +380.05 | +0.303 |
| +0.4600 | +1 | +420.32 | +420.05 | +0.277 |
| +0.4600 | +1 | +420.36 | +420.05 | +0.310 |

## Ten-bit pipeline of model stages at every corner

`make pipeline-corners` runs the model bench at the five sign-off corners without mismatch and, from each run's parameters, converts a slow ramp of 2^17 samples over ±0.51 V with the model pipeline (eight stages, each on its own spare capacitor draw, and a 2-bit flash). DNL and INL come from the code density, with the end codes left out and the INL through the end points. SNDR is that of the bench's coherent sine (4096 samples, 1021 cycles, 0.98 of full scale) with each stage's input-referred noise drawn at random. The table is the output of `python3 model/sweep_report.py linearity` on the run of commit b6e90df (the make target's `signoff sim` command, 2 runs at a time, 37.7 CPU-minutes in all), in the corners' usual order.

| Corner | Model against transistors (mV rms) | Stage noise (uV) | SNDR (dB) | Worst DNL (LSB) | Worst INL (LSB) |
|---|---|---|---|---|---|
| tt | 0.162 | 397 | 56.15 | 0.203 | 0.171 |
| ss_hot | 0.426 | 387 | 56.38 | 0.188 | 0.267 |
| sf_cold | 0.187 | 330 | 57.29 | 0.195 | 0.187 |
| fs_cold | 0.391 | 459 | 55.17 | 0.227 | 0.263 |
| ff_hot | 0.094 | 496 | 54.64 | 0.227 | 0.227 |

Every corner is above the 52 dB of the stretch row, with no missing code. The stage noise is the noise bench's estimate at the run's own corner and temperature: the model bench runs bench/noise.sp beside its own deck, with the drawn core's wire on vg and the outputs, the charge factor of the measured units and that wire, and the switches counted at full kT/C. At ss_hot and ff_hot (70 C) it equals the noise bench's 387 and 496 uV, so these SNDR figures carry the whole noise estimate and are no longer upper figures. tt runs at 27 C and the cold corners at 0 C, so their noise lies below the noise row's figures at 70 C. The SNDR is set by that noise, which lies well above the 0.28 mV rms of the 10-bit quantisation, while the DNL stays within ±0.23 LSB. Without mismatch the later stages' spare units all read the same, so their gain errors here are those of the first stage.

On commit 3727357 the model took the copy's vg noise in reset through the units alone and gave 56.56, 56.47, 57.51, 55.13 and 55.30 dB at these corners. On the present design the two methods nearly agree: the model bench at ss_hot with two draws gave 383 and 389 uV and 56.34 and 56.49 dB on commit 7cea2c6, and 382 and 388 uV and 56.35 and 56.52 dB on the noise bench's deck (uncommitted on top of 7cea2c6, run side by side).
