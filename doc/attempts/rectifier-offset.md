# Rectifier offset: attempts

The plan holds the rectifier's input-referred offset to 3 mV at 3 sigma, because the peak detector reads an offset at its input as level. Every offset at the floating gates is multiplied by the attenuation of about 6 ahead of the pair. The figure is |mean| + 3 sigma of `offset_mv` over 30 mismatch samples at tt (`signoff sim signoff/pumla.toml rect_offset --corner tt --samples 30`, rectifier alone, schematic).

| attempt | change | offset, mV (min to max, sigma) | 3 sigma, mV | kept |
|---|---|---|---|---|
| start | first cut: 10/10 um pair, 2/20 um loads | mean -1.1, sigma 3.45 | 11.5 | |
| 1 | second cut: 20/10 um pair in four (800 um2) at ten times the tail current, 4/20 um loads in strong inversion | -2.93 to 2.58, sigma 1.36 | 4.1 | no |
| 2 | as 1, loads 8/40 um (two 8/20 um in series) | -2.14 to 2.05, sigma 1.07 | 3.2 | no |
| 3 | as 2, pair in six (1200 um2) | -2.30 to 1.94, sigma 1.12 | 3.4 | no |
| 4 | second cut as built: as 2 with 2.7 times the first cut's tail, four-to-one mirrors, and attenuation 4.2 instead of 6.2 | -1.99 to 1.34, mean -0.15, sigma 0.955 | 3.01 | no, withdrawn with the second cut |

The second cut was withdrawn (Output change at ff_hot: attempts), so `circuit/rectifier.spice` is the first cut and its 11.5 mV stands. Attempts 1 to 3 were made on scratch copies of the second cut with its first output mirrors (two 0.3/10 um unit stacks against one 0.3/50 um stack), which do not take part in the input offset.

- The pair of attempt 1 alone accounts for about 0.14 mV at the gate (3.9 mV um over the square root of 800 um2), 0.9 mV at VOUT. The fall from attempt 1 to attempt 2 came from the loads. The larger pair of attempt 3 did not lower the spread, so the remainder is neither the pair nor the loads alone, and with 30 samples the sigma itself is known only to about 13 %.
- More gate area on the pair adds gate capacitance, which must come off the attenuator capacitor to keep G_ED, and tunnelling current into the floating gates at ff_hot.
- Attempt 4 gains about a third from the lower attenuation, which multiplies every offset at the gates by 4.2 instead of 6.2. It missed the plan's 3 mV by 0.01 mV, within the uncertainty of a 30-sample sigma.
