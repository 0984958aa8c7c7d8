# Rectifier offset misses 3 mV at 3 sigma

Over 30 mismatch samples at tt the input-referred offset of the rectifier had a sigma of about 5 mV, against 1 mV for 3 mV at 3 sigma. With the class-AB split the same bench gave a mean of -1.39 mV and a sigma of 4.96 mV, so 16.3 mV at 3 sigma (`signoff sim signoff/pumla.toml rect_offset --corner tt --samples 30`, schematic, cell of commit 63670fe).

Cause: the input capacitors attenuate VOUT by about 6 to keep G_ED within 1 dB at 250 mVpk, and every offset at the floating gates is multiplied by that factor. The 10u/10u NMOS pair (3.9 mV um) and the 2u/20u PMOS loads give about 0.75 mV at the gates, so about 4.5 mV at VOUT. Reaching 1 mV by area alone needs about 20 times the gate area, whose gate capacitance would itself set the attenuation, and whose gate tunnelling through the pseudo-resistors moves the gate bias by tens of millivolts at ss_cold.

Fix: the offset is cancelled by a continuous-time loop inside the rectifier. Equal copies of the two half-waves meet on a 40 pF integrating node, and its voltage steers a small auxiliary pair on the drains of the G_ED pair until the two half-wave means are equal. The loop needs no clock and does not touch the floating gates. It also removes the shift that the gate stack pumps in under large tones (failure note det-rect-gate-pumping). The same bench now gives a mean of -0.46 mV and a sigma of 0.16 mV, so 0.93 mV at 3 sigma (commit 54308a2). Without mismatch it gives -0.41, -0.43 and -0.25 mV at tt, ss_cold and ff_hot. What remains is the mismatch of the loop's copies, which scales with the level and so shows as half-wave gain mismatch (sigma 3.9 %) rather than as offset.

We chose the loop over two half-wave peak detectors averaged in the log domain, because the loop stays inside the rectifier and keeps its ports.
