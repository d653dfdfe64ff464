* ======================================================================
* gu_case_offstate.spice  cross-coupled pair held in its off-state
* ======================================================================

.subckt gu_case_offstate VPWR VGND VPB VNB
XMP X Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.87 l=1
XMN Y X VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=1
RX X VGND 1k
RY Y VPWR 1k
.ends gu_case_offstate
