# Noise split at the clamp gain

The noise_split bench (`bench/noise_split.sp`) runs the noise bench's `.noise` at the clamp gain with
ngspice's per-device summary and also prints the clamp gain, VOUT over VIN at 1 kHz. ngspice writes
every source's output-referred rms over 100 Hz to 8 kHz into `contrib.txt` in the run folder, and the
squares of the per-device totals add up to onoise_total squared. `tools/noise_table.py` groups the
devices by network and prints each network's share of the output noise power. An extracted VGA
device takes the name of the schematic device with the same terminals, and the script warns when
the devices do not add up to the total within 1 %.

```
signoff sim signoff/pumla.toml noise_split --corner tt,ss_cold,ff_hot -j 2 --out build/runs/split
python3 tools/noise_table.py build/runs/split/spec/noise_split/{tt,ss_cold,ff_hot}
```

`make noise-split` runs the same two steps. `--schematic` was added for the schematic runs below.

## Networks

| network | devices |
|---|---|
| Gm1 inputs | XM1A, XM2A, XM1B, XM2B |
| Gm1 tails and I_G diodes | XMTA, XMTB, XTCA, XTCB, XMG1, XMG2, XMGK1, XMGK2 |
| Gm1 mirrors and cascodes | XP1*, XP2*, XN1*, XK1, XK2 and their cascode bias |
| Mirror degeneration | XRD1 to XRD4, XRE1, XRE2 |
| Gm1 gate-bias stacks and VGB | XR1P*, XR1N*, XS1P, XS1N, XNPR, XMB1, XMB0 |
| Gm2 | Gm2's doublet, tail, mirrors, stacks and their replicas |
| Servo G4 and mirrors | the servo's bias, tail, doublet, mirrors and degeneration, and XMTS, XMBS, XMSD, XMSO in the VGA |
| Servo low-pass | the two servo stacks and their precharge switches |
| Bias block, rectifier | every device of the block |
| Controller and test mux (I_G) | every device of the two blocks |

## Before the change

Cells as at 6bf7384, noise_split bench as at 52263f5. Shares are of the output noise power.

| network | tt | ss_cold | ff_hot | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| core | extracted | extracted | extracted | schematic | schematic | schematic |
| Gm1 inputs | 13.0 % | 12.7 % | 11.6 % | 14.2 % | 14.6 % | 12.1 % |
| Gm1 tails and I_G diodes | 7.5 % | 8.9 % | 5.0 % | 8.1 % | 10.2 % | 5.2 % |
| Gm1 mirrors and cascodes | 15.3 % | 16.2 % | 12.2 % | 16.8 % | 18.9 % | 12.4 % |
| Mirror degeneration | 24.5 % | 23.9 % | 23.6 % | 26.3 % | 27.1 % | 24.0 % |
| Gm1 gate-bias stacks and VGB | 20.3 % | 17.8 % | 23.4 % | 13.6 % | 11.0 % | 21.1 % |
| Gm2 | 2.2 % | 2.0 % | 3.2 % | 2.4 % | 2.2 % | 3.4 % |
| Servo G4 and mirrors | 15.5 % | 12.6 % | 18.4 % | 16.8 % | 14.2 % | 18.9 % |
| Servo low-pass | 0.2 % | 0.0 % | 0.6 % | 0.2 % | 0.1 % | 0.6 % |
| Bias block | 1.4 % | 2.1 % | 2.0 % | 1.4 % | 1.4 % | 2.2 % |
| Rectifier | 0.0 % | 0.0 % | 0.0 % | 0.0 % | 0.0 % | 0.0 % |
| Controller and test mux (I_G) | 0.1 % | 3.6 % | 0.0 % | 0.1 % | 0.2 % | 0.0 % |
| Others | 0.1 % | 0.1 % | 0.1 % | 0.1 % | 0.1 % | 0.1 % |
| stacks, degeneration and servo | 60.4 % | 54.3 % | 66.0 % | 56.9 % | 52.3 % | 64.6 % |
| clamp gain at 1 kHz (dB) | 32.62 | 31.72 | 30.73 | 33.35 | 33.41 | 30.91 |
| output noise (uVrms) | 1399 | 1199 | 1323 | 1434 | 1330 | 1305 |
| input-referred noise (uVrms) | 35.46 | 32.50 | 47.36 | 33.45 | 29.82 | 45.16 |

Flicker was most of the noise of the mirror degeneration (75 % of each XRD), of Gm1's PMOS mirrors
(87 %), of Gm1's tails (84 %) and of G4's PMOS mirrors (74 %). The stack elements' noise was channel
thermal noise (93 % or more), and the largest share came from the element next to the gate.

## After the change

Cells as at 1b2e4ea, which also hold the tail cascodes and the higher VGB of 01e4651, schematic VGA.
The same bench on the cells as at 01e4651 reads 33.29, 30.13 and 43.69 uVrms, with 56.7, 52.4 and
63.7 % in the stacks, the degeneration and the servo.

