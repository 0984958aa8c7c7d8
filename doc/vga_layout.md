# VGA core layout

The VGA core (cell `vga`, circuit/vga.spice) is drawn by `layout/vga.py` with klayout.db and the
kit's SG13_dev PCells. `make layout` writes build/layout/vga.gds and the picture doc/vga_layout.png,
and `make signoff` runs it first, so a clean clone builds the GDS before it is judged. The cell is
122,000 um2 at 4db1b7d.

![VGA core](vga_layout.png)

## Floorplan

The core is four device slices and one capacitor row, stacked bottom to top. A slice is a lower
row, a bus of horizontal Metal3 tracks (one per net), and an upper row. Each row sits in its own
1 um tap ring: substrate ties around NMOS rows, n-well ties in one n-well around PMOS rows.

| slice | lower row | upper row |
|---|---|---|
| 1 | XR1P1, XR1P2, precharge XS1P and XS1N, XMB1, XNC1, XNC3 | XR1P4, XR1P3, precharge XS2P and XS2N, XMTC, XMGS, XMGP, XMB0, XMBS, XMTD, XMGQ |
| 2 | XR1N1, XR1N2, XMNB, XMBP, XNC2, XNC0, XNGR | XR1N4, XR1N3, XMGK1, XMGK2, XMG1, XMG2, XMTS, XNPR |
| 3 | NMOS elements of the Gm2 stacks | PMOS elements of the Gm2 stacks |
| 4 | Gm1 doublet, XK1 to XK4, tails, IREF2 mirror, Gm2 doublet, NMOS flip mirrors | PMOS output mirrors, XMPB, XMPN, XMPD, XMPC, XMSD, XMSO, XMGR, XMGD, XPGR, XMGE |
| capacitors | XC1P, XC2P, XC4P, XC3P, XC3N, XC4N, XC2N, XC1N | |

Every device terminal has a vertical jumper to its net's track in the bus of its slice. Jumpers
from the lower row are Metal4 and from the upper row Metal2, so jumpers of the two rows never
cross. Each device has one poly gate strap with one contact on the side that faces the bus. Nets
used in more than one bus are joined by vertical Metal4 spines left of the rows. The tracks and
spines of the floating gates (G1P, G1N, G2P, G2N) are placed two pitches (1.6 um) from their
neighbours, which cut the extracted coupling between G2P and G2N from 40 fF (run at dc526f7) to
11 fF. Every port is labelled
on its Metal3 track.

The capacitor bottom plates (Metal5) leave through a Metal5 tab and a Via4. The top plates leave
through a TopMetal1 strap and TopVia1 onto a Metal5 island, then a Via4, and both drop on Metal4 to
the capacitor bus.

## Matching

- The Gm1 doublet is twenty 6/3 um units in one row with a dummy at each end. The order is
  1A 2B 1A 2B 2A 1B 1A 2B 1A 2B followed by its mirror image, so each of XM1A, XM2A, XM1B and XM2B
  has its centroid at the row centre.
- The Gm2 doublet is ten 4/4 um units with two dummies: 3A 4B 3A 4B 4A 3B 4B 3A 4B 3A. XM3A and
  XM4B are centred. The single units XM4A and XM3B sit side by side at the centre, half a unit off.
- The output mirrors are split into two units per device and interleaved as diode, output, output,
  diode (XP1D/XP1O and the other three PMOS pairs, XN1D/XN1O, XN2D/XN2O). The cascode pairs are
  interleaved the same way.
- Dummies have gate, drain and source on their rail, so LVS drops them.
- The Gm1 and Gm2 pseudo-resistor stacks fold between the two rows of their slice, so that every
  joint is a short jumper. The Gm2 stacks alternate NMOS (lower row) and PMOS (upper row) elements,
  and the R2P and R2N stacks are interleaved and run in opposite directions.
- Each attenuator capacitor is one cmim plate of the schematic's size. LVS compares a cmim by w and
  l and adds parallel ones only when they are equal, so a capacitor split into units would not
  match the single plate in the schematic. The P and N attenuators are instead placed as mirror
  images about the centre of the capacitor row.

## Sign-off results

At 4db1b7d the core gained the mirror degeneration devices (XRD1 to XRD4 in the PMOS row of slice
4, XRE1 and XRE2 in the upper row of slice 2), and XNPR and XNC2 grew (vga-gm1-mirror-noise). The
whole `signoff run signoff/vga.toml` on a clean export of that commit gave:

