# Channel power-up: transient stops at PRE release, gain lost after start

A power-up transient of the whole channel (VDD from 0 to 1.2 V in 10 us or 10 ms, 1 kHz tone from 10 kOhm, 1 pF load, tt, schematic) shows three faults.

- With `method=gear` the run stops with "timestep too small" (step 1e-17 s, node vin) at the moment PRE falls, at 7.16 ms on the 10 ms ramp. `method=trap` gets through at 10 mVpk but stops at the same point at 100 mVpk. Tighter abstol and chgtol also get through, but take 3.6 minutes for 25 ms.
- After PRE falls, VOUT runs to about 1.15 V and stays there, because the servo does not hold the output DC without the bench-side aid that the block benches carried.
- With that aid as a diagnostic only, the gain at 1 mVpk still falls for 30 ms after start. The peak detector's hold node has no precharge, so power-up leaves it reading a large iED, and the 100 ms release holds the gain down.

Fix: open. The servo must hold VOUT at VCM on its own. The peak detector needs a PRE input that sets its hold node to the no-signal state, which is a port change on that block and on the channel top.

## Status after the channel bring-up

Gm2 now holds VOUT's DC and the servo is proportional, so VOUT no longer depends on a slow integrator after PRE falls. The detector still has no preset (det-pd-preset). The power-up bench has not been run on the new circuit in this note; its figures stand in the pending list.

## Run on the present cells

`signoff sim signoff/pumla.toml channel_startup --corner tt` (schematic, 1 mVpk, 90 ms) printed channel_settle_fast_ms = 71 and channel_settle_slow_ms = 75, and neither figure is a settled channel. After the 10 us ramp VOUT sits at 1.14 V with about 1 mV of tone for the whole record: the channel latches at the upper rail. After the 10 ms ramp VOUT's DC is at VCM from 20 ms on, but the tone grows only at the release rate (3.9 mVpk at 20 ms, 27 mVpk at 85 ms), because power-up leaves the detector's hold node at a large iED and there is no preset. Both stay open.

## Run with the detector preset

The peak detector now has a PRE input (det-pd-preset), and the power-up deck prints PRE's fall, the time from PRE's fall after which the 1 ms mean of VOUT - VCM stays within 40 mV, and the amplitude and offset of the last 10 ms. The record is 60 ms. Each row below is from `signoff sim signoff/pumla.toml channel_startup --corner X` (ff_hot with `--out build/signoff/cs_ff`), extracted VGA core, schematic elsewhere. channel_settle is measured from the start of the ramp, against the mean of the last 10 cycles. The law bench gives 26.4, 23.6 and 20.1 mVpk at 1 mVpk for the three corners.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| PRE falls, 10 us ramp, ms (pre_fall_fast_ms) | 0.011 | 0.014 | 0.009 |
| PRE falls, 10 ms ramp, ms (pre_fall_slow_ms) | 7.17 | 8.76 | 5.88 |
| VOUT within 40 mV of VCM after PRE falls, 10 us / 10 ms ramp, ms | 0 / 5 | 5 / 0 | 4 / 7 |
| end amplitude, 10 us / 10 ms ramp, mVpk | 26.6 / 25.5 | 24.5 / 23.3 | 16.6 / 2.6 |
| end offset, 10 us / 10 ms ramp, mV | -5.6 / -4.7 | -7.4 / -7.1 | -1.2 / -6.2 |
| channel_settle, 10 us / 10 ms ramp, ms | 11 / 45 | 18 / 22 | 48 / 50 |

The latch at 1.14 V did not appear at any corner. Its cause is in the note on PRE falling before VCM: the early release together with a servo that compared VS with VCM itself. The servo's own reference low-pass removed the second part before this run.

VOUT's DC meets the 40 mV within 10 ms of PRE's fall at every corner and on both ramps. The output level does not settle everywhere:
- tt, 10 ms ramp: the envelope dips to 15.3 mVpk at 18 ms and climbs at the release rate, 25.0 mVpk at 57 ms. The 45 ms figure is against an end level that is still rising.
- ff_hot, both ramps: the gain collapses after PRE falls (0.75 mVpk at 15 ms on the slow ramp) and recovers at the release rate, so neither channel is settled at 60 ms and both settle figures only mark the end of the record.
- ss_cold settles on both ramps, within 0.3 dB of the law bench.

