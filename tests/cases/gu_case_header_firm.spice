* ======================================================================
* gu_case_header_firm.spice  header gate tied to the virtual supply
* ======================================================================

.subckt gu_case_header_firm Ctrl VPWR VGND VPB VNB
XIN SLEEP Ctrl  VGND  VNB sky130_fd_pr__nfet_01v8     w=0.6   l=0.15
XIP SLEEP Ctrl  VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=0.42  l=0.15
XH0 VV    SLEEP VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=0.15
XH1 VV    SLEEP VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=0.15
XDN SLEEP VV    SLEEP VNB sky130_fd_pr__nfet_01v8     w=0.58  l=2.92
.ends gu_case_header_firm
