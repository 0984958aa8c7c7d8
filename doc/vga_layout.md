# VGA core layout

The VGA core (cell `vga`, circuit/vga.spice) is drawn by `layout/vga.py` with klayout.db and the
kit's SG13_dev PCells. `make layout` writes build/layout/vga.gds and the picture doc/vga_layout.png,
and `make signoff` runs it first, so a clean clone builds the GDS before it is judged. The cell is
408 um by 240 um.

![VGA core](vga_layout.png)

## Floorplan

The core is four device slices and one capacitor row, stacked bottom to top. A slice is a lower
row, a bus of horizontal Metal3 tracks (one per net), and an upper row. Each row sits in its own
1 um tap ring: substrate ties around NMOS rows, n-well ties in one n-well around PMOS rows.

| slice | lower row | upper row |
|---|---|---|
| 1 | XR1P1, XR1P2, precharge XS1P and XS1N, XMB1, XNC1 | XR1P4, XR1P3, precharge XS2P and XS2N, XMTC, XMGS, XMGP, XMB0, XMBS, XMTD |
| 2 | XR1N1, XR1N2, XMNB, XMBP, XNC2, XNC0, XNGR | XR1N4, XR1N3, XMGK1, XMGK2, XMG1, XMG2, XMTS, XNPR |
| 3 | NMOS elements of the Gm2 stacks | PMOS elements of the Gm2 stacks |
| 4 | Gm1 doublet, XK1 to XK4, tails, IREF2 mirror, Gm2 doublet, NMOS flip mirrors | PMOS output mirrors, XMPB, XMPN, XMPD, XMPC, XMSD, XMSO, XMGR, XMGD, XPGR |
| capacitors | XC1P, XC2P, XC4P, XC3P, XC3N, XC4N, XC2N, XC1N | |

Every device terminal has a vertical jumper to its net's track in the bus of its slice. Jumpers
from the lower row are Metal4 and from the upper row Metal2, so jumpers of the two rows never
cross. Each device has one poly gate strap with one contact on the side that faces the bus. Nets
used in more than one bus are joined by vertical Metal4 spines left of the rows. Every port is
labelled on its Metal3 track.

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

All figures come from `signoff run signoff/vga.toml -j 2` at commit dc526f7, on the extracted
netlist (capacitance only).

| check | result |
|---|---|
| drc | no violation (KLayout deck; density and antenna rules not run) |
| lvs | 116 devices and 13 ports match |
| pex | 3166 fF of wiring capacitance |
| area (vga.area_um2) | 98146 um2 |
| fault vga_layout_drain_swap | caught by lvs |

The row vga_thd_100mv is run by bench/vga_thd.sp on the core alone, without the servo. VOUT is
tied to VFB and loaded by 1 pF plus 350 fF for the rectifier input (its 0.43 pF coupling capacitor
in series with 1.9 pF). The deck trims I_G, starting from 27 nA (0.9 of the 30 nA unit), until VOUT
is 86 mVpk, the level that the core gives at 27 nA at tt.

| corner | thd_dbc, extracted (dBc) | hd3_dbc, extracted (dBc) | I_G (nA) | VOUT DC (V) |
|---|---|---|---|---|
| tt | -45.2 | -47.0 | 27.0 | 0.475 |
| ss_cold | -35.9 | -40.7 | 22.3 | 0.486 |
| ff_hot | -19.6 | -39.4 | 8.1 | 0.249 |

The limit is -40 dBc, so the row is met at tt and missed at ss_cold and ff_hot. On the schematic
the same deck gives -45.0 dBc at tt and -18.7 dBc at ff_hot
(`signoff sim signoff/vga.toml vga_thd --corner tt,ff_hot --schematic` at dc526f7), so the layout
does not cause the misses. At ss_cold the schematic run stops with "timestep too small", and the
extracted run reaches its operating point only through the transient fallback. The failure note
vga-core-alone-corners describes both corners.

## Extracted capacitance

The schematic used to carry 2 fF on every stack joint, because a joint with no capacitance floated
far outside the rails in the solver. The extracted joints below are summed from the netlist of the
same run (build/signoff/vga/netlists/vga.spice, dc526f7).

| joints | total, extracted (fF) |
|---|---|
| R1P1, R1P2, R1P3 | 1.12, 3.06, 2.39 |
| R1N1, R1N2, R1N3 | 0.93, 2.80, 1.50 |
| R2P1 to R2P11 | 3.37 to 3.50 |
| R2N1 to R2N11 | 3.38 to 3.50 |

About half of each Gm2 joint is coupling to the joint of the other stack on the next track. The
Gm1 joints R1P1 and R1N1 are under the old 2 fF, and the tt, ss_cold and ff_hot runs of vga_thd
did not stop on them.

Other nets of note:

| net | total, extracted (fF) | largest parts |
|---|---|---|
| VOUT | 72.8 | 38.6 to VCN, 8.6 to VSS |
| G1P | 158.6 | 80.3 to VSS, 17.9 to G1N, 15.8 to G2N |
| G1N | 194.5 | 86.3 to VSS, 26.9 to NB, 23.3 to G2N |
| G2P | 200.0 | 57.5 to VSS, 42.4 to VCM, 40.0 to G2N |
| G2N | 240.0 | 62.8 to VSS, 45.5 to VFB |

The schematic estimated 50 fF on VOUT and 30 fF on each Gm1 gate. Most of the gate load is the long
tracks and spines that reach the capacitor row.

## Open items

- The row misses at ss_cold and ff_hot on the core alone (see above).
- The Gm1 gates couple to G2N by 16 to 23 fF, and G1N to NB by 27 fF, through adjacent tracks and
  spines. A track order that keeps the gate nets apart, with a shield on either side, would
  remove this.
- The capacitor row is not a unit array (see Matching).
