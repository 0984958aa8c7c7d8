# Plan changes in the second cut of the VGA and servo

The second cut keeps the blocks, their ports and the loops of the plan. Two changes that would have
altered the architecture were reviewed and then withdrawn, and are recorded here with the reasons.
The measurements behind each change are in doc/thd-decomposition.md, doc/noise-split.md and the
attempt records of the rows thd_100mv, input_noise and gain_step_18db.

## Changes that stay

- Gm1's attenuator capacitors are three times larger at the same A1 (9 pF coupling, 11.6 pF to VSS),
  because the gate-bias stacks act as RC lines in the audio band and their noise current falls on
  this capacitance. Each capacitor is two units, the kit's limit for one MIM device being 5625 um2.
  The netlists now hold about 101,000 um2 of MIM, about 152 pF at typical, against the plan's 100 pF.
- Gm1's output mirrors, their triode degeneration and G4's tails and mirrors are larger for flicker
  noise, and G4's PMOS mirrors get triode degeneration of about 370 kOhm.
- The IG input stack's replica and the tail cascodes are a quarter of a diode's W/L (2/16 um), so
  the replica is saturated in the 1x state at ff_hot and the tails copy I_G within 2.5 % there
  instead of 6.3 %. The IG node reaches 0.76 V at the clamp at ss_cold, above the 0.65 V that the
  first cut's notes named, with the controller's output device keeping 0.27 V of V_SD.
- VGB is 40 to 75 mV higher (longer XMB1, and XNC1 with it), so Gm1's tail cascodes keep more V_DS
  at 8x and near the clamp. The input cascode diode XNC2 is half as wide, so the input pair keeps
  2.3 U_T of V_DS on the positive peaks at ff_hot.
- The thd, dr and law benches read settled windows and fail when the output still moves by more than
  0.1 dB between the halves of a window. The law bench is one rising staircase, because a level
  started from the clamp settles at the release rate, which at ss_cold took more than 100 ms.

## Withdrawn

- Gm2's DC return through the servo's low-pass node. Gm2's feedback-side gate stack was returned
  to the servo's VS (new ports on the servo, the VGA and the core), so that it carried only G2N's
  own swing. THD at ff_hot went from -32.2 to -42.5 dBc, but the servo's pole then sat inside Gm2's
  DC loop. The review of this change found the servo's crossover 1.6 to 14 times higher, the
  channel's low corner at 118 Hz at the clamp at ff_hot, and VOUT's offset doubled at forced 1x at
  ff_hot. The whole sign-off run then found half of the gainsteps samples at ss_cold without an
  operating point (failure note vga-gm2-dc-return-withdrawn).
- Complementary Gm1 gate stacks (NMOS and PMOS elements, as in Gm2's). They removed the gate pumping
  at ss_cold but also left mismatch samples there without an operating point
  (vga-gm1-complementary-stack-op).
