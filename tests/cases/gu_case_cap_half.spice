* ======================================================================
* gu_case_cap_half.spice  plain capacitor, half the 8-site kit fill
* ======================================================================

.subckt gu_case_cap_half VPWR VGND VPB VNB
C1 VPWR VGND 17.5f
.ends gu_case_cap_half
