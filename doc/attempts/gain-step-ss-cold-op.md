# Gain steps at ss_cold: operating point attempts

The gain-step rows need a converged operating point in every forced state of all 30 mismatch samples. A sample whose log shows "Transient op started" counts as failed, whatever gain it prints. Every run below is `signoff sim signoff/pumla.toml gainsteps --corner CORNER --samples 30 -j 2` on the extracted VGA core with the other cells from their schematics. The cause is traced in the failure note det-pd-release-bias-op.

| attempt | change | tt | ss_cold | ff_hot | kept |
|---|---|---|---|---|---|
| 0 | none (commit 69cdcc6, no preset) | | 10 (4x), 12 (1x), 23 (1x, 2x, 4x) | | |
| 1 | preset: PMOS 0.15/10 um from the log node to vc, gate pulled to the log node while PRE is low (a V_GS = 0 path for vc) | | 11, 16 | | no |
| 2 | attempt 1 with the release bias divided by width (vpr diode of 24 units, release device of 4 units in series) | | 20, 22 | | no |
| 3 | release bias of attempt 2, preset gate from an inverter to VDD | TT3 | SS3 | FF3 | yes |

The table lists the samples that fell back, with the failing states where they were read. The run of attempt 0 at tt and ff_hot was not repeated here. The README gives no fallback there for the same cells.

In attempt 1 the preset's off path gave vc a conductance of roughly 0.1 pS to the log node at ss_cold. Its current at ff_hot was 0.99 pA with the log node 0.19 V above vc, close to a twentieth of the release current, and it did not lower the number of failing samples. Attempt 3 keeps the release bias of attempt 2, because the source stepping of the failing states no longer stops in it, and returns to the inverter-driven preset, whose leakage is a fifth of that of attempt 1.
