# Wide PMOS instance raised the standing current

Doubling the floating diodes XDN and XDP to 40 um, to halve the follower standing current, raised it instead (attempt 1 in Output change at ff_hot: attempts, and again as 0.33 against 0.22 nA at tt on the present split).

Cause: in the kit's model a single PMOS instance wider than about 20 um needs a larger V_SG than separate instances of the same total width. Diode-connected at 6.7 nA and tt, a 40/4 um device sits at 269 mV against 188 mV for two 20/4 um devices, and 25 and 30 um single devices read 10 and 27 mV above a 20 um one (operating points, development deck, schematic). The 20 um NMOS instances showed nothing of the kind.

Fix: wide devices in the rectifier are drawn as repeated instances of at most 20 um. XDN and XDP are now two 20 um instances each, which halves the standing current as the translinear ratio says.
