# Gm1's gate offset sets the settled distortion at ss_cold

On the circuit of 6bf7384 with Gm2's stack on VLP, once the loop has settled at ss_cold (160 ms record), G1P's mean sits 14.8 mV above G1N's, and the channel's second harmonic is -36.4 dBc at 78.8 mVpk while G2N and I_G are clean (G2N's second harmonic within 0.01 mV of A2 times VOUT's, I_G's ripple 0.16 % at 1 kHz). In the servo step at ss_cold (I_G held at 21.8 nA, 40 ms, schematic, development deck) the offset was 7.6 mV, and an ideal 8 mV in series with G1N's stack moved the second harmonic from -41.6 to -54.0 dBc. With 15 mV it read -45.6 dBc.

Cause: the all-NMOS stack on G1P pumps its gate up by roughly a^2/(4 UT) for a swing a at the gate (see the note on the rectifier's gate pumping). G1P carries 43.8 mVpk at 100 mVpk in, and G1N none, so the doublet works off its centre. The shift grows as UT falls and takes about 150 ms to build at ss_cold.

Tried and not kept:
- Grading capacitors (0.5 and 1 pF) across each element of both Gm1 stacks. The offset fell only from 7.6 to 6.9 mV, because each element's conductance follows its own channel potential, whatever share of the swing it carries.
- A fixed 10 to 14 mV step between VGB and the bottom of G1N's stack (400 kOhm rppd in the replica's current). The settled ss_cold figure improved from -35.1 to -38.6 dBc, but the step also holds Gm1 off centre with no tone, where its DC output current moved VOUT's DC to 0.58 V at ss_cold, and at ff_hot the attack overshot so that the gain had not settled within 40 ms.

On e3d9d25 with the same change the offset is 9.8 mV and the settled figure -38.9 dBc (second harmonic -40.7 dBc).

Tried: Gm1 stacks that alternate NMOS and PMOS elements, with a PMOS replica of W/L 4 at 3 nA one V_SG below VGB. The settled figure at ss_cold went from -40.16 to -47.76 dBc (thd bench with a 150 ms record, schematic core), but mismatch samples at ss_cold lost their operating point, so the change was withdrawn (vga-gm1-complementary-stack-op). The pumping stays open.
