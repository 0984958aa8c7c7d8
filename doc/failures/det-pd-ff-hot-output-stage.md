# Attack output stage at fast, hot corners

At ff_hot the attack device XG kept drawing current out of vc while the OTA pushed. An operating point of a probed copy of the detector, with vc held 60 mV below the log node, gave 35 pA through XG against 46 pA of release current, and 36 and 42 pA at the crossings ff_hot_1v08 and ff_hot_rc_high, where the release current was only 42 and 40 pA. The release at those crossings was set by XG and not by the release bias (pd_attack gave no tau_r inside 130 ms). The attack was slow there too. attack_time_constant read 6.24 ms at ff_hot against 3.73 ms at tt.

Both faults had one cause. XD and its replica XGF2 had their gates on VSS, so m sat on one PMOS V_SG above VSS, which is 0.07 V at balance and 0.16 V in push at ff_hot. An lv NMOS of 0.3/10 um there needs a V_GS of -87 mV for 50 pA. The replica diode XGF1 therefore ran with about 5 mV on its drain and set vgg for a floor several times the design value, and the 93 mV rise of m in push could not cut XG off. In pull, m had to fall to 30 to 45 mV, where the mirror output XA4 is in triode. With vc 30 mV above the log node only 0.4 to 0.8 nA reached vc, against 1.4 nA once m was lifted.

Fix:
- XD and XGF2 take their gate from the node lift, four PMOS diodes below VDD loaded by 1.1 nA. It rests on VSS at ss_cold and at 0.48 V at ff_hot, so m rises with the corner and XA4 keeps its drain voltage.
- XGF2 is 16 times XD and XGF1 is fed by one release unit, so XGF1 runs at four times the current density of XG and keeps its drain voltage at ff_hot.

XG now passes 0.5 pA at tt and 2.3 pA at ff_hot in push (3.3 and 2.4 pA at the two crossings), and attack_time_constant reads 3.26 ms at ff_hot. Weakening XG alone does not help, because narrow, long lv NMOS devices at ff_hot still need a negative V_GS for 50 pA (-29 mV at 0.15/160 um).

Every figure in this note is from the schematic. The operating points come from development decks run outside the repository, the attack figures from `signoff sim signoff/pumla.toml attack`.
