# Release deck stopped at ss_cold with a smaller floor

With the release current halved and the options at reltol 1e-4 and trtol 1, the floor of the attack output stage was still a sixth of the release diode current, about 21 pA at ss_cold. The release deck at ss_cold then stopped with "timestep too small" at 1.49 ms, at the first zero crossing of the 100 mVpk tone, and ngspice named the bias node xb.vn. At that moment m swings from deep pull (0.11 V) to push (0.34 V) while the log node rises towards the rectifier's idle level of a few picoamperes. Two of three copies with 1 fF more or less on m or IRECT stopped at the same time. With a floor of a quarter of the release diode current (31 pA) the deck and all three copies ran.

Fix: the floor comes from one release unit into the replica, with XGF2 at 16 times XD, which gives about 30 pA at ss_cold and 40 pA at tt. With the same options the release deck ran at ss_cold, and so did copies with 1 fF more or less on m, but a copy with 11 fF on IRECT still stopped at 1.49 ms.

With the options of the present configuration (reltol 1e-3, trtol 0.1) the release deck at ss_cold and copies with 4 and 6 fF on m and 9 and 11 fF on IRECT ran through the first 60 ms, and so did the deck and the 11 fF copy of the stage with its floor at a sixth. We keep the present floor for margin at ss_cold.

Every figure in this note is from the schematic, from copies of the signoff run folder of the release bench run outside the repository.
