* ======================================================================
* gu_case_rail_gate.spice  gate tied to VPWR, the full rail pulse
* ======================================================================

.subckt gu_case_rail_gate VPWR VGND VPB VNB
XM1 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends gu_case_rail_gate
