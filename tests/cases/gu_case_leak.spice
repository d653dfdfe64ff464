* ======================================================================
* gu_case_leak.spice  known leakage paths for the leakage bench
* ======================================================================

.subckt gu_case_leak VPWR VGND VPB VNB
R1 VPWR VGND 1e9
R2 VPB  VNB  2e9
.ends gu_case_leak
