# Bootstrap node shunted at ff_hot

The first bootstrapped gate return used 0.15/40 um elements and a second replica level for the element XTA that holds bta at IB_RECT. At ff_hot bta followed only 0.35 of the gate swing instead of about 0.6, so the stack kept pumping there (0.6 mV at the gate at 100 mVpk), and the VOUT-to-gate response fell by 4 dB below 100 Hz at ff_hot, which the coupling bench reported as a 275 Hz corner (rect_coupling and development decks, schematic).

Cause: 0.15 um wide elements pass far more current than their W/L says (the stack of four 0.15/40 um elements set a 108 Hz corner at tt, about a hundred times the current of four 0.3/150 um elements at half the W/L), and at ff_hot the replica V_GS is only 32 mV, so XTA's resistance fell below the reactance of the bootstrap capacitor at audio frequencies.

Fix: elements of 0.3 um width, 0.3/150 um as in the first cut, and XTA as two such elements with its gate on IB_RECT itself. XTA then passes only its V_GS = 0 current, and bta follows 0.57 to 0.59 of the gate swing at 1 kHz at every corner and 0.51 at 100 Hz at ff_hot. The coupling corner is 17.9, 7.0 and 68.6 Hz at tt, ss_cold and ff_hot (rect_coupling), against 31.5, 28.9 and 56.2 Hz for the first cut's cell on the same bench.
