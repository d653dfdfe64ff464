* ======================================================================
* gu_case_ramp_cap.spice  plain 50 fF capacitor behind 10 ohm
* ======================================================================

.subckt gu_case_ramp_cap VPWR VGND VPB VNB
R1 VPWR N    10
C1 N    VGND 50f
.ends gu_case_ramp_cap
