* ======================================================================
* gu_case_slow_gate.spice  gate behind 1 Mohm, far slower than any hold
* ======================================================================

.subckt gu_case_slow_gate VPWR VGND VPB VNB
R1  VPWR G    1meg
C1  G    VGND 100f
XM1 VGND G    VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends gu_case_slow_gate
