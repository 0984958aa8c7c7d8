# Crossed corners

The three sign-off corners pair slow MOS with the low supply, the cold end and high passives, and fast MOS with the high supply, the hot end and low passives. The PUMLA specification allows 1.08 to 1.32 V and 0 to 70 C, so four more combinations can occur that CI never runs. We ran the shortest bench of each block, and the channel benches `supply` and `startup`, once at each of them, outside CI.

| crossing | MOS | VDD (V) | temperature (C) | rppd, cmim and HBT sections |
|---|---|---|---|---|
| ss_cold_1v32 | mos_ss | 1.32 | 0 | typ |
| ff_hot_1v08 | mos_ff | 1.08 | 70 | typ |
| ss_cold_rc_low | mos_ss | 1.08 | 0 | bcs |
| ff_hot_rc_high | mos_ff | 1.32 | 70 | wcs |

`tools/crossings.py` (`make crossings`) writes each run as signoff writes a corner run. The header loads cornerMOSlv.lib and cornerMOShv.lib at the MOS section, cornerRES.lib, cornerCAP.lib and cornerHBT.lib at the crossing's passive section, cornerDIO.lib at dio_ss or dio_ff, and the bondpad library. It then sets seed 1 with the `[spice]` options of signoff/pumla.toml, `.temp` and `.param vdd`, and includes the seven cells of `[library]` before the deck. Every run has its own folder under build/crossings/ and one ngspice thread, and at most three run at a time. The script exits non-zero when a run stops, logs an ngspice error or a failed measure, or prints no figure. It notes a run whose operating point came from ngspice's transient fallback. On the tt corner it gave the same figures as signoff for ctl_alpha, rect_coupling, vga_noise and startup.

## Benches

Each block bench was run once with `signoff sim signoff/pumla.toml BENCH --corner tt`, and the shortest of each block was kept. The times are wall times on the shared machine and include about a second of signoff's own work.

| block | bench run | tt (s) | other benches at tt (s) |
|---|---|---|---|
| bias | bias_startup | 21.5 | none |
| controller | ctl_alpha | 2.4 | ctl_stab 9.2 |
| test_mux | mux_steps | 4.0 | none |
| rectifier | rect_coupling | 1.5 | rect_offset 4.7, rect_range 16.7 |
| peak_detector | pd_attack | 37.6 | pd_track 57.3 |
| vga and servo | vga_noise | 2.7 | vga_stab 4.5, vga_gain 15.1, vga_thd 43.5, vga_gm2 9.1 (no servo) |
| channel | supply | 43.0 | |
| channel | startup | 7.4 | |

Note that rect_coupling is an operating point and an .ac sweep, so it shows the rectifier's bias and input coupling but not its transient. pd_attack holds a rectifier too. The block benches feed the bias ports from ideal sources. Those of rect_coupling and pd_attack follow UT/R through the kit's rppd sheet resistance, while ctl_alpha, mux_steps and vga_noise use fixed currents. For that reason ctl_alpha and mux_steps give exactly the ss_cold figures at ss_cold_rc_low and the ff_hot figures at ff_hot_rc_high.

## Results

The crossings were run with `make crossings` in a clean export (`git archive`) of commit 35f1de1. The corner columns come from `signoff sim signoff/pumla.toml BENCH --corner tt,ss_cold,ff_hot -j 3` in an export of commit 6e1bafa, whose circuits and benches are the same. Every figure is schematic. Where a bench prints a figure twice (the two supply ramps of bias_startup and startup), both values were equal and one is shown. A figure marked fallback comes from a run whose DC operating point failed and was replaced by ngspice's transient fallback, and void marks a run that stopped before its measure.

