.subckt test_mux VDD VSS TEST_EN GSEL0 GSEL1 GSEL2 GSEL3 ASEL0 ASEL1 IGC IGV IB_MUX VOUT IEDMON VB ATEST

* CONTROL DECODE
* Logic devices are minimum length because short lv NMOS leak less than long ones at ff_hot.
XIT0 TEN_B TEST_EN VDD VSS test_mux_inv
XNS0 SEL0_B TEST_EN GSEL0 VDD VSS test_mux_nand
XNS1 SEL1_B TEST_EN GSEL1 VDD VSS test_mux_nand
XNS2 SEL2_B TEST_EN GSEL2 VDD VSS test_mux_nand
XNS3 SEL3_B TEST_EN GSEL3 VDD VSS test_mux_nand
XIS0 SEL0 SEL0_B VDD VSS test_mux_inv
XIS1 SEL1 SEL1_B VDD VSS test_mux_inv
XIS2 SEL2 SEL2_B VDD VSS test_mux_inv
XIS3 SEL3 SEL3_B VDD VSS test_mux_inv
XIA0 A0_B ASEL0 VDD VSS test_mux_inv
XIA1 A1_B ASEL1 VDD VSS test_mux_inv
XNOUT AOUT_B A1_B ASEL0 VDD VSS test_mux_nand
XNIED AIED_B ASEL1 A0_B VDD VSS test_mux_nand
XNVB AVB_B ASEL1 ASEL0 VDD VSS test_mux_nand
XIOUT AOUT AOUT_B VDD VSS test_mux_inv
XIIED AIED AIED_B VDD VSS test_mux_inv
XIVB AVB AVB_B VDD VSS test_mux_inv

* CONTROLLER CURRENT STEERING
* I_G goes to the VGA in normal mode and to a diode in test mode, so the controller's output device
* never sees its drain collapse. The dump is a single diode, so in test mode IGC sits 0.3 to 0.45 V
* lower than the VGA's two-diode IG stack holds it at the same current.
XSGN IGC IGV TEN_B TEST_EN VDD VSS test_mux_tg
XSGD IGC DUMPC TEST_EN TEN_B VDD VSS test_mux_tg
XMDC DUMPC DUMPC VSS VSS sg13_lv_nmos w=8u l=2u
XCDC DUMPC VSS cparasitic c=5f

* FORCED MIRROR REFERENCE
* Long lv NMOS have a poor output resistance at 30 nA, so the copy is cascoded from a stacked
* diode. It then sees the reference diode's own drain voltage.
XMRC IB_MUX IB_MUX NREF VSS sg13_lv_nmos w=2u l=8u ; stacked diode, sets the cascode gate
XMRN NREF NREF VSS VSS sg13_lv_nmos w=2u l=8u ; 30 nA reference diode, long for matching
XMRM NCAS NREF VSS VSS sg13_lv_nmos w=2u l=8u ; 1:1 copy into the PMOS diode
XMRK PREF IB_MUX NCAS VSS sg13_lv_nmos w=2u l=8u ; cascode, same size as the stacked diode
XMRP PREF PREF VDD VDD sg13_lv_pmos w=4u l=8u ; unit diode, same size as every weight unit

* FORCED WEIGHTS 1, 2, 4, 8
* Each unit is its own instance so that every unit draws its own mismatch.
XU0A F0 PREF VDD VDD sg13_lv_pmos w=4u l=8u ; 32 um2 units keep the 1x state within 0.5 dB at 3 sigma
XU1A F1 PREF VDD VDD sg13_lv_pmos w=4u l=8u ; weight 2
XU1B F1 PREF VDD VDD sg13_lv_pmos w=4u l=8u
XU2A F2 PREF VDD VDD sg13_lv_pmos w=4u l=8u ; weight 4
XU2B F2 PREF VDD VDD sg13_lv_pmos w=4u l=8u
XU2C F2 PREF VDD VDD sg13_lv_pmos w=4u l=8u
XU2D F2 PREF VDD VDD sg13_lv_pmos w=4u l=8u
XU3A F3 PREF VDD VDD sg13_lv_pmos w=4u l=8u ; weight 8
XU3B F3 PREF VDD VDD sg13_lv_pmos w=4u l=8u
XU3C F3 PREF VDD VDD sg13_lv_pmos w=4u l=8u
XU3D F3 PREF VDD VDD sg13_lv_pmos w=4u l=8u
XU3E F3 PREF VDD VDD sg13_lv_pmos w=4u l=8u
XU3F F3 PREF VDD VDD sg13_lv_pmos w=4u l=8u
XU3G F3 PREF VDD VDD sg13_lv_pmos w=4u l=8u
XU3H F3 PREF VDD VDD sg13_lv_pmos w=4u l=8u

