# VCM noise through the servo

The input noise at the clamp was 91 uVrms against 30 (noise bench at b8a5515, tt, schematic). A
1 kHz breakdown of the output noise put the bias block first: the beta multiplier's PMOS XMP2, the
VCM source units XMV1 to XMV4 and the rppd string together gave about 40 uV/rtHz at VOUT. VCM
reached VOUT through the servo, whose G4 compares the low-passed output VS with VCM itself. At the
clamp G4's tail is large, so G4 passed VCM's full noise to VOUT with gain. Returning Gm2's coupling
capacitor to VSS instead of VCM changed the total by only 3 uVrms, which confirmed the servo path.

Fix: G4's reference is now VCF, VCM through the same ten-element stack and 20 pF as VS, so both
inputs see the same low-pass and the servo's offset stays matched. The input noise at tt fell to
53.6 uVrms (noise bench, extracted VGA core, schematic servo). The Gm1 output mirrors are now the
largest part, about 70 % of the output noise power at 1 kHz.
