.subckt controller VDD VSS IED IEDREF IAGCREF IB_CTL IG VB VBFB YS YSFB RYS RYSFB PC PCFB IAGCFB

* TAIL BIAS
XMNB IB_CTL IB_CTL VSS VSS sg13_lv_nmos w=3u l=8u ; 30 nA in, 10 nA units
XMNP PB IB_CTL VSS VSS sg13_lv_nmos w=1u l=8u
XMPB PB PB VDD VDD sg13_lv_pmos w=1u l=8u
XMPC VC PB VDD VDD sg13_lv_pmos w=1u l=8u
XMNC VC VC VSS VSS sg13_lv_nmos w=0.3u l=24u ; cascode gate bias

* LOG DIODES
* Both log diodes sit on a rail one PMOS drop below VDD so that their gates fall inside the input range of G1.
XMRL VSL VSL VDD VDD sg13_lv_pmos w=16u l=2u ng=4 ; carries iED plus IEDRef
XMED IED IED VSL VSL sg13_lv_pmos w=10u l=2u ng=2 ; same density as the exp device at one unit
XMER IEDREF IEDREF VSL VSL sg13_lv_pmos w=10u l=2u ng=2

* EXP REFERENCE
* IAGCRef sets the gate of XMR through the replica chain and its driver, and the IAGCREF node is the reference of both chains.
XMR IAGCREF VRG VDD VDD sg13_lv_pmos w=32u l=2u ng=8 ; matched to XME
XCR IAGCREF VSS cap_cmim w=82u l=82u ; dominant pole of the reference loop

* G1 AND G2
* G2 is three equal floating stages from vB to the reference. Each stage carries the same current, so
* each takes a third of the span whatever the OTA curve, and vB moves three times the log difference.
XMG11 G1T PB VDD VDD sg13_lv_pmos w=1u l=8u ; 10 nA tail
XMG12 G1XC IEDREF G1T G1T sg13_lv_pmos w=12u l=6u ; pair in its own well, large for offset
XMG13 VB IED G1T G1T sg13_lv_pmos w=12u l=6u
XMG14 G1XC VC G1X VSS sg13_lv_nmos w=2u l=2u ; cascode keeps the two mirror drains level
XMG15 G1X G1XC VSS VSS sg13_lv_nmos w=1u l=24u
XMG16 G1Z G1XC VSS VSS sg13_lv_nmos w=1u l=24u
XMG17 VB VC G1Z VSS sg13_lv_nmos w=2u l=2u

XMA1 AT PB VDD VDD sg13_lv_pmos w=1u l=8u
XMA2 AXC N2 AT AT sg13_lv_pmos w=12u l=6u
XMA3 VB VBFB AT AT sg13_lv_pmos w=12u l=6u
XMA4 AXC VC AX VSS sg13_lv_nmos w=2u l=2u
XMA5 AX AXC VSS VSS sg13_lv_nmos w=1u l=24u
XMA6 AZ AXC VSS VSS sg13_lv_nmos w=1u l=24u
XMA7 VB VC AZ VSS sg13_lv_nmos w=2u l=2u

XMB1 BT PB VDD VDD sg13_lv_pmos w=1u l=8u
XMB2 BXC VBFB BT BT sg13_lv_pmos w=12u l=6u
XMB3 N2 N2 BT BT sg13_lv_pmos w=12u l=6u
XMB4 BXC VC BX VSS sg13_lv_nmos w=2u l=2u
XMB5 BX BXC VSS VSS sg13_lv_nmos w=1u l=24u
XMB6 BZ BXC VSS VSS sg13_lv_nmos w=1u l=24u
XMB7 N2 VC BZ VSS sg13_lv_nmos w=2u l=2u

