# VGA core alone misses its distortion row at ss_cold and ff_hot

The row vga_thd_100mv runs the drawn core without the servo, VOUT tied to VFB, at the I_G that
gives 86 mVpk out for 100 mVpk in. On the extracted core it read -45.2 dBc at tt, -35.9 dBc at
ss_cold and -19.6 dBc at ff_hot against -40 (`signoff run signoff/vga.toml`, commit dc526f7). The
schematic gave -18.7 dBc at ff_hot, so the layout is not the cause.

At ff_hot VOUT settles at 0.25 V instead of VCM. The negative peaks then reach 0.16 V, below the
0.2 V that the cascoded output needs, so the second harmonic dominates (HD3 is -39.4 dBc). The trim needs only 8.1 nA of I_G against
27 nA at tt. An operating point with VOUT and VFB held at 0.5 V and I_G = 9 nA (schematic, ff_hot,
development deck) put the IG node at 34 mV and the NMOS flip-mirror gates F1 and H1 at 28 mV and
108 mV, and the core drew 9.5 nA out of VOUT. The tails and flip mirrors therefore run near the leakage floor
of the lv NMOS, which also explains the high gain per nA. In the channel the servo corrects the
output, but the channel's own thd row read -18.1 dBc at ff_hot on the schematic, so the servo may
not cover this current either. That was not checked.

At ss_cold the core reaches its operating point only through ngspice's transient fallback, and the
output at a given I_G is not monotonic (26.6 nA gave 102 mVpk and 27 nA gave 87 mVpk, each from a
reset). In a 25 ms run at 21.9 nA (extracted, development deck) the second and third harmonics
were -41.0 and -42.4 dBc. Over that run the mean of G1P rose from 0.543 V to 0.552 V, G2N rose
by 3 mV, G2P stayed within 0.1 mV, and the mean of VOUT fell from 0.496 V to 0.482 V. Holding
PRE high for the first millisecond changed neither figure. The all-NMOS Gm1 stack appears to
rectify the 43 mVpk gate swing, which gives Gm1 a growing input offset and even harmonics. The
Gm2 stacks alternate NMOS and PMOS elements for the same reason.
