# Gain-step operating point at ss_cold: release bias stacks and what is left

The gainsteps bench at ss_cold (`signoff sim signoff/pumla.toml gainsteps --corner ss_cold --samples 30 -j 2`, extracted VGA core, commit 69cdcc6) fell back to the transient operating point in three of 30 samples: sample 10 in the 4x state, sample 12 in the 1x state and sample 23 in three of its four states. No sample converged by plain Newton iteration. Every state of every sample needed dynamic gmin stepping.

## Where the iteration stops

We reran the failing states from copies of the run folder with the transient fallback deselected (`optran 1 1 1 0 10u 0` ahead of `op`), so that ngspice ends with "DC solution failed" and prints its last node voltages with the unconverged nodes marked.

- Sample 12 (1x) and sample 10 (4x) both failed source stepping early, at VDD = 0.136 V and 0.065 V. Every marked node was in the peak detector's release bias: vpr and the 16-device NMOS stack below it (q4 to q13), the 12-device release stack (r1 to r8), the floor replica (vgg, gf) and in sample 10 the lift diodes (h1 to h3). These stacks carried 0.14 nA and 12 pA, so their inner nodes sat at gigaohm impedances.
- True gmin stepping ended with NaN on every node in both samples, so it names no node.
- The transient fallback point is not a DC point. In sample 12 it left the rectifier's gate-stack node ra2 at 2.45 V and the servo's hold node VS at 47 mV, against 0.31 V and 0.51 V in the same sample's converged 2x state.

Tests on a single failing state do not show a cause. A 1e10 to 1e15 Ohm resistor from vc to IRECT made sample 12 converge through gmin stepping, and so did a 1e15 Ohm resistor from VS to VCM, which cannot matter physically. Holding vc or m with a source made plain Newton converge in sample 12 (1x), but holding vc in sample 1 (1x) did not. Which samples fail moves with any edit, as in the failure notes channel-operating-point and channel-gainsteps-ss-cold-op, so a change is judged only by the count over all 30 samples.

## Change

The release bias now divides by width instead of by series stacks. The vq copy is two devices like the vq diode (1.1 nA), the vpr diode is 24 release units in parallel, the release device is four units in series, and the floor source XF1 is three units in parallel. The overall ratio from IB_PD to the release current is 1/2592 as before. The change removes 22 inner stack nodes.

With it, the states that had failed stepped the source up to VDD = 0.94 to 0.95 V, where the iteration stopped at the bias block's PRE logic (pb1, ng and pb2). That is where PRE switches as VDD rises, and source stepping cannot cross it.

## What is left

Dynamic and true gmin stepping still fail in a few samples, and these samples move with each edit.

| cell | fallback samples at ss_cold (of 30) |
|---|---|
| commit 69cdcc6, no preset | 10, 12, 23 |
| preset gate on the log node (V_GS = 0 switch), old release bias | 11, 16 |
| the same with the new release bias | 20, 22 |
| new release bias, preset switch 0.15/1 um from an inverter | 12 |
| new release bias, preset switch 0.15/10 um from an inverter (kept) | none (sample 11 at ff_hot in the 8x state) |

The nodes with the weakest DC definition are outside the detector. Under a 1 pS shunt on every node (`option gshunt=1e-12`), the converged 2x point of sample 20 moved most at ATEST (0.23 V), at the VGA's Gm2 gates g2n and g2p (87 mV), at the test mux's switch middle nodes ns (48 to 60 mV) and at the servo's VS and VCF (37 mV). The detector moved by at most 9 mV (m) and 4 mV (vc). With ASEL = 00 the bench's ATEST node is held only by three off T-gates and 2 pF. We propose a defined DC level for ATEST when no source is selected (a long NMOS to VSS enabled by the decoded "none" state), and a look at the Gm2 gate networks, whose only DC path is the pseudo-resistor stacks.

Status: open. Every figure in this note is from the schematic cells with the extracted VGA core, from development copies of signoff run folders.
