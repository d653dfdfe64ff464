* ======================================================================
* gu_case_lag.spice  gate node behind a first-order RC low-pass
* ======================================================================

.subckt gu_case_lag VPWR VGND VPB VNB
R1  VPWR G    1k
C1  G    VGND 100f
XM1 VGND G    VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends gu_case_lag
