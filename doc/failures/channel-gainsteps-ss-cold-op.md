# Gain-step samples at ss_cold without an operating point

In the forced states at ss_cold, two of the 30 mismatch samples of the gainsteps bench fail dynamic
gmin, true gmin and source stepping, and ngspice falls back to its 10 us transient operating point.
The 18 dB step of such a sample reads anything from 2 to 50 dB, so the 3-sigma figure of every
gain-step row fails at ss_cold.

This is not new with the second cut. `signoff sim signoff/pumla.toml gainsteps --corner ss_cold
--samples 30 --schematic` gives two such samples for the cells of 6bf7384 (the first cut, whose
extracted core converged in all 30 in the CI run), two for 01e4651 (the tail replica only), two for
the present cells, and about half of them with Gm2's DC return through the servo's low-pass node or
with complementary Gm1 stacks. Which samples fail moves with edits that do not touch the DC
equations, as in the failure note channel-operating-point. A `.nodeset`, itl1 = 1000,
abstol = 1e-14, 100 gmin steps and a 500 ms transient operating point (optran, which stopped with
"timestep too small") did not make a failing sample converge.

Status: with the peak detector's preset and, later, the controller's second drivers, every gainsteps
state converged in the `.ci/run` at 0826b4e (360 of 360 over samples, corners and states).

The trace of where the iteration stops, the change to the detector's release bias and the count after it are in the failure note det-pd-release-bias-op.
