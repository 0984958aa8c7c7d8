# Sequence bench solver grid

The sequence bench put four time points on every 25 us line for the whole 74 ms record (the corners of a pulse source at 0, 1, 12.5 and 13.5 us of each period). It took 530 to 600 s a corner in the sign-off, and its three corners started last and ended the CI run after 31 min.

Two thinner grids were tried at tt, ss_cold and ff_hot (single runs of the sequence bench on a scratch copy):

- A triangle with corners only on the 12.5 us lines ran in 135 to 155 s, but stopped with a time reversal at 59.325 and 72.125 ms, where GSEL and DONE change.
- A sawtooth with corners on each event and 1 us after it stopped at 20.925 ms, on the first frame edges, and at tt with a time step too small on the same edge.

Cause: after an event the pin drivers ramp for 1 us, and the solver needs short steps both there and ahead of the next event. With fewer corners it takes longer steps into the next event and a rejected step falls back across it.

Fix: the grid keeps its four corners a period, but starts 0.1 ms before RST_N rises at 20 ms, and a separate source marks RST_N's fall at 1 us and its driver edge. While RST_N is low nothing moves in Icarus, so the first 20 ms need no grid. The figures did not move (step_error_db 0.2251, 0.0638 and 0.9709 dB at tt, ss_cold and ff_hot, against 0.2251, 0.0637 and 0.9709 dB in the CI run at 24e16e9), and the single runs took 508, 463 and 485 s against about 600 s.
