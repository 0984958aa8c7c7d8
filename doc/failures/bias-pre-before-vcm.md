# PRE released before VCM on the fast supply ramp

On the 10 us ramp PRE falls 11 us after the start of the ramp in the channel, and the channel's precharged nodes are released far from VCM. While PRE is high the servo's VS and VCF (20 pF each) and Gm2's gate G2P hang on VCM through their precharge switches, so VCM has about 44 pF to charge from its four reference units and needs a few hundred microseconds. The bias block bench has no such load on VCM, so it did not show this.

Cause: PRE is the NAND of SU and the supply detector Q. On a fast ramp the reference runs within 10 us, so SU is high at once, and Q compares VDD with VCM, which is still low, so it is high at once too. Neither input waits for VCM.

What it does (channel, fast ramp, tt, development deck):

| quantity | bias block as it is | with the comparator below |
|---|---|---|
| PRE falls through 0.6 V, us | 11.4 | 229 |
| VCM when PRE falls, V | 0.051 | 0.417 |
| servo VS and VCF at 15 ms, V | 0.072, 0.071 | 0.430, 0.430 |
| Gm2 gate G2P at 15 ms, V | 0.313 | 0.473 |
| VCM at 15 ms, V | 0.505 | 0.505 |

With VS and VCF at 0.07 V the servo's G4 pair has no gate drive, and at the pseudo-resistor stacks' rate the two nodes need hundreds of milliseconds to reach VCM.

At ff_hot this costs the output level. After the 10 us ramp PRE fell at 8.9 us with VCM at 0.052 V, G2P was released at 0.14 V and rose only to 0.39 V by 7 ms, and VOUT's mean stayed 240 to 55 mV below VCM for the first 3 ms. The rectifier's gates held -39 mV of difference from that excursion, the detector read it as level, and the output fell to 6 to 7 mVpk (development deck, one channel, present cells). The power-up bench at ff_hot then ends at 16.6 mVpk against 20.1 mVpk on the law bench (channel power-up note).

## The latch at 1.14 V

The cells from before the servo had its own reference low-pass (the servo compared VS with VCM itself) latched on this. VS was released at 0.087 V and read as VOUT 0.4 V low, G4 drove VOUT into the upper rail, and at 1.12 to 1.15 V the NMOS elements of VS's stack are cut off, so VS could not follow (0.137 V at 15 ms) and VOUT stayed there for the whole 15 ms record. That is the latch of the channel power-up note. With the present servo VS and VCF are released together, their difference is zero, and the latch does not form. Both still start near VSS.

With only the comparator below added to those earlier cells, VOUT still went to 1.12 V and had come down only to 0.84 V at 15 ms. PRE fell at 0.117 ms with VS at 0.42 V, VCM then rose to 0.51 V, and that servo read the difference as VOUT being low. So the latch needed both the early release and a servo that compared VS with VCM, and the second was removed when the servo got its own reference low-pass.

## Attempts

- A comparator on VCM's string current (three copies of the VCM diode in series against one unit) as a third input of the NAND. PRE then fell when the string carried three of its four units, with the figures in the second column above. With the detector preset tied to the log node (an NMOS switch at the time) the channel `.op` no longer converged at ss_cold, and at tt and ff_hot it needed source stepping. With the T-switch to VDD it failed at tt too. We think the solver's gmin on the precharged nodes loads VCM through the switches while PRE is high and so holds the comparator low, a loop that exists only in the solver. Not kept.
- A timer as the third input, a 1/32 copy of a unit charging 1.2 pF (about 0.5 ms at tt), whose delay goes as C/I like VCM's charging time. The channel `.op` needed source stepping at tt and fell back to the transient point at ss_cold. Not kept.

Fix: open. The bias block is as before, and the power-up bench shows whether the channel settles from the low release at every corner (channel power-up note).

Every figure in this note is from development decks run outside the repository. The present cells used the extracted VGA core and the earlier cells the schematic one. The `.op` checks used a one-channel deck with VIN grounded through 10 kOhm.
