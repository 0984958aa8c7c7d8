# Rectifier gate pumped off balance by the signal

Under a steady tone the mean of the signal gate ga rises above the reference gate gb. With 100 mVpk on VOUT the mean of ga - gb settles at +2.3 mV within about 20 ms, which is 14 mV referred to VOUT (tt, rectifier alone with ideal bias sources, development deck, schematic). The positive half-wave then grows against the negative one, and the peak detector reads the larger half, so the channel read its top levels high.

Cause: the gate returns to vgb through a stack of NMOS elements with one fixed gate, and such a stack behaves as one long device. It conducts exponentially more when its ga end swings below vgb than when it swings above, so it pumps charge into ga until the mean of exp(-(ga - vgb)/UT) over a cycle is back at its resting value. That puts the mean of ga about a^2 / (4 UT) above vgb for a swing of a at the gate (2.8 mV for the 17 mV at the gate from 100 mVpk). The shift does not depend on the stack length. Twelve 0.3/50 um elements in place of four 0.3/150 um elements gave the same 2.35 mV.

Fix: the offset loop of the rectifier (see the detector notes, section Rectifier) forces the means of the two half-waves to be equal, which removes the pumped shift together with the mismatch offset as long as the auxiliary pair's range covers it. The stack itself is unchanged. A symmetric stack needs PMOS elements gated below the gate level, which would have to sit below VSS here, because the gates rest at 0.19 to 0.31 V.
