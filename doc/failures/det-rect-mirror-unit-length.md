# Output mirror ratio changed with level

The first ten-to-one output mirrors of the second cut used two 0.3/10 um unit stacks as the diode and one 0.3/50 um stack as the copy. The rectified peak then rose only 9.0 dB for each 10 dB of VOUT at tt and 8.5 dB at ss_cold, and the law bench's exponent rose from 0.255 to 0.284 at tt (law bench at three corners on that cell, extracted VGA core). The detector reads a compressed rectifier as a lower alpha.

Cause: a current sweep into mr (DC sweep of an ideal source, rectifier alone, tt, development deck, schematic) gave an IRECT gain of 0.147 at 25 nA and 0.125 at 150 nA, against 0.1 by W/L. Diode and copy had different unit lengths, so their threshold voltages differ, and the ratio of their currents at equal V_GS then depends on the inversion level.

Fix: diode and copy are the same 0.3/50 um unit stack, several in parallel against one. With ten against one the same sweep gave 0.1010 to 0.1008 from 25 to 150 nA. The cell as built has four against one, and its peak rises 10.5 and 9.8 dB for the two decades from 10 to 100 mVpk at tt (rectifier alone, development deck, schematic).

These figures are from the second cut of the rectifier, which was withdrawn (det-rect-second-cut-op).