## Why the level dips after PRE falls

PRE releases the AC-coupled inputs while a tone is present, and they store its value at that instant. After the slow ramp at tt, VIN was 0.88 mV when PRE fell at 7.17 ms, and Gm1's gates then held -0.28 to -0.35 mV of difference for about 5 ms (A1 = 0.43), which put VOUT's mean 41 to 59 mV below VCM (development deck, one channel, extracted VGA core). The rectifier is coupled with a 0.55 Hz corner, so it reads that excursion as level, the detector attacks too far, and the release brings the gain back.

At ff_hot the slow ramp releases PRE at VDD = 0.78 V, where VOUT is still 65 mV above VCM. G2N, which tracks VOUT while PRE is high, keeps that 63 mV against G2P once PRE falls, and Gm2 then pulls VOUT's mean down to 0.24 V (0.34 V with the detector of the earlier commit, without a preset). The rectifier gates held up to -32 mV of difference, and the gain node IGV fell from 0.48 V to 0.11 V within 8 ms. The same development deck with the earlier peak detector (no preset) collapses the same way, so the preset is not its cause. The preset starts vc from the rectifier's idle level, which at ff_hot is only a few decibels below regulation, and that makes the collapse somewhat deeper (vc 0.49 V instead of 0.65 V at PRE's fall).

Fix: open. The detector now starts from its no-signal state. The dip comes from what the VGA and the rectifier hold when PRE falls with a tone present, and at ff_hot from a PRE that falls before the VGA holds VOUT at VCM on the slow ramp. After the 10 us ramp at ff_hot the collapse comes from PRE falling before VCM, which releases Gm2's gates near VSS (note bias-pre-before-vcm).

## PRE held until VCM is ready (not landed)

A bias cell in which PRE is the NAND of SU, Q and a delayed "VCM ready" signal was built on a scratch copy: an unloaded copy of the VCM string with a tap half a segment lower, a comparator of VCM against that tap, a boost of four reference units that charges VCM while the comparator is low, and a release timer of about 3 nA into 9.4 pF (about 2 ms at ss_cold) that waits for the VGA's gate bias. The power-up deck became one channel with each ramp in its own run (38 and 45 ms records). Figures from `signoff sim signoff/pumla.toml channel_startup --corner X` on that copy, extracted VGA core, fast ramp / slow ramp, times after PRE's fall:

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| PRE falls, ms | 1.24 / 7.17 | 1.98 / 8.76 | 0.93 / 5.87 |
| VCM below its settled value at PRE's fall, mV | 2.9 / 28.4 | 2.0 / 12.2 | 2.9 / 49.2 |
| VOUT mean within 40 mV of VCM, ms | 2.0 / 5.7 | 0 / 0 | 0 / 4.7 |
| envelope within 1 dB, ms | 24 / 26 | 21 / 15 | 6 / 29 |
| envelope drift over the last 10 cycles, dB | 0.50 / 0.58 | 0.39 / 0.03 | 0.01 / 0.68 |
| bench run time, min (machine shared) | 12.2 | 12.6 | 6.4 |

On the fast ramp PRE now fell with VCM within 3 mV of its settled value at every corner, and VOUT's DC met 40 mV within 6 ms everywhere. In four of the six cases the gain sat at the clamp for 9 to 14 ms, dipped 2 to 3 dB below its final level and climbed back at the release rate, so the envelope had not settled at the end of the record. On the slow ramp PRE still fell with VCM 28 to 49 mV low at tt and ff_hot. The cell was not landed: the gainsteps bench at ss_cold over 30 samples fell back to the transient operating point in 15 states of 11 samples, against 5 states of 3 samples with the bias cell as it is, and a fallback then left the channel precharged, because the transient point ends before the timer runs out. The power-up deck also took 6 to 13 minutes a corner, too long for CI. `circuit/bias.spice` and `bench/channel_startup.sp` are unchanged.
