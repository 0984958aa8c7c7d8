# Gain step 18 dB at ff_hot: attempts

The row gain_step_18db asks for the forced 8x state within 17 to 19 dB of the forced 1x state, loop
open, at 3 sigma of 30 mismatch samples. At ff_hot the signoff run at 4db1b7d gave 16.93 to 17.32 dB
(extracted VGA core), and a rerun on this branch gave the same (table below). Each doubling is short,
and the shortfall shrinks as the state rises, so an extra current in Gm1's tail was suspected. The
mux_steps block bench had also printed 1.3 nA into IGV at ff_hot with no weight selected.

We probed the channel in its own operating point and found that the forced currents are right and
the VGA's tails are not. The cause lies in the VGA's IG stack (failure note vga-tail-replica-ff-hot),
so nothing in the test mux was changed for this row.

## Where the step is lost

Development deck: the netlist of the gainsteps run folder (`signoff sim signoff/pumla.toml gainsteps
--corner CORNER --samples 0`, extracted VGA core), with 0 V sources in series with both devices of
every switch that touches IGV, with the controller's output, with Gm1's tail cascodes and with the
output devices of Gm1 and Gm2, run by `ngspice -b`. Each forced state gets an operating point and a
1 kHz AC point, as in the bench. Figures are nominal, 8x against 1x, in dB.

| corner | forced current into IGV | Gm1 tails (TA + TB) | Gm1 output current | gain at VOUT |
|---|---|---|---|---|
| tt | 18.05 | 18.01 | 17.83 | 17.88 |
| ss_cold | 18.05 | 18.02 | 17.89 | 18.01 |
| ff_hot | 18.00 | 17.47 | 17.19 | 17.13 |

At ff_hot the tails lose 0.53 dB against 0.04 dB at tt. Gm1's output current per unit of tail
current falls by a further 0.28 dB (0.18 dB at tt), of which the NMOS flip side takes 0.41 dB and
the PMOS side 0.16 dB. These figures come from the same deck.

| ff_hot | 1x | 2x | 4x | 8x |
|---|---|---|---|---|
| selected weight into IGV, nA | 42.52 | 84.79 | 169.34 | 338.29 |
| off switches and XSGN into IGV, nA | 0.044 | -0.008 | -0.037 | -0.091 |
| tails TA + TB, nA | 45.25 | 86.44 | 170.08 | 338.11 |
| tails over I_G | 1.063 | 1.020 | 1.005 | 1.000 |
| IG diode drain (IGM), mV | 55.2 | 77.5 | 103.2 | 132.6 |
| tail drain (TA), mV | 65.1 | 83.4 | 105.9 | 132.3 |
| IGV, mV | 104.3 | 150.2 | 203.0 | 262.6 |
| DUMPF, mV | 107.0 | 104.1 | 97.8 | 81.5 |

The controller's I_G (2.13 uA) flows into DUMPC at 163 mV, and XSGN passes 0.02 nA of it into IGV
at 1x. A lone tail device (4/8 um, ff_hot, V_GS = 55.2 mV) carries 21.29 nA at V_DS = 55.2 mV and
22.62 nA at 65.1 mV, which is the 6.3 % seen in the 1x state (operating point, kit models).

## Attempts

| attempt | change | bench | tt | ss_cold | ff_hot | kept |
|---|---|---|---|---|---|---|
| start | signoff run at 4db1b7d | gainsteps, 30 samples | 17.59 to 18.11 | 17.67 to 18.28 | 16.93 to 17.32 | |
| 0 | rerun on this branch, no circuit change | gainsteps, 30 samples | 17.59 to 18.11 | 17.67 to 18.28 | 16.92 to 17.32 | |
| 0 | the same, nominal | gainsteps, `--samples 0` | 17.88 | 18.01 | 17.13 | |
| 1 | probes into IGV from every branch (development deck above) | forced current, nominal | 18.05 | 18.05 | 18.00 | |
| 2 | second mux in the block bench, into a copy of the VGA's IG stack | mux_steps | 18.05 | 18.05 | 17.99 | yes |
| 3 | tail cascodes and IG replicas four times denser (XMGK1, XMGK2, XTCA, XTCB at 1/4 um) | development deck | | 18.01 | 17.42 | no |
| 4 | IG replicas XMGK1 and XMGK2 1.25 times wider | development deck | | 18.02 | 17.34 | no |
| 5 | wide-swing cascode, XMG gates on IG, cascode gates on VCN | development deck | | 18.05 | 15.74 | no |
| 6 | IG diodes and tails four times denser (XMG1, XMG2, XMTA, XMTB at 1/8 um, XMTS and XMTC alike) | development deck | | 18.02 | 17.48 | no |

