# VGA and output servo

The VGA is two wide-linear-range transconductors in current mode. Gm1 converts the input into a
current at VOUT, and Gm2, wired from VOUT back to VOUT (through VFB), acts as the load resistor, so
the gain is Gm1/Gm2. Both are mirror-output (symmetrical) OTAs with cascoded outputs, so VOUT is free
of the input pairs' drains. Each takes its inputs through a matched cmim attenuator whose top
capacitor is the input coupling, and the floating gates are biased through pseudo-resistor stacks.
The servo (circuit/servo.spice) removes the DC offset at VOUT with an integrator G3 and a
correction transconductor G4 whose bias follows Gm1's tail current.

All figures here are schematic simulations. The block benches run at tt and ff_hot. At ss_cold the
closed-loop benches do not find their operating point yet, and the channel's own `.op` fails at tt
as well (see Open items). In the channel power-up transient the servo brings VOUT to VCM.

## Design

### Gm1 and Gm2

- Each OTA is a multi-tanh doublet: two NMOS pairs with 4:1 width ratios in opposite senses, each
  with its own tail. The halves are offset by ln(4)·nUT, so the cubic term of the transfer cancels.
  The doublet's transconductance is 0.64 of a plain pair with the same current and its cubic term is
  small, which lets the attenuator pass more signal for the same distortion, so Gm1's input-referred
  noise is lower than with a plain pair.
- NMOS inputs were chosen because the kit's lv PMOS flicker coefficient is about three times NMOS.
- Gm1 attenuation A1 is about 0.43 (9 pF coupling, 11.6 pF to VSS, gate load). The capacitors are
  three times what A1 alone needs, because the gate-bias stacks' noise current falls on this
  capacitance (failure note "Gm1 gate-bias stack noise did not follow its length"). Gm2 uses 1 pF over
  3.9 pF, about half of A1, so VL2 is about twice VL1. With I_G = 30 nA and IREF2 = 60 nA the gain
  is then 0 dB. The other input of Gm1 has an identical attenuator to VSS; the other input of Gm2
  goes to VCM.
- The pair drains have NMOS cascodes. Gm1's (XK1, XK2) take their gate from VC2, which holds the
  drains near the gates, and Gm2's (XK3, XK4) from VC3, a dense diode above VCM, because Gm2's gates
  sit at VCM, well above Gm1's (vga-gm2-cascode-triode). The input devices' gate-drain tunnelling
  grows steeply with V_DG (2.7 pA at 0.5 V, tt) and would otherwise exceed what the pseudo-resistors
  carry.
- Gm1's output mirrors have triode devices in their sources, about 100 kOhm in the PMOS mirrors and
  150 kOhm in the NMOS mirror, for lower noise at the clamp (vga-gm1-mirror-noise). The mirror
  devices and the PMOS triodes are large for their flicker (failure note "Degeneration and mirrors
  mostly flicker").
- Output mirrors are low-voltage cascode mirrors on both sides. Their cascode gates VCP and VCN come
  from a copy of I_G/16 plus 15 nA, so the mirror devices keep roughly 0.15 V of V_DS from 1x to
  the clamp.
- IG ends in a two-diode stack (XMGK over XMG). The tails are cascoded from the top of the stack, so
  they run at the diodes' V_DS. This matters because the lv NMOS in weak inversion gains about 6 %
  of current per 100 mV of V_DS, even at L = 16 um.

### Gate bias and pseudo-resistors

IB_VGA runs through a replica NMOS (W/L 5) and then through a two-diode stack whose top is the gate
bias VGB. The port node IB_VGA therefore sits one replica V_GS above VGB. Each Gm1 gate returns to
VGB through four long NMOS elements (0.3/150 um) whose gate is IB_VGA, so the zero-bias conductance
is set by the W/L ratio to the replica instead of by leakage. NMOS precharge switches driven by PRE
tie each Gm1 gate to VGB; with PRE low their V_GS is about -0.4 V. Under a large tone the all-NMOS
stack on G1P conducts more on the negative peaks and pumps G1P above G1N, 10 to 15 mV at ss_cold
(failure note vga-gm1-gate-pumping-ss-cold). Complementary stacks stopped that but left mismatch
samples at ss_cold without an operating point (vga-gm1-complementary-stack-op).

Gm2's gates return to VCM (G2P) and to VFB, that is VOUT (G2N), so at DC Gm2 sees VOUT - VCM with
its whole transconductance, about five times its attenuated value at audio, and it holds VOUT's DC
at VCM by itself. Each Gm2 stack has twelve elements of 0.3/30 um that alternate NMOS, gated one
replica V_GS above VCM (GCD), and PMOS, gated one replica V_SG below VCM (GPD). The two 3 nA
replicas sit on VCM, one feeding it and one draining it, so VCM does not move. On a large VOUT
swing one kind of element turns hard on and the other limits the current at its own value, so the
stack does not pump G2N. The corner is near 8 Hz. PRE ties G2P to VCM and G2N to VFB.

The stack on G2N carries VOUT - G2N, 0.8 of the output swing, and its rectified current is most of
the channel's second harmonic at ff_hot (failure note vga-gm2-stack-full-swing). Returning it to the
servo's low-pass node removed that, but left mismatch samples at ss_cold without an operating point
and raised the servo's crossover, so it was withdrawn (failure note vga-gm2-dc-return-withdrawn).

The Gm2 gates were first AC-coupled on both sides with 150 um elements to VGB. The channel then had
no DC operating point, and the long elements were far from quasi-static at VOUT's slew rate (failure
notes vga-servo-operating-point and vga-pseudo-resistor-pumping).

