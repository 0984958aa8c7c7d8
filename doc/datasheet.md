# PUMLA datasheet

PUMLA is a single-channel audio AGC with power-law compression, delivered as hard IP on IHP SG13G2 (sg13_lv MOS, cap_cmim and rppd) for hearing-aid and cochlear-implant front ends. A subthreshold translinear controller sets the gain of a wide-linear-range transconductance VGA as

    aV = K (IEDRef / iED)^alpha

where iED is the peak-detected output envelope and alpha is near 3. The output then goes as vin^(1/(1+alpha)), about vin^(1/4), so the 40 dB from 1 to 100 mVpk at the input comes out as about 10 dB. The loop transmission is -alpha/((1 + tau_a s)(1 + tau_t s)) and does not contain the input level or the detector gain. The envelope overshoot after an input step is therefore the same at every level.

The channel contains a beta-multiplier bias with start-up, the VGA with its output offset servo, a full-wave rectifier, an asymmetric attack-and-release peak detector, the controller and a test multiplexer. In test mode the loop is opened and the VGA's gain current comes from a binary-weighted mirror at 1, 2, 4 or 8 units (0, 6, 12 and 18 dB), which lets a production tester measure the gain steps. The analog test bus ATEST carries VOUT, a copy of iED or the controller's vB. A small SystemVerilog sequencer (module pumla_seq) runs the test mode from a three-wire serial port.

Of the channel, only the VGA core is drawn so far. The other blocks are schematics with estimated wire loads, and the sequencer goes through the PDK's stock OpenROAD flow.

## Channel pins

The channel top is the subcircuit pumla_channel, with pins in the order VDD VSS VIN VOUT VCM ATEST TEST_EN GSEL0 GSEL1 GSEL2 GSEL3 ASEL0 ASEL1.

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VIN | in | audio input, AC-coupled inside, 1 to 100 mVpk from a 10 kOhm source |
| VOUT | out | compressed output about VCM, drives 1 pF |
| VCM | out | output common mode for the next stage, high impedance |
| ATEST | inout | analog test bus |
| TEST_EN | in | opens the loop and feeds the VGA from the forced mirror |
| GSEL[3:0] | in | forced mirror weights 1, 2, 4 and 8 (GSEL0 to GSEL3) |
| ASEL[1:0] | in | ATEST selection: 00 off, 01 VOUT, 10 iED copy, 11 vB |

TEST_EN, GSEL and ASEL are driven by the sequencer.

## Test-mode sequencer

The sequencer runs on SCK alone, and the IP has no other clock. A start frame sets TEST_EN and ASEL, steps GSEL through 0001, 0010, 0100 and 1000, and holds each state for 64·D SCK periods. After the fourth state it clears TEST_EN, GSEL and ASEL and raises DONE. A stop frame clears the same outputs at once and leaves DONE low.

| pin | direction | function |
|---|---|---|
| RST_N | in | asynchronous clear of every output, released on the second rising SCK edge after RST_N rises |
| SCK | in | frame and sequence clock |
| CSB | in | frame select, low during the 16 bits of a frame |
| SDI | in | frame data, MSB first, sampled on rising SCK |
| DONE | out | high after a whole sequence, until the next 16-bit frame or reset |

| bits | field | meaning |
|---|---|---|
| 15:14 | operation | 01 start, 00 stop, 10 and 11 ignored |
| 13:12 | ASEL | test bus selection during the run |
| 11:0 | D | dwell of each state in units of 64 SCK periods |

A frame that is not exactly 16 bits long is ignored, and so are a start with D = 0 and a start during a run. A stop is taken whatever D holds. Every 16-bit frame clears DONE, including one that is otherwise ignored.

The sequencer needs only the SCK edges below, and SCK may stop at any other time.

| when | rising SCK edges with CSB high |
|---|---|
| after RST_N rises, before the first frame | 2 |
| after the last bit of every frame | 1, on which the frame is taken |
| after a start frame is taken | 4 x 64 D more, on the last of which DONE rises |

SDI and CSB change while SCK is low. At SCK = 20 kHz and D = 4 each state lasts 12.8 ms. Each state must last at least 12.8 ms, the dwell at which the gain steps were measured, so that the forced gain has settled after the loop opens. A higher SCK needs a larger D. Timing is closed at SCK = 10 MHz with input and output delays of a fifth of the period. RST_N is not timed, because it only clears asynchronously and its release is synchronised to SCK.

