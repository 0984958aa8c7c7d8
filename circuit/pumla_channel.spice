* PUMLA channel top. VFB, VSNS and VBFB are separate on the core only so that the
* stability bench can open those loops. The channel joins them to VOUT and VB.
* The controller's own break ports (its gate drivers' feedback, the clamp injection and the
* replica chain's reference) are joined here; the ctl_loops bench opens them.

.subckt pumla_core VDD VSS VIN VOUT VFB VSNS VB VBFB VCM ATEST TEST_EN GSEL0 GSEL1 GSEL2 GSEL3 ASEL0 ASEL1
XBIAS VDD VSS PRE VCM IREF2 IAGCREF IEDREF IB_VGA IB_SRV IB_RECT IB_PD IB_CTL IB_MUX bias
XVGA VDD VSS VIN VOUT VFB VCM IGV IREF2 IB_VGA PRE ISRV GCD GPD vga
XSRV VDD VSS VOUT VSNS VCM ISRV IB_SRV PRE GCD GPD servo
XRECT VDD VSS VOUT VCM IRECT IB_RECT PRE rectifier
XPD VDD VSS IRECT IED IEDMON IB_PD PRE peak_detector
XCTL VDD VSS IED IEDREF IAGCREF IB_CTL IGC VB VBFB YS YS RYS RYS PC PC IAGCREF controller
XMUX VDD VSS TEST_EN GSEL0 GSEL1 GSEL2 GSEL3 ASEL0 ASEL1 IGC IGV IB_MUX VOUT IEDMON VB ATEST test_mux

* ESTIMATED WIRE LOADS
* Routes between blocks, about 100 to 300 um of Metal2 each.
XWOUT VOUT VSS cparasitic c=30f
XWVCM VCM VSS cparasitic c=20f
XWIGC IGC VSS cparasitic c=15f
XWIGV IGV VSS cparasitic c=15f
XWIED IED VSS cparasitic c=15f
XWMON IEDMON VSS cparasitic c=15f
XWRCT IRECT VSS cparasitic c=10f
XWVB VB VSS cparasitic c=15f
XWSRV ISRV VSS cparasitic c=10f
XWPRE PRE VSS cparasitic c=20f
XWR2 IREF2 VSS cparasitic c=20f
XWAGC IAGCREF VSS cparasitic c=20f
XWEDR IEDREF VSS cparasitic c=20f
XWBV IB_VGA VSS cparasitic c=20f
XWBS IB_SRV VSS cparasitic c=20f
XWBR IB_RECT VSS cparasitic c=20f
XWBP IB_PD VSS cparasitic c=20f
XWBC IB_CTL VSS cparasitic c=20f
XWBM IB_MUX VSS cparasitic c=20f
.ends pumla_core

.subckt pumla_channel VDD VSS VIN VOUT VCM ATEST TEST_EN GSEL0 GSEL1 GSEL2 GSEL3 ASEL0 ASEL1
XCORE VDD VSS VIN VOUT VOUT VOUT VB VB VCM ATEST TEST_EN GSEL0 GSEL1 GSEL2 GSEL3 ASEL0 ASEL1 pumla_core
.ends pumla_channel
