# Attack output node flew between rails

The attack OTA's output m reached vc only through the one-way NMOS XG. When the OTA pushed, nothing took its current, so m ran up to the tail node (about 1.0 V), and when it pulled, m had to fall 0.8 V before XG conducted. It slewed at up to 26 V/ms on femtofarads. In the channel deck at tt with 2 to 5 mVpk the transient stopped with "timestep too small" just as m fell, once per cycle near the peak of the rectified current.

Fix: a class-AB one-way output. A PMOS diode XD (gate on VSS) takes the push current, and XG's gate vgg comes from a replica pair (XGF1, XGF2) fed with about 50 pA from the release bias, so XG and XD share that floor current at balance. When the OTA pushes, XG falls to floor^2/I_tail (about 1 pA, a few percent of the release); when it pulls, XG passes the whole current. m now stays between 0.12 and 0.27 V and moves at 2 V/ms at most (rectifier and detector with ideal bias, 30 mVpk, tt, development deck).

A PMOS catcher with its gate on the IB_PD diode was tried first. It held m between 0.2 and 0.48 V, but left a dead zone between the catcher and XG, and the channel still stopped at 5 mVpk. An NMOS diode in place of XD put m at 20 to 80 mV, where the attack mirror XA4 has no drain voltage.

Every figure in this note is from the schematic, in development decks run outside the repository, at tt unless a corner is named.
