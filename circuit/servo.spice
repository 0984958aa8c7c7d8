.subckt servo VDD VSS VOUT VSNS VCM ISRV IB_SRV PRE GCS GPS

* BIAS
XNB IB_SRV IB_SRV VSS VSS sg13_lv_nmos w=4u l=4u
XNC VCPS IB_SRV VSS VSS sg13_lv_nmos w=4u l=4u
XPC VCPS VCPS VDD VDD sg13_lv_pmos w=0.5u l=16u
XPN VCNS VCPS VDD VDD sg13_lv_pmos w=0.5u l=16u
XNN VCNS VCNS VSS VSS sg13_lv_nmos w=0.5u l=16u

* LOW-PASS
* VS is VOUT through 4 GOhm and C_S, a pole near 3 Hz. The loop is proportional: G4 against Gm2's
* DC conductance gives a DC loop gain near 10 at the clamp, and the correction follows I_G at once
* because G4's tail does. An integrator here had pA currents at its output node, and the channel's
* operating point did not converge with it. NMOS and PMOS elements alternate, so a large VOUT swing
* pumps VS far less than through an all-NMOS stack, though a full-level tone at ff_hot still lifts VS
* about 30 mV above VOUT's mean. The gates come from the VGA's replicas, GCS one V_GS above VCM and
* GPS one V_SG below it.
XLV VSNS VS GCS GPS VDD VSS servo_stack
XCS VS VSS cap_cmim w=115.5u l=115.5u ; 20 pF
XSW VS PRE VCM VSS sg13_lv_nmos w=0.3u l=1u ; precharge to zero correction

* REFERENCE LOW-PASS
* G4's reference is VCM through the same stack and capacitor as VS. VCM carries the bias
* block's noise, which G4 at the clamp passed to VOUT with gain. It was most of the input noise.
XLR VCM VCF GCS GPS VDD VSS servo_stack
XCR VCF VSS cap_cmim w=115.5u l=115.5u ; 20 pF
XSR VCF PRE VCM VSS sg13_lv_nmos w=0.3u l=1u

* G4 TAIL FROM ISRV
XSD1 ISRV ISRV VSS VSS sg13_lv_nmos w=8u l=8u
XSD2 ISRV ISRV VSS VSS sg13_lv_nmos w=8u l=8u
XT4A S4A ISRV VSS VSS sg13_lv_nmos w=8u l=8u ; large for flicker
XT4B S4B ISRV VSS VSS sg13_lv_nmos w=8u l=8u

* G4 DOUBLET
XM5A C1 VCF S4A VSS sg13_lv_nmos w=16u l=2u ng=4
XM6A C2 VS S4A VSS sg13_lv_nmos w=4u l=2u
XM5B C1 VCF S4B VSS sg13_lv_nmos w=4u l=2u
XM6B C2 VS S4B VSS sg13_lv_nmos w=16u l=2u ng=4

* G4 OUTPUT MIRRORS
* G4's tail grows with I_G, and at the clamp its mirrors fed VOUT a sixth of the output noise
* power. Larger devices cut their flicker, and triode PMOS degenerate the PMOS mirrors. The drop is
* held near 50 mV because the cascodes share VCPS and the mirrors keep only about 0.15 V of V_DS.
XL1D C1 C1 L1 VDD sg13_lv_pmos w=8u l=8u
XL1O O1 C1 L2 VDD sg13_lv_pmos w=8u l=8u
XL1K VOUT VCPS O1 VDD sg13_lv_pmos w=4u l=1u
XL2D C2 C2 L3 VDD sg13_lv_pmos w=8u l=8u
XL2O O2 C2 L4 VDD sg13_lv_pmos w=8u l=8u
XL2K E1 VCPS O2 VDD sg13_lv_pmos w=4u l=1u
XRL1 L1 VSS VDD VDD sg13_lv_pmos w=1u l=30u ; about 370 kOhm
XRL2 L2 VSS VDD VDD sg13_lv_pmos w=1u l=30u
XRL3 L3 VSS VDD VDD sg13_lv_pmos w=1u l=30u
XRL4 L4 VSS VDD VDD sg13_lv_pmos w=1u l=30u
XE1C E1 VCNS E2 VSS sg13_lv_nmos w=4u l=1u
XE1D E2 E1 VSS VSS sg13_lv_nmos w=4u l=16u
XE1O E3 E1 VSS VSS sg13_lv_nmos w=4u l=16u
XE1K VOUT VCNS E3 VSS sg13_lv_nmos w=4u l=1u

* WIRE LOADS
XCPV VS VSS cparasitic c=20f
XCPF VCF VSS cparasitic c=20f
XCPI ISRV VSS cparasitic c=20f

.ends servo

* LOW-PASS STACK
.subckt servo_stack A B GN GP VDD VSS
XE1 A GN N1 VSS sg13_lv_nmos w=0.3u l=30u ; 60 pA each, ten for 4 GOhm
XE2 N1 GP N2 VDD sg13_lv_pmos w=0.3u l=30u
XE3 N2 GN N3 VSS sg13_lv_nmos w=0.3u l=30u
XE4 N3 GP N4 VDD sg13_lv_pmos w=0.3u l=30u
XE5 N4 GN N5 VSS sg13_lv_nmos w=0.3u l=30u
XE6 N5 GP N6 VDD sg13_lv_pmos w=0.3u l=30u
XE7 N6 GN N7 VSS sg13_lv_nmos w=0.3u l=30u
XE8 N7 GP N8 VDD sg13_lv_pmos w=0.3u l=30u
XE9 N8 GN N9 VSS sg13_lv_nmos w=0.3u l=30u
XE10 N9 GP B VDD sg13_lv_pmos w=0.3u l=30u

* WIRE LOADS
XCJ1 N1 VSS cparasitic c=2f
XCJ2 N2 VSS cparasitic c=2f
XCJ3 N3 VSS cparasitic c=2f
XCJ4 N4 VSS cparasitic c=2f
XCJ5 N5 VSS cparasitic c=2f
XCJ6 N6 VSS cparasitic c=2f
XCJ7 N7 VSS cparasitic c=2f
XCJ8 N8 VSS cparasitic c=2f
XCJ9 N9 VSS cparasitic c=2f
.ends servo_stack
