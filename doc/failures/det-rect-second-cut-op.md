# Channel operating point lost with the larger G_ED

With ten times G_ED inside the rectifier (480 nA tail, ten-to-one output mirrors) the channel's `.op` fell back to the transient operating point at tt and ss_cold, while the same cell alone converged at every corner. The law bench then started from a point with the rectifier's gates 0.2 V off their bias, and at ss_cold its first level had not settled by 60 ms (law bench at three corners, extracted VGA core, ff_hot converged).

What we measured, on the law deck's operating point at ss_cold with the rectifier swapped (development decks, extracted core):

- Which variants converge looks random. Four times G_ED with four-to-one mirrors converged at every corner, and so did the same with 1/6 um and 2/1.5 um followers. Five, six or eight times, a 5 nA amplifier tail, doubled floating diodes, thinner followers or longer PMOS mirrors each failed at ss_cold, and ten times with a stronger amplifier converged at tt but not at ss_cold. A fixed IRECT in place of the rectifier's output, or VCM in place of its input, did not make the failing cells converge.
- Dynamic gmin stepping stalls at a diagonal gmin of 8.1e-12 S and cannot take the last step. With every node shunted by 100 GOhm (`.option rshunt=1e11`) the point converges, but to a different state: the twelve-device release stack of the peak detector collapses to 7 mV, vc falls from 0.64 to 0.28 V, and the servo's hold nodes VS and VCF sit at 0.03 V instead of 0.51 V.
- Solver options (device gmin 1e-13 and 1e-14, KLU, pivrel, pivtol, a `.nodeset` of the rectifier's gates) did not help.

Cause, as far as we have it: the channel has nodes that carry a few picoamperes through saturated devices, the release stack and the servo's hold nodes among them, so the solution moves a long way as the last 1e-11 S of gmin is removed, and whether Newton makes that step depends on details anywhere in the matrix. The rectifier's changes only move the dice.

The law deck converged again with four tail units, but the forced states did not. On attempt 11 of the output-change record (four units, attenuation 4.2) the stability bench at ss_cold fell back in two of its seven operating points and the gainsteps bench at ss_cold in 20 of 30 samples (first cut: 3). The stability deck at ss_cold with the tail alone changed converged at one unit and fell back at two, three and four, so the failure follows the tail current, not chance alone.

Fix: open. The second cut was withdrawn and the rectifier is the first cut again. A next cut needs the signal-to-idle ratio without a larger tail, for example a lower standing current in the followers, or the cause of the stall found in the blocks whose nodes carry picoamperes.
