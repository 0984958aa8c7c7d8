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
