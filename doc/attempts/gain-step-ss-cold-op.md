# Gain steps at ss_cold: operating point attempts

The gain-step rows need a converged operating point in every forced state of all 30 mismatch samples. A sample whose log shows "Transient op started" counts as failed, whatever gain it prints. Every run below is `signoff sim signoff/pumla.toml gainsteps --corner CORNER --samples 30 -j 2` on the extracted VGA core with the other cells from their schematics. The cause is traced in the failure note det-pd-release-bias-op.

| attempt | change | tt | ss_cold | ff_hot | kept |
|---|---|---|---|---|---|
| 0 | none (commit 69cdcc6, no preset) | | 10 (4x), 12 (1x), 23 (1x, 2x, 4x) | | |
| 1 | preset: PMOS 0.15/10 um from the log node to vc, gate pulled to the log node while PRE is low (a V_GS = 0 path for vc) | | 11, 16 | | no |
| 2 | attempt 1 with the release bias divided by width (vpr diode of 24 units, release device of 4 units in series) | | 20, 22 | | no |
| 3 | release bias of attempt 2, preset switch 0.15/1 um with its gate from an inverter to VDD | none | 12 (1x) | none | no |
| 4 | attempt 3 with the switch 0.15/10 um | none | none | 11 (8x) | yes |

The table lists the samples that fell back, with the failing states where they were read. Attempts 3 and 4 were run as one command over the three corners. The run of attempt 0 at tt and ff_hot was not repeated here. The README gives no fallback there for the same cells.

In attempt 1 the preset's off path gave vc a conductance of only about 0.07 pS to the log node at ss_cold (one 0.15/10 um device at V_SD = 1 mV, operating point). Its current at ff_hot was 0.99 pA with the log node 0.19 V above vc, close to a twentieth of the release current, and it did not lower the number of failing samples. Attempts 3 and 4 keep the release bias of attempt 2, because the source stepping of the failing states no longer stops in it, and return to the inverter-driven preset. The 0.15/1 um switch of attempt 3 leaked 2.5 pA at ff_hot after a loud tone (failure note det-pd-preset), so attempt 4 makes it 10 um long.

With attempt 4 the 3-sigma ranges (mean plus and minus three standard deviations of 30 samples) are:

| row | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain_step_6db, dB | 5.64 to 6.26 | 5.65 to 6.36 | 5.56 to 6.07 |
| gain_step_12db, dB | 11.65 to 12.19 | 11.71 to 12.32 | 11.44 to 11.94 |
| gain_step_18db, dB | 17.54 to 18.26 | 17.61 to 18.45 | 17.21 to 17.98 |

The ff_hot figures include sample 11, whose 8x state came from the fallback point, so they are not a pass.
