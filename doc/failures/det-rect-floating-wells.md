# Rectifier gates had no DC solution

With VOUT held at VCM and ideal bias currents, the rectifier alone did not converge in `.op` (gmin and source stepping failed, tt). With PRE held high it converged at once, so the floating gates ga and gb were the cause. Their pseudo-resistors were diode-connected PMOS elements with each body on its own floating node, so every joint of the stack and every well was held only by femtoamps, and the solver placed them by gmin. The transient fallback then left ga and gb 3 mV apart, which the detector reads as 2 nA of level.

Fix: the rectifier uses the VGA's scheme. IB_RECT now runs through a replica NMOS (W/L 5) above the gate-bias diode, and each gate returns to that bias through four long NMOS elements (0.3/150 um) whose gate is the IB_RECT port, about 12 pA each. The rectifier alone and with the detector then converge (dynamic gmin), and ga and gb sit together.

Every figure in this note is from the schematic, in development decks run outside the repository, at tt unless a corner is named.
