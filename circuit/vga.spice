.subckt vga VDD VSS VIN VOUT VFB VCM IG IREF2 IB_VGA PRE ISRV GCD GPD

* GAIN CURRENT INPUT
* The lv NMOS gains about 6 % per 100 mV of V_DS in weak inversion, so the tails are cascoded from
* the top of a two-diode stack and run at the V_DS of the diodes from 1x to the clamp.
* A diode-connected replica is saturated only above about 4 UT of V_GS. The replica and the tail
* cascodes are therefore narrow and long, so at 1x at ff_hot the replica runs at 110 mV and the tails'
* drains follow IGM to 4 mV (a 4/4 replica ran at 49 mV and the tails copied I_G 6.3 % high).
XMGK1 IG IG IGM VSS sg13_lv_nmos w=2u l=16u ; cascode replica, a quarter of a diode's W/L
XMGK2 IG IG IGM VSS sg13_lv_nmos w=2u l=16u
XMG1 IGM IGM VSS VSS sg13_lv_nmos w=4u l=8u ; half of I_G each
XMG2 IGM IGM VSS VSS sg13_lv_nmos w=4u l=8u
XMTA TA IGM VSS VSS sg13_lv_nmos w=4u l=8u ; tail of doublet half A
XTCA S1A IG TA VSS sg13_lv_nmos w=2u l=16u ; same as the replica
XMTB TB IGM VSS VSS sg13_lv_nmos w=4u l=8u ; tail of doublet half B
XTCB S1B IG TB VSS sg13_lv_nmos w=2u l=16u
XMTS SRVN IGM VSS VSS sg13_lv_nmos w=0.8u l=8u ; I_G/10 for the servo

* GATE BIAS
* IB_VGA runs through the pseudo-resistor replica first, so the port sits one replica VGS above the
* gate bias VGB and every element passes 30 nA times its W/L over the replica's.
XNPR IB_VGA IB_VGA VGB VSS sg13_lv_nmos w=20u l=2u ; W/L 10, 6 pA an element, which halves their noise at the gates
XMB1 VGB VGB NB VSS sg13_lv_nmos w=0.3u l=40u ; VGB sits 50 to 75 mV above a 16 um diode's, for the tail cascodes at 8x and near the clamp
XMB0 NB NB VSS VSS sg13_lv_nmos w=4u l=4u
XMBS SRVN NB VSS VSS sg13_lv_nmos w=5u l=4u ; constant servo part, 37 nA, sets the crossover at one unit

* CASCODE BIAS
* Both cascode gates come from a copy of I_G/16, so the mirror devices keep about 0.15 V of V_DS
* from the 1x state to the clamp while their own V_GS moves by 0.13 V.
XMTC VCP IGM VSS VSS sg13_lv_nmos w=0.5u l=8u ; I_G/16
XMTD VCP NB VSS VSS sg13_lv_nmos w=2u l=4u ; plus 15 nA for the Gm2 cascodes
XMPB VCP VCP VDD VDD sg13_lv_pmos w=0.5u l=25u
XMPN VCN VCP VDD VDD sg13_lv_pmos w=0.5u l=25u
XMNB VCN VCN VSS VSS sg13_lv_nmos w=0.5u l=50u

* INPUT CASCODE BIAS
* Gate-drain tunnelling of the input devices grows fast with V_DG (2.7 pA at 0.5 V, tt), which is
* more than the pseudo-resistors carry, so the pair drains are held only about 0.15 V above the
* gates. At 0.13 V the input devices' V_DS fell to 1.7 UT on the positive peaks at ff_hot and
* 100 mVpk, and Gm1 alone gave -41 dBc of second harmonic. A denser XNC2 cuts that further but
* raises the input noise at ss_cold through the gate current.
XMBP PC2 NB VSS VSS sg13_lv_nmos w=4u l=4u
XMPD PC2 PC2 VDD VDD sg13_lv_pmos w=1u l=4u
XMPC VC2 PC2 VDD VDD sg13_lv_pmos w=1u l=4u
XNC2 VC2 VC2 NC1 VSS sg13_lv_nmos w=14u l=2u ; sparse, so V_DG stays low, yet dense enough for the pair's V_DS at ff_hot
XNC1 NC1 NC1 NC0 VSS sg13_lv_nmos w=0.3u l=40u ; copy of the VGB stack
XNC0 NC0 NC0 VSS VSS sg13_lv_nmos w=4u l=4u

