# THD at 100 mVpk: decomposition and fix

The channel's distortion at 100 mVpk in is almost all second harmonic at ff_hot and a mix of second and third harmonic at ss_cold. Three networks set it: the gate-bias stack on G2N, which used to carry 0.8 of the output swing, the input pair of Gm1, whose V_DS fell below 2 UT on the positive peaks at ff_hot, and the all-NMOS stack on G1P, which pumps Gm1's gate off centre at ss_cold. The first two are changed here, which takes ff_hot from -32.2 to -42.5 dBc and the settled tt figure from -40.9 to -43.5 dBc. The third is left open, because it belongs to the Gm1 gate-bias stacks of the noise work, and with the G2N stack no longer cancelling part of it the settled ss_cold figure falls from -41.1 to -38.9 dBc. No corner reaches the -46 dBc aim once settled.

## Decomposition

Each step adds one difference of the channel to the VGA core alone. The decks are `bench/thd_steps/<step>.sp`, registered as benches `thd_<step>` in `signoff/pumla.toml`, and every line below comes from `signoff sim signoff/pumla.toml thd_<step> --corner <corner>` on the project at 6bf7384 with the step decks added in their first form (the VGA and servo without the VLP port) and with the VGA core extracted from build/layout/vga.gds. The decks now carry the new ports, so the same commands on the changed project give the steps of the changed circuit.

| step | what it adds | bench |
|---|---|---|
| core | VGA core alone, ideal VCM (0.5 V) and bias currents, 1.35 pF load | thd_core |
| bias | the bias block's VCM, IREF2, IB_VGA and PRE | thd_bias |
| servo | the servo on VOUT, with its tail from the VGA | thd_servo |
| rect | the rectifier's input (coupling, gate stacks) and the peak detector, loop open | thd_rect |
| channel | the whole channel, I_G from its own loop | thd_channel |

The first four steps search I_G (three passes) for 86 mVpk out, as the core bench does, and all steps read the harmonics from 30 to 40 ms of a 40 ms record, as the thd bench's post does.

| step | corner | I_G (nA) | out (mVpk) | VOUT DC (V) | HD2 (dBc) | HD3 (dBc) | THD (dBc) |
|---|---|---|---|---|---|---|---|
| core | ff_hot | 30.58 | 85.84 | 0.457 | -41.16 | -51.76 | -40.67 |
| bias | ff_hot | 40.19 | 85.84 | 0.475 | -38.78 | -49.61 | -38.30 |
| servo | ff_hot | 40.37 | 85.81 | 0.481 | -34.19 | -47.87 | -33.94 |
| rect | ff_hot | 40.41 | 85.81 | 0.481 | -34.17 | -47.82 | -33.92 |
| channel | ff_hot | 42.2 | 89.06 | 0.480 | -33.25 | -48.07 | -33.07 |
| core | ss_cold | 26.34 | 85.55 | 0.472 | -39.68 | -43.93 | -38.13 |
| bias | ss_cold | 21.67 | 85.56 | 0.487 | -39.82 | -44.36 | -38.38 |
| servo | ss_cold | 21.79 | 85.57 | 0.482 | -40.49 | -44.50 | -38.89 |
| rect | ss_cold | 21.80 | 85.56 | 0.482 | -40.41 | -44.46 | -38.83 |
| channel | ss_cold | | 26.74 | 0.510 | -42.22 | -43.69 | -39.70 |

The channel's I_G at ff_hot (42.2 nA) is the mean over the window in a copy of the thd deck with a 0 V source in series with the VGA's IG port. The channel line at ss_cold is not settled (failure note thd-bench-unsettled). In a 300 ms copy of the same deck the output reached 77.1 mVpk at 150 ms, and from 290 to 300 ms it gave -37.3 dBc of second harmonic, -42.5 dBc of third and -36.0 dBc of THD.

## What dominates

At ff_hot the servo step adds 4.6 dB and the bias block 2.4 dB, while the rectifier's input does not move the figure and the loop adds 0.9 dB. Probes on the channel deck at ff_hot (extracted core) show where the second harmonic comes from:

