# Rectifier offset loop: no operating point at ss_cold in some samples

With the offset loop in the rectifier, the whole signoff run on a clean export of 8d46a3e printed gain_step_12db from 1.79 to 20.5 dB and gain_step_18db from 7.9 to 26.8 dB at 3 sigma at ss_cold. In samples 9, 15 and 20 every operating point method failed (dynamic gmin, true gmin and source stepping), and ngspice went on from a transient point. Sample 20 then printed 0.14 dB for the 12 dB step.

Cause: the integrating node vint had no DC conductance of its own. Its voltage was set only by the difference of two copies of nearly equal current, so the solver had nothing to hold it by. The same deck of sample 20 with the rectifier from before the loop converged in all four states.

Fix: four gate-biased NMOS elements (0.3/150 um, gate on IB_RECT, as on the rectifier's input gates) tie vint to vgb. The deck of sample 20 with them converged in all four states and printed 6.0, 12.1 and 17.9 dB. The offset stays where it was: `signoff sim signoff/pumla.toml rect_offset --corner tt --samples 30` (schematic) gives 30 offsets from -0.71 to -0.09 mV with a sigma of 0.167 mV, against a sigma of 0.16 mV without the elements.

The DC path was not enough. The next whole signoff run, on a clean export of the commit that added it, still failed at ss_cold in other samples: gain_step_6db read 2.2 to 9.7 dB and gain_step_12db 7.6 to 16.0 dB at 3 sigma. The offset loop and the mirror and follower changes that came with it are withdrawn, and the rectifier is back to the cell of 63670fe, whose operating point converged in every sample of the run at 4db1b7d. The rectifier offset and the output change at ff_hot are open again (signoff/pending). A loop that can stay in needs an integrating node that the solver can hold, for example a node whose DC value is set by a diode and whose loop acts through a capacitor, and it must cross over well below the audio band.
