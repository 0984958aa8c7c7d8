# Translinear controller

The controller turns the detector current iED into the VGA's gain current with the power law

    I_G = IAGCRef (IEDRef / iED)^alpha,    alpha = G1 / G2 = 3

after the translinear control circuit of Baker, Lu and Sarpeshkar ("A Low-Power AGC with Level-Independent Phase Margin", section III B). Two PMOS diodes log iED and IEDRef. G1 turns their difference into a current into vB, which is integrated on C_B against the feedback transconductor G2. A PMOS exp device, referenced to a PMOS device that carries IAGCRef, turns vB back into I_G. Every log and exp device is PMOS, because lv NMOS leak nA per square at ff_hot.

## Design

**Alpha as a ratio of equal stages.** G2 is a chain of three floating stages between vB and the reference node. Each stage is a pair of equal OTAs connected back to back, and the middle nodes N1 and N2 are driven only by the chain. The same current therefore flows through every stage, and since the stages are equal, each takes exactly a third of the span whatever the shape of the OTA curve. G1 is a fourth equal OTA. In equilibrium G1's input equals the voltage across one stage, so vB moves exactly three times the log difference, and the tanh bends of G1 and G2 cancel. This is the "3:1 input attenuation at equal bias" form, built without resistors or capacitive dividers. The small-signal G2 is gm/3 at vB.

**OTAs.** The six OTAs of each chain have PMOS input pairs in their own wells (10 nA tails) and cascoded NMOS mirrors. The cascode matters: every OTA works as a follower, and with a plain mirror the output and diode drains differ by 0.3 to 0.8 V, which gave 7 to 14 mV of systematic offset per OTA. Offsets add up twelve times along the chain.

**Replica chain.** A second, identical G1 and G2 chain with both G1 inputs on IEDREF produces vB at zero input. A two-stage follower drives the gate of the reference device XMR from it, and a loop through IAGCREF (10 pF) sets that gate so that XMR carries exactly IAGCRef. The exp device is driven by an identical follower from the real vB. The remaining systematic offsets (about 1 mV per OTA at tt, 4 mV at ff_hot) then sit on both gates and cancel, and K reads within 1.5 % of 1 at every corner.

**Levels.** At ff_hot the PMOS exp device leaves weak inversion near VSG = 0.25 V, so its gate must swing from about 15 mV to 0.25 V below VDD. No OTA output comes that close to VDD. The OTAs therefore work in a lower domain, and each gate driver is a two-stage follower with a PMOS diode shift (own well, 20 nA) in its feedback. Its output stage may run in triode near VDD, because it is inside the loop. The log diodes sit on a shared rail one PMOS drop below VDD, so G1's inputs fall at the level of the chain. The rail moves with iED but as common mode only.

**Gate drivers.** Each driver sits inside two outer loops. The exp driver is inside the clamp loop, which crosses at 20 to 30 kHz, and the reference driver is inside the reference loop, which crosses at 12 to 20 kHz. The drivers therefore cross at 76 to 204 kHz with at least 58 deg (table below). Their OTA has a 40 nA tail, a 4 um by 2 um pair and 2 um by 8 um NMOS mirrors, and its Miller capacitor is 0.94 pF. The output device carries about 0.5 uA from its own sink on VG, and only the 20 nA of the shift passes the shift diode, so the shift and every chain level stay where they were set. The reference driver's input RVB is held only by the replica chain's outputs, so a large input pair there couples the driver's tail node into its own input and costs margin. That is why the pair is small. Small mirrors add offset to K, which the mismatch table shows.

**Clamp.** A 1/64 replica of the exp device is compared with one unit from the reference gate at node PC. Below the clamp PC sits near VDD and nothing flows. Above it a PMOS diode takes the excess, and twice that current is fed into vB, which holds I_G near 61 units. The comparison is sharp, so the law is unaffected up to about 40 units.

