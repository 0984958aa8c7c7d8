# Detector path: rectifier and peak detector

The detector turns VOUT into iED, a current that follows the peak of the output tone and feeds the controller's log diode. It is two cells. The rectifier (`circuit/rectifier.spice`) senses VOUT against VCM with an AC-coupled transconductor G_ED and splits its output current into two half-waves, which both leave through IRECT as a sunk current. The peak detector (`circuit/peak_detector.spice`) takes the logarithm of that current, holds it on a capacitor with a fast attack and a slow release, and turns the held voltage back into a current with a matched device stack.

## Rectifier

Both inputs of G_ED are coupled alike. VOUT reaches gate ga through a 0.43 pF cmim and VCM reaches gb through an equal one. Each gate has a 1.94 pF cmim to VSS, so together with the gate capacitance VOUT is attenuated about 6 times before the pair. That attenuation is what keeps the mean rectified current within 1 dB of linear at 250 mVpk. IB_RECT runs through a replica NMOS (W/L 5) and then through the gate-bias diode, whose top is vgb. Each gate returns to vgb through four long NMOS elements (0.3/150 um) whose gate is the IB_RECT port, so each element passes about 12 pA at zero bias, as in the VGA. A minimum-length NMOS switch per gate, driven by PRE, shorts the gate to vgb while PRE is high. Diode-connected PMOS elements on floating wells were used first and left the gates without a DC solution (failure note det-rect-floating-wells).

G_ED is a five-transistor OTA with a 10u/10u NMOS pair, a 45 nA tail (1.5 x IB_RECT) and a PMOS load mirror. NMOS input devices were chosen because their gate tunnelling current at V_GS near zero is a few percent of the PMOS figure. Two NMOS cascodes with their gates on VCM hold both pair drains at the same voltage, about 0.2 V above the gates. This removes the systematic offset of a plain five-transistor OTA and keeps the gate-drain tunnelling current low (see the failure note on unequal pair drains).

The split follows the Zhak, Baker and Sarpeshkar envelope detector (IEEE JSSC 38(10), 2003), made class AB. A small PMOS-input amplifier holds the OTA output mr at the voltage of the load diode na. Its output branch runs through a floating pair of diodes, XDN and XDP, whose ends gn and gp drive the NMOS follower XFN and the PMOS follower XFP. The diodes are 40 and 20 times the followers, each drawn as two 20 um instances, and carry about 6.7 nA, so each follower keeps about 0.11 nA at zero signal at tt. Current that G_ED pushes into mr leaves through XFP into an NMOS diode, and current that G_ED pulls out of mr comes through XFN from a PMOS diode. Both halves are mirrored to NMOS outputs on IRECT, the second half through one extra PMOS to NMOS step. The sum of the halves is close to sqrt(i^2 + 4 Is^2), so the halves hand over without a dead zone. The class-B split it replaces stalled the channel transient at every zero crossing (failure note det-rect-class-b-zero-crossing).

The idle floor into IRECT is 0.24 nA at tt, 0.13 nA at ss_cold and 0.75 nA at ff_hot (operating point of the rectifier with ideal bias sources that follow UT/R, development deck, schematic). The detector reads this floor as level, so the devices that set it are sized for ff_hot, where lv devices need the least gate voltage:

- The NMOS mirror diodes and their copies are stacks of three 0.3/40 um elements. At equal current they sit about 35 mV higher than 0.3/10 um elements, which at 0.65 nA a half had only 50 mV of V_DS at ff_hot, so their saturated copies passed 30 to 40 % more than the diodes. At the present idle current of 0.27 nA a half they sit at 52 and 59 mV at ff_hot.
- The PMOS mirror XPN1 and XPN2 is 2/4 um. XPN1 sat at 58 mV of V_SG at ff_hot as 4/2 um, and the change cut the idle floor by 9 % at ff_hot and 3 % at tt. At ss_cold it leaves XFN about 60 mV of V_DS at a 22 nA peak.
- XK3 and XK4 are 0.3/10 um, so k1 sits at 97 mV at ff_hot rather than 50 mV and the diode current follows the amplifier tail more closely.
- XDP and XFP are 4 um long, which cuts the drain-induced part of the follower current.