| bench | figure | tt | ss_cold | ff_hot | ss_cold_1v32 | ff_hot_1v08 | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|---|---|---|
| bias_startup | iref2_na | 61.44 | 48.06 | 82.30 | 55.70 | 70.99 | 59.50 | 66.54 |
| bias_startup | start_fast_us | 6.213 | 7.672 | 4.755 | 6.585 | 5.431 | 7.457 | 4.854 |
| bias_startup | start_slow_ms | 6.145 | 6.604 | 5.631 | 6.468 | 5.641 | 6.657 | 5.566 |
| bias_startup | vdd_at_start_slow | 0.7375 | 0.7132 | 0.7434 | 0.8537 | 0.6092 | 0.7190 | 0.7348 |
| bias_startup | pre_fall_slow_ms | 7.165 | 8.764 | 5.865 | 7.247 | 7.037 | 8.964 | 5.668 |
| bias_startup | vcm_v | 0.5007 | 0.5126 | 0.5026 | 0.5316 | 0.4807 | 0.5226 | 0.4897 |
| bias_startup | startup_branch_na | 0.4333 | 0.0471 | 4.937 | 0.1490 | 2.842 | 0.0473 | 4.911 |
| bias_startup | ib_vga_na | 30.72 | 24.03 | 41.15 | 27.85 | 35.50 | 29.75 | 33.27 |
| bias_startup | iagcref_na | 30.99 | 24.12 | 42.83 | 28.04 | 37.02 | 29.84 | 34.99 |
| bias_startup | iedref_na | 10.27 | 7.971 | 14.21 | 9.266 | 12.27 | 9.863 | 11.60 |
| bias_startup | idd_total_ua | 0.5719 | 0.4471 | 0.7776 | 0.5193 | 0.6663 | 0.5532 | 0.6317 |
| ctl_alpha | alpha | 2.971 | 2.978 | 2.782 | 2.977 | 2.823 | 2.978 | 2.782 |
| ctl_alpha | law_dev_db | 0.4383 | 0.8988 | 1.559 | 0.6851 | 1.388 | 0.8988 | 1.559 |
| ctl_alpha | k_gain | 1.004 | 1.002 | 0.9918 | 1.003 | 0.9772 | 1.002 | 0.9918 |
| ctl_alpha | vb_clamp | 0.4871 | 0.2458 | 0.7594 | 0.4822 | 0.5220 | 0.2458 | 0.7594 |
| ctl_alpha | clamp_units | 61.72 | 66.49 | 55.42 | 63.55 | 57.53 | 66.49 | 55.42 |
| mux_steps | unit_na | 30.46 | 30.29 | 32.07 | 30.43 | 31.63 | 30.29 | 32.07 |
| mux_steps | leak_na | 0.0426 | 0.00114 | 1.292 | 0.00273 | 1.270 | 0.00114 | 1.292 |
| mux_steps | step6_db | 6.015 | 6.019 | 5.859 | 6.018 | 5.885 | 6.019 | 5.859 |
| mux_steps | step12_db | 12.03 | 12.04 | 11.82 | 12.04 | 11.86 | 12.04 | 11.82 |
| mux_steps | step18_db | 18.05 | 18.06 | 17.82 | 18.06 | 17.86 | 18.06 | 17.82 |
| rect_coupling | coupling_corner_hz | 31.41 | 28.71 | 56.16 | 34.04 | 49.31 | 40.94 | 43.81 |
| rect_coupling | attenuation | 5.950 | 5.901 | 6.090 | 5.956 | 6.020 | 6.027 | 5.963 |
| rect_coupling | vout_load_pf | 0.3630 | 0.3983 | 0.3286 | 0.3630 | 0.3639 | 0.3277 | 0.3993 |
| pd_attack | ied_31_na | 3.634 | 3.558 | 7.164 | 3.973 | 6.821 | 4.215 | 7.120 |
| pd_attack | ied_100_na | 11.03 | 10.92 | 15.77 | 12.43 | 14.19 | 13.33 | 13.69 |
| pd_attack | tau_a_ms | 2.769 | 3.170 | 4.210 | 2.363 | 4.812 | 2.220 | 5.684 |
| pd_attack | tau_r_ms | 88.88 | 108.7 | 156.9 | 88.30 | no figure | 73.95 | no figure |
| pd_attack | ripple_pct | 1.889 | 2.018 | 1.832 | 1.842 | 2.043 | 1.750 | 2.266 |
| pd_attack | mon_error_pct | -2.065 | -2.179 | -1.838 | -2.145 | -1.865 | -2.125 | -1.874 |
| vga_noise | vout_off_mv | 3.924 | 1.545 | 31.87 | 1.603 | 20.73 | 1.545 | 31.87 |
| vga_noise | vn_in_uvrms | 49.43 | 45.34 | 59.43 | 46.45 | 57.34 | 47.87 | 56.03 |
| supply | idd_ua | 5.464 | void | 4.835 | 6.551 (fallback) | 3.723 | 4.661 | 3.503 |
| startup | iref2_na | 61.44 | 48.06 | 82.31 | 55.70 | 70.99 | 59.50 | 66.54 |

Commit d102b40 changed the VGA, the servo and the channel top after these runs, so vga_noise and supply were run again at commit 9677097, in the same way. The other benches do not hold those cells.

