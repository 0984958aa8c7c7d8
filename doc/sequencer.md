# Test-mode sequencer

The sequencer (`rtl/pumla_seq.sv`) lets a tester measure the forced gain steps with four pins and one frame. It opens the AGC loop, steps the VGA's forced gain through 1, 2, 4 and 8 units (0, 6, 12 and 18 dB), holds each state for a programmed dwell and raises DONE. It runs on SCK alone, so SCK must keep running through a sequence. There is no other clock on the channel.

## Pins

| pin | direction | function |
|---|---|---|
| RST_N | in | asynchronous clear of every output, released on the second rising SCK edge; held low by the SoC's power-on reset until VDD is good |
| SCK | in | frame clock and sequence clock, at most 10 MHz |
| CSB | in | frame select, low during the 16 bits of a frame |
| SDI | in | frame data, MSB first, sampled on rising SCK |
| DONE | out | high after a whole sequence, until the next 16-bit frame or reset |
| TEST_EN | out | opens the loop and hands I_G to the forced mirror |
| GSEL[3:0] | out | forced weight, one-hot 0001, 0010, 0100, 1000 |
| ASEL[1:0] | out | analog test bus selection for the run |

## Frame

| bits | field | meaning |
|---|---|---|
| 15:14 | operation | 01 start, 00 stop, 10 and 11 ignored |
| 13:12 | ASEL | test bus selection during the run |
| 11:0 | D | dwell of each state in units of 64 SCK periods |

A start sets TEST_EN and ASEL and GSEL = 0001, and moves GSEL one place up every 64 D periods. After the fourth state it clears TEST_EN, GSEL and ASEL and raises DONE. A stop clears the same outputs at once and leaves DONE low. A start with D = 0, a start during a run, and any frame that is not exactly 16 bits long are ignored. Every 16-bit frame clears DONE.

## SCK edges owed by the tester

Only these edges are needed, and SCK may stop at any other time.

| when | rising SCK edges with CSB high |
|---|---|
| after RST_N rises, before the first frame | 2 |
| after the last bit of every frame | 1, on which the frame is taken |
| after a start frame is taken | 4 x 64 D more, on the last of which DONE rises |

Data and CSB change while SCK is low. A sequence at SCK = 20 kHz and D = 4 holds each state for 12.8 ms. Each state must last at least 12.8 ms, the dwell at which the gain steps were measured, so that the forced gain has settled after the loop opens. A tester that runs SCK faster must raise D to match.

## Verification

| bench | what it runs | figure | result |
|---|---|---|---|
| seq_sim | `bench/seq/seq_sim_tb.sv` in Icarus: the sequencer drives the real-number channel model (`model/pumla_model.sv`) with a 5 mVpk tone | failures | 0 |
| seq_reset | `bench/seq/seq_reset_tb.sv` in Icarus: outputs in reset with every other pin unknown, and after release | unknown_outputs | 0 |
| seq_flow | `flow/run.sh`: the kit's stock OpenROAD flow at 10 MHz, slow and fast corners, then OpenSTA with a 5 % derate on the routed database | route_violations, setup_slack_ns, hold_slack_ns | 0, 77.15 ns, 0.133 ns |

The sequence bench (`bench/sequence.sp`, bench sequence) puts the sequencer and a small tester (`bench/seq/seq_tester.sv`) in d_cosim and lets them step the transistor channel, with its extracted VGA core, at every corner. The tester holds RST_N low for 20 ms while the channel settles at the clamp, sends one start frame with D = 4 at SCK = 20 kHz and stops SCK on the edge that raises DONE. The pins reach the channel through 1 kOhm and 0.1 pF with 1 us edges. A 5 mVpk tone from 10 kOhm is measured over six cycles near the end of each state, and the bench prints the largest departure of the 6, 12 and 18 dB steps. It fails when DONE does not rise after the last state. Every SCK edge falls on a 25 us grid, and unconnected sources put time points on each grid line and 1 us after it, where the pin drivers' edges end, because an analog step rejected back across a Verilog event stops d_cosim with a time reversal. The grid starts 0.1 ms before RST_N rises, since nothing moves in Icarus while RST_N is low (failure note sequence-grid).

The self-checking bench covers a whole sequence with the steps read at the model's output (5.966, 11.932 and 17.846 dB with the model's typical parameters, whose gain per unit of I_G falls a little with I_G as the VGA's does), a start with D = 0, frames of 15 and 17 bits, a start during a run, a stop frame with D = 0 in mid-run followed only by its owed edge, and RST_N falling in mid-run. It checks the number of SCK edges in every state and that ASEL and GSEL are clear with DONE. The planted fault `tests/faults/seq_dwell_short.patch` starts the dwell counter one count short, and the bench reports 5 failures with it.

The figures above are from `signoff sim signoff/pumla.toml seq_sim`, `seq_reset` and `seq_flow` on this commit's sources. The flow's worst setup slack is at the slow corner (1.08 V, 125 C) and its worst hold slack at the fast corner (1.32 V, -40 C). The SDC gives the frame pins and outputs a fifth of the period and takes RST_N out of timing, because it only clears asynchronously and its release is synchronised.