### Servo

- The servo is proportional. VSNS (VOUT at the top level) reaches VS through ten alternating
  elements like Gm2's, about 4 GOhm, onto C_S = 20 pF to VSS, a pole near 3 Hz. The element gates
  are the VGA's GCD and GPD.
- G4 is a doublet like Gm1, with VS against VCF, and cascoded outputs into VOUT. VCF is VCM through
  the same stack and 20 pF as VS, because VCM carries the bias block's noise (servo-vcm-noise). Its tails are
  mirrored from ISRV, so its transconductance follows I_G, and the correction scales with the gain
  at once when the attack moves it. Its PMOS mirrors have triode devices of about 370 kOhm in their
  sources, and its mirror devices are large, because at the clamp they fed VOUT a sixth of the
  output noise power.
- Against Gm2's DC conductance the loop gain is near 10 at the clamp and close to 1 at one unit,
  where Gm1's offset current is small. The stability bench at tt gives crossovers of 36 Hz at the
  clamp and 3.7 Hz at 1x, with margins of 129.5 and 148.9 degrees (schematic, whole run at b8a5515).
- PRE holds VS at VCM (zero correction) while the reference starts.
- The integrator G3 of the first cut ran its output at about 6 pA and left the channel without an
  operating point (failure note vga-servo-operating-point).

## Ports

| port | block | direction and level |
|---|---|---|
| VIN | vga | audio input, AC coupled through 9 pF, driven from 10 kOhm |
| VOUT | vga, servo | output at VCM, drives 1 pF |
| VFB | vga | Gm2 feedback coupling capacitor, joined to VOUT at the top level |
| VSNS | servo | G3 sense input, joined to VOUT at the top level |
| VCM | vga, servo | 0.5 V, gates and coupling capacitors only |
| IG | vga | I_G into a two-diode NMOS stack; 0.28 V at 1x, 0.71 V at the clamp (tt); 0.76 V at the clamp at ss_cold |
| IREF2 | vga | 60 nA into an NMOS diode |
| IB_VGA | vga | 30 nA into the replica and gate-bias stack; 0.52 V at tt, 0.74 V at ss_cold |
| IB_SRV | servo | 30 nA into an NMOS diode |
| PRE | vga, servo | high holds the floating gates and VS at their bias |
| ISRV | vga to servo | sourced by a PMOS in the vga into an NMOS diode in the servo; I_G/10 plus 37 nA |

ISRV's constant part is set by the servo crossover at one unit rather than by Gm2's offset alone
(see the servo loop below). The proportional part is a copy of the actual tail current, so it also
follows a forced test current.

## Operating point (tt, VOUT held at 0.5 V)

| node | 1x (30 nA) | clamp (1.92 uA) |
|---|---|---|
| IG port | 0.23 V | 0.57 V |
| IB_VGA port | 0.52 V | 0.52 V |
| VGB (gate bias) | 0.40 V | 0.40 V |
| input-cascode gate VC2 | 0.64 V | 0.64 V |
| tail node S1A | 0.36 V | 0.24 V |
| tail current / I_G | 0.502 | 0.488 |
| supply current, vga with bench sources | 0.61 uA | 6.74 uA |

