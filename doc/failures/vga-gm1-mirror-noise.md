# Gm1 mirror noise at the clamp

With VCM's noise kept out of the servo, the input noise at the clamp was 54 uVrms at tt (noise
bench at 4f590bc, extracted VGA core). The 1 kHz breakdown put Gm1's output mirrors first: XP1D,
XP1O, XP2D and XP2O gave 12 uV/rtHz each at VOUT and XN1D and XN1O 8 uV/rtHz, about 70 % of the
output noise power. The doublet passes only about a third of its tail's gm to the output, while
each mirror carries the whole half-tail current, so the mirrors' shot noise outweighs the pair's.
In weak inversion a mirror's noise current does not fall with its W/L, so only degeneration or
strong inversion can lower it, and both cost headroom at the clamp at ss_cold. The next terms were
the Gm1 gate-bias stacks (thermal noise of about 6 GOhm at each gate), the doublet, its tails and
the servo's G4 mirrors.

Fix, in three parts:
- Triode devices in the mirror sources, about 100 kOhm in the PMOS mirrors and 150 kOhm in the
  NMOS mirror (0.1 V at the clamp).
- The gate-bias replica XNPR doubled to W/L 10, so each stack element passes 6 pA and the stack
  resistance doubles. The coupling corner moves from 9 to 15 Hz down to 5 to 8 Hz.
- VC2 lowered by about 60 mV (XNC2 seven times wider), so that the input cascodes XK1 and XK2 keep
  0.1 V at the clamp at ss_cold with the degeneration in place. Without it XK1 had 4 mV there.

The input noise is now 35.5, 32.5 and 47.4 uVrms at tt, ss_cold and ff_hot (noise bench on a clean
export of 4f590bc with this VGA, extracted core). The attempts with their figures are in
doc/attempts/input-noise.md. At ff_hot the clamp gain is 3.6 dB lower than at tt, and the row stays
pending there.
