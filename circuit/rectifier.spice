.subckt rectifier VDD VSS VOUT VCM IRECT IB_RECT PRE

* BIAS
* IB_RECT runs through the pseudo-resistor replica first, so the port sits one replica V_GS above the
* gate bias vgb and every element passes 30 nA times its W/L over the replica's.
XNPR IB_RECT IB_RECT vgb VSS sg13_lv_nmos w=10u l=2u ; W/L 5
XMB0 vgb vgb VSS VSS sg13_lv_nmos w=0.25u l=10u ; gate bias of both inputs
XMB1 vbp vgb VSS VSS sg13_lv_nmos w=0.25u l=10u ; 30 nA into the PMOS bias diode
XMB2 vbp vbp VDD VDD sg13_lv_pmos w=3u l=10u
XMT  tail vgb VSS VSS sg13_lv_nmos w=0.375u l=10u ; 45 nA tail sets G_ED

* INPUT COUPLING
XC1A VOUT ga cap_cmim w=17u l=17u ; 0.43 pF, the load on VOUT
XC2A ga VSS cap_cmim w=36u l=36u ; with the gate, attenuates by about 6
XC1B VCM gb cap_cmim w=17u l=17u
XC2B gb VSS cap_cmim w=36u l=36u
* Gate-biased elements pass about 12 pA each at zero bias, so the stack is near 9 GOhm at every
* corner and the operating point has a defined gate voltage. Diode-connected PMOS elements on floating
* wells left the gates to the solver's gmin.
XRA1 ga IB_RECT ra1 VSS sg13_lv_nmos w=0.3u l=150u
XRA2 ra1 IB_RECT ra2 VSS sg13_lv_nmos w=0.3u l=150u
XRA3 ra2 IB_RECT ra3 VSS sg13_lv_nmos w=0.3u l=150u
XRA4 ra3 IB_RECT vgb VSS sg13_lv_nmos w=0.3u l=150u
XRB1 gb IB_RECT rb1 VSS sg13_lv_nmos w=0.3u l=150u
XRB2 rb1 IB_RECT rb2 VSS sg13_lv_nmos w=0.3u l=150u
XRB3 rb2 IB_RECT rb3 VSS sg13_lv_nmos w=0.3u l=150u
XRB4 rb3 IB_RECT vgb VSS sg13_lv_nmos w=0.3u l=150u

* PRECHARGE
XSA ga PRE vgb VSS sg13_lv_nmos w=0.3u l=0.13u ; short NMOS leaks least when off, and its gate sees VDD when on
XSB gb PRE vgb VSS sg13_lv_nmos w=0.3u l=0.13u

* G_ED
XMA ca ga tail VSS sg13_lv_nmos w=10u l=10u ; large for offset
XMB cb gb tail VSS sg13_lv_nmos w=10u l=10u
XCA na VCM ca VSS sg13_lv_nmos w=4u l=1u ; cascodes keep the pair drains equal and low, which also holds down gate-drain leakage
XCB mr VCM cb VSS sg13_lv_nmos w=4u l=1u
XLA1 la na VDD VDD sg13_lv_pmos w=2u l=10u ; 2u/20u in two pieces, so mr sits low enough for the class-B split
XLA2 na na la VDD sg13_lv_pmos w=2u l=10u
XLB1 lb na VDD VDD sg13_lv_pmos w=2u l=10u
XLB2 mr na lb VDD sg13_lv_pmos w=2u l=10u

* CLASS-AB SPLIT
* The amplifier's output branch runs through a floating diode pair, so the follower gates gn and gp sit one
* V_GS plus one V_SG apart and both followers keep a standing current near 0.3 nA at zero signal. With
* class B the gates swung across the dead zone at every zero crossing.
XKT kt vbp VDD VDD sg13_lv_pmos w=1u l=10u ; 10 nA amplifier tail
XK1 k1 na kt kt sg13_lv_pmos w=4u l=2u ; holds mr at the load diode voltage, so both sides see equal drain voltages
XK2 gn mr kt kt sg13_lv_pmos w=4u l=2u
XK3 k1 k1 VSS VSS sg13_lv_nmos w=1u l=4u
XK4 gp k1 VSS VSS sg13_lv_nmos w=1u l=4u
XDN gn gn gx VSS sg13_lv_nmos w=20u l=4u ; 20 times XFN
XDP gp gp gx VDD sg13_lv_pmos w=20u l=1u ; 10 times XFP, so 5 nA in the diodes gives 0.35 nA in the followers
XFN dp gn mr VSS sg13_lv_nmos w=1u l=4u ; carries the negative half
XFP dn gp mr VDD sg13_lv_pmos w=2u l=1u ; carries the positive half

* OUTPUT MIRRORS
XPN1 dp dp VDD VDD sg13_lv_pmos w=4u l=2u ; wide enough to keep dp above mr at ss_cold, small enough to leak little at ff_hot
XPN2 dq dp VDD VDD sg13_lv_pmos w=4u l=2u
XNN1 dq dq nq1 VSS sg13_lv_nmos w=0.3u l=10u ; 0.01 square, so a copy leaks little at V_GS near zero at ff_hot
XNN2 nq1 dq nq2 VSS sg13_lv_nmos w=0.3u l=10u
XNN3 nq2 dq VSS VSS sg13_lv_nmos w=0.3u l=10u
XNN4 IRECT dq nr1 VSS sg13_lv_nmos w=0.3u l=10u
XNN5 nr1 dq nr2 VSS sg13_lv_nmos w=0.3u l=10u
XNN6 nr2 dq VSS VSS sg13_lv_nmos w=0.3u l=10u
XNP1 dn dn np1 VSS sg13_lv_nmos w=0.3u l=10u
XNP2 np1 dn np2 VSS sg13_lv_nmos w=0.3u l=10u
XNP3 np2 dn VSS VSS sg13_lv_nmos w=0.3u l=10u
XNP4 IRECT dn ns1 VSS sg13_lv_nmos w=0.3u l=10u
XNP5 ns1 dn ns2 VSS sg13_lv_nmos w=0.3u l=10u
XNP6 ns2 dn VSS VSS sg13_lv_nmos w=0.3u l=10u

* WIRING
XCP1 mr VSS cparasitic c=5f
XCP2 IRECT VSS cparasitic c=10f
XCP3 dq VSS cparasitic c=5f
XCP4 dn VSS cparasitic c=5f
XCP9 gn VSS cparasitic c=2f
XCP10 gp VSS cparasitic c=2f
XCP5 nq1 VSS cparasitic c=1f ; gives the stack nodes a capacitance, which they float on at zero current
XCP6 nq2 VSS cparasitic c=1f
XCP7 np1 VSS cparasitic c=1f
XCP8 np2 VSS cparasitic c=1f
.ends