The supply current includes the bench's I_G, IREF2 and IB_VGA sources and ISRV (0.23 uA at the
clamp). Without them the vga draws about 4.5 uA at the clamp. At ss_cold VGB is 0.54 V and the
IB_VGA port 0.74 V.

## Block-bench figures (schematic)

The operating-point table above and this table were made on the first cut, with Gm2 AC-coupled on
both gates and the integrating servo. They were not run again on the present cells. The vga block
benches still carry the 10 MOhm and 1 TH aid from VOUT to VCM, so none of these figures stands for a
channel row; the channel figures are in the README.

Each figure comes from `signoff sim /tmp/dev_vga/dev_vga.toml BENCH --corner CORNER`, run from the
repository root; the configuration lists the cells vga and servo and the five benches below. "fails"
means the operating point fell back to ngspice's transient fallback; the bench prints that.

| figure | tt | ss_cold | ff_hot | target |
|---|---|---|---|---|
| vga_gain gain_db_1 (dB) | -0.31 | fails | -0.28 | 0 |
| vga_gain err_db_8 (dB) | -0.36 | fails | -1.26 | within 0.3 |
| vga_gain err_db_64 (dB) | -2.20 | fails | -3.33 | within 1 |
| vga_gain vout_dc (V) | 0.499 | fails | 0.493 | VCM |
| vga_gain vds_min_mv (mV) | 7.9 | fails | 1.5 | 100 or more |
| vga_gm2 gm2_ns (nS) | 136 | 150 | 129 | |
| vga_gm2 gm2_dev_230mv_pct (%) | -0.79 | -1.22 | -0.75 | within 2 |
| vga_thd gm1_hd3_dbc (dBc) | -51.4 | -43.2 | -57.9 | -46 or less |
| vga_thd loop_thd_dbc (dBc) | -47.1 | fails | -52.3 | -40 (aim -46) |
| vga_stab vga_pm_deg (deg) | 89.3 | fails | 89.8 | 60 or more |
| vga_stab servo_pm_deg_1x (deg) | 62.6 | fails | 67.5 | 60 or more |
| vga_stab servo_pm_deg_clamp (deg) | 79.1 | fails | 79.8 | 60 or more |
| vga_stab servo_ugf_hz_1x (Hz) | 7.6 | fails | 22.4 | |
| vga_stab servo_ugf_hz_clamp (Hz) | 19.0 | fails | 48.6 | 50 or less |
| vga_noise vn_in_uvrms (uVrms) | 52.1 | fails | 63.9 | 30 or less (aim 22) |

Notes on the definitions:
- err_db_N is the gain at N units minus the 1x gain minus 20log10(N).
- gm2_dev_230mv_pct compares the fundamental of Gm2's output current at a 230 mV, 1 kHz input with
  its small-signal transconductance.
- vds_min_mv is the smallest V_DS over the output-stack devices of Gm1, Gm2 and G4 with VOUT forced
  to 0.25 V and 0.75 V, at 8 units and at the clamp. With VOUT forced the servo saturates, and one
  G4 branch then runs out of current, so this figure is pessimistic; it still shows that the
  cascoded outputs have little room at 0.25 and 0.75 V.
- The Gm1 coupling corner (gate over VIN) is 9.2 Hz at tt, 9.6 Hz at ss_cold and 15.2 Hz at ff_hot;
  Gm2's is 4.0, 4.5 and 9.3 Hz. These came from an AC check in the working folder, not from a
  listed bench.
- At ss_cold the Gm1-alone part of vga_thd runs (its instance has VOUT held) and the closed-loop
  part does not.

vga_offset (mismatch samples) was not written or run.

The table predates the move of C_S from VSS to VREF. After it, vga_stab was run again
(`signoff sim /tmp/dev_srv/dev_srv.toml vga_stab --corner tt`, and `--corner ff_hot`) and gave the
same servo figures: at tt 62.6 degrees at 7.6 Hz at one unit and 79.1 degrees at 19.0 Hz at the
clamp, at ff_hot 67.5 degrees at 22.4 Hz and 79.8 degrees at 48.6 Hz. The other rows were not run
again.

## Channel power-up (schematic)

This section was made on the first cut with the integrating servo and C_S on VREF; it was not run
again on the present cells.

