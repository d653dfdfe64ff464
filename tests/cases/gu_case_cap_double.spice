* ======================================================================
* gu_case_cap_double.spice  plain capacitor, twice the 8-site kit fill
* ======================================================================

.subckt gu_case_cap_double VPWR VGND VPB VNB
C1 VPWR VGND 70f
.ends gu_case_cap_double
