# Controller oscillated at its clamp with no input

With no input the channel sits at its clamp, and there the controller did not settle. The quiet bench (closed channel, VIN at 0 V through 10 kOhm, 3 ms from the operating point, steps of at most 0.2 us) printed the ripple of I_G below on the first cut of the drivers. Each figure is from `signoff sim signoff/pumla.toml quiet --corner CORNER` on a copy of commit b57e723 with the new benches and with the break ports added to its controller, extracted VGA core. The two crossed corners were run with `--at temp=0` on ff_hot and `--at temp=70` on ss_cold.

| corner | I_G ripple, % | mean I_G against the operating point, nA | VOUT ripple, mVpp |
|---|---|---|---|
| tt | 13.60 | 1514 against 1843 | 12.2 |
| ss_cold | 12.61 | 1359 against 1515 | 13.8 |
| ff_hot | 5.26 | 1308 against 2102 | 4.4 |
| ff, 1.32 V, 0 C | 23.95 | 439 against 1781 | 7.4 |
| ss, 1.08 V, 70 C | 7.05 | 1854 against 1952 | 35.2 |

The ctl_loops bench, run on the same copy, opened each loop of the controller in turn. Its post could not read every gain margin, because the reference loop's phase did not come back to 180 deg above its last unity crossing at the clamp (and at every state at ff_hot), so the figures below were read from its sweeps with the same margin code.

| loop | tt | ss_cold | ff_hot |
|---|---|---|---|
| exp driver, phase margin at the clamp and in range, deg | 14.2, 32 to 38 | 54.4, 42 to 46 | 13.7, 26 to 82 |
| exp driver, gain margin, dB | 3.7 to 5.6 | 4.1 to 7.2 | 3.0 to 17.1 |
| reference driver, phase margin, deg | 6.4 to 15.4 | 10.6 to 20.2 | 2.8 to 10.5 |
| clamp loop, phase margin, deg | 56.0 | 29.3 | 68.5 |
| reference loop, phase margin and gain margin | 70.8 deg, 2.2 dB | 63.8 deg, 3.1 dB | not read |

Cause: both gate drivers crossed unity at 35 to 120 kHz with their next poles close above. In development copies of the bench the margin followed the size of the NMOS mirrors (3 um by 12 um at 5 nA) and the current of the second stage (20 nA into the exp or reference gate), so those poles set it. The clamp loop crosses near 30 kHz and the reference loop near 16 kHz, so each ran into its driver's peaking. The reference driver was worse, because its input RVB is held only by the replica chain, and its large input pair (12 um by 6 um) coupled the driver's own tail into that node.

Fix: the drivers run a 40 nA tail, a 4 um by 2 um pair, 2 um by 8 um mirrors, a 0.94 pF Miller capacitor and a 4 um by 2 um output device at about 0.5 uA. Only 20 nA of that passes the shift diode. With the whole output current through a shift diode eight times wider, the shift grew by 64 mV and every chain level moved down with it, so vB at the clamp fell to 0.18 V at ss_cold. The ctl_loops bench and the quiet bench are rows now.

Smaller mirrors buy margin with offset, and the offset of both drivers goes into K. On development copies of the tree (`ctl_alpha` with 30 samples at tt, `ctl_loops` at the three corners), the first cut spread ln K with a sigma of 0.275. Mirrors of 1.5 um by 6 um with a 20 nA tail gave 0.325 and at least 59 deg, mirrors of 3 um by 12 um with a 40 nA tail 0.292 and 50 deg at ff_hot, and the 2 um by 8 um mirrors with 40 nA that were kept 0.305 and at least 58 deg.

## Noise at 1.08 V and 70 C

The input noise at the clamp was 32.2 uVrms at tt and 75.4 uVrms at ss with 1.08 V and 70 C (noise bench with `--at`, same copy). With stable drivers alone it was still 31.6 and 70.2 uVrms (development copies of the noise deck with the controller swapped), so the excess was not the skirt of the oscillation. At the clamp I_G follows the unit current of XMLM, whose gate is VRG. Above the reference loop's crossover VRG carries the noise of the replica chain, whose output RVB has no capacitor. The VGA turns relative I_G noise into output noise 8 and 18 times more at those two crossings than at tt (0.14 and 0.33 V per unit of I_G at 1 kHz against 0.018, development deck with a current injected at IGV), so the replica chain gave two thirds of the output noise at ss and a fifth at tt there.

XMLM's gate now comes from VRG through a pseudo-resistor of about 0.5 GOhm and 14.7 pF. Two tries went wrong on the way:

- A chain of sixteen triode PMOS (gates on VSS) drew gate current at 0.9 V of V_GS, which pulled VLM down and left I_G at 4.3 uA at the clamp at ss and 70 C.
- With XMLM at 44 um by 2 um and 1 GOhm, XMLM's own gate current times that resistance held VLM 1.6 to 3.0 mV above VRG, which lowered the clamp by 5 to 8 %. XMLM is now 1 um long and the resistor half as large.

The clamp current itself sets how much of this noise arrives at ss and 70 C. XMLM 22 um wide (clamp at 1.74 uA there) gave 28.1 uVrms and 25 um wide (1.96 uA) 30.4 uVrms. The replica is now 2 um by 8 um for its flicker noise, and XMLM 23.1 um wide, which puts the clamp at 61.2 units at tt as before.
