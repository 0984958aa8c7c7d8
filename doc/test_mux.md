# Test mux

The test mux decodes TEST_EN, GSEL[3:0] and ASEL[1:0] with its own minimum-length gates and steers currents rather than switching them off. The controller's I_G flows into the VGA in normal mode and into an NMOS diode (DUMPC) in test mode. Each forced weight flows into the VGA when selected and into a second diode (DUMPF) when idle. A current source therefore never sees its drain collapse, and an off switch has only the difference between two diode voltages across it. The dumps are single diodes while the VGA ends IG in a two-diode stack, so in test mode the controller's output sits 0.3 to 0.45 V lower than in normal mode at the same current (165 against 474 mV at ff_hot).

The forced mirror copies IB_MUX (30 nA) through a cascoded NMOS copy into a PMOS unit diode. The weights are 1, 2, 4 and 8 separate PMOS units of 4 um by 8 um, so every unit draws its own mismatch. ATEST is reached through T-switches whose middle node is grounded when off. When the iED copy is not on ATEST it flows through a long PMOS switch into a PMOS diode, which keeps the detector's copy device out of triode.

## Switch sizing

A short lv NMOS leaks less than a long one in this kit, because long devices have the lower threshold. We measured one device of 0.3 um width at VGS = 0 and VDS = 0.5 V (ngspice operating point, kit models, schematic):

| device | tt, 27 C | ff, 70 C |
|---|---|---|
| NMOS, L = 0.13 um | 3.2 pA | 0.17 nA |
| NMOS, L = 1 um | 60 pA | 2.5 nA |
| PMOS, L = 0.13 um | 11 pA | 0.68 nA |
| PMOS, L = 1 um | 0.9 pA | 43 pA |

Switch NMOS are therefore minimum length and switch PMOS are 1 um long.

## Block bench

`make blocks` runs `signoff sim signoff/pumla.toml mux_steps --corner CORNER`. The bench feeds IGC with 100 nA into two copies of the mux. The first ends IGV in one 8/2 um NMOS diode, which lets IGV fall below DUMPF at ff_hot and so is the worst case for the off switches. The second ends IGV in a copy of the VGA's two-diode IG stack, the load the channel presents (failure note mux-steps-load). Figures below are from the schematic.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| normal-mode I_G passed, nA (100 nA fed) | 100.0 | 100.0 | 100.3 |
| 1x unit, nA | 30.46 | 30.29 | 32.07 |
| 2x against 1x, dB | 6.015 | 6.019 | 5.859 |
| 4x against 1x, dB | 12.033 | 12.038 | 11.818 |
| 8x against 1x, dB | 18.052 | 18.056 | 17.816 |
| IGV current in test mode with no weight, nA | 0.043 | 0.001 | 1.29 |
| into the IG stack: 1x unit, nA | 30.42 | 30.23 | 31.33 |
| into the IG stack: 2x against 1x, dB | 6.015 | 6.016 | 5.972 |
| into the IG stack: 4x against 1x, dB | 12.031 | 12.031 | 11.979 |
| into the IG stack: 8x against 1x, dB | 18.047 | 18.045 | 17.989 |
| into the IG stack: no weight, nA | 0.041 | 0.001 | 1.14 |

The rows with no weight are the worst case for leakage, because IGV then collapses to 0 V and every off switch has a full diode voltage across it. With a weight selected into the single diode, IGV sits at 22 mV in the 1x state at ff_hot against 95 mV on DUMPF, so the off switches add about 0.7 nA to the unit and the steps fall 0.25 dB short. Into the IG stack the 1x state sits at 86 mV and the steps are within 0.08 dB. No mismatch run has been made on this block alone. The channel's gainsteps bench covers the forced states over 30 samples.

## In the channel

We probed every branch into IGV in the channel's own operating point (development deck on the gainsteps netlist, extracted VGA core, nominal). The bias block's IB_MUX makes the unit 42.5 nA at ff_hot, 31.1 nA at tt and 24.1 nA at ss_cold.

| ff_hot | 1x | 2x | 4x | 8x |
|---|---|---|---|---|
| selected weight into IGV, nA | 42.52 | 84.79 | 169.34 | 338.29 |
| off switches and XSGN into IGV, nA | 0.044 | -0.008 | -0.037 | -0.091 |
| IGV, mV | 104.3 | 150.2 | 203.0 | 262.6 |
| DUMPF, mV | 107.0 | 104.1 | 97.8 | 81.5 |

The forced current into IGV rises 18.00 dB from 1x to 8x at ff_hot and 18.05 dB at tt and ss_cold, against 20 log 8 = 18.06 dB. At tt and ss_cold the off switches put less than 3 pA into IGV. In normal mode they take 0.08 nA out of I_G at ff_hot, and XSGD takes 0.5 nA of the 2.11 uA. The shortfall of the channel's 8x step at ff_hot comes from the VGA's tails and not from the mux (failure note vga-tail-replica-ff-hot).
