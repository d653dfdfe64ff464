* ======================================================================
* gu_xdecap_8.spice  cross-coupled decap, two fingers, start-up aid
* ======================================================================

.subckt gu_xdecap_8 VPWR VGND VPB VNB

* cross-coupled pair
XMN0   Y    X  VGND VNB sky130_fd_pr__nfet_01v8     w=0.60 l=0.985
XMN1   Y    X  VGND VNB sky130_fd_pr__nfet_01v8     w=0.60 l=0.985
XMP0   X    Y  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=0.985
XMP1   X    Y  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=0.985

* start-up aid
XAN    VGND Y  VGND VNB sky130_fd_pr__nfet_01v8     w=0.60 l=0.35
XAP    VPWR X  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=0.35

.ends gu_xdecap_8