* SERVO BIAS OUTPUT
XMSD SRVN SRVN VDD VDD sg13_lv_pmos w=2u l=4u
XMSO ISRV SRVN VDD VDD sg13_lv_pmos w=2u l=4u

* GM1 INPUT ATTENUATORS
* The gate-bias stacks are RC lines in the audio band, so their noise current does not fall with
* their length. The gate noise then falls only with the capacitance at G1P and G1N, and three times
* the capacitance at the same A1 cut the stacks' and the input gates' shot noise by about nine.
* Each capacitor is two units, because the kit allows at most 5625 um2 in one MIM device.
XC1P1 VIN G1P cap_cmim w=54.73u l=54.73u ; 9 pF coupling in two units
XC1P2 VIN G1P cap_cmim w=54.73u l=54.73u
XC2P1 G1P VSS cap_cmim w=62.23u l=62.23u ; A1 near 0.43 with the gate load, 0 dB at one unit
XC2P2 G1P VSS cap_cmim w=62.23u l=62.23u
XC1N1 VSS G1N cap_cmim w=54.73u l=54.73u
XC1N2 VSS G1N cap_cmim w=54.73u l=54.73u
XC2N1 G1N VSS cap_cmim w=62.23u l=62.23u
XC2N2 G1N VSS cap_cmim w=62.23u l=62.23u

* GM1 GATE BIAS
* The elements take their gate from the replica, so each passes a few pA at zero bias. Off-connected
* elements would spread 1000x over the corners and could not carry the input gates' tunnelling
* current. Alternating PMOS elements, as in Gm2's stacks, stopped the gate pumping at ss_cold but
* left mismatch samples there without an operating point (vga-gm1-complementary-stack-op).
XR1P1 G1P IB_VGA R1P1 VSS sg13_lv_nmos w=0.3u l=150u ; 6 pA each
XR1P2 R1P1 IB_VGA R1P2 VSS sg13_lv_nmos w=0.3u l=150u
XR1P3 R1P2 IB_VGA R1P3 VSS sg13_lv_nmos w=0.3u l=150u
XR1P4 R1P3 IB_VGA VGB VSS sg13_lv_nmos w=0.3u l=150u
XR1N1 G1N IB_VGA R1N1 VSS sg13_lv_nmos w=0.3u l=150u
XR1N2 R1N1 IB_VGA R1N2 VSS sg13_lv_nmos w=0.3u l=150u
XR1N3 R1N2 IB_VGA R1N3 VSS sg13_lv_nmos w=0.3u l=150u
XR1N4 R1N3 IB_VGA VGB VSS sg13_lv_nmos w=0.3u l=150u
XS1P G1P PRE VGB VSS sg13_lv_nmos w=0.3u l=1u ; precharge, VGS well below zero once PRE is low
XS1N G1N PRE VGB VSS sg13_lv_nmos w=0.3u l=1u

* GM1 DOUBLET
* Each half is a 4:1 pair, so the two halves are offset by ln(4) nUT and the cubic term cancels.
XM1A K1 G1P S1A VSS sg13_lv_nmos w=48u l=3u ng=8 ; IC near 0.15 at the clamp
XM2A K2 G1N S1A VSS sg13_lv_nmos w=12u l=3u ng=2
XM1B K1 G1P S1B VSS sg13_lv_nmos w=12u l=3u ng=2
XM2B K2 G1N S1B VSS sg13_lv_nmos w=48u l=3u ng=8
XK1 A1 VC2 K1 VSS sg13_lv_nmos w=16u l=1u ; holds the drains near the gates
XK2 A2 VC2 K2 VSS sg13_lv_nmos w=16u l=1u

* GM1 OUTPUT MIRRORS
XP1C A1 VCP Q1 VDD sg13_lv_pmos w=16u l=2u
XP1D Q1 A1 D1 VDD sg13_lv_pmos w=16u l=4u ; twice the area for flicker, at 4 um to keep V_SG low for the input cascodes
XP1O R1 A1 D2 VDD sg13_lv_pmos w=16u l=4u
XP1K VOUT VCP R1 VDD sg13_lv_pmos w=16u l=2u
XP2C A2 VCP Q2 VDD sg13_lv_pmos w=16u l=2u
XP2D Q2 A2 D3 VDD sg13_lv_pmos w=16u l=4u
XP2O R2 A2 D4 VDD sg13_lv_pmos w=16u l=4u
XP2K F1 VCP R2 VDD sg13_lv_pmos w=16u l=2u
XN1C F1 VCN F2 VSS sg13_lv_nmos w=16u l=2u
XN1D F2 F1 E1 VSS sg13_lv_nmos w=8u l=16u
XN1O F3 F1 E2 VSS sg13_lv_nmos w=8u l=16u
XN1K VOUT VCN F3 VSS sg13_lv_nmos w=16u l=2u

