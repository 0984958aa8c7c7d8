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

Figures from the whole `signoff run signoff/pumla.toml` in the `.ci/run` on a clean clone of commit 0826b4e (2026-12-24, 8 cores, empty HOME, SIGNOFF OPEN with every failing row in `signoff/pending`), and the vga row from `signoff run signoff/vga.toml` in the `.ci/run` on a clean clone of 0cae42d, whose VGA core is unchanged. The channel rows simulate the extracted VGA core with every other block from its schematic ("extracted core" below). The vga row simulates the extracted core alone.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| law_exponent_typ (extracted core) | 0.22 to 0.28 at tt | 0.255 | 0.254 | 0.313 | met |
| law_error (extracted core) | at most 1 dB | 0.19 | 0.25 | 0.52 | met |
| output_change (extracted core) | 8 to 12 dB | 10.29 | 10.30 | 12.69 | pending |
| step_ratio_spread (extracted core) | at most 1 dB | 0.055 | 0.105 | 0.145 | met |
| step_dip (extracted core) | at most 1 dB | 0.026 | 0.020 | 0.384 | met |
| attack_time_constant (63 % of the rise of iED, 31.6 to 100 mVpk step, loop open at forced 1x; extracted core) | 1 to 5 ms | 3.71 | 4.22 | 2.85 | met |
| thd_100mv (extracted core) | at most -40 dBc | -42.99 | -38.93 | -32.29 | pending |
| input_noise (extracted core) | at most 30 uVrms | 24.0 | 24.1 | 27.2 | met |
| gain_step_6db, 30 samples (extracted core) | 5 to 7 dB at 3 sigma | 5.69 to 6.27 | 5.71 to 6.36 | 5.59 to 6.08 | met |
| gain_step_12db, 30 samples (extracted core) | 11 to 13 dB at 3 sigma | 11.62 to 12.27 | 11.68 to 12.41 | 11.43 to 11.98 | met |
| gain_step_18db, 30 samples (extracted core) | 17 to 19 dB at 3 sigma | 17.57 to 18.25 | 17.65 to 18.43 | 17.31 to 17.87 | met |
| supply_current (at 1 mVpk input; extracted core) | at most 12 uA at tt | 6.53 | | | met |
| vga_feedback_margin (extracted core) | at least 60 deg | 100.2, 88.5 | 112.2, 88.7 | 93.2, 88.7 | met |
| controller_feedback_margin (schematic) | at least 60 deg | 90.0, 90.3, 90.9 | 90.1, 90.3, 90.9 | 90.5, 91.1, 95.8 | met |
| exp_driver_margin (project, schematic) | at least 45 deg | 62.3 | 66.9 | 58.4 | met |
| ref_driver_margin (project, schematic) | at least 45 deg | 64.6 | 67.7 | 61.8 | met |
| clamp_loop_margin (project, schematic) | at least 45 deg | 75.0 | 71.8 | 78.3 | met |
| reference_loop_margin (project, schematic) | at least 45 deg | 77.5 | 74.3 | 78.8 | met |
| controller_loops_gain_margin (project, schematic) | at least 10 dB | 17.1 | 17.6 | 14.3 | met |
| quiet_ig_ripple (project, extracted core) | at most 1 % | 0.00005 | 0.0007 | 0.0002 | met |
| servo_margin (extracted core) | at least 60 deg | 132.2, 151.1 | 134.1, 158.5 | 130.1, 141.7 | met |
| reference_startup (schematic) | 25 to 100 nA | 61.4 | 48.1 | 82.3 | met |
| controller_alpha (project, schematic) | 2.57 to 3.55 | 2.971 | 2.978 | 2.768 | met |
| model_agreement (model against extracted core) | at most 1 dB | 0.23 | 0.14 | 0.36 | met |
| sequence_in_circuit (RTL in d_cosim, extracted core) | at most 1 dB | 0.19 | 0.08 | 0.51 | met |
| sequencer_bench (RTL with the model, Icarus) | 0 failures | 0 | | | met |
| sequencer_reset (RTL, Icarus) | 0 unknown outputs | 0 | | | met |
| sequencer_route (stock OpenROAD flow) | 0 violations | 0 | | | met |
| sequencer_setup_slack, sequencer_hold_slack (5 % derate) | at least 0 ns | 77.15 (slow), 0.133 (fast) | | | met |
| release_time (project, schematic) | 50 to 200 ms | 100.8 | 133.7 | 60.5 | met |
| output_offset (project, 30 samples, extracted core) | within 40 mV at tt | -14.7 to 7.6 | | | met, one sample from a fallback point |
| vga_thd_100mv (core alone, extracted, run at 0cae42d) | at most -40 dBc | -48.8 | -45.3 | -44.2 | met |
| dynamic_range (stretch row, extracted core) | at least 70 dB | not measured | not measured | not measured | note |