**Clamp reference.** With no input I_G follows the unit current of XMLM. VRG carries the replica chain's noise above the reference loop's crossover, because RVB has no capacitor, so XMLM's gate VLM is fed from VRG through a pseudo-resistor XMFR and held by 14.7 pF to VDD. XMFR runs at the gate voltage of a diode XMFD that carries I_b (XMFB, 0.24 to 1.1 nA from IB_CTL), so its conductance near zero V_DS is a tenth of I_b / UT, about 0.5 GOhm at tt, and the corner is near 20 Hz. A triode MOS resistor of that size draws gate current and cannot serve. XMLM is 1 um long because its gate current times that resistance offsets the unit (VLM sits 0.7 to 1.9 mV above VRG). XMFR saturates when VLM lies below VRG, so VLM starts from VDD through its capacitor and falls to VRG. At 1.08 V and 70 C the VGA turns relative I_G noise into output noise 8 to 18 times more than at tt, so this is where the filter counts (noise table below).

**Dynamics.** C_B is 8.7 pF, so tau_t = C_B / (gm/3) is 0.15 ms at tt. The G2 loop has one dominant pole at vB and the chain's inner nodes are two decades faster, so its phase margin is about 90 degrees. The block holds 35.3 pF of cmim: C_B, 10.1 pF on IAGCREF, two Miller capacitors of 0.94 pF and the 14.7 pF of the clamp reference.

## Ports

| port | direction | level | function |
|---|---|---|---|
| IED | current drawn out by the detector | 0.49 V (ss_cold), 0.76 V (tt), 1.08 V (ff_hot) at 10 nA | log diode of iED, 0.3 to 30 nA |
| IEDREF | current drawn out by the bias block | same as IED at iED = IEDRef | log diode of IEDRef, 10 nA |
| IAGCREF | current drawn out by the bias block | 0.38 V (ss_cold), 0.63 V (tt), 0.95 V (ff_hot) | reference node of both chains, 10 pF to VSS |
| IB_CTL | 30 nA into the block | NMOS diode, 0.09 to 0.20 V | tails (10 nA units), shift currents (20 nA), driver output stages and I_b |
| IG | I_G sourced out of the block | any node from 0 to about VDD - 0.4 V | exp device drain |
| VB | output | 0.25 to 0.95 V | integrating node vB with C_B |
| VBFB | input | joined to VB at the top | G2's feedback input, a separate port for the loop break |
| YS, YSFB | output, input | joined at the top | exp driver's shift output and its feedback input (gate of XMQ2) |
| RYS, RYSFB | output, input | joined at the top | reference driver's shift output and its feedback input (gate of XMRQ2) |
| PC, PCFB | output, input | joined at the top | clamp comparison node and the gate of the injection device XMEC |
| IAGCFB | input | joined to IAGCREF at the top | reference input of the replica chain (gate of XMRE2) |

The last seven ports exist only so that the ctl_loops bench can open the drivers, the clamp loop and the reference loop.

## Operating point

At iED = IEDRef = 10 nA, IAGCRef = 30 nA and IB_CTL = 30 nA (ngspice operating point, schematic):

| node or current | tt | ss_cold | ff_hot |
|---|---|---|---|
| IED, IEDREF (V) | 0.759 | 0.489 | 1.075 |
| IAGCREF (V) | 0.632 | 0.377 | 0.951 |
| vB (V) | 0.626 | 0.375 | 0.914 |
| exp gate VG (V) | 0.985 | 0.790 | 1.206 |
| VLM above VRG (mV) | 1.4 | 1.0 | 1.9 |
| supply current without I_G and IB_CTL (uA) | 1.40 | 1.38 | 1.49 |

The supply current includes iED, IEDRef and IAGCRef, which flow from VDD through the block's diodes, and the two driver output stages (about 1 uA). The figures come from a development deck with ideal sources on the four inputs and I_G into an NMOS diode, on the controller as it stands here.

## Block benches

`ctl_alpha` runs the controller alone with bench current sinks on IED, IEDREF (10 nA) and IAGCREF (30 nA), 30 nA into IB_CTL, and I_G into an NMOS diode of 20 um by 2 um. It sweeps iED from 1 to 30 nA and fits alpha by least squares in log-log over 3 to 30 nA. `ctl_stab` breaks the G2 loop at VBFB (1 TH to VB, 1 TF from the AC source) at iED = 3, 10 and 30 nA and prints the smallest phase margin, and a second, closed instance takes a 10 to 10.5 nA step in iED for tau_t.