## Operating conditions

| quantity | value |
|---|---|
| supply VDD | 1.08 to 1.32 V |
| temperature | 0 to 70 C |
| input level | 1 to 100 mVpk |
| source impedance at VIN | 10 kOhm |
| load at VOUT | 1 pF |
| load at ATEST in the benches | 2 pF |

Every channel row below uses a 1 kHz tone from 10 kOhm with VOUT loaded by 1 pF, at the three corners of the sign-off limits.

| corner | process | VDD | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.20 V | 27 C | typical |
| ss_cold | ss | 1.08 V | 0 C | worst case (high resistance and capacitance) |
| ff_hot | ff | 1.32 V | 70 C | best case (low resistance and capacitance) |

The sequencer's timing is judged at the standard-cell library corners, slow (1.08 V, 125 C) and fast (1.32 V, -40 C).

## Integration

- RST_N must be held low by the SoC's power-on reset until VDD is good. While RST_N is low the sequencer's outputs are clear. The loop is then closed, no forced weight is selected and ATEST is off.
- VIN is AC-coupled inside the channel.
- VCM is high impedance and serves as the common-mode reference of the next stage. It must not be loaded with DC current.
- SCK must keep running through a sequence. The channel itself needs no clock in normal operation.
- A full-level tone applied at once while the gain sits at its clamp drives VOUT rail to rail and charges the AC-coupled nodes. The detector then holds the gain down for its release time. Test programs should fade their tones in, as the benches do.

## Results

The figures come from three runs. Only a run whose last line is SIGNOFF PASS is signed off.

| run | command | sources | last line |
|---|---|---|---|
| channel | the whole `signoff run signoff/pumla.toml`, run by `.ci/run` | clean clone of commit 0826b4e | SIGNOFF OPEN |
| core | the whole `signoff run signoff/vga.toml`, run by `.ci/run` | clean clone of commit 0cae42d | SIGNOFF PASS |
| model | `make model-records` (the model bench at each corner, then the long model records) | commit 0413abb | single benches, not a sign-off |

The channel run simulates the extracted VGA core with every other block from its schematic ("extracted core" below). Every gain-step sample converged at every corner. In the offset bench, tt sample 23 found no operating point at the clamp and read ngspice's transient fallback. The run ends SIGNOFF OPEN, and the channel is not signed off. The core run simulates the extracted VGA core alone and ends SIGNOFF PASS.

