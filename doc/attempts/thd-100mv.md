# THD at 100 mVpk: attempts

The row thd_100mv asks for at most -40 dBc at 100 mVpk and 1 kHz, settled, on the channel with the
extracted VGA core. The VGA core alone has its own row (vga_thd_100mv) on `bench/vga_thd.sp`.

| attempt | change | bench | tt | ss_cold | ff_hot | kept |
|---|---|---|---|---|---|---|
| start | channel with the extracted core (signoff run at 4f590bc) | thd | -41.9 | -37.0 | -33.4 | |
| 1 | Gm1 gate-bias stacks as eight 0.3/75 um elements instead of four 0.3/150 um (development deck, schematic core alone) | vga_thd | | -37.9 to -39.2 | | no |
| 2 | mirror degeneration, half-current stacks and lower VC2 of the noise work (development deck, schematic core alone) | vga_thd | -44.3 to -44.4 | -37.9 to -42.4 | | yes |

What the records show:
- At ff_hot the channel's distortion is second harmonic (-33.3 dBc, third harmonic -48 dBc, thd bench run folder at 4db1b7d). Under the tone, G1P's DC sits 11 mV above G1N's, so the Gm1 doublet works off its centre. The NMOS pseudo-resistor stack on G1P conducts more when G1P swings down than when it swings up, and the stack on G1N, which sees no signal, does not shift. The core alone at ss_cold shows the same rise (vga-core-alone-ss-cold).
- The hold node of the peak detector carries a 1 kHz ripple of 0.16 mV at ff_hot, twice its 2 kHz ripple, so the rectifier's halves are not equal there. Through alpha = 3 this adds about -44 dBc of second harmonic.
- Less attenuation ahead of Gm1 would lower the noise but raise the distortion, and more would do the reverse, so the two rows pull against each other at the input.

Next step, not tried yet: complementary elements in the Gm1 stacks, as Gm2 has, which needs a PMOS gate bias about one V_SG below VGB, and VGB lies only 0.3 V above VSS at ff_hot.
