# The thd bench reads tt and ss_cold before the loop settles

The thd bench starts from the zero-signal operating point, where the loop sits at its clamp, and reads 28 to 40 ms. At ff_hot the gain has settled by then. At ss_cold the output was still 26.1 mVpk at 28 ms and rising by about 0.3 mV a millisecond. It reached 77.2 mVpk at 150 ms and stayed there to 300 ms (development copy of the thd deck, 300 ms, original circuit, extracted core). At tt the fixed circuit reads 67 mVpk at 40 ms.

The settled figure at ss_cold is worse than the bench's, because the distortion grows with the output and with the slow pumping of the gate stacks: -36.0 dBc (second harmonic -37.3, third -42.5) from 290 to 300 ms, against -39.7 dBc at 30 to 40 ms.

Cause: the 100 mVpk tone hits the channel at the clamp gain, the detector attacks past the settled gain, and the release (about 100 ms) brings it back. The record is shorter than the release.

Fix: the thd bench fades the tone in over 10 ms, as the law bench does, records to 150 ms and reads the last 10 cycles, and its post fails when the fundamental moves by more than 0.1 dB between the last two windows of 10 cycles. Even with the fade-in the envelope at ss_cold dipped to 48 mVpk and took about 100 ms to settle (development copy of the thd deck, extracted core). The dr bench reads its three levels from one record in the same way.
