# Rectifier load gates unbalanced the followers at ff_hot

With the ten-times G_ED the rectifier idled at 0.51 nA into IRECT at ff_hot, twice what the followers' standing current explains. At zero input the NMOS follower XFN carried 1.96 nA and the PMOS follower XFP 0.28 nA, so G_ED put out a steady 1.7 nA at zero input, about 0.27 mV at the gate or 2.4 mV referred to VOUT (operating point of the rectifier with ideal bias sources, ff_hot, development deck, schematic).

Cause: the four load gates (8/20 um PMOS each) sit on the diode node na, and at ff_hot their gate tunnelling current adds about 1.85 nA into na. The pair then draws that much more than the diode XLA2 passes, and the mirror copies only XLA2's current to mr, so the OTA's output at mr is short by the same amount. The amplifier makes it up through XFN. At tt and ss_cold the tunnelling current is too small to matter.

Fix: a dummy PMOS (XLD, two load-sized instances with source, drain and well on VDD) puts its gate current on mr. With it the followers carried 0.55 and 1.13 nA at ff_hot in the ten-times cell (development deck), and the cell as built idles at 0.45 nA into IRECT at ff_hot (rect_floor bench). Four dummy instances over-compensated (0.22 and 3.03 nA), because the dummy's channel sits at VDD while the loads' channels sit lower.

These figures are from the second cut of the rectifier, which was withdrawn (det-rect-second-cut-op).
