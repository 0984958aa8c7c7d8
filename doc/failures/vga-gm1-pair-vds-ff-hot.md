# Gm1's input devices near triode at ff_hot

On the circuit of 6bf7384, Gm1 alone (`vga_thd` block bench, output held at 0.5 V, I_G 30 nA) gave -40.7 dBc of second harmonic at ff_hot on the schematic and -38.8 dBc on the extracted core, against a budget of -46 dBc. Each branch current (K1, K2) carried it with opposite signs, so it came from the doublet itself. Removing the 6 mV between G1P and G1N or ideal tails left it within 1 dB.

Cause: the cascodes XK1 and XK2 held the pair drains 0.13 V above the gates. At ff_hot the input devices' V_GS is small, so their mean V_DS was 91 mV, and on the positive input peaks (drain down by 12 mV, common source up by 27 mV) it fell to 51 mV, 1.7 UT. The drain current's (1 - exp(-V_DS/UT)) factor then compressed one half-cycle only.

Fix: the cascode gate diode XNC2 is 14 um wide instead of 28 um. The drains sit 0.15 V above the gates, the minimum V_DS at ff_hot is 68 mV (2.3 UT), and Gm1 alone gives -44.9 dBc there (schematic). A 7 um diode gave 94 mV (3.2 UT) and -47.4 dBc, but the input noise at ss_cold rose from 29.8 to 30.3 uVrms, past its 30 uVrms limit, so 14 um was kept (29.9 uVrms). On e3d9d25, with three times the attenuator capacitance, the 14 um diode moves the channel's input noise from 23.52 to 23.69 uVrms at ss_cold and lowers it at tt and ff_hot (`noise` bench, schematic). At ss_cold XK1 keeps about 0.12 V of V_DS even with the 7 um diode.
