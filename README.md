# PUMLA

PUMLA is a power-law-compression audio AGC channel, hard IP for hearing-aid and cochlear-implant front ends on IHP SG13G2 (sg13_lv MOS, cap_cmim, rppd; 1.08 to 1.32 V, 0 to 70 C). A subthreshold translinear controller sets the VGA gain as aV = K (IEDRef/iED)^alpha with alpha = 3. The output then goes as vin^(1/4), so 1 to 100 mVpk at the input maps onto 10 dB at the output. The loop transmission is -alpha/((1 + tau_a s)(1 + tau_t s)), so the envelope overshoot does not depend on input level.

```
  VIN --||--+--> Gm1 (tail I_G) ----+--------------------------+--> VOUT (1 pF)
            |                        |<-- Gm2 (IRef2), VOUT->VOUT |
   pseudo-R gate bias                |<-- servo G3 -> C_S -> G4   +--||--> rectifier (G_ED, full wave)
                                     |                                        | i_rect
  forced mirror 1,2,4,8 ---- test_mux <-- I_G -- controller <-- iED -- peak detector (tau_a, tau_r)
  TEST_EN, GSEL[3:0], ASEL[1:0]        PMOS log, G1/G2 with C_B, PMOS exp, clamp 64 units
  bias: beta multiplier (rppd) with start-up -> IRef2, IAGCRef, IEDRef, 30 nA units, VCM, PRE
  ATEST <-- T-switches: VOUT, iED copy, vB
```

Every block is a hand-written SPICE subcircuit in `circuit/`, one a file. The channel top is `circuit/pumla_channel.spice`. Design notes for each block are in `doc/`, failures met on the way with their causes and fixes in `doc/failures/`, and the review table of the plan in `doc/design_review.rst`.

| block | file | note |
|---|---|---|
| bias | `circuit/bias.spice` | `doc/bias.md` |
| vga | `circuit/vga.spice`, drawn by `layout/vga.py` | `doc/vga.md`, `doc/vga_layout.md` |
| servo | `circuit/servo.spice` | `doc/vga.md` |
| rectifier | `circuit/rectifier.spice` | `doc/detector.md` |
| peak_detector | `circuit/peak_detector.spice` | `doc/detector.md` |
| controller | `circuit/controller.spice` | `doc/controller.md` |
| test_mux | `circuit/test_mux.spice` | `doc/test_mux.md` |

## Results

Figures from the whole `signoff run signoff/pumla.toml` in the work tree at commit b8a5515 (2026-12-23, 30.5 min wall on 8 cores). Every figure is from the schematic; no layout is extracted yet, so the rows that the specification judges extracted (THD, noise) are schematic figures here. "fallback" means that ngspice found no DC operating point and fell back to a transient one, so the figure is not a valid result.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| law_exponent_typ | 0.22 to 0.28 | 0.258 | | | met |
| law_error | at most 1 dB | 0.19 | fallback, past time limit | 0.17 | pending |
| output_change | 8 to 12 dB | 10.44 | fallback, past time limit | 13.18 | pending |
| step_ratio_spread | at most 1 dB | 0.017 | fallback, past time limit | 0.55 | pending |
| step_dip | at most 1 dB | 0.020 | fallback, past time limit | 0.007 | pending |
| attack_time_constant | 1 to 5 ms | 3.73 | 4.18 | 6.24 | pending |
| thd_100mv (extracted) | at most -40 dBc | -39.3 | fallback | -18.1 | pending |
| input_noise (extracted) | at most 30 uVrms | 91 | fallback | 158 | pending |
| gain_step_6db, 3 sigma of 30 | 5 to 7 dB | 5.53 to 6.28 (29 samples), one fallback | fallback | 5.14 to 5.78 | pending |
| gain_step_12db, 3 sigma of 30 | 11 to 13 dB | 11.51 to 12.15 (29 samples), one fallback | fallback | 10.59 to 11.61 | pending |
| gain_step_18db, 3 sigma of 30 | 17 to 19 dB | 17.42 to 18.04 (29 samples), one fallback | fallback | 15.78 to 17.68 | pending |
| supply_current | at most 12 uA | 5.46 | | | met |
| vga_feedback_margin | at least 60 deg | 90.1, 87.3 | run void | run void | pending |
| controller_feedback_margin | at least 60 deg | 90.2, 90.1, 90.7 | run void | no crossover at 3 nA | pending |
| servo_margin | at least 60 deg | 129.5, 148.9 | fallback | run void | pending |
| reference_startup | 25 to 100 nA | 61.4 | 48.1 | 82.3 | met |
| release_time (project) | 50 to 200 ms | 49.4 | time-step fault | 55.2 | pending |
| output_offset (project), 30 samples | within 40 mV | 88 of 90 within 15 mV, two fallbacks | | | pending |
| model_agreement, sequencer rows | | not built | | | pending |

Margins are given for the clamp and the forced 1x state (VGA and servo) and for iED of 3, 10 and 30 nA (controller). "run void" means that another loop's measure failed in the same deck run, so signoff takes no figure from it. The verdict of the run is SIGNOFF OPEN: everything that failed stands in the pending list. Only SIGNOFF PASS is signed off.

The channel compresses a 1 kHz tone at tt in its own deck (`make law`): 1, 2, 5, 10, 20, 50 and 100 mVpk give 27.0, 33.2, 42.5, 50.7, 60.1, 75.1 and 89.9 mVpk at VOUT. It has a DC operating point at tt and ff_hot, and its records run whole there. At ss_cold the whole channel still has no DC operating point, although its parts converge there. The power-up deck does not settle yet. The failure notes in `doc/failures/` give the causes and the fixes.

## Use

The channel's main job at typical, the 1 to 100 mVpk sweep printed as a table:

    make law

The tests, which `.ci/run` calls: the measurement tests (pytest), then `signoff run` on every configuration in `signoff/`, then the list of open items.

    make check

Block benches for every corner are `make blocks`, and the law and step benches over 30 mismatch samples are `make law-mismatch` and `make step-mismatch`. `make layout` draws the VGA core into `build/layout/vga.gds` (the sign-off target runs it first), and `make crossings` runs the short benches at the crossed corners of `doc/crossings.md`.

## Tools

The project needs `signoff`, the sign-off command installed on the design machines, with ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy, pytest, and a Python with KLayout's module named by `$PYTHON_EXE` for the layout script. `.ci/run` installs the Python packages from `requirements.txt`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending` with its reason.

## Open items

Every figure not yet met, and every part of the specification not yet built, stands in `signoff/pending`, which CI prints. The not-yet-built parts are the VGA core layout with its DRC, LVS and extraction (and its kind-analog configuration `signoff/vga.toml`, whose one row waits for it), the real-number SystemVerilog model and its agreement bench, the test-mode sequencer with its bench, reset test and flow, the sequence bench in ngspice, the detector preset and the planted faults.
