# Longer sweeps

These sweeps take too long for CI and run as make targets. Each result below names its run, and a sweep that fails is recorded here as it stands.

## Transfer of the transistor stage at tt

`make transfer` runs the model bench eight times at tt without mismatch, with the ramp moved by 0, 20, 40 to 140 mV and wrapped into ±0.48 V, so 96 conversions cover 48 input levels 20 mV apart, each converted twice, once on the rising and once on the falling part of the ramp. Each run compares the extracted stage with the model, whose parameters come from the same run. The table below is the output of `python3 model/sweep_report.py transfer` on the run of commit 3727357 (8 runs at a time on 8 cores, about 7 minutes each).

The model follows the transistors within 0.300 mV rms and 0.625 mV at worst over the whole range. The rms difference is 0.24 mV at d = 0, 0.30 mV at d = +1 and 0.33 mV at d = −1. Within each decision the differences fall along a line, as a gain about 0.1% below the model's and a shift of a few tenths of a millivolt that depends on d. The model holds neither, since its gain comes from the capacitors and the loop gain alone (0.016% at tt).

96 conversions, model against transistors: 0.300 mV rms, worst 0.625 mV

| x (V) | d | Transistors (mV) | Model (mV) | Difference (mV) |
|---|---|---|---|---|
| -0.4800 | -1 | -462.16 | -462.33 | +0.174 |
| -0.4800 | -1 | -462.11 | -462.34 | +0.222 |
| -0.4600 | -1 | -422.18 | -422.34 | +0.162 |
| -0.4600 | -1 | -422.18 | -422.34 | +0.160 |
| -0.4400 | -1 | -382.24 | -382.35 | +0.103 |
| -0.4400 | -1 | -382.24 | -382.35 | +0.111 |
| -0.4200 | -1 | -342.30 | -342.35 | +0.053 |
| -0.4200 | -1 | -342.29 | -342.36 | +0.064 |
| -0.4000 | -1 | -302.35 | -302.36 | +0.007 |
| -0.4000 | -1 | -302.34 | -302.35 | +0.007 |
| -0.3800 | -1 | -262.41 | -262.37 | -0.040 |
| -0.3800 | -1 | -262.32 | -262.37 | +0.045 |
| -0.3600 | -1 | -222.46 | -222.37 | -0.089 |
| -0.3600 | -1 | -222.37 | -222.37 | +0.007 |
| -0.3400 | -1 | -182.52 | -182.38 | -0.137 |
| -0.3400 | -1 | -182.43 | -182.38 | -0.049 |
| -0.3200 | -1 | -142.57 | -142.39 | -0.186 |
| -0.3200 | -1 | -142.46 | -142.39 | -0.068 |
| -0.3000 | -1 | -102.64 | -102.39 | -0.248 |
| -0.3000 | -1 | -102.50 | -102.40 | -0.107 |
| -0.2800 | -1 | -62.74 | -62.40 | -0.344 |
| -0.2800 | -1 | -62.70 | -62.39 | -0.302 |
| -0.2600 | -1 | -22.79 | -22.40 | -0.388 |
| -0.2600 | -1 | -22.75 | -22.40 | -0.351 |
| -0.2400 | -1 | +17.16 | +17.59 | -0.426 |
| -0.2400 | -1 | +17.19 | +17.59 | -0.397 |
| -0.2200 | -1 | +57.12 | +57.58 | -0.467 |
| -0.2200 | -1 | +57.15 | +57.58 | -0.439 |
| -0.2000 | -1 | +97.06 | +97.57 | -0.513 |
| -0.2000 | -1 | +97.10 | +97.58 | -0.478 |
| -0.1800 | -1 | +137.01 | +137.57 | -0.555 |
| -0.1800 | -1 | +137.05 | +137.57 | -0.519 |
| -0.1600 | -1 | +176.97 | +177.56 | -0.592 |
| -0.1600 | -1 | +177.02 | +177.56 | -0.544 |
| -0.1400 | -1 | +216.93 | +217.55 | -0.625 |
| -0.1400 | -1 | +216.96 | +217.56 | -0.598 |
| -0.1200 | +0 | -242.05 | -242.37 | +0.324 |
| -0.1200 | +0 | -242.02 | -242.37 | +0.348 |
| -0.1000 | +0 | -202.10 | -202.38 | +0.282 |
| -0.1000 | +0 | -202.06 | -202.38 | +0.314 |
| -0.0800 | +0 | -162.14 | -162.38 | +0.244 |
| -0.0800 | +0 | -162.10 | -162.38 | +0.278 |
| -0.0600 | +0 | -122.18 | -122.39 | +0.209 |
| -0.0600 | +0 | -122.15 | -122.39 | +0.240 |
| -0.0400 | +0 | -82.23 | -82.40 | +0.171 |
| -0.0400 | +0 | -82.20 | -82.40 | +0.200 |
| -0.0200 | +0 | -42.47 | -42.40 | -0.073 |
| -0.0200 | +0 | -42.27 | -42.41 | +0.135 |
| +0.0000 | +0 | -2.52 | -2.41 | -0.116 |
| -0.0000 | +0 | -2.30 | -2.41 | +0.118 |
| +0.0200 | +0 | +37.44 | +37.59 | -0.147 |
| +0.0200 | +0 | +37.66 | +37.58 | +0.076 |
| +0.0400 | +0 | +77.38 | +77.58 | -0.201 |
| +0.0400 | +0 | +77.41 | +77.58 | -0.166 |
| +0.0600 | +0 | +117.33 | +117.57 | -0.241 |
| +0.0600 | +0 | +117.37 | +117.57 | -0.205 |
| +0.0800 | +0 | +157.29 | +157.56 | -0.278 |
| +0.0800 | +0 | +157.33 | +157.57 | -0.240 |
| +0.1000 | +0 | +197.24 | +197.56 | -0.315 |
| +0.1000 | +0 | +197.28 | +197.56 | -0.275 |
| +0.1200 | +0 | +237.20 | +237.55 | -0.347 |
| +0.1200 | +0 | +237.23 | +237.55 | -0.319 |
| +0.1400 | +1 | -221.84 | -222.37 | +0.529 |
| +0.1400 | +1 | -221.81 | -222.37 | +0.560 |
| +0.1600 | +1 | -181.91 | -182.38 | +0.469 |
| +0.1600 | +1 | -181.85 | -182.38 | +0.527 |
| +0.1800 | +1 | -141.94 | -142.39 | +0.449 |
| +0.1800 | +1 | -141.90 | -142.39 | +0.490 |
| +0.2000 | +1 | -101.98 | -102.39 | +0.410 |
| +0.2000 | +1 | -101.95 | -102.39 | +0.446 |
| +0.2200 | +1 | -62.03 | -62.40 | +0.370 |
| +0.2200 | +1 | -62.00 | -62.40 | +0.402 |
| +0.2400 | +1 | -22.08 | -22.41 | +0.328 |
| +0.2400 | +1 | -22.05 | -22.41 | +0.360 |
| +0.2600 | +1 | +17.87 | +17.58 | +0.285 |
| +0.2600 | +1 | +17.91 | +17.58 | +0.322 |
| +0.2800 | +1 | +57.81 | +57.58 | +0.237 |
| +0.2800 | +1 | +57.86 | +57.58 | +0.280 |
| +0.3000 | +1 | +97.61 | +97.58 | +0.038 |
| +0.3000 | +1 | +97.75 | +97.57 | +0.185 |
| +0.3200 | +1 | +137.57 | +137.57 | +0.000 |
| +0.3200 | +1 | +137.68 | +137.57 | +0.106 |
| +0.3400 | +1 | +177.53 | +177.56 | -0.029 |
| +0.3400 | +1 | +177.62 | +177.57 | +0.056 |
| +0.3600 | +1 | +217.48 | +217.56 | -0.075 |
| +0.3600 | +1 | +217.57 | +217.56 | +0.012 |
| +0.3800 | +1 | +257.43 | +257.55 | -0.116 |
| +0.3800 | +1 | +257.52 | +257.55 | -0.033 |
| +0.4000 | +1 | +297.39 | +297.54 | -0.152 |
| +0.4000 | +1 | +297.47 | +297.54 | -0.074 |
| +0.4200 | +1 | +337.35 | +337.53 | -0.183 |
| +0.4200 | +1 | +337.38 | +337.53 | -0.148 |
| +0.4400 | +1 | +377.30 | +377.53 | -0.225 |
| +0.4400 | +1 | +377.34 | +377.52 | -0.184 |
| +0.4600 | +1 | +417.25 | +417.52 | -0.271 |
| +0.4600 | +1 | +417.28 | +417.52 | -0.236 |