All figures are schematic, from `signoff sim signoff/pumla.toml BENCH --corner CORNER` with the benches below.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| alpha, fitted over 3 to 30 nA | 2.971 | 2.978 | 2.768 |
| largest departure from the fitted law, dB | 0.44 | 0.90 | 1.85 |
| K = I_G / IAGCRef at iED = IEDRef | 1.004 | 1.002 | 0.992 |
| clamp at iED = 0.3 nA, units | 61.2 | 61.6 | 60.3 |
| I_G at iED = 3 nA, nA | 1028 | 951 | 907 |
| I_G at iED = 30 nA, nA | 1.178 | 1.078 | 1.899 |
| controller_pm_deg (worst of 3, 10, 30 nA) | 90.1 | 90.1 | 90.9 |
| G2 loop crossover at 10 nA, Hz | 1074 | 830 | 1308 |
| tau_t from the step, ms | 0.149 | 0.193 | 0.120 |

The ideal I_G at 3 nA is 37 units (about 1110 nA). At tt the 3 nA point reads 0.7 dB low, because the exp device enters moderate inversion near 1 uA. At ss_cold vB reaches the floor of the cascoded OTA outputs (about 0.25 V), which costs 1.4 dB at 3 nA, and at ff_hot the same point reads 1.7 dB low. At ff_hot the 30 nA point reads 4.7 dB high, because the exp device's own leakage near VSG = 0 (about 1.7 nA for W/L = 16) sets a floor, and the driver's output device, in triode there at about 0.5 uA, holds VG a little further from VDD than the first cut's 20 nA stage did (4.2 dB high then). These ends set the law departures above. Between 4 and 15 nA the measured I_G lies within 0.6 dB of IAGCRef (10 nA / iED)^3 at every corner.

tau_t follows C_B n UT / I_tail. With tails from IB_CTL, which goes as UT/R, it moves with R C and with the slope factor n, from 0.12 ms (ff_hot) to 0.19 ms (ss_cold). With tau_a = 2.5 ms the ratio tau_a / tau_t stays at or above 13.

## Loops and the clamp state

`ctl_loops` runs the controller with the real bias block and opens one loop at a time at its port pair, with 1 TH that carries the bias and 1 TF that injects the test signal. The other loops stay closed. iED is a multiple of the bias block's IEDREF: 0 (the clamp with no input), 0.4, 1 and 3. The clamp loop is open below the clamp, so it runs at 0 alone. The post (`measure/loop.py`) takes the smallest phase margin over every unity crossing, since a loop opened inside another crosses unity more than once, and the gain margin at the first 180 deg crossing above the highest one. `quiet` runs the closed channel with no input, from its operating point, for 3 ms with steps of at most 0.2 us, and prints the peak-to-peak ripple of I_G over its mean in the last 0.5 ms.

The three corners are from `signoff sim signoff/pumla.toml ctl_loops quiet noise --corner tt,ss_cold,ff_hot`, the crossings from the same command with `--corner ff_hot --at temp=0`, `--corner ss_cold --at temp=70` and `--corner tt --at vdd=1.08 --at temp=70` (passives as in the named corner). ctl_loops is schematic, quiet and noise simulate the extracted VGA core with the other blocks from their schematics. The crossing of the smallest margin is given in kHz.

