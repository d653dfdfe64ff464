* ======================================================================
* gu_case_ungated.spice  Ctrl port with no gate on it
* ======================================================================

.subckt gu_case_ungated Ctrl VPWR VGND VPB VNB
XH  VV   Ctrl2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=0.15
XD  VGND VV    VGND VNB sky130_fd_pr__nfet_01v8     w=0.58 l=2.92
.ends gu_case_ungated
