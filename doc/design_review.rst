Design review
=============

The plan was reviewed before design by passes that saw only the specification and the plan. A second review of the plan added five cases (S1 to S5), and a review of the first transistor cut added C1 to C9, measured on the channel as it landed. The table carries every finding with its fix and the bench or run that covers it. The status column says where each stands now and names the bench that gave its figure (run as `signoff sim signoff/pumla.toml BENCH --corner CORNER`); figures of the channel benches in the signoff run at 4db1b7d simulate the extracted VGA core with the other blocks from their schematics, and other figures are from the schematic. Block-bench figures marked first cut were taken before the channel bring-up changed the rectifier, the detector's attack output, Gm2's gate networks and the servo, and were not run again.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 18 15

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - 1
     - The detector holds peaks, so a DC offset at its input reads as level. 10 mV at the rectifier gives an output change of 11.5 dB and an exponent of 0.286.
     - high
     - Rectifier AC-coupled, with both inputs coupled alike. Its own offset is held to 3 mV at 3 sigma.
     - law rows at every corner; ``rect_offset`` block bench; ``make law-mismatch``
     - open: the rectifier is AC-coupled with both inputs alike, but its offset is 11.5 mV at 3 sigma over 30 samples (rect_offset, tt), four times the 3 mV budget; offset cancellation is needed
   * - 2
     - After the +10 dB step from 20 mVpk, VOUT heads for about 211 mVpk, 0.74 of a 285 mV Gm2 range. Gm2 compresses and the ratio spread reaches 1.26 dB.
     - high
     - Gm2's linear range is at least twice Gm1's. Steps land at a zero crossing.
     - step_ratio_spread row; ``vga_gm2`` block bench
     - fixed in the block: Gm2 within 1.22 % of its small-signal value at 230 mV at every corner (vga_gm2); step row not yet measured, the channel has no operating point
   * - 3
     - A fixed servo correction cannot follow Gm1's offset current when the attack moves the gain in 3 ms. The envelope dips 2.7 dB.
     - high
     - G4 is biased from a copy of Gm1's tail current.
     - step_dip row; ``make step-mismatch``
     - built: G4 tails come from ISRV, copied from Gm1's tail mirror; step_dip not yet measured
   * - 4
     - Gm1's output conductance loads VOUT. The 8x state reads 16.5 dB and the clamp gain falls short of the 1 mVpk need.
     - high
     - Cascoded output mirrors. The clamp is 64 units.
     - gain_step rows; law_error row; ``vga_gain`` block bench
     - open: vga_gain reads -0.36 dB at 8x and -2.2 dB at the clamp (tt), against 0.3 and 1 dB
   * - 5
     - With the inputs DC-coupled to VOUT no VCM clears both rails at ss_cold.
     - high
     - Input gates are biased through capacitive attenuators and pseudo-resistors. Mirror-output OTAs leave VOUT free of the pair's drains.
     - thd and step rows at ss_cold; ``vga_gain`` prints the smallest V_DS margin
     - built: inputs on capacitive attenuators; the smallest output V_DS margin at VCM +- 0.25 V is 7.9 mV at tt (vga_gain), so the swing is marginal
   * - 6
     - Pseudo-resistor conductance spans about 1000x over corners. Sized for ff_hot the ss_cold node settles in minutes. Sized for tt the ff_hot element distorts.
     - high
     - Stacks of at least four elements, precharge switches held by the bias block, coupling corner at most 20 Hz at ff_hot.
     - startup bench (channel_settle_fast_ms, channel_settle_slow_ms); thd at ff_hot
     - open: four-element stacks and PRE switches are built; the channel power-up stops at PRE release or runs VOUT into the rail (failure note on channel power-up); the coupling corner is 76, 26 and 203 Hz at tt, ss_cold and ff_hot against 20 Hz at ff_hot (model bench's vga.sp, make model-records at 0413abb), pending as vga-coupling-corner
   * - 7
     - Off switches and long NMOS leak nA at ff_hot, which moves the forced states and the log diodes.
     - medium
     - Currents are steered into dumps. Log and exp devices are PMOS. ATEST uses T-switches.
     - gain_step rows at ff_hot; ``mux_steps`` and ``ctl_alpha`` block benches
     - fixed in the blocks: forced steps within 0.25 dB at ff_hot (mux_steps); the controller law bends at ff_hot below 4 nA and above 15 nA (ctl_alpha)
   * - 8
     - G2 sees three times G1's input, so equal shapes do not cancel and alpha rises at high gain.
     - medium
     - alpha as a 3:1 input attenuation at equal bias, or G2 linear within 3 % to +170 mV.
     - law_exponent_typ and law_error rows; ``ctl_alpha`` block bench
     - fixed: G2 is three equal stages against one for G1; alpha 2.97, 2.98 and 2.78 at tt, ss_cold and ff_hot (ctl_alpha)
   * - 9
     - The THD cancellation window of equal OTAs is narrower than assumed, and a single OTA alone reached -40 dBc.
     - medium
     - Gm1 alone at most -46 dBc at 100 mVpk. Gm2 at half its normalised swing.
     - thd_100mv and its stretch row; ``vga_thd`` block bench
     - fixed in the block at tt and ff_hot: Gm1 alone -51.4 and -57.9 dBc; open at ss_cold, -43.2 dBc (vga_thd)
   * - 10
     - The sequencer dropped a stop frame with D = 0, left ASEL set after DONE, and nothing cleared TEST_EN at power-up.
     - medium
     - Stop is taken whatever D holds. DONE and stop clear TEST_EN, GSEL and ASEL. RST_N is held by the power-on reset.
     - sequencer bench cases; sequencer_reset row
     - met: stop is taken with D = 0, DONE and stop clear TEST_EN, GSEL and ASEL, and RST_N clears every output; sequencer_bench 0 failures and sequencer_reset 0 unknown outputs (seq_sim and seq_reset, signoff sim at 0413abb)
   * - 11
     - The sequence bench at SCK = 10 MHz needs about 2 M edges per corner.
     - medium
     - SCK at most 20 kHz and D at most 4 in ngspice.
     - sequence bench CPU time in its log
     - met at tt: SCK at 20 kHz and D = 4 step the transistor channel within 0.225 dB of 6, 12 and 18 dB in 10 min of one core (sequence, signoff sim at 0413abb, extracted core); the other corners run in the sign-off
   * - 12
     - A log-domain detector with tau_a = 2.5 ms needs 70 pF, and its release current is close to leakage at 70 C.
     - low
     - Gm-C detector with attenuation. Release current at least 20x the node leakage.
     - attack row; release_time row (project)
     - built: Gm-C attack on a 36 pF cmim behind a two-device log stack; on the first cut the release was 46 pA against 0.70 pA of hold-node leakage at ff_hot (development check); attack_time_constant is in the pending list
   * - 13
     - Gm1's input-referred offset is about 10 mV at 3 sigma, 0.5 V at 34 dB of gain, beyond the servo range.
     - low
     - Servo range at least 4 sigma at every gain.
     - output_offset row (project, 30 samples)
     - open: the servo is proportional now and leaves about a tenth of the uncorrected offset at the clamp; 88 of 90 states lie within 15 mV of VCM at tt (offset bench, 30 samples), and two fall back to a transient operating point
   * - 14
     - The kit's lv PMOS flicker coefficient is about three times NMOS.
     - low
     - Input device type chosen by the noise budget.
     - input_noise row
     - open: NMOS inputs were chosen; input_noise is in the pending list (52 uVrms in the first-cut vga_noise bench at tt)
   * - S1
     - At 100 mVpk, I_G is one unit and G4's bias is I_G/10. Gm2's offset current, about 2.5 nA sigma, is not counted, so G4 saturates near 2 sigma and VOUT runs to a rail.
     - high
     - ISRV carries a constant part beside the I_G copy, sized for Gm1 and Gm2 together.
     - output_offset row (project), forced 1x state, 30 samples
     - open: a constant part is built, but it was sized for servo crossover, not from Gm2's offset; its row does not run yet
   * - S2
     - In test mode the servo bias followed the controller, not Gm1's forced tail. At 8x it covers 1 sigma.
     - high
     - ISRV is copied from Gm1's actual tail mirror, after the test steering.
     - output_offset row (project), forced 8x state, operating point with 30 samples
     - fixed in the circuit: ISRV is copied from Gm1's tail mirror after the steering; its row does not run yet
   * - S3
     - The first frame after reset is lost when SCK runs only during frames, and a stop frame followed by a halted SCK never acts.
     - medium
     - The frame protocol states the SCK edges owed with CSB high after reset release and after each frame. The bench uses exactly those edges.
     - sequencer bench
     - met: the frame protocol owes 2 SCK edges after reset release and 1 after every frame, and the bench gives exactly those, including a stop frame followed only by its owed edge (seq_sim, signoff sim at 0413abb)
   * - S4
     - No row checked the transistor detector's release time, so a 500 ms release would pass every row.
     - medium
     - A downward-step bench with the loop open prints the release time constant, held to 50 to 200 ms.
     - release_time row (project) at every corner
     - met: release 110.4, 142.9 and 68.5 ms at tt, ss_cold and ff_hot (release bench, signoff run at 4db1b7d); the attack floor no longer draws on the hold node at fast, hot corners (det-pd-ff-hot-output-stage)
   * - S5
     - With Gm2 capacitively coupled, the servo loop has nearly two integrators at low gain. Its margin was measured only at the clamp.
     - medium
     - The servo margin is printed at the clamp and at forced 1x. Gm2's coupling corner lies below the servo's lowest unity-gain frequency.
     - servo_margin row (two values a corner)
     - changed: Gm2 now holds VOUT's DC, so below its corner the servo sees a lower load and the pole-zero pair gives phase lead, not a second integrator; the servo_margin row at the clamp and at 1x carries it
   * - C1
     - The 1 mVpk channel record stopped at 2.64 ms as the rectified current passed zero: the class-B split node and the attack node slewed nearly rail to rail on device capacitance.
     - high
     - Class-AB split in the rectifier, a floor current at the attack output, a preset of the hold node.
     - law and step benches at tt run whole records
     - split and floor fixed (det-rect-class-b-zero-crossing, det-pd-attack-node-slew); the law and step benches run every level whole at every corner (signoff run at 4db1b7d); a preset switch was built and withdrawn, because with it one ss_cold mismatch sample of the gainsteps bench found no operating point (det-pd-preset)
   * - C2
     - VOUT sat 200 mV below VCM for 8 ms and the servo's hold node did not move.
     - high
     - VOUT within 40 mV of VCM within 10 ms of PRE's fall, at every corner with mismatch.
     - output_offset row; channel_startup bench
     - output_offset met: 90 tt states from -12.2 to 5.0 mV at forced 1x, 8x and the clamp (offset bench, 30 samples, signoff run at 4db1b7d); channel_startup not rerun since this session's changes
   * - C3
     - The detector read VOUT's DC drift as level and the gain fell while the tone was 30 mVpk.
     - high
     - C2 first.
     - law_error and output_change rows
     - fixed: law_error 0.19, 0.74 and 0.51 dB at tt, ss_cold and ff_hot (law bench, signoff run at 4db1b7d); output_change misses at ff_hot (12.89 dB) for another cause, the rectifier's idle current
   * - C4
     - The DC operating point failed in every channel bench and ngspice fell back to a transient point.
     - high
     - Every node has a DC path; small-signal benches start from a converged point.
     - logs of the noise, stability, gainsteps and offset benches
     - fixed: with reltol = 1e-3 and trtol = 0.1 every operating point of the signoff run at 4db1b7d converged, at every corner and sample (channel-operating-point); the stability deck's AC solution at forced 1x at ss_cold was unusable when swept from 0.01 Hz; the VGA and controller loops now start at 1 Hz and give 88.9 deg there (stability-ac-sweep-start); an offset loop in the rectifier and a detector preset each left some ss_cold mismatch samples without an operating point and were withdrawn (det-rect-offset-loop-op, det-pd-preset)
   * - C5
     - Block benches carried a 10 MOhm and 1 TH aid, so blocks passed alone while the channel had no DC state.
     - medium
     - A block figure standing for a channel row comes from a bench without the aid, or says that it has one.
     - the block notes
     - done in the notes: the vga note says that its block figures carry the aid and stand for no channel row; the README gives channel figures only
   * - C6
     - Input noise 52 uVrms in the VGA block bench against 30.
     - medium
     - At the cause: mirror area and gm/ID, degeneration, A1.
     - input_noise row; dr stretch row
     - pending: 35.5, 32.5 and 47.4 uVrms at tt, ss_cold and ff_hot (noise bench, extracted core, signoff run at 4db1b7d), from 91 uVrms at tt; causes and three attempts in servo-vcm-noise, vga-gm1-mirror-noise and doc/attempts/input-noise.md
   * - C7
     - The clamp gain was 2.2 dB short, so 1 mVpk was clamp-limited.
     - medium
     - Clamp gain at least 1 dB above the 1 mVpk need at every corner.
     - law_error row; vga_gain block bench
     - open: the clamp gain is 32.9 dB at tt and 29.3 dB at ff_hot (noise bench, schematic core, development deck); at ff_hot the 1 mVpk point is set by the rectifier's idle current rather than the clamp (doc/attempts/output-change.md)
   * - C8
     - Rectifier offset 11.5 mV at 3 sigma against 3 mV.
     - medium
     - Area or offset cancellation.
     - rect_offset over 30 samples; law bench over mismatch
     - open: an offset loop reached 0.93 mV at 3 sigma (rect_offset, 30 samples at tt) but left the channel without an operating point at ss_cold in some mismatch samples, even with a DC path on its integrating node, and was withdrawn (det-rect-offset-loop-op)
   * - C9
     - CI took 44 min, most of it in failing offset samples.
     - low
     - Mismatch rows on short benches; CI within 30 min.
     - CI wall time in its log
     - the whole channel run took 20.6 min and the core's 1.9 min on a clean export of 4db1b7d (doc/cpu_time.md); ``make check`` runs the two side by side; the CI wall time of the closing run is in the closing note
   * - R1
     - THD at 100 mVpk was -33.1 dBc at ff_hot and -39.7 dBc at ss_cold (extracted core), all second harmonic at ff_hot, while the core alone gave -41.6 dBc.
     - high
     - Decompose from the core alone, one difference of the channel at a time, then change the dominant network. The decomposition found Gm2's feedback-side gate stack (it carries 0.8 of the output swing), the input pair's V_DS at ff_hot and, at ss_cold, the pumping of Gm1's all-NMOS gate stack. The input cascode diode was halved. Gm2's stack returned to the servo's low-pass node and complementary Gm1 stacks met the row at every corner, but both were withdrawn because mismatch samples at ss_cold then had no operating point.
     - thd at three corners (150 ms, settled windows); thd_core to thd_channel benches; doc/thd-decomposition.md
     - pending at ff_hot; figures of the closing run in the README; failure notes vga-gm2-stack-full-swing, vga-gm2-dc-return-withdrawn, vga-gm1-complementary-stack-op, thd-bench-unsettled
   * - R2
     - Input noise 35.5, 32.5 and 47.4 uVrms against 30; networks that carry no signal gave more than half of the output noise power.
     - high
     - The stacks' noise is thermal noise of an RC line, set by the node capacitance, not shot noise of the gate current. Three times Gm1's attenuator capacitance at the same A1, larger mirrors and degeneration for flicker, degenerated G4 mirrors.
     - input_noise at three corners; noise_split bench and doc/noise-split.md
     - met: 23.9, 25.4 and 26.8 uVrms (noise_split, extracted core, commit of the complementary stacks since withdrawn; the closing run's figures are in the README). The budget of a third is met at tt and ss_cold, not at ff_hot (38.8 %)
   * - R3
     - Output change 12.89 dB at ff_hot from the rectifier's idle current.
     - high
     - A larger G_ED inside the rectifier, scaled down to IRECT by unit-stack mirrors, so the followers' standing current arrives smaller against the signal; less attenuation for the rest of the gain.
     - output_change and law_error at three corners; rect_floor block bench (idle current and the peak at 25 mVpk, three corners)
     - open, pending: the second cut met the row (10.73, 10.91 and 11.66 dB) with a signal 5.9 to 33 times the idle current, but its larger tail made the forced-state operating points fall back at ss_cold (stability, gainsteps) and it was withdrawn (doc/attempts/output-change.md, det-rect-second-cut-op)
   * - R6
     - A slow tail after the +10 dB step, +0.24 to +0.60 dB 4 ms after the step, growing with level.
     - medium
     - The node is the rectifier's signal gate ga: its NMOS gate stack conducts more on one half of the swing and pumps the gate's mean up by a^2/(4 UT), and the overshoot pumps it further, which relaxes with the stack's RC. A bootstrapped gate return (the elements' gate driven by about n/2 of the swing) removes the pumping.
     - step bench, which now prints the envelope 4 ms after the step (tail_db)
     - open: with the bootstrapped rectifier the envelope at 4 ms was -0.19 to -0.26 dB at tt, the loop's own undershoot at every level, with no slow tail (step bench on the withdrawn second cut); the first cut is back, and the closing run's tail figures are in the README
   * - R4
     - gain_step_18db 16.92 dB at ff_hot at 3 sigma; the tails copied I_G 6.3 % high in the 1x state.
     - high
     - The IG replica and the tail cascodes at a quarter of a diode's W/L, so the replica saturates at 1x at ff_hot; VGB lifted 40 to 75 mV. Denser IG diodes and tails, as first proposed, gave the same step but more noise.
     - gain_step rows, 30 samples at three corners
     - fixed at ff_hot (17.15 to 17.77 dB at 3 sigma at d941a03, extracted); at ss_cold two of 30 samples find no operating point (attempt record of gain_step_18db)
   * - R5
     - The README claimed no margin for the VGA loop at forced 1x at ss_cold, where the run printed 88.9 deg.
     - low
     - Every figure from the run that it names.
     - README table
     - fixed: the README table comes from the closing run
   * - R7
     - With no input the controller oscillated at 30 to 80 kHz, I_G ripple 5 to 24 %.
     - high
     - Faster, damped gate drivers; clamp reference filtered.
     - quiet and ctl_loops rows
     - fixed (doc/controller.md, failure note ctl-clamp-oscillation)

The second cut of the VGA and servo changed the plan (doc/plan-changes.md), so a reviewer who had no part in it read the changed plan with the specification and worked cases through it with its own decks. Its findings P1 to P9 follow. Two of the reviewed changes, Gm2's DC return through the servo's low-pass node and the complementary Gm1 stacks, were withdrawn afterwards.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 25 18 15

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - P1
     - The law bench read 30 ms records; at ss_cold the 100 mVpk output was still rising (54.8 against 76 mVpk settled) and output_change read 7.88 dB.
     - high
     - Settled windows with a drift check.
     - law rows at three corners
     - fixed: the law bench is one rising staircase read in settled windows; 10.36 dB and 0.25 dB law error at ss_cold (development copy of the bench, extracted core)
   * - P2
     - The dr bench's windows opened 5 ms after each step, and at ff_hot the output moved 0.25 dB inside one.
     - medium
     - 30 ms a level.
     - dynamic_range stretch row
     - fixed: levels 30 ms apart
   * - P3
     - Gm2's DC return through the servo's low-pass node raised the servo's crossover 1.6 to 14 times and put the channel's low corner at 118 Hz at the clamp at ff_hot.
     - medium
     - Rebudget the servo with Gm2 inside its loop.
     - servo_margin row
     - withdrawn with the DC return
   * - P4
     - The same return doubled VOUT's offset at forced 1x at ff_hot (-22.6 against -10.1 mV), because G2N's gate current flowed through 4 GOhm.
     - medium
     - Offset with mismatch at ff_hot.
     - output_offset row
     - withdrawn with the DC return
   * - P5
     - The offset bench at ss_cold at forced 8x has no DC solution, in the first cut as well.
     - medium
     - A post that fails on the transient fallback.
     - output_offset row (tt only)
     - open; the same operating-point failures appear in two of 30 gainsteps samples at ss_cold (attempt record of gain_step_18db)
   * - P6
     - The netlists hold about 152 pF of MIM against the plan's 100 pF, and five capacitors outside the VGA exceed the kit's 5625 um2 per device.
     - medium
     - Split them into units when their blocks are drawn, and carry the area in the plan.
     - DRC of each drawn block
     - open: only the VGA is drawn, and its capacitors are split
   * - P7
     - With complementary Gm1 stacks the gates sat 23 to 31 mV below VGB at the clamp, because the PMOS elements pass only 1.5 pA.
     - low
     - Note the common mode.
     - gainsteps operating points
     - withdrawn with the complementary stacks
   * - P8
     - The clamp at ff_hot is 49.6 units of I_G against 59.3 at tt, so the clamp gain there is 31.0 against 33.2 dB.
     - low
     - Print the clamp current in units.
     - law rows at ff_hot
     - open, with the controller's clamp and output_change
   * - P9
     - The row proposed for the DC return measured a DC ratio of Gm2 to G4, not a margin.
     - low
     - Gate on servo_margin, which opens both paths.
     - servo_margin row
     - withdrawn with the DC return