| row | run | view | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|---|
| law_exponent_typ | channel | extracted core | 0.22 to 0.28 at tt | 0.255 | 0.254 | 0.313 | met (judged at tt only) |
| law_error | channel | extracted core | at most 1 dB | 0.19 | 0.25 | 0.52 | met |
| output_change | channel | extracted core | 8 to 12 dB | 10.29 | 10.30 | 12.69 | not met at ff_hot |
| step_ratio_spread | channel | extracted core | at most 1 dB | 0.055 | 0.105 | 0.145 | met |
| step_dip | channel | extracted core | at most 1 dB | 0.026 | 0.020 | 0.384 | met |
| attack_time_constant (63 % of the rise of iED, 31.6 to 100 mVpk step, loop open at forced 1x) | channel | extracted core | 1 to 5 ms | 3.71 | 4.22 | 2.85 | met |
| thd_100mv | channel | extracted core | at most -40 dBc | -42.99 | -38.93 | -32.29 | not met at ss_cold and ff_hot |
| input_noise | channel | extracted core | at most 30 uVrms | 24.0 | 24.1 | 27.2 | met |
| gain_step_6db, 30 samples | channel | extracted core | 5 to 7 dB at 3 sigma | 5.69 to 6.27 | 5.71 to 6.36 | 5.59 to 6.08 | met |
| gain_step_12db, 30 samples | channel | extracted core | 11 to 13 dB at 3 sigma | 11.62 to 12.27 | 11.68 to 12.41 | 11.43 to 11.98 | met |
| gain_step_18db, 30 samples | channel | extracted core | 17 to 19 dB at 3 sigma | 17.57 to 18.25 | 17.65 to 18.43 | 17.31 to 17.87 | met |
| supply_current (at 1 mVpk input) | channel | extracted core | at most 12 uA at tt | 6.53 uA | | | met |
| vga_feedback_margin | channel | extracted core | at least 60 deg | 100.2, 88.5 | 112.2, 88.7 | 93.2, 88.7 | met |
| controller_feedback_margin | channel | schematic | at least 60 deg | 90.0, 90.3, 90.9 | 90.1, 90.3, 90.9 | 90.5, 91.1, 95.8 | met |
| exp_driver_margin (project row) | channel | schematic | at least 45 deg | 62.3 | 66.9 | 58.4 | met |
| ref_driver_margin (project row) | channel | schematic | at least 45 deg | 64.6 | 67.7 | 61.8 | met |
| clamp_loop_margin (project row) | channel | schematic | at least 45 deg | 75.0 | 71.8 | 78.3 | met |
| reference_loop_margin (project row) | channel | schematic | at least 45 deg | 77.5 | 74.3 | 78.8 | met |
| controller_loops_gain_margin (project row) | channel | schematic | at least 10 dB | 17.1 | 17.6 | 14.3 | met |
| quiet_ig_ripple (project row) | channel | extracted core | at most 1 % | 0.00005 | 0.0007 | 0.0002 | met |
| servo_margin | channel | extracted core | at least 60 deg | 132.2, 151.1 | 134.1, 158.5 | 130.1, 141.7 | met |
| reference_startup | channel | schematic | 25 to 100 nA | 61.4 | 48.1 | 82.3 | met |
| release_time (project row) | channel | schematic | 50 to 200 ms | 100.8 | 133.7 | 60.5 | met |
| output_offset (project row), 30 samples | channel | extracted core | within 40 mV at tt | -14.7 to 7.6 mV | | | met, one sample from a fallback point |
| thd_100mv_stretch | channel | extracted core | at most -46 dBc (stretch) | -42.99 | -38.93 | -32.29 | not met at any corner |
| dynamic_range | channel | extracted core | at least 70 dB (stretch) | not measured | not measured | not measured | see below |
| vga_thd_100mv, core alone | core | extracted | at most -40 dBc | -48.8 | -45.3 | -44.2 | met |

- The 3-sigma ranges are the sample mean plus and minus three standard deviations of 30 mismatch samples.
- VGA and servo margins are given at the clamp and at forced 1x. Controller margins are given at iED of 0.4, 1 and 3 times IEDRef.
- The controller's gate drivers, clamp loop and reference loop are each opened with the other loops closed, at iED of 0 (the clamp with no input), 0.4, 1 and 3 times IEDRef, and the rows give the smallest margin. The quiet row runs the closed channel with no input for 3 ms from its operating point, with steps of at most 0.2 us, and gives the peak-to-peak ripple of I_G over its mean in the last 0.5 ms.
- At the crossed corners ff with 1.32 V and 0 C, ss with 1.08 V and 70 C and tt with 1.08 V and 70 C, run once outside CI (`signoff sim` with `--at`), the quiet ripple stayed at or below 0.0003 %, the controller's margins at or above 58.7 deg and 15.4 dB, and the input noise read 22.9, 28.5 and 25.8 uVrms (extracted core).
- The supply current is the mean at 1 mVpk input. With no input the gain sits at its clamp, and the channel draws more supply current than at 1 mVpk.
- Stretch rows gate nothing. The dynamic-range bench gave no figure, because its 400 mVpk window still moved by more than 0.1 dB (0.133 dB at tt). In the channel run at 0cae42d its 100 and 200 mVpk windows put the largest input within -40 dBc near 112 mVpk at tt (about 70 dB over the input noise), near 100 mVpk at ss_cold and below 100 mVpk at ff_hot.
- In the offset bench tt sample 23 reads its clamp state (-14.7 mV) from ngspice's transient fallback, because that state found no operating point. It lies inside the row, but a figure from a fallback point is not a measurement.
- The attack time constant holds for the step named in its row. On a tone the attack acts only near the peaks of the rectified current, so a smaller step or a lower level gives a longer 63 % time.

The rows that are not met stay open with their reasons and recorded attempts:

- output_change. At ff_hot the rectifier's idle current rises, and the detector reads it as level. The gain at the smallest inputs is then held down.
- thd_100mv. At ff_hot Gm2's feedback-side gate stack carries most of the output swing and rectifies it. At ss_cold Gm1's gate stack pumps one input gate off centre under the tone.

The sequencer rows come from the same channel run.

| row | run | view | limit | figure | status |
|---|---|---|---|---|---|
| sequencer_bench | channel | RTL driving the real-number model, Icarus | 0 failures | 0 | met |
| sequencer_reset | channel | RTL, Icarus | 0 unknown outputs | 0 | met |
| sequence_in_circuit | channel | RTL in d_cosim driving the transistor channel, extracted core | at most 1 dB | 0.19, 0.08 and 0.51 dB at tt, ss_cold and ff_hot | met |
| sequencer_route | channel | routed layout | 0 violations | 0 | met |
| sequencer_setup_slack | channel | routed layout, 5 % derate | at least 0 ns | 77.15 ns at the slow corner | met |
| sequencer_hold_slack | channel | routed layout, 5 % derate | at least 0 ns | 0.133 ns at the fast corner | met |

## Model agreement

The real-number model (`model/pumla_model.sv`) takes its parameters from block simulations at each corner and runs the law bench's records beside the transistor channel. Its settled levels agree within 1 dB at 2, 10 and 50 mVpk (model bench in the channel run at 0826b4e, transistors with the extracted core of the second cut). The parameters in the second table are from `make model-records` at 0413abb, on the first cut's cells. The model bench in the run at 0cae42d gave the same alpha and release time (3.014, 3.006 and 2.960; 188.8, 241.2 and 140.2 ms), and `make model-records` was not run again for the VGA's second cut.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| model_agreement | at most 1 dB | 0.23 | 0.14 | 0.36 | met |

| model parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| alpha | 3.014 | 3.006 | 2.960 |
| K | 1.003 | 0.999 | 0.995 |
| detector attack, 63 % time, ms | 2.36 | 3.21 | 2.12 |
| release tau_r, ms | 188.8 | 241.2 | 140.2 |
| controller lag tau_t, ms | 0.147 | 0.238 | 0.097 |
| VGA gain per unit of I_G at one unit | 0.970 | 0.976 | 0.950 |

The model is meant for system simulation of long records. At 100 mVpk at ss_cold it gave 1.4 dB more output than the first cut's transistors, because it has no large-signal compression in the VGA. The engineering note on the model gives every parameter and the long records.

## Plots

![Output against input](law.png)

Output against input at tt, ss_cold and ff_hot with the exponents fitted to the transistor points (law bench, extracted core, `make plots` at commit 0413abb), and the real-number model's 13-level sweep at each corner as lines (`make model-records` at 0413abb). Drawn by `tools/plots.py`.

![Step envelopes](step_envelope.png)

Envelope of +10 dB input steps from 2, 6 and 20 mVpk at tt, relative to the settled level after the step. Solid lines are the transistors (step bench, extracted core, `make plots` at 0413abb) and dotted lines the model. Drawn by `tools/plots.py`.

![THD against input level](thd.png)

THD against input level at tt, ss_cold and ff_hot, over the last 10 cycles of the law bench's records (extracted core, `make plots` at 0413abb). These records are not the thd bench's, so the 100 mVpk points differ a little from the thd_100mv row. Drawn by `tools/plots.py`.

## Layout

The VGA core is placed as four device slices and a capacitor row. The Gm1 and Gm2 input doublets are common-centroid with dummies, and the output mirrors are interleaved. On the drawn layout the core run finds no DRC violation (density and antenna rules were not run) and an LVS match of 125 devices and 13 ports, and gives a cell of 122,000 um2.

![VGA core](vga_layout.png)

The drawn VGA core.

## Known limitations

- Power-up with a tone present fails on the present cells. After the supply ramp the output level does not settle to its regulated value.
- The rectifier's input offset at 3 sigma is above the 3 mV allowed in the PUMLA architecture (Blocks), and the detector reads such an offset as level. The law and step rows above are nominal, because they have no mismatch run in sign-off.
- The VGA's low-frequency corner is 76, 26 and 203 Hz at tt, ss_cold and ff_hot (model bench, `make model-records` at 0413abb), so at ff_hot the bottom of the audio band is attenuated. The plan allows 20 Hz at ff_hot.