XMC1 CT PB VDD VDD sg13_lv_pmos w=1u l=8u
XMC2 CXC N1 CT CT sg13_lv_pmos w=12u l=6u
XMC3 N2 N2 CT CT sg13_lv_pmos w=12u l=6u
XMC4 CXC VC CX VSS sg13_lv_nmos w=2u l=2u
XMC5 CX CXC VSS VSS sg13_lv_nmos w=1u l=24u
XMC6 CZ CXC VSS VSS sg13_lv_nmos w=1u l=24u
XMC7 N2 VC CZ VSS sg13_lv_nmos w=2u l=2u

XMD1 DT PB VDD VDD sg13_lv_pmos w=1u l=8u
XMD2 DXC N2 DT DT sg13_lv_pmos w=12u l=6u
XMD3 N1 N1 DT DT sg13_lv_pmos w=12u l=6u
XMD4 DXC VC DX VSS sg13_lv_nmos w=2u l=2u
XMD5 DX DXC VSS VSS sg13_lv_nmos w=1u l=24u
XMD6 DZ DXC VSS VSS sg13_lv_nmos w=1u l=24u
XMD7 N1 VC DZ VSS sg13_lv_nmos w=2u l=2u

XME1 ET PB VDD VDD sg13_lv_pmos w=1u l=8u
XME2 EXC IAGCREF ET ET sg13_lv_pmos w=12u l=6u
XME3 N1 N1 ET ET sg13_lv_pmos w=12u l=6u
XME4 EXC VC EX VSS sg13_lv_nmos w=2u l=2u
XME5 EX EXC VSS VSS sg13_lv_nmos w=1u l=24u
XME6 EZ EXC VSS VSS sg13_lv_nmos w=1u l=24u
XME7 N1 VC EZ VSS sg13_lv_nmos w=2u l=2u

XCB VB VSS cap_cmim w=76u l=76u ; C_B, sets tau_t with G2
XPB VB VSS cparasitic c=10f
XPN1 N1 VSS cparasitic c=5f
XPN2 N2 VSS cparasitic c=5f

* REPLICA CHAIN
* A copy of G1 and G2 at zero input drives the reference device, so the systematic offsets of the
* OTAs appear on both gates and drop out of K.
XMRG11 RG1T PB VDD VDD sg13_lv_pmos w=1u l=8u
XMRG12 RG1XC IEDREF RG1T RG1T sg13_lv_pmos w=12u l=6u
XMRG13 RVB IEDREF RG1T RG1T sg13_lv_pmos w=12u l=6u
XMRG14 RG1XC VC RG1X VSS sg13_lv_nmos w=2u l=2u
XMRG15 RG1X RG1XC VSS VSS sg13_lv_nmos w=1u l=24u
XMRG16 RG1Z RG1XC VSS VSS sg13_lv_nmos w=1u l=24u
XMRG17 RVB VC RG1Z VSS sg13_lv_nmos w=2u l=2u

XMRA1 RAT PB VDD VDD sg13_lv_pmos w=1u l=8u
XMRA2 RAXC RN2 RAT RAT sg13_lv_pmos w=12u l=6u
XMRA3 RVB RVB RAT RAT sg13_lv_pmos w=12u l=6u
XMRA4 RAXC VC RAX VSS sg13_lv_nmos w=2u l=2u
XMRA5 RAX RAXC VSS VSS sg13_lv_nmos w=1u l=24u
XMRA6 RAZ RAXC VSS VSS sg13_lv_nmos w=1u l=24u
XMRA7 RVB VC RAZ VSS sg13_lv_nmos w=2u l=2u

XMRB1 RBT PB VDD VDD sg13_lv_pmos w=1u l=8u
XMRB2 RBXC RVB RBT RBT sg13_lv_pmos w=12u l=6u
XMRB3 RN2 RN2 RBT RBT sg13_lv_pmos w=12u l=6u
XMRB4 RBXC VC RBX VSS sg13_lv_nmos w=2u l=2u
XMRB5 RBX RBXC VSS VSS sg13_lv_nmos w=1u l=24u
XMRB6 RBZ RBXC VSS VSS sg13_lv_nmos w=1u l=24u
XMRB7 RN2 VC RBZ VSS sg13_lv_nmos w=2u l=2u

