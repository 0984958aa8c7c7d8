# Channel operating point: VOUT's DC came only through the servo integrator

After the detector path had a DC point, the channel still failed `.op` at tt. Splitting it showed the cause in the VGA and servo: every set that held both failed gmin stepping, and the channel converged at once with the servo's hold node tied to its reference. Gm2 was AC-coupled on both gates, so VOUT's DC was set only by the servo loop, and the integrator G3 ran its output at about 6 pA (1/620 of its tail after the narrow-width shift). Its hold node was resolved at the solver's current tolerance. Ideal leaks of 1 to 100 GOhm on the hold node (a diagnostic) did not help reliably.

Fix, in two parts:
- Gm2's gates return through their pseudo-resistor stacks to VCM and VFB (VOUT) instead of to the gate bias, so Gm2 holds VOUT at VCM with its whole transconductance at DC, about five times its attenuated value at audio. The element gates come from replicas whose sources sit on VCM.
- The servo is proportional. VS is VOUT through 4 GOhm of pseudo-resistor stack and 20 pF (pole near 3 Hz), and G4 compares VS with VCM. Its tail still follows I_G, so the correction scales with the gain at once. Against Gm2's DC conductance the loop gain is near 10 at the clamp (crossover 36 Hz at tt in the stability bench), which leaves about a tenth of the uncorrected offset.

The channel `.op` now converges at tt (dynamic gmin) and ff_hot (directly), without the transient fallback (channel deck with VIN grounded through 10 kOhm, development run). At ss_cold it still falls back; that stays open.

Every figure in this note is from the schematic, in development decks run outside the repository, at tt unless a corner is named.
