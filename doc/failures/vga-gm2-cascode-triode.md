# Gm2 pair in triode at ff_hot

At ff_hot the forced 1x state gave 8.3 dB of gain instead of 0 dB, and the forced steps fell short
(5.37, 11.05 and 16.69 dB over 30 samples, gainsteps at b8a5515, schematic). The tail currents
followed I_G and IREF2 as designed, and the device transconductances gave a Gm1 to Gm2 ratio of
0.45, the same as at tt. The loss was in Gm2: its pair drains J1 and J2 sat 9 mV above the common
source, so the doublet ran in triode.

The cause was the input cascode bias. VC2 is built for Gm1, whose gates sit at VGB, about 0.3 V at
ff_hot. Once Gm2's gates were returned to VCM (0.51 V), its sources rose by 0.2 V while the cascode
gate stayed where Gm1 needs it. At tt the pair still had 94 mV of V_DS, which hid the fault.

Fix: Gm2's cascodes XK3 and XK4 take their gate from VC3, a dense NMOS diode (0.3/30 um at 3 nA)
above VCM. The cascodes run about 30 times sparser, so the pair drains sit near 0.1 V above VCM at
every corner (0.17 V of V_DS at ff_hot). XMGQ takes the diode's 3 nA back out of VCM. After the fix
the 1x gain at ff_hot lies between -0.9 and 2.0 dB over 30 samples (gainsteps at 4955ee2,
schematic). The steps are still short there, which is a separate cause.
