* ======================================================================
* gu_case_gated.spice  gate area on Ctrl through a child and a multiplier
* ======================================================================

.subckt gu_case_inverter A Y VPWR VGND VPB VNB
XN Y A VGND VNB sky130_fd_pr__nfet_01v8     w=0.42 l=1.0
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
.ends gu_case_inverter

.subckt gu_case_gated Ctrl VPWR VGND VPB VNB
XI  Ctrl SLEEP VPWR VGND VPB VNB gu_case_inverter
XK  VGND Ctrl  VGND VNB sky130_fd_pr__nfet_01v8     w=0.5  l=0.5 m=2
XH  VV   SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=0.15
XD  VGND VV    VGND VNB sky130_fd_pr__nfet_01v8     w=0.58 l=2.92
.ends gu_case_gated
