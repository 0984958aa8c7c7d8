# Forced gain steps short at ff_hot

The forced 8x state came out 17.13 dB above the 1x state at ff_hot (gainsteps, `--samples 0`,
extracted VGA core) against 17.88 dB at tt and 18.01 dB at ss_cold. Over 30 samples the ff_hot
figure is 16.92 to 17.32 dB at 3 sigma, below the 17 dB of gain_step_18db.

Cause: the VGA's tails copy I_G 6.3 % high in the 1x state at ff_hot, 2.0 % high at 2x, 0.5 % at 4x
and exactly at 8x. The test mux delivers 18.00 dB from 1x to 8x there, 0.06 dB under 20 log 8, with
less than 0.1 nA from the off switches. At ff_hot the IG diodes XMG1 and XMG2 run at
V_GS = 55 mV at 1x, and the replicas XMGK1 and XMGK2 above them at V_DS = 49 mV, both under 2 U_T.
The replicas are therefore not saturated and need more V_GS than the tail cascodes XTCA and XTCB,
which see 0.26 V. The tails' drains settle 10 mV above the diodes' drains (65 against 55 mV). In
weak inversion at these V_DS that is 6.3 % of current (lone 4/8 um device, ff_hot, 21.29 nA at
55.2 mV and 22.62 nA at 65.1 mV). At 8x both sit at 132 mV and the error is gone. This costs
0.53 dB of the 8x step. Gm1's output current per unit of tail current falls a further 0.28 dB from
1x to 8x (0.18 dB at tt).

Not fixed here: the cause lies in the VGA. Four times denser diodes and tails bring the 1x copy
within 1.2 %, but Gm1's tail node S1A sits only 0.26 V above ground at 8x at ff_hot, so the tail
cascodes leave saturation and the clamp loses 0.4 dB, and the IG node near the clamp at ss_cold
rises from 0.65 to 0.78 V. VGB would have to rise with them. The figures, the development deck and four
trials are in the attempts record for the row gain_step_18db.
