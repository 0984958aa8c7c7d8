.subckt bias VDD VSS PRE VCM IREF2 IAGCREF IEDREF IB_VGA IB_SRV IB_RECT IB_PD IB_CTL IB_MUX

* BETA MULTIPLIER
* The drop on R is about 1.3 UT ln(8), the factor coming from body effect on XMN2, so R = 1.29 MOhm gives 60 nA.
XMP1 VN VP VDD VDD sg13_lv_pmos w=4u l=10u
XMP2 VP VP VDD VDD sg13_lv_pmos w=4u l=10u
XMN1 VN VN VSS VSS sg13_lv_nmos w=2u l=8u ; unit
XMN2a VP VN VR VSS sg13_lv_nmos w=2u l=8u ; eight units, K = 8
XMN2b VP VN VR VSS sg13_lv_nmos w=2u l=8u
XMN2c VP VN VR VSS sg13_lv_nmos w=2u l=8u
XMN2d VP VN VR VSS sg13_lv_nmos w=2u l=8u
XMN2e VP VN VR VSS sg13_lv_nmos w=2u l=8u
XMN2f VP VN VR VSS sg13_lv_nmos w=2u l=8u
XMN2g VP VN VR VSS sg13_lv_nmos w=2u l=8u
XMN2h VP VN VR VSS sg13_lv_nmos w=2u l=8u
XR1 VR VR1 VSS rppd w=0.5u l=620u ; reference resistor in series segments
XR2 VR1 VR2 VSS rppd w=0.5u l=620u
XR3 VR2 VR3 VSS rppd w=0.5u l=620u
XR4 VR3 VSS VSS rppd w=0.5u l=620u

* START-UP
* SU is held low by its capacitor and a leaking NMOS until the reference copy in XMS2 pulls it up.
* While SU is low XMS1 feeds VN. Once the reference runs, only the leakage of XMS3 flows.
XMS1 VN SU VDD VDD sg13_lv_pmos w=0.5u l=2u ; injector
XMS2 SU VP VDD VDD sg13_lv_pmos w=1u l=10u ; quarter of the reference
XMS3 SU VSS VSS VSS sg13_lv_nmos w=0.15u l=5u ; leakage sink, about 1 nA at ff_hot
XCSU SU VSS cap_cmim w=20u l=20u ; holds SU low through fast ramps

* PRECHARGE RELEASE
* PRE stays high until the reference runs (SU high) and VDD clears VCM by a PMOS drop at 10 nA (Q high),
* about 0.8 to 0.95 V, so that a slow ramp does not release the floating gates early.
XMQD Q VCM VDD VDD sg13_lv_pmos w=0.3u l=8u ; supply detector
XMQN Q NX VSS VSS sg13_lv_nmos w=1u l=8u ; 10 nA threshold
XMG1 PB1 SU VDD VDD sg13_lv_pmos w=0.3u l=2u
XMG2 PB1 Q VDD VDD sg13_lv_pmos w=0.3u l=2u
XMG3 PB1 SU NG VSS sg13_lv_nmos w=0.3u l=2u
XMG4 NG Q VSS VSS sg13_lv_nmos w=0.3u l=2u
XMI3 PB2 PB1 VDD VDD sg13_lv_pmos w=0.3u l=2u
XMI4 PB2 PB1 VSS VSS sg13_lv_nmos w=0.3u l=2u
XMI5 PRE PB2 VDD VDD sg13_lv_pmos w=1u l=0.5u ; rail-to-rail output
XMI6 PRE PB2 VSS VSS sg13_lv_nmos w=0.5u l=0.5u

* VCM
* A PTAT drop on rppd above an NMOS diode. The diode's process shift and the PTAT term move in opposite
* directions between ss_cold and ff_hot, so VCM holds within about 13 mV.
XMV1 VCM VP VDD VDD sg13_lv_pmos w=2u l=10u ; reference units
XMV2 VCM VP VDD VDD sg13_lv_pmos w=2u l=10u
XMV3 VCM VP VDD VDD sg13_lv_pmos w=2u l=10u
XMV4 VCM VP VDD VDD sg13_lv_pmos w=2u l=10u
XR2a VCM VC1 VSS rppd w=0.5u l=615u
XR2b VC1 VC2 VSS rppd w=0.5u l=615u
XR2c VC2 VC3 VSS rppd w=0.5u l=615u
XR2d VC3 VC4 VSS rppd w=0.5u l=615u
XR2e VC4 VC5 VSS rppd w=0.5u l=615u
XR2f VC5 VC6 VSS rppd w=0.5u l=615u
XR2g VC6 VC7 VSS rppd w=0.5u l=615u
XR2h VC7 VD VSS rppd w=0.5u l=615u
XMVD VD VD VSS VSS sg13_lv_nmos w=2u l=2u
XPVCM VCM VSS cparasitic c=20f

* SOURCED OUTPUTS
XMO1 IREF2 VP VDD VDD sg13_lv_pmos w=2u l=10u ; two units, 60 nA
XMO2 IREF2 VP VDD VDD sg13_lv_pmos w=2u l=10u
XMOIB_VGA IB_VGA VP VDD VDD sg13_lv_pmos w=2u l=10u ; one unit, 30 nA
XMOIB_SRV IB_SRV VP VDD VDD sg13_lv_pmos w=2u l=10u
XMOIB_RECT IB_RECT VP VDD VDD sg13_lv_pmos w=2u l=10u
XMOIB_PD IB_PD VP VDD VDD sg13_lv_pmos w=2u l=10u
XMOIB_CTL IB_CTL VP VDD VDD sg13_lv_pmos w=2u l=10u
XMOIB_MUX IB_MUX VP VDD VDD sg13_lv_pmos w=2u l=10u

* DRAWN OUTPUTS
* Cascoded NMOS units of 10 nA; IAGCREF takes three and IEDREF one, so IEDREF is trimmed by the unit count.
XMEP NC VP VDD VDD sg13_lv_pmos w=2u l=10u ; 30 nA into the NMOS units
XMNC NC NC NX VSS sg13_lv_nmos w=3u l=2u ; cascode diode
XMND1 NX NX VSS VSS sg13_lv_nmos w=1u l=8u ; unit
XMND2 NX NX VSS VSS sg13_lv_nmos w=1u l=8u
XMND3 NX NX VSS VSS sg13_lv_nmos w=1u l=8u
XMNA1 ZA NX VSS VSS sg13_lv_nmos w=1u l=8u
XMNA2 ZA NX VSS VSS sg13_lv_nmos w=1u l=8u
XMNA3 ZA NX VSS VSS sg13_lv_nmos w=1u l=8u
XMCA IAGCREF NC ZA VSS sg13_lv_nmos w=3u l=2u ; 30 nA
XMNE1 ZE NX VSS VSS sg13_lv_nmos w=1u l=8u
XMCE IEDREF NC ZE VSS sg13_lv_nmos w=1u l=2u ; 10 nA
.ends bias
