# Bootstrap node shunted at ff_hot

The first bootstrapped gate return used 0.15/40 um elements and a second replica level for the element XTA that holds bta at IB_RECT. At ff_hot bta followed only 0.35 of the gate swing instead of about 0.6, so the stack kept pumping there (0.6 mV at the gate at 100 mVpk), and the VOUT-to-gate response fell by 4 dB below 100 Hz at ff_hot, which the coupling bench reported as a 275 Hz corner (rect_coupling and development decks, schematic).

Cause: 0.15 um wide elements pass far more current than their W/L says (the stack of four 0.15/40 um elements set a 108 Hz corner at tt, about a hundred times the current of four 0.3/150 um elements at half the W/L), and at ff_hot the replica V_GS is only 32 mV, so XTA's resistance fell below the reactance of the bootstrap capacitor at audio frequencies.

Fix: elements of 0.3 um width, 0.3/150 um as in the first cut. XTA is eight such elements in series with their gate one replica level above IB_RECT (a second replica stack, vtop), so its conduction follows the stack's at every corner and stays an eighth of an element's. bta then follows 0.55 to 0.58 of the gate swing at 1 kHz and 0.48 at 100 Hz at ff_hot (development deck, schematic).

A form with XTA's gate on IB_RECT itself (two elements, V_GS = 0) shunted nothing at ff_hot, but at ss_cold it passed only femtoamperes, so bta was held by little more than the solver's gmin, and the channel's operating point fell back to the transient point.

These figures are from the second cut of the rectifier, which was withdrawn (det-rect-second-cut-op).
