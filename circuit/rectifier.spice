.subckt rectifier VDD VSS VOUT VCM IRECT IB_RECT PRE

* BIAS
* IB_RECT runs through the pseudo-resistor replica first, so the port sits one replica V_GS above the
* gate bias vgb and every element passes 30 nA times its W/L over the replica's.
XNPR IB_RECT IB_RECT vgb VSS sg13_lv_nmos w=10u l=2u ; W/L 5
XMB0 vgb vgb VSS VSS sg13_lv_nmos w=0.25u l=10u ; gate bias of both inputs
XMB1 vbp vgb VSS VSS sg13_lv_nmos w=0.25u l=10u ; 30 nA into the PMOS bias diode
XMB2 vbp vbp VDD VDD sg13_lv_pmos w=3u l=10u
XMT  tail vgb VSS VSS sg13_lv_nmos w=0.25u l=10u m=4 ; 120 nA, 2.7 times the first cut's tail

* BOOTSTRAP BIAS
* A second replica level above IB_RECT gives XTA the same gate drive as the elements it stands beside.
XMB3 vtop vbp VDD VDD sg13_lv_pmos w=3u l=10u
XNPT vtop vtop vmid VSS sg13_lv_nmos w=10u l=2u
XNPU vmid vmid vlow VSS sg13_lv_nmos w=10u l=2u
XMB4 vlow vlow VSS VSS sg13_lv_nmos w=0.25u l=10u

* INPUT COUPLING
XC1A VOUT ga cap_cmim w=20u l=20u ; 0.6 pF, with the gate and the bootstrap it attenuates by about 4.2
XC1B VCM gb cap_cmim w=20u l=20u

* GATE RETURN
* The elements' gate bta follows about 0.6 of the gate swing, near n/2, so the stack conducts alike for
* either sign of the swing and no longer pumps the mean of ga off vgb. With the gate on a fixed bias the
* stack moved ga by a^2/(4 UT), 14 mV referred to VOUT at 100 mVpk. XCVA sets the ratio. XTA holds bta
* at IB_RECT through eight elements gated one replica level higher, so it tracks the stack's conduction
* at every corner and does not shunt bta at audio frequencies.
XCBA ga bta cap_cmim w=36u l=36u
XCVA bta VSS cap_cmim w=27u l=27u
XCBB gb btb cap_cmim w=36u l=36u
XCVB btb VSS cap_cmim w=27u l=27u
XRA1 ga bta ra1 VSS sg13_lv_nmos w=0.3u l=150u
XRA2 ra1 bta ra2 VSS sg13_lv_nmos w=0.3u l=150u
XRA3 ra2 bta ra3 VSS sg13_lv_nmos w=0.3u l=150u
XRA4 ra3 bta vgb VSS sg13_lv_nmos w=0.3u l=150u
XRB1 gb btb rb1 VSS sg13_lv_nmos w=0.3u l=150u
XRB2 rb1 btb rb2 VSS sg13_lv_nmos w=0.3u l=150u
XRB3 rb2 btb rb3 VSS sg13_lv_nmos w=0.3u l=150u
XRB4 rb3 btb vgb VSS sg13_lv_nmos w=0.3u l=150u
XTA1 bta vtop ta1 VSS sg13_lv_nmos w=0.3u l=150u
XTA2 ta1 vtop ta2 VSS sg13_lv_nmos w=0.3u l=150u
XTA3 ta2 vtop ta3 VSS sg13_lv_nmos w=0.3u l=150u
XTA4 ta3 vtop ta4 VSS sg13_lv_nmos w=0.3u l=150u
XTA5 ta4 vtop ta5 VSS sg13_lv_nmos w=0.3u l=150u
XTA6 ta5 vtop ta6 VSS sg13_lv_nmos w=0.3u l=150u
XTA7 ta6 vtop ta7 VSS sg13_lv_nmos w=0.3u l=150u
XTA8 ta7 vtop IB_RECT VSS sg13_lv_nmos w=0.3u l=150u
XTB1 btb vtop tb1 VSS sg13_lv_nmos w=0.3u l=150u
XTB2 tb1 vtop tb2 VSS sg13_lv_nmos w=0.3u l=150u
XTB3 tb2 vtop tb3 VSS sg13_lv_nmos w=0.3u l=150u
XTB4 tb3 vtop tb4 VSS sg13_lv_nmos w=0.3u l=150u
XTB5 tb4 vtop tb5 VSS sg13_lv_nmos w=0.3u l=150u
XTB6 tb5 vtop tb6 VSS sg13_lv_nmos w=0.3u l=150u
XTB7 tb6 vtop tb7 VSS sg13_lv_nmos w=0.3u l=150u
XTB8 tb7 vtop IB_RECT VSS sg13_lv_nmos w=0.3u l=150u

