# G4 mirror degeneration without headroom

G4's tail follows I_G (I_G/10 plus a constant part), so at the clamp it carries about 270 nA at tt
and 420 nA at ff_hot, and its output mirrors fed VOUT 17 % of the output noise power at tt and 19 %
at ff_hot (noise_split bench, cells as at 6bf7384, schematic). We first degenerated both of G4's
mirrors like Gm1's, with PMOS triodes of 1/60 um and NMOS triodes of 0.5/120 um (about 0.1 V).

G4's cascodes share VCPS and VCNS with no change, so the output-side mirror devices lost their
V_DS: XL1O was left with about 45 mV at tt while XL1D, on the diode side, had 0.38 V. The mirror then
copied low, and the noise of the controller and the bias block, which reaches VOUT through G4's
tail, rose to about 60 % of the output noise power (copy of the noise_split run folder, tt,
schematic). The input noise went up from 23.7 to 35.8 uVrms.

Fix: only the PMOS mirrors are degenerated, with 1/30 um triodes (XRL1 to XRL4, 37 to 85 mV over
the corners). XL1O keeps 0.10 V at ss_cold. The NMOS mirror XE1D and XE1O had 77 mV of V_DS at
ss_cold before any degeneration, so it only got larger devices. A lower VCPS (XPC and XPN at
0.5/64 um) would allow about 0.1 V more degeneration and cut G4's share by a further 1.7 points at
ff_hot, but it leaves G4's output cascode about 75 mV of V_DS at VOUT's positive step peak at ss_cold,
so it was not kept.