Attempts 0 and 2 are `signoff sim signoff/pumla.toml gainsteps --corner CORNER --samples 30 -j 1`
(or `--samples 0`) and `signoff sim signoff/pumla.toml mux_steps --corner CORNER` on this branch. Attempts 3 to 6 are
nominal 8x against 1x from the development deck with the extracted VGA netlist edited in place, so
they are trials of a VGA change and not kept in any file. Attempt 2 prints the new figures
stack_step18_db and friends next to the old ones, which stay as they were (17.82 dB at ff_hot into
the single diode).

What the records show:
- The forced currents are within 0.06 dB of 20 log 8 (18.06 dB) at every corner, and every off switch
  together with XSGN puts less than 0.1 nA into IGV in any forced state. The 1.3 nA of the block
  bench appears only with no weight selected, when IGV falls to 0 V, and the bench's single-diode
  load also let IGV sit 73 mV below DUMPF in the 1x state at ff_hot (failure note mux-steps-load).
- At ff_hot the IG diodes run at V_GS = 55 mV in the 1x state, under 2 U_T. The replicas above them
  then run unsaturated at V_DS = 49 mV and need more V_GS than the saturated tail cascodes, so the
  tails' drains sit 10 mV above the diodes' and copy 6.3 % high. At 8x the stack runs at 133 mV and
  the difference is gone.
- Denser replicas and cascodes (3) or denser diodes and tails (6) recover 0.3 to 0.35 dB at ff_hot,
  but Gm1's tail node S1A is only 0.26 V above ground at 8x, so the cascodes leave saturation. In
  normal mode near the clamp (2.1 uA) the tails then carry 0.94 (3) and 0.91 (6) of I_G against
  0.97 today, so the clamp gain falls by 0.1 and 0.4 dB.
- A wider replica (4) moves the offset without flattening it, so 8x copies 1 % low.
- The wide-swing arrangement (5) holds the tails within 0.6 % at ss_cold from 1x to the clamp, but
  at ff_hot VCN (0.26 V) puts the cascodes' sources far above the 55 mV the IG diode gives, so the
  tails run at 0.19 V against the diode's 0.05 V. A trial with an ideal 0.40 V source on the cascode gates did the same (15.42 dB).

- Attempt 6 also lifts the IG node near the clamp (normal mode, no input) from 0.47 to 0.63 V at
  ff_hot and from 0.65 to 0.78 V at ss_cold, past the 0.65 V named in the VGA notes (open items).

Attempts 3 and 6 would likely hold the row at 3 sigma (nominal 17.42 and 17.48 dB against a sigma
of 0.066 dB, no mismatch run made), but both cost gain at the clamp, and 6 lifts IG past its
ceiling, so neither is a fix as it stands. The change we propose for the VGA is to run
the IG diodes and tails at a V_GS of at least 3 U_T in the 1x state at ff_hot, as the detector's
mirrors already do (failure note det-pd-ff-hot-mirrors), and to lift Gm1's gate bias VGB with them
so that the tail cascodes keep about 0.1 V of V_DS at the clamp. The IG node's ceiling at ss_cold
then has to be settled between the VGA and the controller's output. Removing the tail error alone
would put the nominal ff_hot step near 17.6 dB, and with the present sigma of 0.066 dB the row would
hold at 3 sigma.

## Second cut of the VGA

The 1x copy error comes from the replica, not from the diodes' own V_GS. A diode-connected replica is
saturated only above about 4 U_T of V_DS, and at 1x at ff_hot XMGK1 and XMGK2 ran at 49 mV. The tail
cascodes, with 0.26 V across them, then needed less V_GS than the replica, and the tails' drains sat
10 mV above the diodes'. The second cut makes the replica and the tail cascodes a quarter of a
diode's W/L (2/16 um), so the replica runs at 110 mV there and the tails' drains follow IGM to
3.6 mV. VGB and its copy NC1 are lifted by a longer XMB1 and XNC1 (0.3/40 um), which adds 55, 41 and
75 mV at tt, ss_cold and ff_hot, so Gm1's tail cascodes keep 0.1 V at 8x and more of it near the clamp.

Development deck: the channel netlist of the gainsteps bench at each corner with the schematic cells
and 0 V probes in series with XMTA and XMG1, an operating point and a 1 kHz AC point in the forced 1x
and 8x states and in normal mode with no input (the clamp). Noise is the noise bench on the
schematic core (`signoff sim signoff/pumla.toml noise --corner CORNER` with the vga cell's layout key
removed). Figures are nominal. The 1x copy is the tails' current over I_G.

