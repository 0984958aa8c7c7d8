# Detector preset

The hold node vc needs a preset to its no-signal state (vc at VDD, iED smallest) while PRE is high. Two forms failed before the present one.

- An NMOS switch from VDD to vc with PRE on its gate (0.3/0.5 um) made the channel `.op` at tt fall back to the transient operating point, which it does not do without the switch. With PRE low the device sits at V_GS = -0.8 V.
- A PMOS switch pair (two 0.3/4 um in series) driven by an inverted PRE leaked 6.2 pA at ff_hot with vc at 1.0 V, against a release current of about 46 pA there at the time. The plan asks for at least 20 times the node leakage.

Cause: a PMOS with its gate at VDD and its source at VDD is off only by its threshold. Its channel current at ff_hot goes with W/L, and a series stack helps little because the inner nodes sit within about 40 mV of VDD. On the present cell, whose release current is 21 pA at ff_hot, a single 0.15/20 um device passes 1.7 pA at vc = 1.0 V, and four in series 0.57 pA, which is 1/37 of the release.

Fix: a T-switch whose middle node is pulled to VSS while it is off. XPT1 (VDD to tee) and XPT2 (tee to vc) are driven by the inverted PRE, and XPN holds tee at VSS when PRE is low. XPT2 then has vc as its source and a gate VDD - vc above it (0.3 V at ff_hot), so its channel current is about e^-8 of the plain switch and what reaches vc is junction and gate current. Holding tee near vc instead would need a follower of vc. XPN is short because an NMOS that is on tunnels about 4 nA per square micrometre of gate at ff_hot, and a 0.15/4 um device took 2.2 nA from the supply this way.

| quantity (vc held, PRE low) | tt | ss_cold | ff_hot |
|---|---|---|---|
| vc, V | 0.6 | 0.4 | 0.9 / 1.0 |
| switch current into vc, pA | 0.027 | 0.005 | 0.17 / 0.14 |
| release current into vc, pA | 12.8 | 10.3 | 21.1 |

At ff_hot the release current is 120 times the switch current. When vc comes within about 0.1 V of VDD the current reverses and XPT2 takes up to 1.5 pA out of vc, which only sets where a quiet channel rests. With PRE low the inverter and XPN add about 0.8 nA of supply current at ff_hot.

The switch current is the difference of the current into a source that holds vc, between a copy of the new cell and a copy of the cell without the preset, each with vc brought out as a port, 5 nA drawn from IRECT and IB_PD from an ideal source at 30, 24.8 and 38.1 nA (operating point swept over vc, development deck). The release row is from the detector notes.

Every figure in this note is from the schematic, in development decks run outside the repository.