| bench | figure | tt | ss_cold | ff_hot | ss_cold_1v32 | ff_hot_1v08 | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|---|---|---|
| vga_noise | vout_off_mv | 3.897 | 1.485 | 31.90 | 1.627 | 20.74 | 1.485 | 31.90 |
| vga_noise | vn_in_uvrms | 49.24 | 45.16 | 59.23 | 46.27 | 57.13 | 47.70 | 55.82 |
| supply | idd_ua | 5.389 | 6.068 (fallback) | 4.798 | 6.546 (fallback) | 3.763 | 4.661 | 3.535 |

The reference starts on both ramps at every crossing, and IREF2 stays between the ss_cold and ff_hot values, well inside the 25 to 100 nA of reference_startup. The controller, the test mux and the rectifier's coupling show nothing that the sign-off corners do not already show.

## Breaks

The first three breaks below were met at 35f1de1 and 9677097. We ran `make crossings` again at 4db1b7d, with the present peak detector, the present VGA core and the spice options reltol = 1e-3, vntol = 10 uV and trtol = 0.1 of signoff/pumla.toml (schematic, as before).

- **No tau_r from pd_attack at ff_hot_1v08 and ff_hot_rc_high** (resolved). The attack device XG drew 26 to 28 pA out of the hold node during the release, because its PMOS diode XD had its gate on VSS and the replica set the floor several times too high at fast, hot corners (det-pd-ff-hot-output-stage). At 4db1b7d pd_attack gives tau_r = 183 and 215 ms there, against 147 ms at ff_hot and 197 ms at tt.
- **Attack of 5.68 ms from pd_attack at ff_hot_rc_high** (resolved by the same change). At 4db1b7d tau_a is 3.25 ms there and 3.14 ms at ff_hot_1v08.
- **No DC operating point for supply at ss_cold_1v32** (resolved). The cause was the solver tolerance (channel-operating-point). At 4db1b7d the operating point converges and the run takes 40 s, giving 4.31 uA.
- **mux_steps stops at ss_cold_1v32** (open, 4db1b7d). ngspice stops with "timestep too small" at node ibm at 2.0005 ms, the edge on which GSEL0 rises. It ran at 35f1de1. The same deck runs to the end with reltol = 1e-4 and trtol = 1, with reltol = 1e-3 and trtol = 1, and with reltol = 1e-3, trtol = 0.1 and no vntol, and gives the same step18_db = 18.06 dB as ss_cold_rc_low. So the stop comes from one combination of solver tolerances at one switching edge, not from the mux. A 20 fF wire load on ibm, as the channel top has, did not help. At the three sign-off corners mux_steps runs with the present options.

| bench | figure | ss_cold_1v32 | ff_hot_1v08 | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|
| pd_attack | tau_a_ms | 2.68 | 3.14 | 2.25 | 3.25 |
| pd_attack | tau_r_ms | 195.4 | 183.4 | 163.1 | 215.2 |
| vga_noise | vn_in_uvrms | 29.3 | 43.9 | 30.1 | 42.1 |
| supply | idd_ua | 4.31 | 5.98 | 4.58 | 5.76 |
| startup | iref2_na | 55.70 | 70.99 | 59.50 | 66.54 |
| mux_steps | step18_db | stops | 17.86 | 18.06 | 17.82 |

## Shifts that are not breaks

- VCM lies between 0.481 and 0.532 V at the crossings, against 0.501 to 0.513 V at the sign-off corners. The bias notes rely on the process and PTAT terms cancelling between ss_cold and ff_hot, but at the crossings a supply term of 60 to 90 mV/V adds to them. The bias notes put the supply dependence down to the reference mirror, which is not cascoded. ss_cold_1v32 reads 19 mV above ss_cold, and ff_hot_1v08 reads 22 mV below ff_hot.
- On the slow supply ramp at ss_cold_1v32 the reference reaches 90 % at VDD = 0.854 V, the highest of all corners, and PRE still falls after it (7.25 ms against 6.47 ms).
- The VGA output offset in vga_noise (20.7 mV at ff_hot_1v08, 31.9 mV at ff_hot_rc_high) is no worse than at ff_hot.

## Not run

- The other benches of each block, and every channel bench other than supply and startup, at the crossings.
- Slow MOS at 70 C, fast MOS at 0 C, and the sf and fs sections.
- Mismatch samples at the crossings.