- G2N carries 0.146 mV of second harmonic where A2 (0.188) times VOUT's 1.94 mV gives 0.365 mV. The difference, 0.27 mV at G2N, is the stack's own rectified current on G2N's capacitance. Divided by A2 it is 1.4 mV at VOUT, most of the 1.94 mV measured. The stack carries VOUT - G2N, which is 0.8 of the output swing, and G2N's mean sits 34 mV above VOUT's.
- The servo's VS carries 0.085 mV at 2 kHz. Taking G4's input off VS (diagnostic, both G4 gates on VCF) moved the servo step from -34.2 to -39.1 dBc, but with G4 blind the output's DC fell by 11 mV.
- Gm1 alone (`vga_thd` block bench, output held, I_G 30 nA) gives -38.8 dBc of second harmonic at ff_hot on the extracted core (-40.7 dBc on the schematic). We read the core's -41.2 dBc as Gm1's and the G2N stack's second harmonics partly cancelling, because once the stack is fixed the servo step reads about Gm1's own figure (-40.8 dBc on 6bf7384, schematic, development deck). The cause is the input devices' V_DS (failure note vga-gm1-pair-vds-ff-hot).
- The rest is small: G1P's own second harmonic is -50 dBc of its fundamental, and I_G's 1 kHz ripple (0.5 %) adds about -52 dBc.

At ss_cold the core alone already misses the limit at 86 mVpk, with -39.7 dBc of second and -43.9 dBc of third harmonic, and the later steps change it by less than 1 dB. After the change below, G2N is clean there (within 0.01 mV of A2 times VOUT), and the settled channel's second harmonic comes from Gm1's gate offset: G1P's mean sits 9.8 mV above G1N's from 150 to 160 ms, pumped up by the all-NMOS stack (14.8 mV on the circuit of 6bf7384 with the change, failure note vga-gm1-gate-pumping-ss-cold). The third harmonic at ss_cold is Gm1's own: its 43.8 mVpk gate swing is about 1.5 nUT at 0 C, where the 4:1 doublet's third harmonic rises to about -47 dBc alone.

## Change

- Gm2's feedback-side gate stack returns to VLP, the servo's low-pass node, instead of VFB. VLP is VOUT through the servo's 4 GOhm stack onto 20 pF and carries 0.5 mV at 1 kHz, so the stack sees only G2N's 17 mVpk. The servo exports VS as a new port, the VGA takes it as a new port VLP, and pumla_core brings both out (VLP, VLPFB) so that the stability bench can open the loop. The extracted core therefore needs the new pin when the core is drawn again.
- The input cascode diode XNC2 is 14 um wide instead of 28 um, which lifts the pair drains about 20 mV, so the input devices keep 2.3 UT of V_DS on the positive peaks at ff_hot instead of 1.7 UT.
- The stability bench has a fourth loop, Gm2's DC return, opened at the VGA's VLP input. It prints its peak gain, and a margin only if it crosses 0 dB.
- The block benches, the model's VGA deck and the step decks take the new ports. The core and bias steps, which have no servo, return the stack to VOUT as before.

The channel now simulates the schematic VGA core, because the drawing predates the new port (the `[[cell]]` entry with the layout key is removed from `signoff/pumla.toml`). `signoff/vga.toml` and `bench/vga_thd.sp` are unchanged and still run the drawn core, so they are valid only until the redraw, when `bench/vga_thd.sp` needs the VLP node too.

## Figures after the change

All figures below are on the schematic VGA core, on the project at e3d9d25 with the change applied. On c74e61d, which splits Gm1's attenuator capacitors into two units of the same total area, the thd bench at ff_hot gives the same -42.50 dBc and the noise bench at ss_cold 23.70 uVrms. The column "before" is the same bench on e3d9d25 without the change, also schematic.

