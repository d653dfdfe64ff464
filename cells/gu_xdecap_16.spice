* ======================================================================
* gu_xdecap_16.spice  two cross-coupled groups of two fingers
* ======================================================================

.subckt gu_xdecap_16 VPWR VGND VPB VNB

* group 0
XMN00  Y0   X0 VGND VNB sky130_fd_pr__nfet_01v8     w=0.60 l=0.985
XMN01  Y0   X0 VGND VNB sky130_fd_pr__nfet_01v8     w=0.60 l=0.985
XMP00  X0   Y0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=0.985
XMP01  X0   Y0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=0.985
XAN0   VGND Y0 VGND VNB sky130_fd_pr__nfet_01v8     w=0.60 l=0.35
XAP0   VPWR X0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=0.35

* group 1
XMN10  Y1   X1 VGND VNB sky130_fd_pr__nfet_01v8     w=0.60 l=0.985
XMN11  Y1   X1 VGND VNB sky130_fd_pr__nfet_01v8     w=0.60 l=0.985
XMP10  X1   Y1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=0.985
XMP11  X1   Y1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=0.985
XAN1   VGND Y1 VGND VNB sky130_fd_pr__nfet_01v8     w=0.60 l=0.35
XAP1   VPWR X1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=0.35

.ends gu_xdecap_16
