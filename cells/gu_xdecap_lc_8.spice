* ======================================================================
* gu_xdecap_lc_8.spice  long-channel cross-coupled decap, start-up aid
* ======================================================================

.subckt gu_xdecap_lc_8 VPWR VGND VPB VNB

* cross-coupled pair
XMN    Y    X  VGND VNB sky130_fd_pr__nfet_01v8     w=0.60 l=1.95
XMP    X    Y  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=1.95

* start-up aid
XAN    VGND Y  VGND VNB sky130_fd_pr__nfet_01v8     w=0.60 l=0.65
XAP    VPWR X  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=0.65

.ends gu_xdecap_lc_8
