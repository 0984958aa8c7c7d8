# Rectifier gate pumped off balance by the signal

Under a steady tone the mean of the signal gate ga rises above the reference gate gb. With 100 mVpk on VOUT the mean of ga - gb settles at +2.3 mV within about 20 ms, which is 14 mV referred to VOUT (tt, rectifier alone with ideal bias sources, development deck, schematic). The positive half-wave then grows against the negative one, and the peak detector reads the larger half, so the channel read its top levels high.

Cause: the gate returns to vgb through a stack of NMOS elements with one fixed gate, and such a stack behaves as one long device. It conducts exponentially more when its ga end swings below vgb than when it swings above, so it pumps charge into ga until the mean of exp(-(ga - vgb)/UT) over a cycle is back at its resting value. That puts the mean of ga about a^2 / (4 UT) above vgb for a swing of a at the gate (2.8 mV for the 17 mV at the gate from 100 mVpk). The shift does not depend on the stack length. Twelve 0.3/50 um elements in place of four 0.3/150 um elements gave the same 2.35 mV.

Fix: the offset loop of the rectifier (see the detector notes, section Rectifier) forces the means of the two half-waves to be equal, which removes the pumped shift together with the mismatch offset as long as the auxiliary pair's range covers it. The stack itself is unchanged. A symmetric stack needs PMOS elements gated below the gate level, which would have to sit below VSS here, because the gates rest at 0.19 to 0.31 V.

## Bootstrapped gate return (second cut, withdrawn)

The offset loop was withdrawn. The second cut of the rectifier removed the pumping at its source, and was itself withdrawn for the channel's operating point (det-rect-second-cut-op), so the first cut's stack and its pumping are back. The gate of the four elements (bta) is no longer a fixed bias but is driven from ga through a capacitive divider (XCBA 1.9 pF, XCVA 1.1 pF to VSS), so it follows about 0.6 of the gate swing. A long subthreshold element with terminals at vgb and vgb + x and its gate raised by k x conducts as I0 exp(k x / n UT) (1 - exp(-x / UT)), which is an odd function of x when k = n/2. The stack then passes no mean current under a tone and does not move the gate. The ratio was set on the rectifier alone at three corners, where the pumped shift of the gate crosses zero near k = 0.6 at every corner.

| 100 mVpk on VOUT, mean of ga - gb, mV | tt | ss_cold | ff_hot |
|---|---|---|---|
| first cut | 2.32 | 2.59 | 1.85 |
| second cut | 0.010 | -0.137 | 0.081 |

At 250 mVpk the shift is 0.02, -0.77 and 0.11 mV against 13.3, 14.6 and 10.9 mV, and the half-wave imbalance at 100 mVpk after 35 ms is 0.01, -0.23 and 0.25 dB against 3.8, 4.1 and 3.5 dB (rectifier alone with ideal bias sources, 40 ms records, development deck, schematic, cell of the second cut before its output mirrors reached their final form, which does not change the gates).