* PRECHARGE
XSA ga PRE vgb VSS sg13_lv_nmos w=0.3u l=0.13u ; short NMOS leaks least when off, and its gate sees VDD when on
XSB gb PRE vgb VSS sg13_lv_nmos w=0.3u l=0.13u
XSTA bta PRE IB_RECT VSS sg13_lv_nmos w=0.3u l=0.13u
XSTB btb PRE IB_RECT VSS sg13_lv_nmos w=0.3u l=0.13u

* G_ED
* Inside the cell the tail and the lower attenuation give about four times the first cut's G_ED, and a
* quarter of it reaches IRECT, so the followers' standing current arrives four times smaller against
* the signal. Larger tails made the channel's operating point fail at ss_cold (det-rect-second-cut-op).
XMA ca ga tail VSS sg13_lv_nmos w=20u l=10u m=4 ; 800 um2 for offset
XMB cb gb tail VSS sg13_lv_nmos w=20u l=10u m=4
XCA na VCM ca VSS sg13_lv_nmos w=16u l=1u ; cascodes keep the pair drains equal and low, which also holds down gate-drain leakage
XCB mr VCM cb VSS sg13_lv_nmos w=16u l=1u
XLA1 la na VDD VDD sg13_lv_pmos w=8u l=20u ; strong inversion, so the loads add little to the offset
XLA2 na na la VDD sg13_lv_pmos w=8u l=20u
XLB1 lb na VDD VDD sg13_lv_pmos w=8u l=20u
XLB2 mr na lb VDD sg13_lv_pmos w=8u l=20u
* The four load gates tunnel about 1 nA into na at ff_hot, which the mirror does not copy to mr. A dummy
* gate on mr balances it (det-rect-load-gate-leakage).
XLD VDD mr VDD VDD sg13_lv_pmos w=8u l=20u m=2

* CLASS-AB SPLIT
* The amplifier's output branch runs through a floating diode pair, so the follower gates gn and gp sit one
* V_GS plus one V_SG apart and both followers keep a standing current near 0.3 nA at zero signal. With
* class B the gates swung across the dead zone at every zero crossing.
XKT kt vbp VDD VDD sg13_lv_pmos w=1u l=10u ; 10 nA amplifier tail
XK1 k1 na kt kt sg13_lv_pmos w=4u l=2u ; holds mr at the load diode voltage, so both sides see equal drain voltages
XK2 gn mr kt kt sg13_lv_pmos w=4u l=2u
XK3 k1 k1 VSS VSS sg13_lv_nmos w=1u l=4u
XK4 gp k1 VSS VSS sg13_lv_nmos w=1u l=4u
XDN gn gn gx VSS sg13_lv_nmos w=20u l=4u ; 20 times XFN in width
XDP gp gp gx VDD sg13_lv_pmos w=20u l=1u ; 10 times XFP in width
XFN dp gn mr VSS sg13_lv_nmos w=1u l=6u ; negative half; longer than the diodes, for less drain-induced standing current at ff_hot
XFP dn gp mr VDD sg13_lv_pmos w=2u l=1.5u ; carries the positive half

* OUTPUT MIRRORS
* Each half reaches IRECT at a quarter of the follower current, through four unit stacks and one. Units of
* one length keep the ratio from weak to strong inversion; L = 10 um diodes against 50 um copies compressed
* the output by 1 dB a decade.
XPN1 dp dp VDD VDD sg13_lv_pmos w=4u l=2u
XPN2 dq dp VDD VDD sg13_lv_pmos w=4u l=2u
XNN1 dq dq nq1 VSS sg13_lv_nmos w=0.3u l=50u m=4
XNN2 nq1 dq nq2 VSS sg13_lv_nmos w=0.3u l=50u m=4
XNN3 nq2 dq VSS VSS sg13_lv_nmos w=0.3u l=50u m=4
XNN4 IRECT dq nr1 VSS sg13_lv_nmos w=0.3u l=50u
XNN5 nr1 dq nr2 VSS sg13_lv_nmos w=0.3u l=50u
XNN6 nr2 dq VSS VSS sg13_lv_nmos w=0.3u l=50u
XNP1 dn dn np1 VSS sg13_lv_nmos w=0.3u l=50u m=4
XNP2 np1 dn np2 VSS sg13_lv_nmos w=0.3u l=50u m=4
XNP3 np2 dn VSS VSS sg13_lv_nmos w=0.3u l=50u m=4
XNP4 IRECT dn ns1 VSS sg13_lv_nmos w=0.3u l=50u
XNP5 ns1 dn ns2 VSS sg13_lv_nmos w=0.3u l=50u
XNP6 ns2 dn VSS VSS sg13_lv_nmos w=0.3u l=50u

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
