# Channel operating point does not converge

The whole channel, all seven blocks in one netlist, has no DC operating point at tt. ngspice fails dynamic gmin stepping, true gmin stepping and source stepping, then its transient operating point stops with "timestep too small". Every bench that starts from `.op` (law, step, thd, supply, noise, dr, attack, gainsteps, stability, offset) is therefore void.

What was tried (one-channel deck `.op`, tt, schematic):
- The bias alone converges after dynamic gmin stepping. Bias with controller and a diode for the VGA converges, and so does the controller (ideal bias currents) with the test mux.
- Bias, controller and test mux with the VGA, servo, rectifier and detector replaced by diodes and a fixed 10 nA iED does not converge. The same holds with the VGA and servo in and the detector out.
- Bias, controller and test mux built as three instances in one deck, with diodes for the other consumers, converge after dynamic gmin stepping. The same three inside the channel core did not, with the same diodes in place of the other blocks. Convergence is therefore marginal rather than blocked by one loop.
- The VGA and servo side fails on its own with VOUT held, but converges when only the servo's VCM comes from an ideal source. Bias alone, bias with VGA and bias with servo each converge.
- A nodeset of VOUT at 0.5 V, raised iteration limits (itl1 = 2000, 100 gmin and source steps) and a bench-side 10 MOhm from VOUT to VCM behind 1 TH did not help.

Cause, as far as found: the detector path first (see the last point above). Several nodes are held only by high-gain loops or by nA currents with no DC path. The servo integrator has no DC load, so its loop gain is about 1e9 (see the servo note). The controller's reference node is set by a loop through its replica chain, and the detector's class-B mirrors float at zero current.

Fix: open. An ideal 2 to 50 GOhm leak on the servo's hold node made no difference, so the servo's DC gain is not the cause. Node hints on VOUT, VCM, VB, IAGCREF, IGV and the bias core, taken from the converged block pairs, did not help either (one-channel deck, tt). Adding the rectifier and peak detector to the converged bias, controller and mux group breaks it. The bias with only the rectifier and peak detector (IED into a PMOS diode like the controller's, VOUT held at 0.5 V) also fails at tt. The detector path is therefore the first blocker. At zero signal its class-B mirror stacks carry no current and its hold node has no defined state, so the next change is a small standing current in the class-B halves and a defined no-signal state for the hold node. VCM also needs a second look, because its load includes the bias block's own supply detector. Until then every channel row stands in the pending list with this reason.

## Resolution at tt and ff_hot

The split was taken further in the channel bring-up, and three causes were found and fixed, each in its own note: the rectifier's floating wells (det-rect-floating-wells), the class-B split with no current at zero signal (det-rect-class-b-zero-crossing), and VOUT's DC set only through the servo integrator (vga-servo-operating-point). The channel `.op` then converges at tt after dynamic gmin stepping and at ff_hot directly, with no transient fallback. At ss_cold it still fails gmin and source stepping. The bias with the detector, the VGA with the servo, and the VGA with the controller and the test mux each converge at ss_cold; the whole channel does not, and that stays open.

## Resolution at ss_cold

Splitting at ss_cold showed no block that fails alone. The bias with the rectifier, the rectifier with the peak detector, and the bias with the VGA and servo each converge, while the same blocks together do not, and the outcome flipped with edits that do not touch the DC equations at all (a capacitor's bottom plate moved from VCM to VSS). The points that did fall back were not latched states but transient fallback points taken after 10 us, with nodes outside the rails.

The cause was the solver's tolerance, not a missing DC path. A shunt of 1e14 to 1e12 Ohm on every node and a pivot tolerance of 1e-15 to 1e-18 did not help, so no node floats. With reltol = 1e-4 the Newton iteration did not settle on the whole netlist at ss_cold. With reltol = 1e-3, the ngspice default, every case that had failed converged (channel operating point, noise bench, and the development decks of this note), and vntol = 10 uV helped a first case. The truncation error control is kept by trtol = 0.1, so reltol times trtol stays at 1e-4. The law bench at tt gives the same figures as before within 0.03 dB (law_error 0.195 against 0.170 dB, output change 10.458 against 10.462 dB, development run at 4955ee2 with the extracted VGA core) and runs three times faster.