| attempt | change | 18 dB step tt / ss_cold / ff_hot | 1x copy at ff_hot | clamp gain tt / ss_cold / ff_hot | IG at the clamp, ss_cold | input noise tt / ss_cold / ff_hot | kept |
|---|---|---|---|---|---|---|---|
| start | first cut | 17.77 / 17.99 / 17.11 | 1.063 | 33.35 / 33.41 / 30.91 | 0.647 V | 33.4 / 29.8 / 45.2 | |
| 7 | replica and tail cascodes 1/8 um | 17.78 / 17.99 / 17.47 | 1.019 | 33.22 / 33.37 / 30.52 | 0.787 V | | no |
| 8 | 7 with VGB lifted (XMB1 and XNC1 0.3/50 um) | 17.78 / 17.99 / 17.41 | 1.028 | 33.36 / 33.05 / 31.15 | 0.787 V | | no |
| 9 | replica and tail cascodes 2/16 um, VGB lifted (0.3/30 um) | 17.78 / 18.00 / 17.45 | 1.023 | 33.31 / 33.29 / 30.94 | 0.764 V | | no |
| 10 | IG diodes and tails four times denser (1/8 um) as proposed above, replica 4/4 um, VGB lifted (0.3/40 um) | 17.74 / 17.99 / 17.49 | 1.014 | 33.38 / 33.92 / 30.83 | 0.779 V | 34.6 / 31.4 / 45.2 | no |
| 11 | 10 with VGB lifted further (0.3/60 um) | 17.74 / 17.98 / 17.48 | 1.015 | 33.44 / 33.70 / 30.96 | 0.779 V | 34.4 / 31.7 / 44.7 | no |
| 12 | IG diodes and tails two times wider (8/4 um), replica 1/8 um | | 1.065 | 32.69 / 32.14 / 30.59 | 0.718 V | | no |
| 13 | replica and tail cascodes 2/16 um, VGB lifted (0.3/60 um) | 17.78 / 18.00 / 17.41 | 1.028 | 33.39 / 32.92 / 31.20 | 0.764 V | 33.1 / 30.4 / 43.2 | no |
| 14 | replica and tail cascodes 2/16 um, VGB lifted (0.3/40 um) | 17.78 / 18.00 / 17.43 | 1.025 | 33.34 / 33.18 / 31.07 | 0.764 V | 33.3 / 30.1 / 43.7 | yes |

What the records show:
- Denser IG diodes and tails (10, 11), the change proposed in the first cut, give the same step as a
  saturated replica but add 1.1 to 1.9 uVrms of input noise at tt and ss_cold. The tails' flicker
  noise splits 4:1 between the doublet's halves, so it reaches the output, and a quarter of the gate
  area gives it four times the power.
- Wider diodes (12) put the 1x state at 21 mV of V_DS, where 2 mV between the tails' and the diodes'
  drains is already 6 % of current.
- The tails still run below their diodes' V_DS near the clamp (0.97 of I_G at ff_hot, 0.976 at
  ss_cold). Lifting VGB further squeezes Gm1's input cascodes at ss_cold, where VDD is 1.08 V and the
  PMOS mirrors take 0.58 V, and costs clamp gain there (13).
- The IG node reaches 0.76 V at the clamp at ss_cold, above the 0.65 V that the first cut's notes named.
  In normal mode the controller's output device then keeps 0.27 V of V_SD, and the clamp current
  moved by 0.7 % (1526 to 1515 nA). The forced states reach 0.53 V at 8x.

With attempt 14 on the extracted core, `signoff sim signoff/pumla.toml gainsteps --corner CORNER --samples 30 -j 3`
gives 17.15 to 17.77 dB at ff_hot and 17.48 to 18.24 dB at tt at 3 sigma, both met. The spread is
wider than the first cut's in the CI run (sigma 0.10 against 0.067 dB at ff_hot, 0.13 against 0.087 dB
at tt). The change is not in the design. Twelve schematic samples at tt with the same seeds (development
deck above with the kit's mismatch libraries) give the same 18 dB step in the first and the second cut
within 0.01 dB for every seed, and a spread of 17.52 to 18.05 dB in both. The extracted netlist lists
its devices in a new order, so every seed draws new values, and 30 samples estimate sigma only to
about 13 %. The tails' copy varies by less than 0.12 dB between 1x and 8x in those samples, so most
of the spread lies in Gm1's output current per unit of tail current.

In the whole sign-off run of the second cut (clone of c17066a, extracted core) the row reads 17.54 to
18.29 dB at tt and 17.28 to 17.92 dB at ff_hot at 3 sigma, both met. At ss_cold two of the 30 samples
(12 and 23) find no operating point in the forced states and read 31 and 48 dB from the transient
fallback, so the row stands pending there (failure note channel-gainsteps-ss-cold-op). The first
cut's cells show two such samples at ss_cold on the schematic as well.
