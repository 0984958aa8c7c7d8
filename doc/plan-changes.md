# Plan changes in the second cut of the VGA and servo

The second cut keeps the blocks and the loop structure of the plan with one exception, the DC
return of Gm2's feedback-side gate stack. The changes below are measured in doc/thd-decomposition.md,
doc/noise-split.md and the attempt records of the rows thd_100mv, input_noise and gain_step_18db.

## Gm2's DC return through the servo's low-pass node

In the plan, Gm2's gates are biased through pseudo-resistor stacks to VCM (G2P) and to VOUT through
VFB (G2N), so Gm2 holds VOUT's DC at VCM with its whole transconductance and the servo trims only
the offsets. The stack on G2N then carried 0.8 of the output swing and rectified it, which set most of
the second harmonic at ff_hot.

The G2N stack and its precharge switch now return to VLP, the servo's low-pass node. VLP is VOUT
through the servo's 4 GOhm stack onto 20 pF (a pole near 3 Hz) and carries about 0.5 mV of a 90 mVpk
output at 1 kHz. The stack then sees only G2N's own swing, A2 times VOUT.

| block | port added | connects to |
|---|---|---|
| servo | VS | its low-pass node, already the input of G4 |
| vga | VLP | the far end of the G2N stack and of its precharge switch |
| pumla_core | VLP, VLPFB | joined in the channel top, separate so that the stability bench can open the loop |

Gm2's DC loop now contains the servo's 3 Hz pole. At audio frequencies Gm2 still acts as the load
resistor through VFB and the coupling capacitor, so the gain is unchanged. The new loop (VOUT to VLP
through the servo's low-pass, G2N, Gm2 and back to VOUT) is opened at the VGA's VLP input in the
stability bench. Its loop gain peaks at -3.1, -1.7 and -7.0 dB at tt, ss_cold and ff_hot (schematic
VGA), so it has no crossover, and a project row holds its peak below 0 dB at every corner. The
servo's own loop (G4 on VS against VCF) is unchanged.

## Gate bias of Gm1

- The four-element stacks from G1P and G1N to VGB alternate NMOS elements, gated from the replica
  above VGB as before, with PMOS elements gated from a new PMOS replica one V_SG below VGB (3 nA,
  W/L 4). The all-NMOS stacks conducted more on G1P's negative peaks and pumped G1P 10 to 15 mV above
  G1N at ss_cold. GPV, the PMOS elements' gate, sits 76 mV above VSS at ff_hot, and the input gates' tunnelling current through the weaker PMOS elements holds G1P and G1N 23 to 31 mV below VGB at the clamp.
- VGB is about 50 to 75 mV higher (longer XMB1, and XNC1 with it), so Gm1's tail cascodes keep more
  V_DS at 8x and near the clamp.
- The input cascode diode XNC2 is half as wide, so the input pair's drains sit about 20 mV higher
  and the pair keeps 2.3 U_T of V_DS on the positive peaks at ff_hot.

## Gm1 attenuators, mirrors and tails

- The attenuator capacitors are three times larger at the same A1 (9 pF coupling, 11.6 pF to VSS),
  because the gate-bias stacks act as RC lines in the audio band and their noise current falls on
  this capacitance. Each capacitor is two units, the kit's limit for one MIM device being 5625 um2.
  The total MIM capacitance rises to about 180 pF against the plan's 100 pF.
- Gm1's output mirrors, their triode degeneration and G4's tails and mirrors are larger for flicker
  noise, and G4's PMOS mirrors get triode degeneration of about 370 kOhm.
- The IG input stack's replica and the tail cascodes are a quarter of a diode's W/L (2/16 um), so
  the replica is saturated in the 1x state at ff_hot and the tails copy I_G within 2.5 % there
  instead of 6.3 %. The IG node then reaches 0.76 V at the clamp at ss_cold, above the 0.65 V that the
  first cut's notes named, with the controller's output device keeping 0.27 V of V_SD.

## Benches

The thd and dr benches fade the tone in over 10 ms, read settled windows at 150 ms and fail when the
output still moves by more than 0.1 dB between the two halves of a window, because at ss_cold the
envelope took about 100 ms to settle and the 40 ms record read it before then.
