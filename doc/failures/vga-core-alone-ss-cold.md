# VGA core alone misses its distortion row at ss_cold

The row vga_thd_100mv runs the drawn core without the servo, VOUT tied to VFB, at the I_G that gives
86 mVpk out for 100 mVpk in. On the extracted core it read -45.5 dBc at tt, -41.6 dBc at ff_hot and
-36.1 dBc at ss_cold against -40 (`signoff run signoff/vga.toml`, commit e29a48e). The schematic run
at ss_cold stops with "timestep too small" at node ig, so there is no schematic figure to compare.

The operating point at ss_cold is not unique. That run's deck was run again with every trim pass
printed. At 26.586 nA one pass took its operating point from ngspice's transient fallback and gave
86.0 mVpk, and the final run at the same current found its operating point directly and gave 101.0
mVpk, where the -36.1 dBc was measured. Earlier, on the layout of dc526f7, 26.6 nA gave 102 mVpk and
27 nA gave 87 mVpk, each from a fresh start.

The distortion is mostly even order. In a 25 ms run at 24 nA on the extracted core of e29a48e
(development deck), the second and third harmonics were -40.4 and -42.1 dBc. Over that run the mean
of G1P rose from 0.542 V to 0.552 V while G1N stayed at 0.539 V and G2P at 0.500 V, G2N rose by 3
mV, and the mean of VOUT fell from 0.496 V to 0.479 V. On the layout of dc526f7 a PRE pulse over the
first millisecond changed neither harmonic. The all-NMOS Gm1 stack appears to rectify the 43 mVpk
gate swing, which gives Gm1 a growing input offset and even harmonics. The Gm2 stacks alternate NMOS
and PMOS elements for the same reason.

The first runs of the row, before the Gm2 cascodes got their own gate (commit 4955ee2), also missed
at ff_hot with -19.6 dBc and VOUT at 0.25 V. That miss is gone with the new cascode bias.

## Resolution

With the spice options of 4f590bc (reltol = 1e-3, trtol = 0.1) the core's operating point converges at ss_cold, and with the noise changes of 4db1b7d (mirror degeneration, half-current gate-bias stacks, lower VC2) the row gives -40.4 dBc there, met by 0.4 dB (signoff run of signoff/vga.toml on a clean export of 4db1b7d, extracted). The rise of G1P under the tone is still there and limits the channel at ff_hot (doc/attempts/thd-100mv.md).
