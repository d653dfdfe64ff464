* ======================================================================
* gu_case_rc.spice  series RC of known value between the rails
* ======================================================================

.subckt gu_case_rc VPWR VGND VPB VNB
R1 VPWR N    1k
C1 N    VGND 10f
.ends gu_case_rc