## Ten-bit pipeline of model stages at every corner

`make pipeline-corners` runs the model bench at the five sign-off corners without mismatch and, from each run's parameters, converts a slow ramp of 2^17 samples over ±0.51 V with the model pipeline (eight stages, each on its own spare capacitor draw, and a 2-bit flash). DNL and INL come from the code density, with the end codes left out and the INL through the end points. SNDR is that of the bench's coherent sine (4096 samples, 1021 cycles, 0.98 of full scale) with each stage's input-referred noise drawn at random. The table is the output of `python3 model/sweep_report.py linearity` on the run of commit 3727357 (5 runs at a time on 8 cores).

| Corner | Model against transistors (mV rms) | SNDR (dB) | Worst DNL (LSB) | Worst INL (LSB) |
|---|---|---|---|---|
| tt | 0.311 | 56.56 | 0.195 | 0.217 |
| ss_hot | 0.312 | 56.47 | 0.212 | 0.317 |
| sf_cold | 0.825 | 57.51 | 0.172 | 0.217 |
| fs_cold | 0.471 | 55.13 | 0.211 | 0.269 |
| ff_hot | 0.528 | 55.30 | 0.203 | 0.272 |

Every corner is above the 52 dB of the stretch row, with no missing code. The SNDR is set by the noise: the model's input-referred noise of 320 to 460 uV a stage lies well above the 0.28 mV of the 10-bit quantisation, while the DNL stays within ±0.22 LSB. The model's noise leaves out the parasitics on the virtual grounds, so it reads below the noise bench's estimate and these SNDR figures are upper figures. Without mismatch the later stages' spare units all read the same, so their gain errors here are those of the first stage. At sf_cold the model follows the transistors within 0.83 mV rms, closer to the 1 mV limit than at tt and ss_hot, where the model row is judged.
