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
* V_GS plus one V_SG apart and both followers keep a standing current near 0.11 nA at zero signal. With
* class B the gates swung across the dead zone at every zero crossing. Wide PMOS devices are split into
* 20 um instances, because a single wider instance reads a much larger V_SG in the model.
XKT kt vbp VDD VDD sg13_lv_pmos w=1u l=10u ; 10 nA amplifier tail
XK1 k1 na kt kt sg13_lv_pmos w=4u l=2u ; holds mr at the load diode voltage, so both sides see equal drain voltages
XK2 gn mr kt kt sg13_lv_pmos w=4u l=2u
XK3 k1 k1 VSS VSS sg13_lv_nmos w=0.3u l=10u ; narrow, so k1 keeps about 0.1 V at ff_hot
XK4 gp k1 VSS VSS sg13_lv_nmos w=0.3u l=10u
XDN1 gn gn gx VSS sg13_lv_nmos w=20u l=4u ; 40 times XFN in two instances
XDN2 gn gn gx VSS sg13_lv_nmos w=20u l=4u
XDP1 gp gp gx VDD sg13_lv_pmos w=20u l=4u ; 20 times XFP in two instances
XDP2 gp gp gx VDD sg13_lv_pmos w=20u l=4u
XFN dp gn mr VSS sg13_lv_nmos w=1u l=4u ; carries the negative half
XFP dn gp mr VDD sg13_lv_pmos w=2u l=4u ; carries the positive half, long against its drain voltage

* OUTPUT MIRRORS
XPN1 dp dp VDD VDD sg13_lv_pmos w=2u l=4u ; keeps dp 60 mV above mr at a 22 nA peak at ss_cold, and some V_SG at ff_hot
XPN2 dq dp VDD VDD sg13_lv_pmos w=2u l=4u
XNN1 dq dq nq1 VSS sg13_lv_nmos w=0.3u l=40u ; long, so the diode keeps some V_DS at ff_hot
XNN2 nq1 dq nq2 VSS sg13_lv_nmos w=0.3u l=40u
XNN3 nq2 dq VSS VSS sg13_lv_nmos w=0.3u l=40u
XNN4 IRECT dq nr1 VSS sg13_lv_nmos w=0.3u l=40u
XNN5 nr1 dq nr2 VSS sg13_lv_nmos w=0.3u l=40u
XNN6 nr2 dq VSS VSS sg13_lv_nmos w=0.3u l=40u
XNP1 dn dn np1 VSS sg13_lv_nmos w=0.3u l=40u
XNP2 np1 dn np2 VSS sg13_lv_nmos w=0.3u l=40u
XNP3 np2 dn VSS VSS sg13_lv_nmos w=0.3u l=40u
XNP4 IRECT dn ns1 VSS sg13_lv_nmos w=0.3u l=40u
XNP5 ns1 dn ns2 VSS sg13_lv_nmos w=0.3u l=40u
XNP6 ns2 dn VSS VSS sg13_lv_nmos w=0.3u l=40u

* OFFSET LOOP
* A copy of each half meets on vint, so vint integrates the difference of the half-wave means. vint
* steers a small auxiliary pair on the G_ED drains until the means are equal, which cancels the offset
* of G_ED and the shift pumped into ga without touching the floating gates. Each half passes the same
* NMOS copy and PMOS mirror as on its way to IRECT, so both see the same copy errors.
XOP1 op dn op1 VSS sg13_lv_nmos w=0.3u l=40u ; equal to the output copies
XOP2 op1 dn op2 VSS sg13_lv_nmos w=0.3u l=40u
XOP3 op2 dn VSS VSS sg13_lv_nmos w=0.3u l=40u
XOR1 op op VDD VDD sg13_lv_pmos w=2u l=4u ; equal to XPN1 and XPN2
XOR2 vint op VDD VDD sg13_lv_pmos w=2u l=4u
XON1 vint dq on1 VSS sg13_lv_nmos w=0.3u l=40u
XON2 on1 dq on2 VSS sg13_lv_nmos w=0.3u l=40u
XON3 on2 dq VSS VSS sg13_lv_nmos w=0.3u l=40u
XCI vint VSS cap_cmim w=163u l=163u ; 40 pF, loop crossover near 170 Hz
XXA ca vgb xt VSS sg13_lv_nmos w=0.5u l=10u ; a twentieth of the input pair
XXB cb vint xt VSS sg13_lv_nmos w=0.5u l=10u
XXT xt vgb VSS VSS sg13_lv_nmos w=0.25u l=200u ; 2.7 nA covers about 4 mV at the gates
* vint would otherwise have no DC conductance but the balance of two equal copies, and the channel's
* operating point then failed at ss_cold in some mismatch samples. Four gate-biased elements tie it
* to vgb. Their few pA barely load the loop, whose correction needs vint to move only about 0.1 V.
XLK1 vint IB_RECT lk1 VSS sg13_lv_nmos w=0.3u l=150u
XLK2 lk1 IB_RECT lk2 VSS sg13_lv_nmos w=0.3u l=150u
XLK3 lk2 IB_RECT lk3 VSS sg13_lv_nmos w=0.3u l=150u
XLK4 lk3 IB_RECT vgb VSS sg13_lv_nmos w=0.3u l=150u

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
XCP11 on1 VSS cparasitic c=1f
XCP12 on2 VSS cparasitic c=1f
XCP13 op1 VSS cparasitic c=1f
XCP14 op2 VSS cparasitic c=1f
XCP15 xt VSS cparasitic c=2f
.ends