| figure | corner | before | after | command |
|---|---|---|---|---|
| thd_dbc (40 ms bench) | ff_hot | -32.19 (87.8 mVpk) | -42.50 (88.1 mVpk) | `signoff sim signoff/pumla.toml thd --corner ff_hot` |
| thd_dbc (40 ms bench) | tt | -41.43 (78.0 mVpk) | -46.16 (65.8 mVpk) | `... thd --corner tt` |
| thd_dbc (40 ms bench) | ss_cold | -43.31 (25.2 mVpk) | -40.23 (20.3 mVpk) | `... thd --corner ss_cold` |
| THD settled, 150 to 160 ms | tt | -40.88 (HD2 -42.05, HD3 -48.47, 86.8 mVpk) | -43.49 (HD2 -45.60, HD3 -48.46, 86.7 mVpk) | copy of the thd deck, 160 ms |
| THD settled, 150 to 160 ms | ss_cold | -41.12 (HD2 -43.39, HD3 -45.74, 77.2 mVpk) | -38.94 (HD2 -40.71, HD3 -44.10, 77.9 mVpk) | copy of the thd deck, 160 ms |
| vn_in_uvrms | tt | 23.75 | 23.64 | `... noise --corner tt` |
| vn_in_uvrms | ss_cold | 23.52 | 23.69 | `... noise --corner ss_cold` |
| vn_in_uvrms | ff_hot | 27.30 | 27.02 | `... noise --corner ff_hot` |

The change makes the settled figure at ss_cold worse by 2.2 dB. Two more 160 ms records at ss_cold split it: the VLP return alone gives -38.87 dBc (second harmonic -40.63) and the new XNC2 alone -41.14 dBc. With the VLP return, G2N is clean (its second harmonic within 0.01 mV of A2 times VOUT's) and G1P's mean sits 9.8 mV above G1N's, so the G2N stack's rectified current had been cancelling part of the second harmonic from Gm1's gate offset. The change removes one error and exposes the other, which is left open below.

The 40 ms bench figures at tt and ss_cold are taken while the gain is still recovering from the attack (the output amplitudes in brackets), so only the settled lines and ff_hot compare with the row. The change slows that recovery at tt and ss_cold, because Gm2 now holds VOUT's DC through the servo's 3 Hz pole.

Other figures after the change (schematic, e3d9d25 with the change), all rows met:

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| vga_pm_deg, lowest of clamp and 1x | 88.9 | 89.0 | 89.0 | at least 60 |
| servo_pm_deg, lowest | 69.5 | 67.6 | 73.0 | at least 60 |
| controller_pm_deg, lowest | 89.9 | 90.1 | 90.5 | at least 60 |
| dc_return_peak_db, clamp and 1x | -12.6, -3.1 | -11.4, -1.7 | -13.3, -7.0 | no row |
| law_exponent, law_error_db, out_change_db | 0.263, 0.161, 10.60 | | | 0.22 to 0.28, 1, 8 to 12 |

The stability figures come from `signoff sim signoff/pumla.toml stability --corner <corner>` and the law from `signoff sim signoff/pumla.toml law --corner tt`. The DC return loop stays below 0 dB at every corner, so it has no crossover. It still needs a row of its own in the locked limits (for example a peak gain of at most -1 dB, or a margin if a later change makes it cross). The settled lines come from copies of the thd deck's run folder run by hand with `ngspice -b` to 160 ms, reading 150 to 160 ms.

## Outcome

The return of Gm2's stack to the servo's low-pass node was withdrawn after the whole sign-off run on
a clone of 80768b7 (extracted core, with the complementary Gm1 stacks of the fifth attempt of the row
thd_100mv). That run gave -48.7, -48.1 and -42.9 dBc at tt, ss_cold and ff_hot, but half of the
gainsteps samples at ss_cold found no operating point, and the servo's crossover rose (failure note
vga-gm2-dc-return-withdrawn). The input cascode diode at 14 um stays, and Gm1's stacks now alternate
NMOS and PMOS elements, which removed the gate pumping at ss_cold.

With the stack back on VFB, the thd bench (150 ms, settled windows, extracted core, `signoff sim
signoff/pumla.toml thd --corner CORNER` on da48908) gives -41.03, -48.29 and -32.90 dBc at tt, ss_cold and ff_hot.
At ff_hot the G2N stack's rectified current sets the figure again, as in the decomposition above.
A DC return for Gm2 that carries only G2N's own swing and keeps a well-conditioned operating point
is still needed there.
