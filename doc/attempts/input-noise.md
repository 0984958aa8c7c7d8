# Input noise: attempts

The row input_noise asks for at most 30 uVrms from 100 Hz to 8 kHz at the clamp gain, extracted.
Each attempt below was run with the noise bench (`bench/noise.sp`); development decks are copies of
a signoff run folder with one change.

| attempt | change | tt | ss_cold | ff_hot | kept |
|---|---|---|---|---|---|
| start | first cut, schematic (signoff run at b8a5515) | 91 | no DC point | 158 | |
| 1 | Gm2's coupling capacitor returned to VSS instead of VCM (development deck, schematic) | 88 | | | no |
| 2 | servo G4 reference through its own low-pass (4f590bc, extracted VGA core) | 53.6 | | | yes |
| 3 | Gm1 mirror degeneration, stack replica W/L 10, VC2 lowered (extracted VGA core, clean export of 4f590bc with the new VGA) | 35.5 | 32.5 | 47.4 | yes |

Degeneration by rppd (75 kOhm PMOS, 100 kOhm NMOS) gave 31.8, 28.7 and 43.5 uVrms on the
schematic, but it took the input cascode to 12 mV of V_DS at the clamp at ss_cold unless VC2 was
lowered, and it would add six resistors with their own layout rules. Triode MOS of about the same
resistance gave 33.4, 29.8 and 45.2 uVrms on the schematic and were kept.

What is left: at ff_hot the clamp gain is 29.3 dB against 32.9 dB at tt (noise bench, schematic), so
the same output noise refers to a larger input. The Gm1 doublet passes only about a third of its
tail's gm, and the mirrors carry the whole tail, so the noise at the clamp is set by the
architecture's gm efficiency. A lower noise needs a higher clamp gain or a Gm1 with better gm per
current, which the input linearity (thd_100mv) pulls against.
