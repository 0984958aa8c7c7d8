# Model detector calibrated at the wrong age

The model's detector is a one-pole attack towards G_PD times the rectified current, with an exponential release. Its attack time and G_PD were first set so that its 63 % time and its level 20 to 26 ms after a 50 mVpk tone starts matched the transistor detector's. The model then agreed with the channel within 0.23 dB at tt but only within 0.96 dB at ss_cold, 0.04 dB inside the model_agreement limit, and the model's settled level was low at all three inputs there (model bench run at ss_cold, development run).

Cause: a one-pole attack on a full-wave rectified tone only charges near the peaks, so its effective time constant is several times its own. At ss_cold (tau_a 5.8 ms) the model's iED was still rising 20 to 30 ms after the tone's start, while the transistor detector was within 3 % of its end point. Matched at that age, the model's end level was 6 % above the transistors', and in the channel records its output kept falling until the level was read.

Fix: the model's 63 % time and held level are taken towards its own end point, 140 to 150 ms after the tone's start, and compared with the transistor detector's level at 20 to 26 ms, which is close to its end. The largest level error over 2, 10 and 50 mVpk fell to 0.27, 0.22 and 0.37 dB at tt, ss_cold and ff_hot (development runs on the same channel records, before the signoff run).
