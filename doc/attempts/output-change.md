# Output change at ff_hot: attempts

The row output_change asks for 8 to 12 dB of output change from 1 to 100 mVpk. At ff_hot the 1 mVpk
point is low (20.1 mVpk against 26.4 at tt, law bench in the signoff run at 4db1b7d), so the change is
12.89 dB. At zero signal the rectifier passes 2.0 nA into the peak detector at ff_hot against 0.67 nA
at tt (channel operating point, development deck). Of this, the class-AB standing current of the
followers is 0.70 nA a half against 0.31 nA at tt, and the NMOS output mirrors add 40 to 55 % on top,
because their diode stacks run at only 58 mV of V_DS there. The detector reads this floor as level,
so at 1 mVpk the controller sets too little gain.

| attempt | change | tt | ss_cold | ff_hot | kept |
|---|---|---|---|---|---|
| start | signoff run at 4db1b7d | 10.22 dB | 9.07 dB (100 mVpk: 67.0 mVpk) | 12.89 dB (1 mVpk: 20.1 mVpk) | |
| 1 | floating diodes XDN and XDP twice as wide, for half the standing current | | 11.08 dB | 20.11 dB (1 mVpk: 8.3 mVpk) | no |
| 2 | amplifier tail XKT halved to 5 nA, for half the diode current | | 6.72 dB (100 mVpk: 51.3 mVpk) | 12.43 dB | no |
| 3 | offset loop added; NMOS mirror diodes and copies 0.3/40 um (were 0.3/10 um); XK3 and XK4 0.3/10 um (were 1/4 um) | 10.81 dB | 9.36 dB | 12.55 dB (1 mVpk: 23.2, 100 mVpk: 98.5 mVpk) | yes |
| 4 | as 3, PMOS mirrors XPN1, XPN2 (and the loop's XOR1, XOR2) 2/4 um (were 4/2 um) | | | 12.34 dB (1 mVpk: 23.9 mVpk) | yes |
| 5 | as 4, XDP and XFP 4 um long (were 1 um) | | 9.43 dB | 12.19 dB (1 mVpk: 24.4 mVpk) | yes |
| 6 | as 5, XDN and XDP each two 20 um instances, for half the standing current | 10.32 dB | 8.60 dB (50 mVpk: 56.1 mVpk) | 11.97 dB (1 mVpk: 25.1 mVpk) | yes |
| 7 | as 5, XDN two 20 um instances and XDP one | | 9.36 dB (50 mVpk: 57.3 mVpk) | 12.07 dB (1 mVpk: 24.7 mVpk) | no |
| 8 | second cut: ten times G_ED inside the cell and ten-to-one output mirrors, bootstrapped gate return of 0.15/40 um elements, first output mirrors (0.3/10 um diodes, 0.3/50 um copies) | 11.39 dB (exponent 0.284) | 11.91 dB | 11.96 dB | no |
| 9 | as 8, diodes and copies the same 0.3/50 um unit stack, ten against one; loads 8/40 um; 0.3/150 um elements | operating point falls back | not settled at 60 ms | 11.53 dB | no |
| 10 | 2.7 times the tail with four-to-one mirrors (the largest tail whose channel operating point converged at ss_cold) | 10.95 dB | 11.15 dB | 12.06 dB | no |
| 11 | as 10, followers 1/6 and 2/1.5 um, attenuation 4.2 instead of 6.2 (0.6 pF input capacitor, no capacitor to VSS), so G_ED at IRECT is back near 100 nS | 10.73 dB | 10.91 dB | 11.66 dB | no, withdrawn |

Attempts 1 and 2 were law benches (`signoff sim signoff/pumla.toml law --corner ff_hot,ss_cold`) on a
clean export of 4db1b7d with the one change. Attempts 3 to 7 were the same command on the rectifier
of this branch, which from attempt 3 on carries the offset loop, at the corners filled in. Every run
simulates the extracted VGA core, and every operating point converged through dynamic gmin stepping.

- Attempt 1 did not fail through leakage. A single PMOS instance wider than about 20 um needs a larger
  V_SG in the kit's model than two instances of half the width: at 6.7 nA and tt a 40/4 um diode sits
  at 269 mV against 188 mV for two 20/4 um diodes, and 25 and 30 um instances already read 10 and
  27 mV high against 20 um (operating points, development deck, schematic). The 40 um XDP therefore
  raised the standing current instead of halving it. Attempt 6 draws the wider diodes as separate
  20 um instances and halves the standing current as intended.
- The offset loop of attempt 3 also removes the shift that the gate stack pumps in under large tones
  (failure note det-rect-gate-pumping). That shift had made the detector read the top levels high, so
  the 100 mVpk point rose by about 10 mVpk at ff_hot. The lower floor of attempt 3 (1.44 nA at ff_hot,
  rectifier operating point) raised the 1 mVpk point more than that.
- The idle current at zero signal fell from 1.94 to 0.75 nA at ff_hot over attempts 3 to 6, and from
  0.65 to 0.24 nA at tt (rectifier operating point with ideal bias sources, development deck). The
  mirror diodes now sit at 85 mV at ff_hot instead of 50 mV. The XPN change acts at ff_hot mostly
  (-9 % there, -3 % at tt), because XPN1 sat at only 58 mV of V_SG at ff_hot.
- From attempt 5 on the change is set mostly by the controller's exponent at ff_hot (0.30), and each
  further cut of the floor buys less. Attempt 6 meets the row at ff_hot by 0.03 dB, and it is the
  rectifier of commit 54308a2. Its law_error at ss_cold is 0.915 dB and at tt 0.299 dB, with an
  exponent of 0.2599 at tt. Attempt 7 was the same cell with one XDP instance.
- At ss_cold the 50 mVpk point moves by several millivolts between attempts (63.2 mVpk in attempt 5,
  56.1 in attempt 6). Each level starts at the clamp gain, and the fade-in still overloads VOUT for
  2 to 4 ms. That pumps the signal gate up by about 16 mV, beyond the offset loop's range, and the
  loop's integrator winds up to 0.83 V and takes about 20 ms to return (channel at ss_cold, 50 mVpk, rectifier
  of attempt 7, development copy of the law deck). The detector meanwhile holds the high reading for its release
  time, so the point is not settled within the 30 ms record.

