# Complementary Gm1 gate stacks left mismatch samples without an operating point

Gm1's gate-bias stacks were changed to alternate NMOS elements with PMOS elements gated from a PMOS
replica one V_SG below VGB, as Gm2's stacks are. The gate pumping at ss_cold stopped, and the settled
THD at 100 mVpk there went from -40.2 to -47.8 dBc (thd bench with a 150 ms record, schematic core),
-48.1 dBc in the whole sign-off run on a clone of 80768b7 (extracted core).

At ss_cold, however, about half of the 30 mismatch samples of the gainsteps bench found no operating
point in at least one forced state. Dynamic gmin, true gmin and source stepping failed, and the
transient fallback gave 18 dB steps between 1.6 and 12 dB (`signoff sim signoff/pumla.toml gainsteps
--corner ss_cold --samples 30` on a clone of da48908). The netlist of sample 20 with schematic cells
(development deck, the kit's mismatch libraries with seed 20) failed the same way, and converged in
every state with all-NMOS stacks and with the VGA of 01e4651. PMOS elements two and four times wider
(3 and 6 pA at zero bias) still failed on seed 17. With a replica of W/L 1 instead of 4, GPV sat at
45 mV at ff_hot and the noise bench's operating point at the clamp failed with no mismatch at all.

Fix: the stacks are all-NMOS again. The gate pumping at ss_cold is back (attempt record of
thd_100mv). A complementary stack needs a DC path at its inner nodes that the solver can find in
every sample, which we have not found.
