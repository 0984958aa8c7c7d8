# Detector preset not built

A preset of the hold node vc was tried in two forms, and neither stays in.

- An NMOS switch from VDD to vc with PRE on its gate (0.3/0.5 um) made the channel `.op` at tt fall back to the transient operating point, which it does not do without the switch. With PRE low the device sits at V_GS = -0.8 V.
- A PMOS switch pair (two 0.3/4 um in series) driven by an inverted PRE leaks 6.2 pA at ff_hot with vc at 1.0 V (development deck), against a release current of about 46 pA there. The plan asks for at least 20 times the node leakage.

The law and step benches start from the operating point and do not need the preset. The power-up bench does, because the detector otherwise starts wherever the supply ramp leaves vc. It stays in the pending list.

Every figure in this note is from the schematic, in development decks run outside the repository, at tt unless a corner is named.