The 3-sigma ranges are the sample mean plus and minus three standard deviations of the 30 samples. Every operating point of the gainsteps bench converged, 360 of 360 over the samples, corners and states. In the offset bench, tt sample 23 found no operating point at the clamp and read -14.7 mV from ngspice's transient fallback, which is listed as channel-offset-op; every other sample converged. Mismatch draws follow the order of the devices in the netlist, so a sample number names other draws after a change of any block. The step bench also prints the envelope 4 ms after the step (tail): +0.23, +0.37 and +0.62 dB at 2, 6 and 20 mVpk at tt, +0.31 to +0.60 dB at ss_cold and +0.02 to +0.32 dB at ff_hot. The node that holds it is the rectifier's signal gate, whose gate stack the overshoot pumps (design review R6). Margins are given at the clamp and at forced 1x (VGA and servo), and at iED of 0.4, 1 and 3 times IEDREF (controller). The supply current is the mean at 1 mVpk input. With no input the gain sits at its clamp, and the channel draws more supply current than at 1 mVpk. The controller's driver, clamp and reference-loop margins are the smallest over iED of 0, 0.4, 1 and 3 times IEDREF (the clamp loop at 0 alone), each loop opened with the others closed. The quiet row runs the closed channel with no input for 3 ms from its operating point and reads the ripple of I_G. Run once outside CI at ff with 1.32 V and 0 C, ss with 1.08 V and 70 C and tt with 1.08 V and 70 C, the ripple stayed at or below 0.0003 %, the controller's margins at or above 58.7 deg and 15.4 dB, and input_noise read 22.9, 28.5 and 25.8 uVrms (extracted core, doc/controller.md). The drivers' output stages draw about 1 uA of the supply current. The thd, dr and law benches read settled windows and fail when the output still moves by more than 0.1 dB within one. The dr bench gave no figure at any corner, because its 400 mVpk window still moved by more than 0.1 dB (0.133 dB at tt in the closing run). In the 0cae42d run its 100 and 200 mVpk windows read -43.4 and -22.4 dBc at tt, -39.9 and -20.2 dBc at ss_cold and -32.4 and -24.1 dBc at ff_hot, so the largest input within -40 dBc lies near 112 mVpk at tt (about 70 dB over 24.2 uVrms, interpolated by hand from that run's records), near 100 mVpk at ss_cold and below 100 mVpk at ff_hot. The channel's run ends SIGNOFF OPEN, with every failing row in `signoff/pending`, and the VGA core's run ends SIGNOFF PASS. Only SIGNOFF PASS is signed off.

The model's parameters at each corner, its long records and the planted fault that moves alpha are in `doc/model.md`, and the datasheet for an integrator is `doc/datasheet.md` with its plots (`make plots`, `tools/plots.py`). The second cut of the VGA and servo is described in `doc/plan-changes.md`, with the distortion in `doc/thd-decomposition.md` and the noise by network in `doc/noise-split.md`.

The channel compresses a 1 kHz tone at every corner in its own deck (`make law`). Power-up with a tone present fails on the present cells, because the output level does not settle after the supply ramp (doc/failures/channel-powerup.md). The failure notes in `doc/failures/` give the causes and fixes met on the way, and `doc/attempts/` the recorded attempts on the rows that stay open.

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