PMOS devices are drawn no wider than 20 um per instance. In the kit's model a single wider PMOS instance needs a markedly larger V_SG than separate 20 um instances of the same total width (see Output change at ff_hot: attempts).

The offset of G_ED is cancelled by a continuous-time loop. XOP copies the positive half from the diode dn into the PMOS diode XOR1, and XOR2 sources it into the integrating node vint. XON copies the negative half from the diode dq and sinks it from vint. Each copy equals the output copy on IRECT, and XOR1 and XOR2 equal XPN1 and XPN2, so both halves pass the same steps as on their way to IRECT. A 40 pF cmim integrates the difference, and vint drives the auxiliary pair XXA and XXB (0.5/10 um, 2.7 nA tail from vgb) on the drains of the G_ED pair, against vgb on the other side. The loop settles where the two half-wave means are equal. It needs no clock, it leaves the floating gates alone, and it also removes the DC shift that the gate stack pumps into ga under a large tone (failure note det-rect-gate-pumping). The auxiliary pair has 43 nS at tt and the copies are close to unity, so the loop crosses over near 170 Hz (150 Hz at ff_hot, 210 Hz at ss_cold, from the operating-point transconductance). At 1 kHz its loop gain is 0.17 in quadrature, which changes the rectified amplitude by about 0.1 dB. Lower tones are partly taken out of the rectified current: to first order the detector reads 0.5 dB low at 500 Hz and 1.2 dB low at 300 Hz. The auxiliary pair's range of 2.7 nA covers about 4 mV at the gates, which is 4 sigma of the mismatch offset plus the pumped shift at 100 mVpk. An overload of VOUT pumps ga far beyond that range and winds vint up, after which the loop needs about 20 ms to return.

IRECT is a sunk current: conventional current flows from the peak detector into the rectifier, and its value is G_ED |vout - vcm| with the idle floor folded in. The IRECT node sits at the peak detector's log voltage, 0.3 to 1.1 V.

A second cut of the rectifier was built and withdrawn: a bootstrapped gate return that stops the gate stack pumping, G_ED raised inside the cell and scaled down by unit-stack mirrors, and a lower attenuation. It met output_change at every corner on the law bench, but with its larger tail the channel's operating point fell back to the transient point in forced states at ss_cold (doc/attempts/output-change.md, failure note det-rect-second-cut-op). The cell above is the first cut.

## Peak detector

The input stack XS1/XS2 is two diode-connected PMOS devices in series from VDD, and IRECT is drawn out of its bottom. Its voltage is about 2 n UT ln(i_rect), so the stack halves the log slope and doubles every current the detector needs for a given time constant. This is the attenuation the plan asks for in place of a log-domain detector at 1 nA.

The hold node vc has a 36 pF cmim to VDD and drives an identical stack XO1/XO2, whose current is mirrored by NMOS stacks of 0.3u/20u to IED and IEDMON, each output its own instance. When vc equals the input stack voltage, iED equals i_rect.