Attempts 3 to 6 were withdrawn after the whole signoff run: with the offset loop of attempt 3 the channel's operating point failed at ss_cold in some mismatch samples of the gainsteps bench (failure note det-rect-offset-loop-op). The rectifier is back to the start cell, so the row stands at 12.89 dB at ff_hot. The best figure reached, 11.97 dB, came from attempt 6.

## Second cut of the rectifier (withdrawn)

Attempt 11 met the row at every corner (law bench, `signoff sim signoff/pumla.toml law --corner tt,ss_cold,ff_hot` on a scratch copy with the preset peak detector, extracted VGA core, every law operating point converged by dynamic gmin stepping). The rect_floor bench gave a rectified peak at 25 mVpk on VOUT 19.9, 33.3 and 5.9 times the idle current at tt, ss_cold and ff_hot (rectifier alone, schematic), against 3.4, 7.0 and 0.87 for the first cut. It was withdrawn before the whole run, because in the forced states at ss_cold the channel's operating point then fell back to the transient point:

| bench at ss_cold, attempt 11 | states or samples with a transient fallback |
|---|---|
| stability (seven operating points) | 2, so the three margin rows gave no value |
| gainsteps, 30 samples | 20 samples in at least one state (first cut: 3) |

The stability deck at ss_cold with only the tail changed converged with one tail unit (30 nA) and fell back with two, three and four (one, two and two states), and the first cut's 1.5 units converge. The ratio of signal to idle current goes with the tail, so the row and the forced-state operating point pull against each other in this cell (failure note det-rect-second-cut-op). The rectifier is back to the first cut, and the row stands at its first-cut figure at ff_hot.

- The ratio of signal to idle current does not depend on the output mirror ratio. It is set by the follower signal, that is G_ED inside the cell, against the followers' standing current and the mirror diodes' triode gain at idle. The mirrors only scale both to the detector's level.
- Attempts 8 and 9 reached 8 at ff_hot, but the channel's operating point fell back at tt and ss_cold already in the law deck.
- In attempt 10 G_ED at IRECT fell to 69 nS, so the output stood at 119 mVpk at 100 mVpk in. Attempt 11 took the missing gain from less attenuation, which leaves the operating point untouched.
- With the pumped gate shift gone (failure note det-rect-gate-pumping), the law's exponent at tt moved from 0.255 to 0.266. The first cut's rectifier reads large tones high, which flattens the top of the law.
- At ff_hot the step bench on attempt 11 gave a dip of 1.10 dB at 2 mVpk (limit 1 dB), against 0.19 to 0.27 dB at tt and ss_cold. The envelope 4 ms after the step was -0.19 to -0.26 dB at tt, the loop's own undershoot at every level, with no slow tail.