| network | tt | ss_cold | ff_hot |
|---|---|---|---|
| Gm1 inputs | 24.0 % | 23.6 % | 21.2 % |
| Gm1 tails and I_G diodes | 16.1 % | 17.4 % | 11.4 % |
| Gm1 mirrors and cascodes | 16.5 % | 16.7 % | 14.1 % |
| Mirror degeneration | 20.0 % | 19.8 % | 20.8 % |
| Gm1 gate-bias stacks and VGB | 3.0 % | 2.0 % | 5.1 % |
| Gm2 | 4.8 % | 3.9 % | 7.7 % |
| Servo G4 and mirrors | 10.1 % | 8.6 % | 12.2 % |
| Servo low-pass | 0.3 % | 0.1 % | 1.1 % |
| Bias block | 3.2 % | 3.1 % | 5.6 % |
| Rectifier | 0.0 % | 0.0 % | 0.0 % |
| Controller and test mux (I_G) | 1.7 % | 4.5 % | 0.6 % |
| Others | 0.2 % | 0.2 % | 0.3 % |
| stacks, degeneration and servo | 33.4 % | 30.5 % | 39.2 % |
| clamp gain at 1 kHz (dB) | 33.34 | 33.28 | 31.17 |
| output noise (uVrms) | 1017 | 1008 | 870 |
| input-referred noise (uVrms) | 23.74 | 23.52 | 27.30 |

The extracted core of 6bf7384 read 6 %, 9 % and 5 % above its schematic at tt, ss_cold and ff_hot,
so about 25.2, 25.6 and 28.7 uVrms are expected once the core is redrawn.

The stacks' share fell with three times the capacitance at Gm1's gates at the same attenuation. Their
noise is thermal noise of RC lines, not shot noise of the gate current, as the failure note "Gm1
gate-bias stack noise did not follow its length" shows.

The three networks that carry no signal of their own are still above a third of the output noise
power at ff_hot and at it at tt. The mirror degeneration is now most of that. Its noise is the
triode devices' thermal noise, which for a drop V_R across them is about 2qI times 2UT/V_R at the
mirror output, so it falls only with a larger drop. With 0.1 V across the triodes, the input
cascodes XK1 and XK2 keep only 52 mV at the clamp at ss_cold. G4 still passes its mirrors' noise to VOUT at the clamp, 10 to 12 % of
the output noise power, because its tail grows with I_G. Gm1's inputs and tails are now the largest
parts of the total.

## Second cut, extracted

Cells as at the commit that added the complementary Gm1 stacks, VGA core drawn again and extracted
(`make noise-split`).

| network | tt | ss_cold | ff_hot |
|---|---|---|---|
| Gm1 inputs | 23.9 % | 20.5 % | 21.9 % |
| Gm1 tails and I_G diodes | 16.5 % | 15.4 % | 11.0 % |
| Gm1 mirrors and cascodes | 16.9 % | 15.1 % | 15.1 % |
| Mirror degeneration | 20.0 % | 17.9 % | 20.3 % |
| Gm1 gate-bias stacks and VGB | 2.0 % | 0.8 % | 5.1 % |
| Gm2 | 4.7 % | 3.6 % | 7.6 % |
| Servo G4 and mirrors | 10.0 % | 7.8 % | 12.0 % |
| Servo low-pass | 0.4 % | 0.1 % | 1.4 % |
| Bias block | 3.2 % | 4.8 % | 4.6 % |
| Rectifier | 0.0 % | 0.0 % | 0.0 % |
| Controller and test mux (I_G) | 2.2 % | 14.0 % | 0.7 % |
| Others | 0.2 % | 0.2 % | 0.3 % |
| stacks, degeneration and servo together | 32.4 % | 26.6 % | 38.8 % |
| clamp gain at 1 kHz (dB) | 32.53 | 31.55 | 30.96 |
| output noise (uVrms) | 956 | 899 | 882 |
| input-referred noise (uVrms) | 23.89 | 25.44 | 26.81 |

The row input_noise is met at every corner on the extracted core. The budget of a third for the
stacks, the degeneration and the servo is met at tt and ss_cold and missed at ff_hot (38.8 %), where
the degeneration and G4 are most of it. At ss_cold the controller and test mux give 14 % against
4.5 % on the schematic of the first table above. The IG node sits at 0.76 V there, and we have not
yet split that share between the controller's output device and the test mux's switch.

## Clamp gain

The clamp gain at ff_hot is 2.2 to 2.4 dB below tt's (schematic, cells as at 6bf7384 and 1b2e4ea). I_G at the clamp is 13 % above tt's
there, but Gm2's tail is 52 % above, because IREF2 rises with the reference and Gm2's tail mirror
(XMRA against XMR1) copies 1.32 times at ff_hot against 1.17 at tt. Note that the input-referred
noise of Gm1's own networks does not depend on Gm2, because it is Gm1's output noise current over
Gm1's transconductance. Only Gm2's and G4's shares fall with a higher gain at the same I_G.
