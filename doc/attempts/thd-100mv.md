# THD at 100 mVpk: attempts

The row thd_100mv asks for at most -40 dBc at 100 mVpk and 1 kHz, settled, on the channel with the
extracted VGA core. The VGA core alone has its own row (vga_thd_100mv) on `bench/vga_thd.sp`.

| attempt | change | bench | tt | ss_cold | ff_hot | kept |
|---|---|---|---|---|---|---|
| start | channel with the extracted core (signoff run at 4f590bc) | thd | -41.9 | -37.0 | -33.4 | |
| 1 | Gm1 gate-bias stacks as eight 0.3/75 um elements instead of four 0.3/150 um (development deck, schematic core alone) | vga_thd | | -37.9 to -39.2 | | no |
| 2 | mirror degeneration, half-current stacks and lower VC2 of the noise work (development deck, schematic core alone) | vga_thd | -44.3 to -44.4 | -37.9 to -42.4 | | yes |
| 3 | Gm2's feedback stacks and the servo's two low-pass stacks as parallel NMOS and PMOS elements (0.3/120 um), six and five places, same resistance (development deck, channel, extracted core) | thd | | | -23.5 | no |

What the records show:
- At ff_hot the output's DC sits 33 mV below VCM under the tone, against 4 mV without it (channel deck at ff_hot, extracted core, 100 mVpk and 1 uVpk). Gm2's feedback stack on G2N and the servo's low-pass stack each rectify about 30 mV of the 89 mVpk output, although their NMOS and PMOS elements alternate. Our estimate of the cause, not shown by a separate run, is that their 30 um elements form an RC line with a time constant near 0.7 ms, so the elements next to VOUT carry most of the swing and the alternation no longer balances their conduction.
- The distortion does not come from any one block. In development decks of the channel at ff_hot (extracted core), taking the servo's output off VOUT moved the second harmonic from -33.3 to -37.2 dBc, and linear 8 and 4 GOhm resistors in place of Gm2's and the servo's stacks moved it to -38.8 dBc. Holding G1N 11.2 mV higher, so that Gm1's two gates sit at the same DC, left it at -33.4 dBc, and decoupling the rectifier's load or filtering I_G did not move it either. Even linear stacks, which are not buildable at these resistances, leave the row 1.2 dB short at ff_hot.
- In attempt 3 the parallel elements carry four times the gate area. Their gate current pulled the replica gates GCD and GPD by 2.7 mV at 1 kHz, which modulated every element, and the output fell to 78 mVpk with -23.7 dBc of second harmonic.
- At ff_hot the channel's distortion is second harmonic (-33.3 dBc, third harmonic -48 dBc, thd bench run folder at 4db1b7d). Under the tone, G1P's DC sits 11 mV above G1N's, so the Gm1 doublet works off its centre. The NMOS pseudo-resistor stack on G1P conducts more when G1P swings down than when it swings up, and the stack on G1N, which sees no signal, does not shift. The core alone at ss_cold shows the same rise (vga-core-alone-ss-cold).
- The hold node of the peak detector carries a 1 kHz ripple of 0.16 mV at ff_hot, twice its 2 kHz ripple, so the rectifier's halves are not equal there. Through alpha = 3 this adds about -44 dBc of second harmonic.
- Less attenuation ahead of Gm1 would lower the noise but raise the distortion, and more would do the reverse, so the two rows pull against each other at the input.

Three attempts are recorded. The row stays pending with its best figures, -39.70 dBc at ss_cold and -33.07 dBc at ff_hot (signoff run at 4db1b7d). Complementary elements in the Gm1 stacks were not tried, because they need a PMOS gate bias about one V_SG below VGB and VGB lies only 0.3 V above VSS at ff_hot. The measurements above also show that Gm1's gate offset is not what sets the figure at ff_hot.

## Decomposition and fourth attempt

The decomposition of the channel step by step, its probes and the change are in the note "THD at 100 mVpk: decomposition and fix". The fourth attempt returns Gm2's feedback-side gate stack to the servo's low-pass node and lifts Gm1's input-pair drains. On the schematic core of e3d9d25 the thd bench gives -42.50 dBc at ff_hot (-32.19 without the change), and 160 ms records give -43.49 dBc at tt (-40.88 without) and -38.94 dBc at ss_cold (-41.12 without) once the loop has settled. The row therefore misses -40 dBc at ss_cold, where Gm1's gate pumping sets the second harmonic once the G2N stack no longer cancels part of it.

## Fifth attempt: complementary Gm1 stacks

Each Gm1 gate-bias stack now alternates NMOS elements, gated from the replica above VGB, with PMOS
elements gated from a PMOS replica one V_SG below VGB, as Gm2's stacks already do. The first cut
ruled this out because VGB sat only 0.29 V above VSS at ff_hot. With VGB lifted for the tail
cascodes, a PMOS replica of W/L 4 at 3 nA puts GPV about 0.1 V above VSS there. A replica of W/L 1
put it at 45 mV, where its NMOS sink left saturation and the channel's operating point at the clamp
did not converge at ff_hot (noise bench, source stepping failed).

The thd bench was changed with it: the tone fades in over 10 ms, the record runs to 150 ms, and the
post fails when the fundamental moves by more than 0.1 dB between the last two windows of 10 cycles.

| change | tt | ss_cold | ff_hot | core | run |
|---|---|---|---|---|---|
| fourth attempt, 150 ms thd bench | | -40.16 | | schematic | `signoff sim signoff/pumla.toml thd --corner ss_cold --schematic` |
| fifth attempt, PMOS replica W/L 1 | -47.87 | -47.19 | -43.73 | schematic | same, three corners |
| fifth attempt, PMOS replica W/L 4 (kept) | -48.77 | -47.76 | -43.12 | schematic | same, three corners |

The row is met at every corner on the schematic with the fifth attempt. ff_hot stays short of the
-46 dBc stretch row. There the next contributors named by the decomposition are the ripple on I_G
from the rectifier's gate pumping and the ripple on the servo's low-pass node into G4.

Both the fourth and the fifth attempt were withdrawn after the whole sign-off run on a clone of
80768b7 (extracted core, -48.7, -48.1 and -42.9 dBc at tt, ss_cold and ff_hot with both in place),
because each left mismatch samples of the gainsteps bench at ss_cold without an operating point
(failure notes vga-gm2-dc-return-withdrawn and vga-gm1-complementary-stack-op). What stays is the
14 um input cascode diode of the fourth attempt and the settled thd bench. The row stays pending at
ff_hot with the figure of the closing run in the README.