| figure | tt | ss_cold | ff_hot | ff, 1.32 V, 0 C | ss, 1.08 V, 70 C | tt, 1.08 V, 70 C |
|---|---|---|---|---|---|---|
| exp driver, phase margin, deg (at kHz) | 62.3 (139) | 66.9 (88) | 58.4 (204) | 58.7 (200) | 65.0 (98) | 62.1 (132) |
| reference driver, phase margin, deg (at kHz) | 64.6 (119) | 67.7 (76) | 61.8 (168) | 61.9 (173) | 66.4 (84) | 64.4 (112) |
| clamp loop, phase margin, deg (at kHz) | 75.0 (26.3) | 71.8 (20.1) | 78.3 (29.9) | 77.0 (33.4) | 73.4 (20.6) | 74.8 (25.2) |
| reference loop, phase margin, deg (at kHz) | 77.5 (15.4) | 74.3 (12.0) | 78.8 (20.3) | 78.8 (20.4) | 76.3 (11.9) | 77.3 (15.0) |
| smallest gain margin of the four, dB | 17.1 | 17.6 | 14.3 | 15.4 | 17.6 | 16.7 |
| quiet, ripple of I_G, % | 0.00005 | 0.0007 | 0.0002 | 0.0003 | 0.0002 | 0.0001 |
| quiet, I_G at the clamp, nA | 1824 | 1399 | 2176 | 1903 | 1878 | 2129 |
| input noise, 100 Hz to 8 kHz, uVrms | 23.98 | 24.06 | 27.23 | 22.91 | 28.52 | 25.79 |

Each driver's smallest margin is at the clamp with no input, where its crossing is highest. In range the exp driver has 68 to 78 deg, and at 3 times IEDREF at ff_hot its output device is in triode and its loop gain falls to 12 kHz. The reference driver's margin does not move with iED.

Before these drivers the quiet bench printed 13.6, 12.6 and 5.3 % of ripple at the three corners, 24 % at ff with 1.32 V and 0 C and 7.0 % at ss with 1.08 V and 70 C, and the input noise at 1.08 V and 70 C was 32.2 uVrms at tt and 75.4 uVrms at ss (failure note ctl-clamp-oscillation, with the loop margins of the first cut).

## Mismatch

`signoff sim signoff/pumla.toml ctl_alpha --corner tt --samples 30` (schematic) gives:

| figure | smallest | largest | sigma |
|---|---|---|---|
| alpha | 2.702 | 3.262 | 0.133 |
| largest departure from the fitted law, dB | 0.28 | 3.42 | 0.56 |
| K | 0.63 | 2.55 | 0.40 |
| clamp, units | 57.1 | 66.4 | 2.3 |

Random offsets do not cancel. K moves with the sum of the input-referred offsets of both chains, their drivers and the log pair, about 10 mV at the exp gate at one sigma, most of it from the NMOS mirrors of the OTAs (1 um by 24 um in the chains, 2 um by 8 um in the drivers). The sigma of ln K is 0.305, against 0.275 with the first cut's drivers, whose larger mirrors and pair left them too slow for the clamp loop. The sample with the largest K (2.55, 1.70 with the first cut's drivers) puts the 3 nA point at the clamp, which is the 3.4 dB departure. The spread of alpha comes mostly from such samples. Larger mirror devices in the chains would cut K's spread, but their gate capacitance slows the replica chain inside the reference loop, which then needs a larger capacitor on IAGCREF.

## Not yet done

- Of the crossed corners, ff at 0 C, ss at 70 C and tt at 1.08 V and 70 C were run with ctl_loops, quiet and noise. The others (ff at 1.08 V, ss at 1.32 V, passives against transistors) were not run on the present controller.
- quiet and ctl_loops run without mismatch in CI. Ten mismatch samples at tt were run once, outside CI, on a copy of the tree whose configuration gave those rows samples (`signoff sim signoff/pumla.toml quiet ctl_loops --corner tt --samples 10`): the ripple of I_G stayed at or below 0.0008 %, the phase margins at or above 61.1 (exp driver), 63.9 (reference driver), 73.4 (clamp) and 76.4 deg (reference loop), and the gain margins at or above 16.4 dB. No other corner was run over samples.
- The IED node sits at 0.49 V at ss_cold (0.45 V at 30 nA), below the 0.6 V given in the interface table, and at 1.08 V at ff_hot, above its 0.95 V. The detector's NMOS output must work over that span.
- The bench's IG load is a plain diode. The test mux's steering switch and the VGA's diode are not in the bench.