* MIRROR DEGENERATION
* Gm1's mirrors carry the full tail current, so at the clamp they were most of the input noise.
* Triode devices in their sources cut it. A triode MOS moved 11 % over the corners against 19 % for
* rppd, and it draws as one more device in the row.
XRD1 D1 VSS VDD VDD sg13_lv_pmos w=4u l=32u ; about 100 kOhm, 0.1 V at the clamp, large because 1u by 8u was mostly flicker
XRD2 D2 VSS VDD VDD sg13_lv_pmos w=4u l=32u
XRD3 D3 VSS VDD VDD sg13_lv_pmos w=4u l=32u
XRD4 D4 VSS VDD VDD sg13_lv_pmos w=4u l=32u
XRE1 E1 VDD VSS VSS sg13_lv_nmos w=0.5u l=24u ; about 150 kOhm
XRE2 E2 VDD VSS VSS sg13_lv_nmos w=0.5u l=24u

* GM2 TAIL
XMR1 IREF2 IREF2 VSS VSS sg13_lv_nmos w=4u l=8u
XMR2 IREF2 IREF2 VSS VSS sg13_lv_nmos w=4u l=8u
XMRA S2A IREF2 VSS VSS sg13_lv_nmos w=4u l=8u
XMRB S2B IREF2 VSS VSS sg13_lv_nmos w=4u l=8u

* GM2 INPUT ATTENUATORS
XC3P VCM G2P cap_cmim w=25.8u l=25.8u ; 1 pF coupling
XC4P G2P VSS cap_cmim w=51u l=51u ; A2 near 0.19, 0 dB at one unit with A1
XC3N VFB G2N cap_cmim w=25.8u l=25.8u
XC4N G2N VSS cap_cmim w=51u l=51u

* GM2 GATE BIAS
* Gm2's gates return to VCM and VFB, so Gm2 holds VOUT's DC at VCM with its full transconductance
* and the servo trims only the offsets. The stacks alternate NMOS elements, gated one replica V_GS
* above VCM, with PMOS elements gated one replica V_SG below it. A large VOUT swing then turns one
* kind of element hard on and leaves the other at its own current, so the stack conducts alike both
* ways. An all-NMOS stack conducted far more on the negative peaks and pumped G2N down.
* The NMOS replica feeds 3 nA into VCM and the PMOS replica takes 3 nA out of it.
XMGS GCS NB VSS VSS sg13_lv_nmos w=0.4u l=4u ; 3 nA, a tenth of the NB diode
XMGR GCS GCS VDD VDD sg13_lv_pmos w=1u l=8u
XMGD GCD GCS VDD VDD sg13_lv_pmos w=1u l=8u
XNGR GCD GCD VCM VSS sg13_lv_nmos w=1u l=2u ; W/L 0.5 at 3 nA, same density as the Gm1 replica
XPGR GPD GPD VCM VDD sg13_lv_pmos w=1u l=2u ; PMOS replica, W/L 0.5 at 3 nA
XMGP GPD NB VSS VSS sg13_lv_nmos w=0.4u l=4u ; 3 nA

