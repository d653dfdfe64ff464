* ======================================================================
* gu_case_ramp_rc.spice  series RC with the kit decaps' time constant
* ======================================================================

.subckt gu_case_ramp_rc VPWR VGND VPB VNB
R1 VPWR N    100
C1 N    VGND 30f
.ends gu_case_ramp_rc
