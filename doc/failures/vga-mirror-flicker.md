# Degeneration and mirrors mostly flicker

After the mirror degeneration went in, the triode devices XRD1 to XRD4 (1/8 um PMOS) were the
largest single contributors at the clamp, about 6 % of the output noise power each, and 75 % of
their noise was flicker (noise_split bench, cells as at 6bf7384, schematic, tt). Gm1's PMOS mirrors
(8/4 um) were 87 % flicker, G4's PMOS mirrors (4/4 um) 74 % and Gm1's tails 84 %. The kit's lv PMOS
flicker coefficient is about three times NMOS, and these devices were sized for headroom only.

Fix, keeping every W/L that sets a drop or a mirror ratio:
- XRD1 to XRD4 are 4/32 um, the same resistance with 16 times the area.
- XN1D and XN1O are 8/16 um, G4's PMOS mirrors 8/8 um, XE1D and XE1O 4/16 um, and G4's tails
  and their diodes 8/8 um.
- Gm1's PMOS mirrors are 16/4 um, twice their former area.

Larger PMOS mirrors cost headroom or distortion. At 16/8 um their longer channel raised V_SG at the
clamp at ss_cold from 0.46 to 0.50 V, which took XK1's V_DS from 72 to 61 mV (cells as at 6bf7384). A single 32 um finger
at 4 um had a V_TH of 0.48 V against 0.42 V for 16 um wide devices. Two 16 um fingers at 6 um kept
the lower V_TH and gave 0.8 uVrms less noise than 16/4 um at every corner, but the THD at ss_cold
was -41.08 dBc against -43.31 dBc with 16/4 um (thd bench, cells as at 01e4651 with each size,
schematic). On those cells, where VGB is higher, XK1 has 52 mV at the clamp at ss_cold with 16/4
um mirrors, 65 mV with 32/6 um and 34 mV with the former 8/4 um, so the input cascodes are still
short of 0.1 V there.

The input noise with these changes and the larger attenuators is 23.74, 23.52 and 27.30 uVrms at
tt, ss_cold and ff_hot (noise_split at 1b2e4ea, schematic). The degeneration's noise is now mostly
its thermal noise (about 80 %).
