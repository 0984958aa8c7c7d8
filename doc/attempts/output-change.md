# Output change at ff_hot: attempts

The row output_change asks for 8 to 12 dB of output change from 1 to 100 mVpk. At ff_hot the 1 mVpk
point is low (20.1 mVpk against 26.4 at tt, law bench in the signoff run at 4db1b7d), so the change is
12.89 dB. At zero signal the rectifier passes 2.0 nA into the peak detector at ff_hot against 0.67 nA
at tt (channel operating point, development deck). Of this, the class-AB standing current of the
followers is 0.70 nA a half against 0.31 nA at tt, and the NMOS output mirrors add 40 to 55 % on top,
because their diode stacks run at only 58 mV of V_DS there. The detector reads this floor as level,
so at 1 mVpk the controller sets too little gain.

| attempt | change | ss_cold | ff_hot | kept |
|---|---|---|---|---|
| start | signoff run at 4db1b7d | 9.07 dB (100 mVpk: 67.0 mVpk) | 12.89 dB (1 mVpk: 20.1 mVpk) | |
| 1 | floating diodes XDN and XDP twice as wide, for half the standing current | 11.08 dB | 20.11 dB (1 mVpk: 8.3 mVpk) | no |
| 2 | amplifier tail XKT halved to 5 nA, for half the diode current | 6.72 dB (100 mVpk: 51.3 mVpk) | 12.43 dB | no |

Both attempts were law benches (`signoff sim signoff/pumla.toml law --corner ff_hot,ss_cold`) on a
clean export of 4db1b7d with the one change, extracted VGA core. The wider diodes leak more at ff_hot
than the standing current they save, and the smaller tail slows the rectifier's amplifier so much that
the 100 mVpk point collapses at ss_cold. The mirrors' gain error scales the floor and the
signal alike, so it does not move the law. A third attempt would lower the standing current at ff_hot
alone, or raise G_ED together with IEDREF.
