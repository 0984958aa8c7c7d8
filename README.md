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

Figures from the whole `signoff run signoff/pumla.toml` and `signoff run signoff/vga.toml` that `.ci/run` made on a clean clone of commit 24e16e9 (2026-12-23, empty HOME, 8 cores, 31.8 min wall for both side by side). The channel rows simulate the extracted VGA core with every other block from its schematic ("extracted core" below). The vga row simulates the extracted core alone. Every operating point of the run converged; none came from ngspice's transient fallback.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| law_exponent_typ (extracted core) | 0.22 to 0.28 at tt | 0.253 | 0.234 | 0.317 | met |
| law_error (extracted core) | at most 1 dB | 0.19 | 0.73 | 0.51 | met |
| output_change (extracted core) | 8 to 12 dB | 10.22 | 9.08 | 12.89 | pending |
| step_ratio_spread (extracted core) | at most 1 dB | 0.066 | 0.043 | 0.213 | met |
| step_dip (extracted core) | at most 1 dB | 0.033 | 0.014 | 0.352 | met |
| attack_time_constant (extracted core) | 1 to 5 ms | 3.71 | 4.22 | 2.84 | met |
| thd_100mv (extracted core) | at most -40 dBc | -40.86 | -39.70 | -33.07 | pending |
| input_noise (extracted core) | at most 30 uVrms | 35.5 | 32.5 | 47.4 | pending |
| gain_step_6db, 30 samples (extracted core) | 5 to 7 dB at 3 sigma | 5.59 to 6.27 | 5.61 to 6.40 | 5.25 to 5.82 | met |
| gain_step_12db, 30 samples (extracted core) | 11 to 13 dB at 3 sigma | 11.67 to 12.14 | 11.74 to 12.28 | 11.10 to 11.51 | met |
| gain_step_18db, 30 samples (extracted core) | 17 to 19 dB at 3 sigma | 17.59 to 18.11 | 17.67 to 18.28 | 16.92 to 17.32 | pending |
| supply_current (extracted core) | at most 12 uA at tt | 5.41 | | | met |
| vga_feedback_margin (extracted core) | at least 60 deg | 101.5, 88.7 | 118.5, 88.9 | 93.3, 89.0 | met |
| controller_feedback_margin (schematic) | at least 60 deg | 89.9, 90.3, 90.9 | 90.1, 90.3, 90.9 | 90.5, 91.1, 95.8 | met |
| servo_margin (extracted core) | at least 60 deg | 130.1, 150.4 | 133.0, 157.9 | 126.8, 143.1 | met |
| reference_startup (schematic) | 25 to 100 nA | 61.4 | 48.1 | 82.3 | met |
| model_agreement (model against extracted core) | at most 1 dB | 0.27 | 0.22 | 0.37 | met |
| sequence_in_circuit (RTL in d_cosim, extracted core) | at most 1 dB | 0.23 | 0.06 | 0.97 | met |
| sequencer_bench (RTL with the model, Icarus) | 0 failures | 0 | | | met |
| sequencer_reset (RTL, Icarus) | 0 unknown outputs | 0 | | | met |
| sequencer_route (stock OpenROAD flow) | 0 violations | 0 | | | met |
| sequencer_setup_slack, sequencer_hold_slack (5 % derate) | at least 0 ns | 77.15 (slow), 0.133 (fast) | | | met |
| release_time (project, schematic) | 50 to 200 ms | 110.4 | 142.9 | 68.5 | met |
| output_offset (project, 30 samples, extracted core) | within 40 mV at tt | -12.1 to 5.0 | | | met |
| vga_thd_100mv (core alone, extracted) | at most -40 dBc | -46.3 | -40.4 | -41.6 | met |
| dynamic_range (stretch row, extracted core) | | 66.2 dB | not measured | not measured | note |

The 3-sigma ranges are the sample mean plus and minus three standard deviations of the 30 samples. Margins are given at the clamp and at forced 1x (VGA and servo), and at iED of 0.4, 1 and 3 times IEDREF (controller). dynamic_range is a stretch row: at ss_cold and ff_hot the THD at the smallest input of its bench is already above -40 dBc. sequence_in_circuit passes at ff_hot with 0.03 dB to spare, because its 18 dB step reads 17.09 dB there for the same cause as gain_step_18db. The channel's run ends SIGNOFF OPEN, with every failing row in `signoff/pending`, and the VGA core's run ends SIGNOFF PASS. Only SIGNOFF PASS is signed off.

The controller_alpha row (project, ctl_alpha bench, schematic controller, alpha 2.57 to 3.55) was added after that run. It gives alpha = 2.971, 2.978 and 2.782 at tt, ss_cold and ff_hot in the next `.ci/run`, on a clean clone of 778e636 (24.7 min wall), whose other figures are those above.

The model's parameters at each corner, its long records and the planted fault that moves alpha are in `doc/model.md`, and the datasheet for an integrator is `doc/datasheet.md` with its plots (`make plots`, `tools/plots.py`).

The channel compresses a 1 kHz tone at every corner in its own deck (`make law`): 1, 2, 5, 10, 20, 50 and 100 mVpk give 26.4 to 85.6 mVpk at tt, 23.6 to 67.2 mVpk at ss_cold and 20.1 to 88.7 mVpk at ff_hot (`make plots` at 0413abb). The power-up deck has not been run on the present cells. The failure notes in `doc/failures/` give the causes and fixes met on the way, and `doc/attempts/` the recorded attempts on the rows that stay open.

## Use

The channel's main job at typical, the 1 to 100 mVpk sweep printed as a table:

    make law

The tests, which `.ci/run` calls: the measurement tests (pytest), then `signoff run` on every configuration in `signoff/`, then the list of open items.

    make check

The model bench at every corner followed by the long records on the model (the 1 to 100 mVpk sweep, +10 dB steps, the release after a loud tone and a one-second tone's spectrum) is `make model-records`, and `make plots` runs the law bench at every corner and the step bench at tt and draws the datasheet's plots from them and from the model records. The sequencer's Icarus benches (self-checking bench around the real-number model, reset test) are `make sequencer`, and its stock OpenROAD flow with slack at both corners is `make flow`. Block benches for every corner are `make blocks`, and the law and step benches over 30 mismatch samples are `make law-mismatch` and `make step-mismatch`. `make layout` draws the VGA core into `build/layout/vga.gds` (the sign-off target runs it first), and `make crossings` runs the short benches at the crossed corners of `doc/crossings.md`.

## Tools

The project needs `signoff`, the sign-off command installed on the design machines, with ngspice 45 (with d_cosim for Icarus), the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog, OpenROAD, Yosys and the stock OpenROAD flow under `$FLOW_HOME`, Python 3 with numpy, pytest, matplotlib (for the plots), and a Python with KLayout's module named by `$PYTHON_EXE` for the layout script. `.ci/run` installs the Python packages from `requirements.txt` and Icarus from Debian when it is missing. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending` with its reason.

## Open items

Every figure not yet met, and every part of the specification not yet built, stands in `signoff/pending`, which CI prints. Four planted faults are built and caught: the bias start-up injector on the wrong node (reference_startup), the controller's third attenuator stage fed from the reference instead of N1 (controller_alpha), the sequencer's dwell counter one count short (sequencer_bench), and a drain of the Gm1 doublet wired to the other branch in the layout script (LVS).