- Attack. A PMOS-input OTA (1.8 to 2.5 nA tail from IB_PD) compares the log node with vc. Its output m reaches vc only through the NMOS XG, and a PMOS diode XD takes the current when the OTA pushes. XG's gate vgg comes from a replica pair fed by one release unit (XF1, 0.16 nA at tt). The XD replica XGF2 is 16 times XD, so at balance XG and XD share about a quarter of that current (about 40 pA at tt) and m never floats, while the XG replica XGF1 runs at four times the current density of XG. When the OTA pushes, XG's current falls to about 0.5 pA at tt and 2.3 pA at ff_hot; when it pulls, XG passes the whole current and lowers vc, which raises iED. The attack is a Gm-C integrator on the log voltage with tau_a = C / Gm = 2 n UT C / I_tail, so its constant is set by the bias current and the cmim. On a tone, however, the attack acts only near the peaks of the rectified current, so the measured 63 % time grows for smaller steps and at lower levels. Because IB_PD goes as UT/R, tau_a goes as R C. A one-way device alone let m run rail to rail and stalled the channel transient (failure note det-pd-attack-node-slew).
- Output stage lift. XD and XGF2 have their gate on the node lift, four PMOS diodes below VDD, which a 1.1 nA copy of vq loads. At ss_cold four V_SG exceed the supply and lift rests on VSS, as the gates did before. At ff_hot lift rises to about 0.48 V and m with it, because an lv NMOS there needs a V_GS below zero for tens of picoamperes. With the gates on VSS, m stayed within 0.16 V of VSS at ff_hot, XG drew 26 to 35 pA out of vc during the release, and in pull XA4 had no drain voltage, which slowed the attack (failure note det-pd-ff-hot-output-stage).
- Release. A PMOS current of about 14 pA from VDD charges vc, so iED decays exponentially with tau_r = C (2 n UT) / I_R, again independent of level. The release current comes from IB_PD through three ratio steps (1/27, 1/24 and 1/4), each made of one device width (0.5 um units) so that the ratio does not move with the narrow-width threshold shift. The first and last steps are series stacks, and the middle one feeds a copy of vq into a vpr diode of 24 units in parallel. Stacks of 16 and 12 devices did the same division before, and their inner nodes at gigaohm impedances were where the channel's source stepping stopped (failure note det-pd-release-bias-op). Because I_R goes as UT/R, tau_r goes as n R C, like tau_a. The channel's release bench reads the 63 % point of iED itself for a 10 dB fall, which comes at about 0.56 tau_r, so tau_r is set near 200 ms for a bench figure near 110 ms at tt (failure note det-pd-release-short).
- Preset. While PRE is high, the PMOS switch XPS ties vc to the log node. The rectifier's gates are held at their bias at the same time, so the log node carries only the rectifier's idle current, and vc starts from the no-signal level, where iED is smallest and the gain goes to its clamp. Once PRE falls the attack brings vc down to the level of the tone at its slew rate (2 nA into 36 pF, about 55 mV/ms at tt). XPS takes the inverted PRE from an inverter inside the cell, so with PRE low its gate is at VDD. After a loud tone stops, the log node rises to within about 0.1 V of VDD at ff_hot while vc still holds the tone's level, so XPS is 10 um long to keep its channel current there below a fiftieth of the release current (table in Preset figures). On a 10 us ramp the cmim to VDD carries vc up with the supply anyway, and the preset matters on slow ramps. A switch to VDD broke the channel operating point (failure note det-pd-preset).

Between attacks vc drops by only T/2 / tau_r in log terms per half period, so the ripple of iED is below 1 % peak-to-peak at 1 kHz. At tt the settled iED is about 0.97 of the peak of the rectified current, because the attack only acts near each peak.

## Ports

| port | cell | direction and level |
|---|---|---|
| VOUT | rectifier | input, 0.36 pF load (schematic estimate from the `rect_coupling` bench) |
| VCM | rectifier | gates and one coupling cmim only |
| IB_RECT | rectifier | 30 nA in, ends in an NMOS diode (0.19 to 0.31 V) |
| PRE | both | high holds the rectifier's floating gates at their bias and ties the detector's vc to its log node |
| IRECT | both | current flows from the peak detector into the rectifier; node at 0.3 to 1.1 V |
| IB_PD | peak detector | 30 nA in, ends in an NMOS diode |
| IED | peak detector | NMOS drain, draws iED out of the controller's PMOS log diode |
| IEDMON | peak detector | NMOS drain, equal copy of iED (2 % low at 0.6 V against IED at 0.8 V) |

## Operating point

The table below and the block-bench table after it were made on the first cut, before the class-AB split, the gate-biased rectifier elements and the attack floor current. They were not run again on the present cells; the channel figures are in the README.

