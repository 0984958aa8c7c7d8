# Detector preset

The hold node vc needs a preset to its no-signal state while PRE is high, so that a power-up does not leave the detector reading a large iED. Three forms failed before the present one.

- An NMOS switch from VDD to vc with PRE on its gate (0.3/0.5 um) made the channel `.op` at tt fall back to the transient operating point, which it does not do without the switch.
- A PMOS switch pair (two 0.3/4 um in series) driven by an inverted PRE leaked 6.2 pA at ff_hot with vc at 1.0 V, against a release current of about 46 pA there at the time. The plan asks for at least 20 times the node leakage.
- A T-switch from VDD (0.15/10 um PMOS devices, the middle node held at VSS by an NMOS while PRE is low) leaked only 0.14 pA at ff_hot, but the channel `.op` failed again: at ss_cold with the bias block as it is, and at tt with a changed bias block. The solver fell back to a transient point with vc near VDD and VOUT at 0.85 to 0.87 V.

Cause of the leakage: a PMOS with its gate and source at VDD is off only by its threshold. Its channel current at ff_hot goes with W/L, and a series stack helps little because the inner nodes sit within about 40 mV of VDD. A single 0.15/20 um device passes 1.7 pA at vc = 1.0 V, and four in series 0.57 pA.

Cause of the operating point failures: the solver's gmin and source stepping start with PRE high, so any switch to VDD puts vc at VDD, far from the point where the attack OTA balances the release. vc reaches that point only through the one-way output device XG, and the continuation broke when PRE fell. The same happened with the NMOS switch.

Fix: while PRE is high, a PMOS switch (0.15/1 um, gate on PRE inverted inside the cell) ties vc to the log node. The rectifier's gates are held at their bias at the same time, so the log node carries only the rectifier's idle current and sits at the no-signal level, and the attack loop balances there too. With PRE low both ends of the switch sit at or below vc, its gate at VDD, so it is off by VDD - vc, and its junction sees only VDD - vc of reverse bias.

| quantity (vc held, PRE low) | tt | ss_cold | ff_hot |
|---|---|---|---|
| vc, V | 0.6 | 0.4 | 0.9 / 1.0 |
| switch current into vc, pA | 0.03 | 0.01 | 0.18 / 0.20 |
| release current into vc, pA | 12.8 | 10.3 | 21.1 |

At ff_hot the release current is more than 100 times the switch current. With an NMOS switch of 0.15/1 um in the same place the current was 0.36 to 0.74 pA out of vc at ff_hot, from the drain junction to the substrate and gate-induced drain leakage, which is why a PMOS was used. With PRE low the inverter adds 0.67 nA of supply current at ff_hot.

The switch current is the difference of the current into a source that holds vc, between a copy of the new cell and a copy of the cell without the preset, each with vc brought out as a port, 5 nA drawn from IRECT and IB_PD from an ideal source at 30, 24.8 and 38.1 nA (operating points swept over vc, development deck). The release row is from the detector notes. The channel `.op` with the new cell converges through dynamic gmin stepping at tt, ss_cold and ff_hot (development deck, VIN grounded through 10 kOhm, extracted VGA core).

Every figure in this note is from the schematic peak detector, in development decks run outside the repository.

## Withdrawn

The PMOS switch from vc to the log node was withdrawn after the gainsteps bench over 30 mismatch samples at ss_cold (`signoff sim signoff/pumla.toml gainsteps --corner ss_cold --samples 30`, extracted core). With it, sample 12 found no operating point in the forced 1x state (dynamic gmin, true gmin and source stepping all failed) and took its gain from the transient fallback, 0.8 dB off. The same sample's deck with the detector without the switch converged in all four states. `circuit/peak_detector.spice` is back to the cell without PRE, and the preset stays open in `signoff/pending`. The power-up figures in channel-powerup.md that name the preset were taken with it.

## Present form

The switch from vc to the log node is back, now 0.15/10 um instead of 0.15/1 um, together with a release bias that divides by width (failure note det-pd-release-bias-op). The 0.15/1 um switch passed 0.18 pA at ff_hot with 5 nA drawn from IRECT, but 2.5 pA with 0.1 nA drawn and vc held at the level of 15 nA. After a loud tone stops the log node rises to 1.24 V there, only 80 mV below VDD, so the switch is barely off. That was 1/9.5 of the release current. The 10 um switch passes 0.39 pA in the same condition (development deck, schematic, figures in the detector notes under Preset figures).

A PMOS from the log node to vc whose gate was pulled to the log node while PRE was low (a V_GS = 0 path, meant to give vc a DC path at zero signal) passed 0.99 pA at ff_hot in the same condition and did not cut the number of gain-step samples without an operating point (attempts note gain-step-ss-cold-op). It was not kept.
