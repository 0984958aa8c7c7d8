.subckt peak_detector VDD VSS IRECT IED IEDMON IB_PD PRE

* BIAS
XB0 IB_PD IB_PD VSS VSS sg13_lv_nmos w=0.25u l=10u ; takes IB_PD
XB1 vpp IB_PD VSS VSS sg13_lv_nmos w=0.25u l=10u
XB2 vpp vpp VDD VDD sg13_lv_pmos w=4.5u l=10u ng=9 ; 30 nA, fingers as wide as the release units
XB3 vq vpp q1 VDD sg13_lv_pmos w=0.5u l=10u ; 1.1 nA
XB4 q1 vpp q2 VDD sg13_lv_pmos w=0.5u l=10u
XB5 q2 vpp VDD VDD sg13_lv_pmos w=0.5u l=10u
XB6 vq vq q3 VSS sg13_lv_nmos w=0.15u l=10u
XB7 q3 vq VSS VSS sg13_lv_nmos w=0.15u l=10u
XB8 vpr vq q4 VSS sg13_lv_nmos w=0.15u l=10u ; copy of vq
XB9 q4 vq VSS VSS sg13_lv_nmos w=0.15u l=10u
XB24 vpr vpr VDD VDD sg13_lv_pmos w=12u l=10u ng=24 ; 24 release units, so one unit carries 1/24 of vq

* LOG OF THE RECTIFIED CURRENT
XS1 s1 s1 VDD VDD sg13_lv_pmos w=1u l=2u ; two-device stack halves the log slope, which doubles the detector currents
XS2 IRECT IRECT s1 s1 sg13_lv_pmos w=1u l=2u

* ATTACK
XT1 ct vpp t1 VDD sg13_lv_pmos w=0.9u l=10u ; 2 nA tail in three pieces, tau_a = 2 n UT C / I
XT2 t1 vpp t2 VDD sg13_lv_pmos w=0.9u l=10u
XT3 t2 vpp VDD VDD sg13_lv_pmos w=0.9u l=10u
XA1 x1 IRECT ct ct sg13_lv_pmos w=2u l=2u
XA2 m vc ct ct sg13_lv_pmos w=2u l=2u
XA3 x1 x1 a3 VSS sg13_lv_nmos w=0.15u l=10u ; narrow and long, so the diode stays saturated at ff_hot
XA5 a3 x1 VSS VSS sg13_lv_nmos w=0.15u l=10u
XA4 m x1 a4 VSS sg13_lv_nmos w=0.15u l=10u
XA6 a4 x1 VSS VSS sg13_lv_nmos w=0.15u l=10u

* CLASS-AB ONE-WAY OUTPUT
* XG and the PMOS diode XD share a floor current of about 40 pA at balance, set by the vgg stack, so m
* never floats. When the OTA pushes, XD takes the excess and XG falls below 1 pA (about 2 pA at ff_hot);
* when it pulls, XG passes the whole current out of vc. The replica XGF2 is 16 times XD, so at balance
* XG carries a quarter of the XF1 current and XGF1 runs at four times its current density. At ff_hot XG
* needs a V_GS near zero for the floor, and an exact replica diode then had no drain voltage and set a
* floor several times too high.
XG vc vgg m VSS sg13_lv_nmos w=0.3u l=10u
XD VSS lift m m sg13_lv_pmos w=0.5u l=4u
XGF1 vgg vgg gf VSS sg13_lv_nmos w=0.3u l=10u ; replica of XG
XGF2 VSS lift gf gf sg13_lv_pmos w=8u l=4u ng=16 ; XD in 16 fingers
XF1 vgg vpr VDD VDD sg13_lv_pmos w=1.5u l=10u ng=3 ; an eighth of vq, four times the floor

* OUTPUT STAGE LIFT
* XD and XGF2 have their gate on four PMOS diodes below VDD instead of on VSS. The node rests on VSS at
* ss_cold and near 0.5 V at ff_hot, so m rises where the NMOS thresholds are low. With the gates on VSS
* m stayed below 0.16 V at ff_hot, where XG still passed 35 pA in push and XA4 lost its drain voltage in pull.
XH1 h1 h1 VDD VDD sg13_lv_pmos w=0.5u l=10u ; four release units, so 4 V_SG just exceeds VDD at ss_cold
XH2 h2 h2 h1 h1 sg13_lv_pmos w=0.5u l=10u
XH3 h3 h3 h2 h2 sg13_lv_pmos w=0.5u l=10u
XH4 lift lift h3 h3 sg13_lv_pmos w=0.5u l=10u
XK1 lift vq k1 VSS sg13_lv_nmos w=0.15u l=10u ; 1.1 nA, a copy of vq
XK2 k1 vq VSS VSS sg13_lv_nmos w=0.15u l=10u

* RELEASE
XR1 vc vpr r1 VDD sg13_lv_pmos w=0.5u l=10u ; a quarter of one unit, 1/96 of vq, about 14 pA for tau_r near 200 ms
XR2 r1 vpr r2 VDD sg13_lv_pmos w=0.5u l=10u
XR3 r2 vpr r3 VDD sg13_lv_pmos w=0.5u l=10u
XR4 r3 vpr VDD VDD sg13_lv_pmos w=0.5u l=10u
XC vc VDD cap_cmim w=155u l=155u ; 36 pF

* PRESET
* While PRE is high XPS ties vc to the log node, which then carries only the rectifier's idle current,
* so vc starts at the no-signal level. A switch to VDD left vc where the attack loop has no DC balance.
* With PRE low its gate is at VDD. After a loud tone the log node rises to within 0.1 V of VDD at ff_hot
* while vc still holds the tone's level, so XPS is long to keep its channel current near 0.4 pA there.
XPI1 pre_b PRE VDD VDD sg13_lv_pmos w=0.3u l=1u
XPI2 pre_b PRE VSS VSS sg13_lv_nmos w=0.15u l=20u ; long, its leakage is the inverter's current with PRE low
XPS vc pre_b IRECT VDD sg13_lv_pmos w=0.15u l=10u

* OUTPUT
XO1 o1 o1 VDD VDD sg13_lv_pmos w=1u l=2u ; copy of the input stack
XO2 nd vc o1 o1 sg13_lv_pmos w=1u l=2u ; small gate, its tunnelling current adds to the release
XN0 nd nd n0 VSS sg13_lv_nmos w=0.3u l=10u
XN1 n0 nd VSS VSS sg13_lv_nmos w=0.3u l=10u
XN2 IED nd n2 VSS sg13_lv_nmos w=0.3u l=10u
XN3 n2 nd VSS VSS sg13_lv_nmos w=0.3u l=10u
XN4 IEDMON nd n4 VSS sg13_lv_nmos w=0.3u l=10u
XN5 n4 nd VSS VSS sg13_lv_nmos w=0.3u l=10u

* WIRING
XCP1 IRECT VSS cparasitic c=10f
XCP2 m VSS cparasitic c=5f
.ends