At rest with the bias currents of the benches (30 nA x T/300 K x 260 ohm/R_sheet, which follows the reference's UT/R), schematic:

| quantity | tt | ss_cold | ff_hot |
|---|---|---|---|
| IB_RECT and IB_PD (bench sources), nA | 30.0 | 24.8 | 38.1 |
| gate bias (IB_RECT diode), V | 0.252 | 0.313 | 0.186 |
| floating gates ga and gb, 80 ms after PRE falls, V | 0.247 | 0.270 | 0.189 |
| G_ED tail node, V | 0.156 | 0.126 | 0.167 |
| load diode na and OTA output mr, V | 0.826, 0.813 | 0.646, 0.638 | 1.017, 0.991 |
| follower gate gr, V | 0.827 | 0.626 | 0.975 |
| rectifier idle current into IRECT, nA | 0.037 | 0.005 | 0.75 |
| detector log node and vc with 3 nA drawn from IRECT, V | 0.706, 0.707 | 0.438, 0.438 | 1.021, 1.010 |
| iED with 3 nA drawn from IRECT, nA | 3.29 | 3.24 | 4.11 |
| attack tail, release current (at its source), nA | 2.08, 0.029 | not converged | 2.49, 0.046 |
| supply current of both cells, uA | 0.19 | 0.16 | 0.24 |

The rows come from a transient of 80 ms with PRE released at 1 ms and a 3 nA sink on the detector input (development deck, schematic), except the last but one row, which is an operating point of a copy of the cell with probes in the tail and the release branch. That operating point did not converge at ss_cold. At ss_cold the floating gates were still drifting down at 80 ms, because the gate tunnelling current of the input pair flows through pseudo-resistors of about a teraohm.

## Block benches

The decks are in `bench/blocks/`. They feed the bias ports from ideal current sources that follow UT/R, and VOUT from an ideal source about VCM.

- `rect_range`: one rectifier per level, 1 kHz at 10, 31.6, 100 and 250 mVpk. It prints G_ED from the 31.6 mVpk mean, the mean rectified current per level (idle current removed), its error against the line through G_ED, the half-wave imbalance and the idle current.
- `rect_offset`: half-wave balance at 30 and 100 mVpk. Offset d and a half-wave gain mismatch e both unbalance the halves, but d does so in proportion to 1/A, so the two levels separate them.
- `rect_coupling`: .ac from VOUT to the gate, for the coupling corner, the attenuation and the load on VOUT.
- `pd_attack`: rectifier and detector on a tone stepped 31.6 to 100 mVpk at 40 ms and back at 60 ms, at zero crossings. tau_a_ms is the 63 % point of ln(iED), the quantity the loop acts on, and tau_a_lin_ms the 63 % point of iED itself. tau_r_ms comes from the time iED takes to fall from 0.9 to 0.7 of its 100 mVpk value. The record is 250 ms long, so tau_r up to about 500 ms is measured.
- `pd_track`: settled iED at 10, 31.6, 100 and 250 mVpk, one level a run on the same circuit, and its error against the line through the 100 mVpk point.

Every figure is schematic and comes from `signoff sim /tmp/dev_det/dev_det.toml BENCH --corner X`, where the configuration includes `signoff/pumla.limits.toml`, lists `rectifier` and `peak_detector` as cells and adds the benches of this section.

| bench | figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| rect_coupling | coupling corner, Hz | 0.55 | 0.062 | 17.1 |
| rect_coupling | attenuation VOUT to gate at 1 kHz | 5.84 | 5.81 | 5.89 |
| rect_coupling | load on VOUT at 1 kHz, pF | 0.36 | 0.40 | 0.33 |
| rect_range | G_ED, nS (ged_ns) | 107.1 | 111.0 | 99.5 |
| rect_range | mean rectified current at 10 / 31.6 / 100 / 250 mVpk, nA | 0.675 / 2.16 / 6.71 / 15.5 | 0.707 / 2.23 / 6.91 / 15.8 | 0.563 / 2.00 / 6.56 / 15.7 |
| rect_range | error against linear at 10 / 100 / 250 mVpk, dB | -0.09 / -0.14 / -0.82 | +0.01 / -0.19 / -0.99 | -1.02 / +0.31 / -0.08 |
| rect_range | largest half-wave imbalance over the four levels, dB | 0.03 | 0.05 | 0.20 |
| rect_range | idle current into IRECT, pA | 38 | 4.7 | 755 |
| rect_offset | offset without mismatch, mV | -0.025 | 0.000 | 0.038 |
| rect_offset | half-wave gain mismatch without mismatch, % | -0.32 | 0.14 | -0.49 |

Over 30 mismatch samples at tt (`signoff sim /tmp/dev_det/dev_det.toml rect_offset --corner tt --samples 30`, schematic) the offset has a mean of -1.1 mV and a sigma of 3.45 mV, so |mean| + 3 sigma is 11.5 mV. The half-wave gain mismatch has a sigma of 6.0 %. Two earlier 30-sample runs, made before the precharge switches became NMOS (which changes the random draws but not the devices that set the offset), gave 4.7 mV at tt and 4.6 mV at ff_hot. The spread between runs shows how loosely 30 samples pin sigma down.

The offset loop described here, with its mirror and follower sizes, was built and then withdrawn, because with it the channel's operating point failed at ss_cold in some mismatch samples (failure note det-rect-offset-loop-op). `circuit/rectifier.spice` is the cell of the table above. The figures below are kept as the record of the withdrawn cell.

The withdrawn rectifier, with the class-AB split, the offset loop and the mirror sizes of this section, gave the figures below (`signoff sim signoff/pumla.toml BENCH --corner X`, schematic, at commit 54308a2). The rect_range windows start 2 ms after the tone, before the offset loop has settled, and its error column subtracts the idle current from a sum that goes as sqrt(i^2 + 4 Is^2), so it reads low at 10 mVpk.

| bench | figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| rect_coupling | coupling corner, Hz | 31.4 | | |
| rect_coupling | attenuation VOUT to gate at 1 kHz | 5.95 | | |
| rect_coupling | load on VOUT at 1 kHz, pF | 0.36 | | |
| rect_range | G_ED, nS (ged_ns) | 93.7 | 102.4 | 78.3 |
| rect_range | error against linear at 10 / 100 / 250 mVpk, dB | -1.52 / +0.35 / -0.22 | -0.75 / +0.06 / -0.73 | -3.60 / +1.24 / +1.09 |
| rect_range | half-wave imbalance at 10 / 31.6 / 100 / 250 mVpk, dB | -0.52 / -0.47 / -0.15 / +0.89 | -0.35 / -0.32 / -0.04 / +0.88 | -0.21 / -0.40 / -0.10 / +1.25 |
| rect_range | idle current into IRECT, pA | 244 | 134 | 750 |
| rect_offset | offset without mismatch, mV | -0.41 | -0.43 | -0.25 |
| rect_offset | half-wave gain mismatch without mismatch, % | 1.6 | 3.1 | 0.38 |

Over 30 mismatch samples at tt (`signoff sim signoff/pumla.toml rect_offset --corner tt --samples 30`) the offset has a mean of -0.46 mV and a sigma of 0.16 mV, so |mean| + 3 sigma is 0.93 mV against the plan's 3 mV. The half-wave gain mismatch has a mean of 2.5 % and a sigma of 3.9 %. The same command on the cell before the offset loop (commit 63670fe) gave a mean of -1.39 mV and a sigma of 4.96 mV, so 16.3 mV, and a half-wave gain mismatch of 32 % mean and 8.0 % sigma, most of which was the pumped gate shift growing with level.

With this rectifier the law bench (`signoff sim signoff/pumla.toml law --corner X`, extracted VGA core) gave:

| corner | law_exponent | law_error_db | out_change_db | 1 / 100 mVpk in, mVpk out |
|---|---|---|---|---|
| tt | 0.2599 | 0.299 | 10.32 | 27.3 / 89.5 |
| ss_cold | 0.2135 | 0.915 | 8.60 | 23.7 / 63.8 |
| ff_hot | 0.2958 | 0.311 | 11.97 | 25.1 / 99.4 |

Every level finished at every corner from a converged operating point (dynamic gmin stepping, no transient fallback). At tt the step bench gave a ratio spread of 0.172 dB and a dip of 0.0006 dB, and the thd bench -41.5 dBc at 83.0 mVpk.

The vc node leakage was checked at ff_hot on a copy of the peak detector whose release mirror was opened, with vc held at the voltage of a working detector: 0.70 pA. This was a development deck, not a bench in the repository, and it was run before the release current was halved. The devices on vc have not changed since, so against the present 21 pA at ff_hot the margin is about 30x. The preset switch is in the section Preset figures below.

## Peak detector figures

The rows below come from the present peak detector with the other cells of commit d37a917, where the channel simulates the extracted VGA core and the spice options are reltol 1e-3 and trtol 0.1. Every detector figure is schematic. The channel rows are judged by `signoff sim signoff/pumla.toml BENCH --corner tt,ss_cold,ff_hot -j 3`, with BENCH `release` or `attack`. The earlier rows are the peak detector of commit a2b503d with reltol 1e-4 and trtol 1, taken from `signoff/pending` for the attack and from development copies of the release deck.

| row (bench figure) | limit | cell | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| release_time (release.tau_r_ms), ms | 50 to 200 | earlier | 49.4 | 64.7 | 55.2 |
| release_time (release.tau_r_ms), ms | 50 to 200 | present | 110.4 | 142.9 | 68.5 |
| release_time (release.tau_r_ms), ms | 50 to 200 | with preset | 110.1 | 142.8 | 67.9 |
| attack_time_constant (attack.tau_ms), ms | 1 to 5 | earlier | 3.73 | 4.18 | 6.24 |
| attack_time_constant (attack.tau_ms), ms | 1 to 5 | present | 3.70 | 4.21 | 3.20 |
| attack_time_constant (attack.tau_ms), ms | 1 to 5 | with preset | 3.71 | 4.22 | 2.84 |

The rows marked with preset are from the cell with its PRE input, at commit b115a67 with the channel's other cells unchanged (`signoff sim signoff/pumla.toml BENCH --corner X`, one corner a run). With it the law bench gave a law error of 0.19, 0.74 and 0.51 dB and an output change of 10.22, 9.07 and 12.89 dB at tt, ss_cold and ff_hot, as before the preset, and its operating point converged at every corner with no transient fallback. Earlier, the law bench at tt (`signoff sim signoff/pumla.toml law --corner tt`) gave an exponent of 0.2559, a law error of 0.18 dB and an output change of 10.36 dB with the present cell, and the step bench at tt a ratio spread of 0.052 dB and a dip of 0.022 dB. The operating points of the release and attack decks converge at every corner, at ss_cold through dynamic gmin stepping, and neither run printed "Transient op started". With reltol 1e-4 and trtol 1 the attack deck at ss_cold had fallen back to the transient operating point, with the earlier cell as well as with the present one.

The block benches were run with `signoff sim signoff/pumla.toml pd_attack --corner tt,ss_cold,ff_hot -j 2` (and the same for `pd_track`), and at the crossed corners of the crossings notes with `python3 tools/crossings.py --bench pd_attack`.

| bench | figure | tt | ss_cold | ff_hot | ss_cold_1v32 | ff_hot_1v08 | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|---|---|---|
| pd_attack | iED at 31.6 mVpk, nA | 3.74 | 3.66 | 5.76 | 4.09 | 5.47 | 4.35 | 5.21 |
| pd_attack | iED at 100 mVpk, nA | 11.34 | 11.15 | 14.54 | 12.73 | 13.15 | 13.69 | 12.41 |
| pd_attack | tau_a from ln(iED), ms (tau_a_ms) | 2.74 | 3.20 | 2.28 | 2.68 | 3.14 | 2.25 | 3.25 |
| pd_attack | tau_a from iED, ms (tau_a_lin_ms) | 4.18 | 4.34 | 3.27 | 4.16 | 4.20 | 3.29 | 4.30 |
| pd_attack | tau_r, ms (tau_r_ms) | 197 | 240 | 147 | 195 | 183 | 163 | 215 |
| pd_attack | ripple of iED at 100 mVpk, % peak-to-peak | 1.59 | 1.82 | 1.25 | 1.56 | 1.41 | 1.37 | 1.52 |
| pd_attack | IEDMON against IED, % | -2.06 | -2.17 | -1.86 | | | | |
| pd_track | iED at 10 / 31.6 / 100 / 250 mVpk, nA | 1.39 / 3.75 / 11.92 / 28.55 | 1.23 / 3.67 / 11.88 / 27.60 | 3.47 / 5.77 / 14.98 / 35.04 | | | | |
| pd_track | error against the line through 100 mVpk at 10 / 31.6 / 250 mVpk, dB | +1.35 / -0.04 / -0.37 | +0.32 / -0.20 / -0.64 | +7.30 / +1.72 / -0.58 | | | | |

With the earlier cell, pd_attack gave tau_a_ms of 2.77, 3.17 and 4.21 ms at tt, ss_cold and ff_hot, and 4.81 and 5.68 ms at ff_hot_1v08 and ff_hot_rc_high, where iED did not fall to 0.7 of its level within the record. pd_track at ff_hot read +9.22 dB at 10 mVpk with the earlier cell and +7.30 dB with the present one, and both cells agree within 0.15 dB at tt (development copies of the deck). The remaining error at ff_hot at low levels comes from the rectifier's idle current and the attack OTA's systematic offset there.

The currents on vc in the release state come from an operating point of a probed copy of the cell (development deck) with 5 nA drawn from IRECT, vc held 60 mV below the log node, and IB_PD from a source that follows UT/R. They were taken with the earlier release division of 16- and 12-device stacks. The present release current is in the section Preset figures.

| quantity | tt | ss_cold | ff_hot | ff_hot_1v08 | ff_hot_rc_high |
|---|---|---|---|---|---|
| release current into vc, pA | 12.8 | 10.3 | 21.1 | 19.2 | 18.4 |
| XG current out of vc, pA | 0.51 | 0.10 | 2.3 | 3.3 | 2.4 |
| XG current out of vc with the earlier cell, pA | 1.4 | 0.27 | 35 | 36 | 42 |
| release current with the earlier cell, pA | 28.6 | 22.8 | 46.3 | 41.9 | 40.2 |
| lift, V | 0.068 | 0.002 | 0.476 | 0.255 | 0.499 |
| m in push, V | 0.333 | 0.338 | 0.633 | 0.405 | 0.645 |

## Preset figures

The currents below come from an operating point of the peak detector alone (development deck, schematic) with IB_PD from a source at 30, 24.8 and 38.1 nA, PRE low and vc held by a source. In the first condition 5 nA is drawn from IRECT and vc sits 60 mV below the log node. In the second 0.1 nA, about the rectifier's idle current, is drawn from IRECT, while vc sits at the log voltage of 15 nA, as after a loud tone stops. The switch current is read in series with XPS. The release current is the change in the holding current when XR1 is removed.

| quantity | tt | ss_cold | ff_hot |
|---|---|---|---|
| log node and vc with 5 nA, V | 0.674 / 0.614 | 0.408 / 0.348 | 0.983 / 0.923 |
| switch current into vc with 5 nA, pA | 0.029 | 0.009 | 0.17 |
| log node and vc after the tone, V | 0.920 / 0.600 | 0.631 / 0.341 | 1.241 / 0.900 |
| switch current into vc after the tone, pA | 0.030 | 0.009 | 0.39 |
| release current into vc, pA | 14.0 | 11.0 | 23.6 |
| release over the larger switch current | 470 | 1200 | 61 |
| release current with the earlier 16- and 12-device stacks, pA (table below) | 12.8 | 10.3 | 21.1 |
| switch current with PRE high, vc 0.2 V below the log node at 0.1 nA, nA | 2.2 | 0.98 | 1.8 |

At ff_hot the switch passes 0.39 pA after a loud tone, a sixtieth of the release current, and 0.17 pA with the log node 60 mV above vc. At tt and ss_cold it passes 30 and 9 fA. With PRE high its 0.98 nA at ss_cold slews the 36 pF cmim by 0.2 V in about 7 ms. The release current rose by 7 to 12 % with the new division, so the release time should fall by as much. The release bench was not run on this cell (see Open items).

## Departures from the plan

- The cmim is 36 pF and the attack tail is about 2 nA, because the two-device log stack doubles the log slope.
- The IEDMON copy is 2 % below IED because the two copies sit at different drain voltages.
- IRECT is sunk by the rectifier. The IRECT polarity was ours to choose.

## Open items

- The rectifier offset is 11.5 mV at 3 sigma on the present cell against the plan's 3 mV, and the output change at ff_hot is 12.89 dB against 12. The offset loop that met both was withdrawn (det-rect-offset-loop-op). With it, at ss_cold the law also sat near its limits (law_error 0.915 dB, output_change 8.60 dB) and its 170 Hz crossover would have read low tones low.
- At ff_hot the mirror diodes still sit at 52 to 59 mV at the idle current, so the floor there is about 40 % above the sum of the follower currents (7 % at tt).
- The gate tunnelling of the input pair through the pseudo-resistors moves the gate bias by several tens of millivolts at ss_cold. Its mismatch is not in the kit's mismatch model, so it is not in the offset figure.
- The vc leakage check is not a bench in the repository yet.
- The preset starts vc from the rectifier's idle level. At ff_hot that level is only a few decibels below regulation at 1 mVpk, because the idle current is high there.
- The preset assumes that, while PRE is high, the log node carries only the rectifier's idle current. With the rectifier's idle current five times lower, vc starts from a level five times lower in current, which is further below regulation. The switch leakage does not depend on the idle current, but after a tone the log node then rises closer to VDD, where the switch is off by less, so the leakage figures above must be taken again on the merged cells.
- The release, pd_attack, pd_track, model (det.sp) and thd_steps (rect.sp) benches instantiate the peak detector without the PRE port and cannot run on this cell until PRE (tied low, or to the bias block's PRE) is added to their XP lines. release_time has not been run with the new release division.
- The gainsteps bench (`signoff sim signoff/pumla.toml gainsteps --corner tt,ss_cold,ff_hot --samples 30 -j 2`, extracted VGA core, this cell at commit 8157d0e) found a converged operating point in every state of all 30 samples at tt and ss_cold, but sample 11 at ff_hot fell back to the transient operating point in the 8x state. Which samples fail has moved with every edit, so the zero at ss_cold may not hold on the merged cells (failure note det-pd-release-bias-op).
- The transients are fragile at ss_cold. `pd_track` stopped with "timestep too small" on the bias diode nodes at some step settings on the first cut. With reltol 1e-4 and trtol 1 the release deck stopped at the first zero crossing at ss_cold in some copies (failure note det-pd-ss-cold-zero-crossing). The operating point of the joined cells does not converge on its own (ngspice falls back to a transient operating point), because the floating gates and the hold node are held only by teraohm paths.
- The release current at ff_hot is 1.65 times its tt value against 1.27 for IB_PD. The vq diode sits at 58 mV (2 UT) at ff_hot, so its output stack runs saturated against a diode that is not, which we estimate raises the current by about 16 %. release_time at ff_hot is 68.5 ms against the 50 ms limit.
- XG still takes 2 to 3 pA from vc during the release at ff_hot and the fast, hot crossings, 11 to 17 % of the release current there.
- Not run: mismatch on the peak detector, supply and temperature sweeps within a corner, and noise.
