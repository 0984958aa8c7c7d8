# Gm1 gate-bias stack noise did not follow its length

Gm1's gate-bias stacks gave 14 % of the output noise power at the clamp at tt and 21 % at ff_hot
(noise_split bench, cells as at 6bf7384, schematic), and stack elements four times longer moved the
total by only 0.5 %. The input devices' gate current flowing through the stacks was the first
suspect, since a subthreshold element carrying DC current with several UT across it gives shot
noise 2qI whatever its length. The operating point rules that out.

| at the clamp, no signal | tt | ss_cold | ff_hot |
|---|---|---|---|
| gate current into G1P, XM1A and XM1B (pA) | 1.66 | 0.53 | 4.95 |
| current in XR1P1, next to the gate (pA) | 1.55 | 0.50 | 4.42 |
| V_DS of XR1P1 to XR1P4 (mV) | 2.1 to 1.5 | 1.0 to 0.6 | 2.3 to 1.1 |
| gds of XR1P1 (nS) | 0.70 | 0.50 | 1.84 |

Every element sits at a few percent of UT, so it is near equilibrium. Its forward and reverse
currents are about 19 pA each at tt, its noise is 4kT·gds (S_id = 1.20e-29 A²/Hz against 1.15e-29),
and the shot noise of the 1.55 pA it carries is 23 times smaller. Each element also has 74 fF of
channel capacitance to its gate IB_VGA, an AC ground. With about 1.4 GOhm per element the stack is an
RC line whose corner is near 90 Hz, so in the band the gate sees an admittance whose real part is
set by the elements' capacitance and conductance per unit length, not by the stack's length. Longer
elements lower the conductance and add capacitance in the same proportion.

Diagnostic edits on copies of the noise_split run folder (tt, schematic):

| edit | stacks' share | input noise (uVrms) |
|---|---|---|
| none | 13.6 % | 33.45 |
| elements 0.3/600 um (gds 0.22 nS, 312 fF each) | 12.3 % | 33.27 |
| elements replaced by ideal 1.43 GOhm resistors, the same DC conductance | 13.3 % | 33.26 |
| ideal 5.72 GOhm resistors, a quarter of the conductance | 3.8 % | 31.39 |
| 5 pA more DC current into each gate | 6.5 % | 33.50 |
| elements 0.15 um wide | 12.9 % | 33.32 |
| Gm1's attenuator capacitors at twice the area | 4.1 % | 30.47 |

A lumped resistor of four times the resistance does cut the noise by four, and the MOS stack of
four times the length does not. More DC current lowers the noise, because the elements then move
towards saturation, which a shot-noise source would not do. The resistor edits are diagnostics only.

The gate voltage noise is the stack's noise current over the gate node's capacitance, and the
attenuator refers it to the input through A1, so the input-referred part is the noise current over
the coupling capacitor's admittance. At the same A1 it therefore falls with the square of the node
capacitance, and so does the input devices' own gate shot noise.

Fix: Gm1's attenuators have three times the capacitance (9 pF coupling, XC2P and XC2N 88 um square),
with XC2 a little larger than three times so that A1 and the clamp gain stay as they were. The
stacks' share fell to 3.0, 2.0 and 5.1 % at tt, ss_cold and ff_hot (noise_split at 1b2e4ea with
the other changes of the note "Noise split at the clamp gain", schematic). The coupling corner falls by three. The cost is area: the four capacitors grow by
about 56 pF of cmim.
