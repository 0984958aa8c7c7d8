# Law bench: a full-level tone at the clamp gain

The law bench starts each level from the operating point, where the gain sits at its 36 dB clamp. Switched on at full level, every input of 10 mVpk and more drove VOUT rail to rail for the first 2 to 3 ms. Two things went wrong (tt, channel deck).

- The transient stopped with "timestep too small" where VOUT left a rail, at 0.5 to 1.7 ms, with gear and reltol 1e-4. Which level stopped changed with any small edit, and method=trap, itl4, abstol or a 2 us largest step did not cure it. trtol=1 ran all seven levels whole, so the configuration's spice options carry it. It costs about 30 % more time points.
- The overload charged the AC-coupled nodes (Gm2's feedback gate, the servo's low-pass, the rectifier's gate) away from their bias, and the detector held the resulting level for its release time. At 20 mVpk the output fell to 3 mV at 13 ms and recovered at the release rate.

Fix in the bench: the tone fades in over 10 ms (the amplitude rises linearly), which no settled figure depends on. The step bench fades in the same way before its step. The overload recovery itself is a property of the channel and stays open: at 100 mVpk the fade-in still reaches 365 mVpk at VOUT in its second millisecond, and the output is within 1 dB of its settled level from about 4 ms (development run of the channel deck, tt).

Every figure in this note is from the schematic, in development decks run outside the repository, at tt unless a corner is named.
