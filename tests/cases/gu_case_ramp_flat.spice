* ======================================================================
* gu_case_ramp_flat.spice  constant 1 uA load, no capacitance
* ======================================================================

.subckt gu_case_ramp_flat VPWR VGND VPB VNB
I1 VPWR VGND 1u
.ends gu_case_ramp_flat
