# Gm2's DC return through the servo's low-pass node was withdrawn

Gm2's feedback-side gate stack was returned to the servo's low-pass node (VOUT through 4 GOhm onto
20 pF) instead of VFB, so that it would carry only G2N's own swing. On the schematic core the thd
bench moved from -32.2 to -42.5 dBc at ff_hot. The whole `signoff run signoff/pumla.toml` on a clone
of 80768b7 (extracted core) then showed what it cost:

- At ss_cold, 15 of 30 mismatch samples of the gainsteps bench found no operating point in at least
  one forced state. Dynamic gmin, true gmin and source stepping failed, and the transient fallback
  gave gains from -30 to +18 dB, so gain_step_6db, 12db and 18db failed there. The same netlist of
  sample 11 with only the stack's far end moved back to VFB converged in every state and gave an
  18 dB step of 18.01 dB. A `.nodeset` on the low-pass node, itl1 = 1000, abstol = 1e-14 and 100 gmin
  steps did not make sample 11 converge.
- The servo's loop (opened at VSNS, which also opens the new path) crossed 1.6 to 14 times higher,
  7.9 Hz against 0.58 Hz at forced 1x at ss_cold and 121 Hz against 76 Hz at the clamp at ff_hot,
  and the channel's response from VIN fell 3 dB at 118 Hz at the clamp at ff_hot (schematic decks
  of the review of the changed plan).
- G2N's gate current flowed through the servo's 4 GOhm stack, which doubled VOUT's offset at forced
  1x at ff_hot (-22.6 against -10.1 mV).

Fix: the stack returns to VFB as before. The input cascode diode of the same change (XNC2 at 14 um)
and the complementary Gm1 stacks stay. thd_100mv at ff_hot is again set by the G2N stack's
rectified current (attempt record of thd_100mv).