* WEIGHT STEERING
* Idle weights flow into a diode held near the tail voltage, so leakage into Gm1's tail stays small.
XSF0 F0 IGV SEL0 SEL0_B VDD VSS test_mux_tg
XSD0 F0 DUMPF SEL0_B SEL0 VDD VSS test_mux_tg
XSF1 F1 IGV SEL1 SEL1_B VDD VSS test_mux_tg
XSD1 F1 DUMPF SEL1_B SEL1 VDD VSS test_mux_tg
XSF2 F2 IGV SEL2 SEL2_B VDD VSS test_mux_tg
XSD2 F2 DUMPF SEL2_B SEL2 VDD VSS test_mux_tg
XSF3 F3 IGV SEL3 SEL3_B VDD VSS test_mux_tg
XSD3 F3 DUMPF SEL3_B SEL3 VDD VSS test_mux_tg
XMDF DUMPF DUMPF VSS VSS sg13_lv_nmos w=8u l=2u ; same size as the controller dump
XCDF DUMPF VSS cparasitic c=5f

* ANALOG TEST BUS
* T-switches: the middle node is grounded when off, so ATEST cannot couple into the signal nodes.
XTO1 VOUT MOUT AOUT AOUT_B VDD VSS test_mux_tgl
XTO2 MOUT ATEST AOUT AOUT_B VDD VSS test_mux_tgl
XTOG MOUT AOUT_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; shunt of the T-switch
XTB1 VB MVB AVB AVB_B VDD VSS test_mux_tgl
XTB2 MVB ATEST AVB AVB_B VDD VSS test_mux_tgl
XTBG MVB AVB_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; shunt of the T-switch

* iED copy: to ATEST when selected, else into a PMOS diode that stands in for the tester
XTI1 IEDMON MIED AIED AIED_B VDD VSS test_mux_tgl
XTI2 MIED ATEST AIED AIED_B VDD VSS test_mux_tgl
XTIG MIED AIED_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; shunt of the T-switch
XTID IEDMON AIED IDUMP VDD test_mux_tgl_p
XMID IDUMP IDUMP VDD VDD sg13_lv_pmos w=1u l=4u ; idle load of the iED copy, near the controller's log diode voltage
XCTA ATEST VSS cparasitic c=20f
.ends test_mux

* SWITCHES AND GATES
.subckt test_mux_tg A B EN EN_B VDD VSS
XMN A EN B VSS sg13_lv_nmos w=1u l=0.13u ; steering switch for up to 2 uA, short for low leakage
XMP A EN_B B VDD sg13_lv_pmos w=1u l=1u ; long: a short lv PMOS leaks 20x more at ff_hot
.ends test_mux_tg

.subckt test_mux_tgl A B EN EN_B VDD VSS
XMN A EN B VSS sg13_lv_nmos w=0.3u l=0.13u ; narrow, short: lowest NMOS leakage
XMP A EN_B B VDD sg13_lv_pmos w=0.3u l=1u ; long PMOS leaks 20x less than a short one at ff_hot
.ends test_mux_tgl

.subckt test_mux_tgl_p A EN B VDD
XMP A EN B VDD sg13_lv_pmos w=0.3u l=1u ; idle path only needs to keep the copy out of triode
.ends test_mux_tgl_p

.subckt test_mux_inv Y A VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
.ends test_mux_inv

.subckt test_mux_nand Y A B VDD VSS
XMNA Y A NS VSS sg13_lv_nmos w=0.6u l=0.13u
XMNB NS B VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMPA Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMPB Y B VDD VDD sg13_lv_pmos w=0.6u l=0.13u
.ends test_mux_nand
