# Real-number channel model

`model/pumla_model.sv` is a timed real-number model of the closed channel, stepped every microsecond. It is written as the channel's equations:

| stage | equation | parameters |
|---|---|---|
| input coupling | one-pole high-pass | F_COUPLE_HZ |
| VGA | aV = units · g(units), one-pole output | GAIN_U1, GAIN_U4, GAIN_U16, GAIN_U64, F_VGA_HZ |
| rectifier | irect = sqrt((G_ED · (vout − VCM))² + I_IDLE²) | G_ED, I_IDLE |
| peak detector | iED rises towards G_PD · irect with TAU_A, falls towards zero with TAU_R | G_PD, TAU_A_MS, TAU_R_MS |
| controller | units = min(K (IEDRef/iED)^alpha, clamp), lag TAU_T | ALPHA, K, I_EDREF, CLAMP_UNITS, TAU_T_MS |
| test mode | units = FORCED_UNIT · (GSEL weights 1, 2, 4, 8) | FORCED_UNIT |

The gain per unit of I_G, g(units), is a table of four points interpolated in log2(units), because the VGA's gain per unit falls by about 30 % towards the clamp as the Gm1 doublet leaves weak inversion, which no single power law fits from 1 to 64 units. The rectifier's idle current is added in quadrature, as the class-AB halves give it. VOUT is held within the rails.

## Parameters from block decks

The model bench (`signoff sim signoff/pumla.toml model --corner CORNER`, `bench/model/run.py`) runs three block decks at the corner in hand, on the kit's header and the cells' netlist that signoff gives it (the VGA core extracted, the other blocks from their schematics):

- `ctl.sp`, the bias block and the controller with a current source for iED. alpha and K are a log-log fit of I_G against iED from 0.4 to 1.4 IEDRef, the span that 2 to 50 mVpk at the input drive. The clamp is read at 0.3 nA, and tau_t is the 63 % time of ln(I_G) after a 10 % step of iED.
- `det.sp`, the rectifier and peak detector on a 50 mVpk tone at VOUT, switched on at 4 ms and off at 34 ms. G_ED comes from the rectified peak and the idle current, the release from the slope of ln(iED) after the tone stops. The attack is the 63 % time of ln(iED) after the tone starts.
- `vga.sp`, the VGA, servo, rectifier load and mux with I_G forced at 1, 4, 16 and 64 units. It gives the 1 kHz gain, the output pole and the coupling corner, and the forced unit through the mux.

The model's detector is a one-pole attack, whereas the transistor detector charges on the peaks. The bench therefore sets TAU_A_MS and G_PD by running the model's own detector equations on the same tone until its 63 % time and its end level match the transistor detector's (failure notes model-detector-dc-step and model-detector-calibration). Then it compiles the model with every parameter, runs it and the transistor channel (`channel.sp`) on the law bench's record at 2, 10 and 50 mVpk, and prints the largest difference of the settled levels.

Parameters at the three corners, from `make model-records` at commit 0413abb (the model bench at each corner, schematic cells with the extracted VGA core):

| parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| alpha | 3.014 | 3.006 | 2.960 |
| K | 1.003 | 0.999 | 0.995 |
| law fit error over 0.4 to 1.4 IEDRef, dB | 0.21 | 0.29 | 0.28 |
| IEDRef, nA | 10.25 | 7.94 | 14.17 |
| clamp, units | 61.2 | 64.2 | 57.7 |
| tau_t, ms | 0.147 | 0.238 | 0.097 |
| G_ED, nS | 115.1 | 111.1 | 128.9 |
| G_ED · 100 mV / IEDRef | 1.12 | 1.40 | 0.91 |
| rectifier idle current, nA | 0.67 | 0.35 | 2.04 |
| detector 63 % time (transistors), ms | 2.36 | 3.21 | 2.12 |
| TAU_A_MS of the model | 2.94 | 5.00 | 1.53 |
| G_PD | 1.112 | 1.065 | 1.367 |
| tau_r, ms | 188.8 | 241.2 | 140.2 |
| gain per unit at 1, 4, 16, 64 units | 0.970, 0.958, 0.935, 0.687 | 0.976, 0.976, 0.948, 0.608 | 0.950, 0.878, 0.834, 0.615 |
| VGA output pole, kHz | 9.07 | 7.73 | 11.49 |
| coupling corner, Hz | 76 | 26 | 203 |

