* ======================================================================
* gu_xdecap_8_noaid.spice  gu_xdecap_8 schematic without its start-up aid
* ======================================================================

.subckt gu_xdecap_8_noaid VPWR VGND VPB VNB

* cross-coupled pair
XMN0   Y    X  VGND VNB sky130_fd_pr__nfet_01v8     w=0.60 l=0.985
XMN1   Y    X  VGND VNB sky130_fd_pr__nfet_01v8     w=0.60 l=0.985
XMP0   X    Y  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=0.985
XMP1   X    Y  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=0.985

.ends gu_xdecap_8_noaid