XMRC1 RCT PB VDD VDD sg13_lv_pmos w=1u l=8u
XMRC2 RCXC RN1 RCT RCT sg13_lv_pmos w=12u l=6u
XMRC3 RN2 RN2 RCT RCT sg13_lv_pmos w=12u l=6u
XMRC4 RCXC VC RCX VSS sg13_lv_nmos w=2u l=2u
XMRC5 RCX RCXC VSS VSS sg13_lv_nmos w=1u l=24u
XMRC6 RCZ RCXC VSS VSS sg13_lv_nmos w=1u l=24u
XMRC7 RN2 VC RCZ VSS sg13_lv_nmos w=2u l=2u

XMRD1 RDT PB VDD VDD sg13_lv_pmos w=1u l=8u
XMRD2 RDXC RN2 RDT RDT sg13_lv_pmos w=12u l=6u
XMRD3 RN1 RN1 RDT RDT sg13_lv_pmos w=12u l=6u
XMRD4 RDXC VC RDX VSS sg13_lv_nmos w=2u l=2u
XMRD5 RDX RDXC VSS VSS sg13_lv_nmos w=1u l=24u
XMRD6 RDZ RDXC VSS VSS sg13_lv_nmos w=1u l=24u
XMRD7 RN1 VC RDZ VSS sg13_lv_nmos w=2u l=2u

XMRE1 RET PB VDD VDD sg13_lv_pmos w=1u l=8u
XMRE2 REXC IAGCFB RET RET sg13_lv_pmos w=12u l=6u
XMRE3 RN1 RN1 RET RET sg13_lv_pmos w=12u l=6u
XMRE4 REXC VC REX VSS sg13_lv_nmos w=2u l=2u
XMRE5 REX REXC VSS VSS sg13_lv_nmos w=1u l=24u
XMRE6 REZ REXC VSS VSS sg13_lv_nmos w=1u l=24u
XMRE7 RN1 VC REZ VSS sg13_lv_nmos w=2u l=2u

* GATE DRIVERS
* The exp gate must come within a few UT of VDD at ff_hot, beyond any OTA output, so two-stage
* followers with a PMOS diode shift drive the exp device and its reference alike.
* Each driver must settle well inside the clamp and reference loops, which cross near 25 and 15 kHz.
* The output stage therefore runs at about 0.5 uA, of which only 20 nA passes the shift diode so the
* shift stays where the chains' levels were set, and the OTA has a 40 nA tail and small mirrors.
* The reference driver's input sits on RVB, which only the replica chain holds, so a large input
* pair coupled the driver's tail into its own input there.
XMQT QT PB VDD VDD sg13_lv_pmos w=4u l=8u ; 40 nA tail
XMQ1 QA VB QT QT sg13_lv_pmos w=4u l=2u
XMQ2 QB YSFB QT QT sg13_lv_pmos w=4u l=2u
XMQ3 QA QA VSS VSS sg13_lv_nmos w=2u l=8u ; smaller mirrors move their poles up, at some cost in offset
XMQ4 QB QB VSS VSS sg13_lv_nmos w=2u l=8u
XMQ5 O1 QB VSS VSS sg13_lv_nmos w=2u l=8u
XMQ6 QC QA VSS VSS sg13_lv_nmos w=2u l=8u
XMQ7 QC QC VDD VDD sg13_lv_pmos w=1u l=8u
XMQ8 O1 QC VDD VDD sg13_lv_pmos w=1u l=8u
XMO VG O1 VDD VDD sg13_lv_pmos w=4u l=2u ; runs in triode near VDD, inside the loop
XMDS YS YS VG VG sg13_lv_pmos w=2u l=12.5u ; shift into the OTA range
XMNS YS IB_CTL VSS VSS sg13_lv_nmos w=2u l=8u ; 20 nA through the shift
XMNG VG IB_CTL VSS VSS sg13_lv_nmos w=14u l=8u ; 0.46 to 0.52 uA more in XMO, since wide lv NMOS carry more per um
XCC VG O1 cap_cmim w=25u l=25u ; Miller compensation
XPG VG VSS cparasitic c=10f