* GM2 CASCODE BIAS
* Gm2's gates sit at VCM, well above Gm1's, so its cascodes need their own gate. VC3 is a dense
* diode above VCM and XK3 and XK4 run about 30 times sparser, so the pair drains sit about 0.1 V
* above VCM at every corner. The 3 nA that XMGE feeds into VCM is taken out again by XMGQ.
XMGE VC3 GCS VDD VDD sg13_lv_pmos w=1u l=8u ; 3 nA
XNC3 VC3 VC3 VCM VSS sg13_lv_nmos w=0.3u l=30u
XMGQ VCM NB VSS VSS sg13_lv_nmos w=0.4u l=4u ; 3 nA
XR2P1 G2P GCD R2P1 VSS sg13_lv_nmos w=0.3u l=30u ; 60 pA each, corner near 8 Hz; 150 um elements are far beyond quasi-static at VOUT slew rates
XR2P2 R2P1 GPD R2P2 VDD sg13_lv_pmos w=0.3u l=30u
XR2P3 R2P2 GCD R2P3 VSS sg13_lv_nmos w=0.3u l=30u
XR2P4 R2P3 GPD R2P4 VDD sg13_lv_pmos w=0.3u l=30u
XR2P5 R2P4 GCD R2P5 VSS sg13_lv_nmos w=0.3u l=30u
XR2P6 R2P5 GPD R2P6 VDD sg13_lv_pmos w=0.3u l=30u
XR2P7 R2P6 GCD R2P7 VSS sg13_lv_nmos w=0.3u l=30u
XR2P8 R2P7 GPD R2P8 VDD sg13_lv_pmos w=0.3u l=30u
XR2P9 R2P8 GCD R2P9 VSS sg13_lv_nmos w=0.3u l=30u
XR2P10 R2P9 GPD R2P10 VDD sg13_lv_pmos w=0.3u l=30u
XR2P11 R2P10 GCD R2P11 VSS sg13_lv_nmos w=0.3u l=30u
XR2P12 R2P11 GPD VCM VDD sg13_lv_pmos w=0.3u l=30u
XR2N1 G2N GCD R2N1 VSS sg13_lv_nmos w=0.3u l=30u
XR2N2 R2N1 GPD R2N2 VDD sg13_lv_pmos w=0.3u l=30u
XR2N3 R2N2 GCD R2N3 VSS sg13_lv_nmos w=0.3u l=30u
XR2N4 R2N3 GPD R2N4 VDD sg13_lv_pmos w=0.3u l=30u
XR2N5 R2N4 GCD R2N5 VSS sg13_lv_nmos w=0.3u l=30u
XR2N6 R2N5 GPD R2N6 VDD sg13_lv_pmos w=0.3u l=30u
XR2N7 R2N6 GCD R2N7 VSS sg13_lv_nmos w=0.3u l=30u
XR2N8 R2N7 GPD R2N8 VDD sg13_lv_pmos w=0.3u l=30u
XR2N9 R2N8 GCD R2N9 VSS sg13_lv_nmos w=0.3u l=30u
XR2N10 R2N9 GPD R2N10 VDD sg13_lv_pmos w=0.3u l=30u
XR2N11 R2N10 GCD R2N11 VSS sg13_lv_nmos w=0.3u l=30u
XR2N12 R2N11 GPD VFB VDD sg13_lv_pmos w=0.3u l=30u
XS2P G2P PRE VCM VSS sg13_lv_nmos w=0.3u l=1u
XS2N G2N PRE VFB VSS sg13_lv_nmos w=0.3u l=1u

* GM2 DOUBLET
XM3A J1 G2P S2A VSS sg13_lv_nmos w=16u l=4u ng=4
XM4A J2 G2N S2A VSS sg13_lv_nmos w=4u l=4u
XM3B J1 G2P S2B VSS sg13_lv_nmos w=4u l=4u
XM4B J2 G2N S2B VSS sg13_lv_nmos w=16u l=4u ng=4
XK3 B1 VC3 J1 VSS sg13_lv_nmos w=4u l=1u
XK4 B2 VC3 J2 VSS sg13_lv_nmos w=4u l=1u

* GM2 OUTPUT MIRRORS
XP3C B1 VCP Q3 VDD sg13_lv_pmos w=4u l=1u
XP3D Q3 B1 VDD VDD sg13_lv_pmos w=4u l=8u
XP3O R3 B1 VDD VDD sg13_lv_pmos w=4u l=8u
XP3K VOUT VCP R3 VDD sg13_lv_pmos w=4u l=1u
XP4C B2 VCP Q4 VDD sg13_lv_pmos w=4u l=1u
XP4D Q4 B2 VDD VDD sg13_lv_pmos w=4u l=8u
XP4O R4 B2 VDD VDD sg13_lv_pmos w=4u l=8u
XP4K H1 VCP R4 VDD sg13_lv_pmos w=4u l=1u
XN2C H1 VCN H2 VSS sg13_lv_nmos w=4u l=1u
XN2D H2 H1 VSS VSS sg13_lv_nmos w=2u l=8u
XN2O H3 H1 VSS VSS sg13_lv_nmos w=2u l=8u
XN2K VOUT VCN H3 VSS sg13_lv_nmos w=4u l=1u

.ends vga