Note that the coupling corner at ff_hot is ten times the plan's 20 Hz. The pseudo-resistor stacks to the VGA's gate bias conduct far more at ff_hot than they were sized for. This stands in the pending list as vga-coupling-corner.

## Agreement with the transistors

Settled output at 30 ms, 1 kHz, tone faded in over 10 ms, same runs:

| input | tt channel / model (mVpk) | ss_cold channel / model | ff_hot channel / model |
|---|---|---|---|
| 2 mVpk | 32.34 / 32.55 | 29.16 / 29.35 | 26.84 / 28.00 |
| 10 mVpk | 48.89 / 49.42 | 44.26 / 44.10 | 45.86 / 45.44 |
| 50 mVpk | 72.00 / 74.26 | 64.33 / 66.01 | 72.77 / 71.16 |
| level_error_db | 0.27 | 0.22 | 0.37 |

The model_agreement row (at most 1 dB) is met at every corner. Beyond its three levels the model is less close. At 100 mVpk at ss_cold the transistors give 67.2 mVpk (law bench, `make plots` at 0413abb) and the model 78.5 mVpk, 1.4 dB more, because the model has no large-signal compression in the VGA at 1.08 V. At 1 mVpk at ff_hot the model gives 21.5 mVpk against 20.1.

## Long records

`make model-records` runs the model bench at each corner and then `tools/model_records.py` on that corner's parameters. The summaries are written to `build/model_records/CORNER/summary.md`. From the run at 0413abb:

| record | tt | ss_cold | ff_hot |
|---|---|---|---|
| law exponent, 13 levels 1 to 100 mVpk, read at 30 ms | 0.259 | 0.256 | 0.295 |
| the same, read at 300 ms | 0.260 | 0.258 | 0.295 |
| output change 1 to 100 mVpk, read at 30 ms, dB | 10.50 | 10.38 | 12.01 |
| peak over settled after +10 dB steps from 2, 6, 20 mVpk, dB | 5.39, 5.34, 5.35 | 6.16, 6.18, 6.18 | 4.23, 4.21, 4.24 |
| release: 100 to 10 mVpk, envelope within 1 dB after, ms | 102 | 130 | 78 |
| one-second tone at 10 mVpk: THD over the last 0.5 s, dBc | −63.6 | −69.8 | −58.4 |

- The overshoot is the same within 0.05 dB from 2, 6 and 20 mVpk at every corner, as the loop transmission promises. The step bench on the transistors at tt gives 5.30, 5.28 and 5.23 dB for the same steps (`make plots` at 0413abb).
- Levels read at 300 ms are within 0.3 dB of those at 30 ms, so the 30 ms records of the law bench are settled as far as the model's detector is concerned.
- The long tone's distortion is the gain ripple of the detector at twice the tone frequency, which puts its largest line at the third harmonic. Its level stays within 0.001 dB from 0.5 s to 1 s.
- The model reproduces the output_change miss at ff_hot (12.01 dB against the transistors' 12.89), from the rectifier's 2.04 nA idle current alone. With the same parameters and I_IDLE set to 1.0 nA or 0.67 nA it gives 11.04 or 10.88 dB (model, ff_hot parameters of the run above, development runs of `bench/model/model_tb.sv`).

## Planted fault

`tests/faults/ctl_attenuator_short.patch` ties the input of the controller's third G2 stage to IAGCREF instead of N1. On a patched copy at tt, `ctl.sp` prints alpha = 2.027 and K = 0.913, and the law bench gives a law exponent of 0.338 (against 0.22 to 0.28) and an output change of 13.6 dB. The ctl_alpha bench on the same copy prints alpha = 2.013, and the sign-off's fault run catches it on controller_alpha (alpha 2.57 to 3.55 at every corner, the span that gives the channel a law exponent of 0.22 to 0.28), which takes seconds where the law bench takes minutes.
