# The DC return loop never crosses 0 dB

The first stability run with Gm2's gate stack on VLP voided every row at tt: the new loop 4, opened at the VGA's VLP input, had no 0 dB crossing, so its `meas` failed and the run gave no figures.

Cause: G4 holds VOUT's DC about ten times harder than Gm2, so the loop through Gm2's stack peaks at -13 dB at the clamp and -3.3 dB at forced 1x (tt). It is stable without a margin to measure.

Fix: loop 4 prints its peak gain (`dc_return_peak_db`) and a phase margin only if the peak is above 0 dB.
