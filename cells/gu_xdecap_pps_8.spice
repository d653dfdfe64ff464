* ======================================================================
* gu_xdecap_pps_8.spice  cross-coupled decap, widened nwell, smallest NMOS
* ======================================================================

.subckt gu_xdecap_pps_8 VPWR VGND VPB VNB

* smallest NMOS
XMN    Y    X  VGND VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15

* PMOS row, the middle finger down through the widened nwell
XMP0   X    Y  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=0.34
XMP1   X    Y  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.67  l=0.45
XMP2   X    Y  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=0.98

* start-up aid
XAN    VGND Y  VGND VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.27
XAP    VPWR X  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=0.15

.ends gu_xdecap_pps_8
