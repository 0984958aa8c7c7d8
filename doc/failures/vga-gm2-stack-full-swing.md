# Gm2's feedback-side gate stack carried the output swing

With its far end on VOUT, the twelve-element stack on G2N carried 0.8 of the output swing (72 mVpk at 100 mVpk in). Its elements next to VOUT took most of it, and the alternation of NMOS and PMOS elements no longer balanced their conduction. G2N's mean sat 34 mV above VOUT's, and G2N carried 0.27 mV of second harmonic beyond A2 times VOUT's own. Referred to the output (divided by A2, 0.19) that is 1.4 mV of the channel's 1.9 mV of second harmonic at ff_hot (probe of the thd deck at ff_hot, extracted core).

Cause: the stack's far end swings with VOUT while G2N swings only A2 times as much, so the stack sees the difference.

Fix: the stack returns to VLP, the servo's low-pass node (VOUT through the servo's 4 GOhm stack and 20 pF), which carries 0.5 mV at 1 kHz. The stack now sees G2N's own 17 mVpk, and G2N's second harmonic matches A2 times VOUT's within 0.02 mV. The servo step at ff_hot moved from -33.6 to -40.8 dBc (circuit of 6bf7384, schematic core, I_G held at 40.4 nA, development deck). Gm2's DC now closes through the servo's pole, so the stability bench opens that loop as its own (loop 4, `dc_return_peak_db`).

Tried on the way and not kept: a second low-pass section between VS and G4's input (10 pF and 10 pF, then 20 pF and 5 pF). The servo's ripple into G4 fell, but VOUT's DC had not settled within the 40 ms record (44 mV below its final value), and the figure read -38.7 dBc.
