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
* cannot pump VS one way. Their gates come from the VGA's replicas, GCS one V_GS above VCM and
* GPS one V_SG below it.
XF1 VSNS GCS F1 VSS sg13_lv_nmos w=0.3u l=30u ; 60 pA each, ten for 4 GOhm
XF2 F1 GPS F2 VDD sg13_lv_pmos w=0.3u l=30u
XF3 F2 GCS F3 VSS sg13_lv_nmos w=0.3u l=30u
XF4 F3 GPS F4 VDD sg13_lv_pmos w=0.3u l=30u
XF5 F4 GCS F5 VSS sg13_lv_nmos w=0.3u l=30u
XF6 F5 GPS F6 VDD sg13_lv_pmos w=0.3u l=30u
XF7 F6 GCS F7 VSS sg13_lv_nmos w=0.3u l=30u
XF8 F7 GPS F8 VDD sg13_lv_pmos w=0.3u l=30u
XF9 F8 GCS F9 VSS sg13_lv_nmos w=0.3u l=30u
XF10 F9 GPS VS VDD sg13_lv_pmos w=0.3u l=30u
XCS VS VSS cap_cmim w=115.5u l=115.5u ; 20 pF
XSW VS PRE VCM VSS sg13_lv_nmos w=0.3u l=1u ; precharge to zero correction

* REFERENCE LOW-PASS
* G4's reference is VCM through the same stack and capacitor as VS. VCM carries the bias
* block's noise, which G4 at the clamp passed to VOUT with gain. It was most of the input noise.
XG1 VCM GCS H1 VSS sg13_lv_nmos w=0.3u l=30u
XG2 H1 GPS H2 VDD sg13_lv_pmos w=0.3u l=30u
XG3 H2 GCS H3 VSS sg13_lv_nmos w=0.3u l=30u
XG4 H3 GPS H4 VDD sg13_lv_pmos w=0.3u l=30u
XG5 H4 GCS H5 VSS sg13_lv_nmos w=0.3u l=30u
XG6 H5 GPS H6 VDD sg13_lv_pmos w=0.3u l=30u
XG7 H6 GCS H7 VSS sg13_lv_nmos w=0.3u l=30u
XG8 H7 GPS H8 VDD sg13_lv_pmos w=0.3u l=30u
XG9 H8 GCS H9 VSS sg13_lv_nmos w=0.3u l=30u
XG10 H9 GPS VCF VDD sg13_lv_pmos w=0.3u l=30u
XCR VCF VSS cap_cmim w=115.5u l=115.5u ; 20 pF
XSR VCF PRE VCM VSS sg13_lv_nmos w=0.3u l=1u

* G4 TAIL FROM ISRV
XSD1 ISRV ISRV VSS VSS sg13_lv_nmos w=4u l=4u
XSD2 ISRV ISRV VSS VSS sg13_lv_nmos w=4u l=4u
XT4A S4A ISRV VSS VSS sg13_lv_nmos w=4u l=4u
XT4B S4B ISRV VSS VSS sg13_lv_nmos w=4u l=4u

* G4 DOUBLET
XM5A C1 VCF S4A VSS sg13_lv_nmos w=16u l=2u ng=4
XM6A C2 VS S4A VSS sg13_lv_nmos w=4u l=2u
XM5B C1 VCF S4B VSS sg13_lv_nmos w=4u l=2u
XM6B C2 VS S4B VSS sg13_lv_nmos w=16u l=2u ng=4

* G4 OUTPUT MIRRORS
XL1D C1 C1 VDD VDD sg13_lv_pmos w=4u l=4u
XL1O O1 C1 VDD VDD sg13_lv_pmos w=4u l=4u
XL1K VOUT VCPS O1 VDD sg13_lv_pmos w=4u l=1u
XL2D C2 C2 VDD VDD sg13_lv_pmos w=4u l=4u
XL2O O2 C2 VDD VDD sg13_lv_pmos w=4u l=4u
XL2K E1 VCPS O2 VDD sg13_lv_pmos w=4u l=1u
XE1C E1 VCNS E2 VSS sg13_lv_nmos w=4u l=1u
XE1D E2 E1 VSS VSS sg13_lv_nmos w=2u l=8u
XE1O E3 E1 VSS VSS sg13_lv_nmos w=2u l=8u
XE1K VOUT VCNS E3 VSS sg13_lv_nmos w=4u l=1u

* WIRE LOADS
XCJ1 F1 VSS cparasitic c=2f
XCJ2 F2 VSS cparasitic c=2f
XCJ3 F3 VSS cparasitic c=2f
XCJ4 F4 VSS cparasitic c=2f
XCJ5 F5 VSS cparasitic c=2f
XCJ6 F6 VSS cparasitic c=2f
XCJ7 F7 VSS cparasitic c=2f
XCJ8 F8 VSS cparasitic c=2f
XCJ9 F9 VSS cparasitic c=2f
XCPV VS VSS cparasitic c=20f
XCK1 H1 VSS cparasitic c=2f
XCK2 H2 VSS cparasitic c=2f
XCK3 H3 VSS cparasitic c=2f
XCK4 H4 VSS cparasitic c=2f
XCK5 H5 VSS cparasitic c=2f
XCK6 H6 VSS cparasitic c=2f
XCK7 H7 VSS cparasitic c=2f
XCK8 H8 VSS cparasitic c=2f
XCK9 H9 VSS cparasitic c=2f
XCPF VCF VSS cparasitic c=20f
XCPI ISRV VSS cparasitic c=20f

.ends servo