The whole channel was ramped from 0 to its supply in 10 ms with a 10 mVpk, 1 kHz tone from
10 kOhm, 1 pF on VOUT and 2 pF on ATEST, 80 ms of transient with method=trap (gear stops at PRE's
fall with "timestep too small"). The deck lives in the working folder, not in bench/. The table
gives the 1 ms average of VOUT - VCM. "Settled" is the last time it was outside 40 mV.

| state | corner | PRE falls (ms) | VOUT - VCM at 10 ms (mV) | settled (ms) | VOUT - VCM, 75 to 80 ms (mV) |
|---|---|---|---|---|---|
| normal | tt | 7.2 | -300 | 64.5 | +1.4 |
| TEST_EN, GSEL 0001 (one unit) | tt | 7.2 | -332 | 77.8 | -39.3 |
| TEST_EN, GSEL 1000 (eight units) | tt | 7.2 | -330 | 68.0 | -6.9 |
| normal | ff_hot | 5.9 | -247 | 29.7 | -0.8 |
| normal | ss_cold | 8.8 | +157 | not within 80 ms | -138 |

Each row comes from `signoff sim /tmp/dev_srv/dev_srv.toml pu_STATE --corner CORNER`. VOUT leaves
the precharge about 0.3 V low, because it has no DC path while PRE holds VS, and Gm2's gates are
charged around that level. The servo then pulls it back at the G3 slew rate (VS moves about
0.34 mV/ms and needs to reach about -20 mV from VREF), so settling takes 60 to 70 ms after PRE
falls. In the one-unit state it had only just come inside 40 mV at 80 ms and was still rising.
The ss_cold row used a 1 us largest step (`pu_n1u`), because with 2 us the run stopped at PRE's fall.
There G3 is slower still (VS moves about 0.13 mV/ms), and VOUT was 135 mV low at 80 ms and rising
by about 1.4 mV/ms, so it would reach 40 mV near 150 ms if the trend holds. That was not run.

## Departures from the plan

- Gm2's gate networks return to VCM and VOUT, so Gm2 holds VOUT's DC, and the servo is a
  proportional low-pass into G4 instead of an integrator G3. The plan's servo integrates; the
  proportional loop trades a residual of about a tenth of the uncorrected offset at the clamp for
  an operating point that the solver finds and a correction that does not lag the gain.

- Both transconductors are multi-tanh doublets instead of plain attenuated pairs, for the
  noise-linearity trade described above.
- The pseudo-resistors are replica-biased NMOS elements, not off-connected devices, and the input
  pairs have drain cascodes; both because of gate tunnelling current.
- Gm1 and its mirrors draw about 2 I_G (3.8 uA at the clamp) plus I_G/16 for the cascode bias, and
  the IG stack carries I_G itself.
- ISRV's constant part is 37 nA instead of a value sized from Gm2's offset, to lift the servo
  crossover at one unit above Gm2's coupling corner.

## Open items

- Channel figures with the extracted core are in the README, from the closing run of the second
  cut. The channel's THD at 100 mVpk misses at ff_hot, where Gm2's feedback-side gate stack rectifies
  the output (doc/thd-decomposition.md), and two gain-step samples at ss_cold find no operating point
  (channel-gainsteps-ss-cold-op).
- Gain law, first cut (vga_gain, not run again): 8x was 0.36 dB short at tt and 1.25 dB short at
  ff_hot, and the clamp 2.2 dB short at tt. Causes are the output conductance of Gm1, the doublet's
  moderate inversion at the clamp, and at ff_hot the IG diodes running near the leakage floor at 1x.
- Noise, first cut: 52 uVrms at tt, dominated at 1 kHz by the flicker of the PMOS output mirrors
  (XP1D, XP1O, XP2D, XP2O), then the NMOS flip mirror, the tails and the pseudo-resistors.
- Gm1 alone reached only -43.2 dBc HD3 at ss_cold, where UT is smallest (first cut).
- The residual output offset of the proportional servo with mismatch has not been measured; the
  output_offset row over 30 samples carries it.
- The IG node reaches 0.76 V at the clamp at ss_cold with the second cut's replica (0.65 V in the
  first cut). The controller's output device keeps 0.27 V of V_SD there, and the clamp current moved
  by 0.7 % (attempt record of gain_step_18db). With the lifted VGB the IB_VGA port sits at 0.71 V at
  the clamp at ss_cold, VDD - 0.37 V, within the VDD - 0.35 V that the bias block allows by 20 mV.
- The block benches still carry the 10 MOhm and 1 TH aid from VOUT to VCM. Now that Gm2 holds the
  DC, they should lose it.
