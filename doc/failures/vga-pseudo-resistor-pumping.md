# Pseudo-resistor stacks pumped under large swings

Two faults showed once the channel ran whole records at large inputs (tt, channel deck, 10 to 100 mVpk from the clamp).

- With 150 um elements the joints of Gm2's feedback stack jumped to 1.4 to 2.8 V, above VDD, each time VOUT fell through the stack's level, and the run stopped. A 150 um lv NMOS in weak inversion has a channel transit time of tens of microseconds, far beyond a quasi-static model at VOUT's slew rate. The Gm2 and servo stacks now use 0.3/30 um elements (60 pA each); the 2 fF estimated wire load at each joint stays.
- An all-NMOS stack with a fixed gate conducts exponentially more when its VOUT end swings low. The servo's low-pass and Gm2's feedback stack therefore pulled VS and G2N towards the negative peaks, and VOUT's DC rose with level: +17 mV at 10 mVpk and +30 mV at 20 mVpk settled, and up to 1.08 V during an overload. The rectifier read the drift as level. Both stacks now alternate NMOS elements, gated one replica V_GS above VCM, with PMOS elements gated one replica V_SG below VCM. On a large swing one kind turns hard on and the other limits the current at its own value, so the stack conducts alike both ways. VOUT's settled DC then moves -13 to -28 mV from 10 to 100 mVpk.

Still open: the rectifier's gate stacks and Gm1's are all-NMOS. They see only the attenuated swing (VOUT/6 and 0.43 VIN), but an overload still shifts ga by up to 10 mV for a few milliseconds.

Every figure in this note is from the schematic, in development decks run outside the repository, at tt unless a corner is named.