XMRQT RQT PB VDD VDD sg13_lv_pmos w=4u l=8u
XMRQ1 RQA RVB RQT RQT sg13_lv_pmos w=4u l=2u
XMRQ2 RQB RYSFB RQT RQT sg13_lv_pmos w=4u l=2u
XMRQ3 RQA RQA VSS VSS sg13_lv_nmos w=2u l=8u
XMRQ4 RQB RQB VSS VSS sg13_lv_nmos w=2u l=8u
XMRQ5 RO1 RQB VSS VSS sg13_lv_nmos w=2u l=8u
XMRQ6 RQC RQA VSS VSS sg13_lv_nmos w=2u l=8u
XMRQ7 RQC RQC VDD VDD sg13_lv_pmos w=1u l=8u
XMRQ8 RO1 RQC VDD VDD sg13_lv_pmos w=1u l=8u
XMRO VRG RO1 VDD VDD sg13_lv_pmos w=4u l=2u
XMRDS RYS RYS VRG VRG sg13_lv_pmos w=2u l=12.5u
XMRNS RYS IB_CTL VSS VSS sg13_lv_nmos w=2u l=8u
XMRNG VRG IB_CTL VSS VSS sg13_lv_nmos w=14u l=8u
XRCC VRG RO1 cap_cmim w=25u l=25u
XRPG VRG VSS cparasitic c=10f

* EXP DEVICE
XME IG VG VDD VDD sg13_lv_pmos w=32u l=2u ng=8 ; I_G = IAGCRef at equal gates

* CLAMP AT 64 UNITS
* A 1/64 replica of I_G is compared with one unit, and the excess is fed back into vB so the loop holds I_G there.
XMRP RN VG VDD VDD sg13_lv_pmos w=2u l=8u ; 1/64 of the exp device in W/L, long for its flicker noise
XMRN RN RN VSS VSS sg13_lv_nmos w=1u l=16u ; long, the copy sits at a much higher drain voltage
XMRC PC RN VSS VSS sg13_lv_nmos w=1u l=16u
XMLM PC VLM VDD VDD sg13_lv_pmos w=23.1u l=1u ng=11 ; one unit, sized for the replica mirror error and the short channel
XMEX PC PC VDD VDD sg13_lv_pmos w=1u l=2u ; takes the excess
XMEC VB PCFB VDD VDD sg13_lv_pmos w=2u l=2u ; twice the excess into vB

* CLAMP REFERENCE FILTER
* At the clamp I_G follows the unit current, and VRG carries the replica chain's noise above the
* reference loop's crossover. XMLM's gate is therefore fed through a pseudo-resistor. XMFR runs at
* the gate voltage of a diode that carries I_b, so it conducts I_b / UT times its W/L ratio to the
* diode's (about 0.5 GOhm at tt) without the gate current of a triode resistor. Its current saturates
* when VLM lies below VRG, so VLM starts from VDD and falls to VRG. XMLM is short, because its gate
* current into VLM times that resistance offsets the unit.
XMFB VGR IB_CTL VSS VSS sg13_lv_nmos w=0.15u l=120u ; I_b, 0.24 to 1.1 nA over the corners
XMFD VGR VGR VRG VDD sg13_lv_pmos w=2u l=1u
XMFR VLM VGR VRG VDD sg13_lv_pmos w=0.3u l=1.5u ; a tenth of the diode's W/L
XCF0 VLM VDD cap_cmim w=70u l=70u ; 14.7 pF in two units, corner near 20 Hz at tt
XCF1 VLM VDD cap_cmim w=70u l=70u
.ends controller
