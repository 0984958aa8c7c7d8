# Rectifier split stalled the channel transient at every zero crossing

The class-B split of the rectifier had one gate node, gr, for both followers. At a zero crossing of the rectified current both followers were off, and gr crossed their dead zone (0.54 to 0.97 V) in a few microseconds on device capacitance alone. In the channel deck at tt with a 1 mVpk tone the transient stopped there with "timestep too small" (at 2.64 ms as landed, at 1.03 ms once the rest of the channel had a DC point).

Fix: the split is class AB. The output branch of the split amplifier now runs through a floating pair of diodes, XDN (NMOS, 20 times XFN) and XDP (PMOS, 10 times XFP), so the follower gates gn and gp sit one V_GS plus one V_SG apart. With about 5 nA in the diodes each follower keeps about 0.35 nA at zero signal, and the two halves hand over smoothly: the output is close to sqrt(i^2 + 4 Is^2). The idle current into IRECT is 0.66 nA at tt (operating point of the channel deck), which reads 0.1 dB high at the smallest regulated peak of about 3 nA.

The same change removes the old open item of the split's leakage at ff_hot as a separate mechanism: the idle floor is now set on purpose rather than by leakage.

Every figure in this note is from the schematic, in development decks run outside the repository, at tt unless a corner is named.