| check | result |
|---|---|
| drc | no violation (density and antenna rules not run) |
| lvs | 125 devices and 13 ports match |
| pex | 3523 fF of wiring capacitance |
| area (vga.area_um2) | 122,000 um2 |
| fault vga_layout_drain_swap | caught by lvs |
| vga_thd_100mv, extracted | -46.3, -40.4 and -41.6 dBc at tt, ss_cold and ff_hot (met) |

The tables below are from the first drawn core at e29a48e and were not run again, apart from the
row above.

All figures below come from `signoff run signoff/vga.toml -j 2` at commit e29a48e, on the extracted
netlist (capacitance only).

| check | result |
|---|---|
| drc | no violation (KLayout deck; density and antenna rules not run) |
| lvs | 119 devices and 13 ports match |
| pex | 3170 fF of wiring capacitance |
| area (vga.area_um2) | 109750 um2 |
| fault vga_layout_drain_swap | caught by lvs |

The row vga_thd_100mv is run by bench/vga_thd.sp on the core alone, without the servo. VOUT is
tied to VFB and loaded by 1 pF plus 350 fF for the rectifier input (its 0.43 pF coupling capacitor
in series with 1.9 pF). The deck trims I_G, starting from 27 nA (0.9 of the 30 nA unit), until VOUT
is 86 mVpk, about the level that the core gives at 27 nA at tt.

| corner | thd_dbc, extracted (dBc) | hd3_dbc, extracted (dBc) | I_G (nA) | VOUT DC (V) |
|---|---|---|---|---|
| tt | -45.5 | -46.5 | 27.4 | 0.475 |
| ss_cold | -36.1 | -41.2 | 26.6 | 0.465 |
| ff_hot | -41.6 | -53.2 | 28.5 | 0.455 |

The limit is -40 dBc, so the row is met at tt and ff_hot and missed at ss_cold. At ss_cold the
final run gave 101 mVpk instead of 86, because the core's output at that I_G depends on which
operating point ngspice finds (see the failure note vga-core-alone-ss-cold). On the schematic the
same deck gives -44.3 dBc at tt and -41.7 dBc at ff_hot, and the ss_cold run stops with "timestep
too small" at node ig (`signoff sim signoff/vga.toml vga_thd --corner tt,ss_cold,ff_hot
--schematic` at e29a48e).

## Extracted capacitance

The schematic used to carry 2 fF on every stack joint, because a joint with no capacitance floated
far outside the rails in the solver. The extracted joints below are summed from the netlist of the
same run (build/signoff/vga/netlists/vga.spice, e29a48e).

| joints | total, extracted (fF) |
|---|---|
| R1P1, R1P2, R1P3 | 1.16, 3.73, 2.53 |
| R1N1, R1N2, R1N3 | 1.05, 2.93, 1.50 |
| R2P1 to R2P11 | 3.63 to 3.76 |
| R2N1 to R2N11 | 3.64 to 3.77 |

About 40 % of each Gm2 joint is coupling to the joint of the other stack on the next track. The
Gm1 joints R1P1 and R1N1 are under the old 2 fF, and the tt, ss_cold and ff_hot runs of vga_thd
did not stop on them.

Other nets of note:

| net | total, extracted (fF) | largest parts |
|---|---|---|
| VOUT | 76.7 | 41.3 to VCN, 8.8 to VSS |
| G1P | 123.9 | 82.0 to VSS, 7.7 to K1, 5.8 to G1N |
| G1N | 146.2 | 95.3 to VSS, 10.2 to NB, 8.9 to K2 |
| G2P | 118.4 | 64.6 to VSS, 10.8 to G2N, 10.0 to VFB |
| G2N | 148.6 | 75.1 to VSS, 18.5 to VFB, 10.8 to G2P |

The schematic estimated 50 fF on VOUT and 30 fF on each Gm1 gate. Most of the gate load is the long
tracks and spines that reach the capacitor row.

## Open items

- The row was missed at ss_cold on the first drawn core and is met at 4db1b7d by 0.4 dB there.
- The Gm1 gates are loaded by 124 and 146 fF against the 30 fF estimate, and they differ by 22 fF
  because G1N also runs through the bus of slice 2. Moving the Gm1 pseudo-resistor stacks next to
  slice 4 would shorten both.
- The capacitor row is not a unit array (see Matching).
