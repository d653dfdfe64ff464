* ======================================================================
* gu_xdecap_pps_8.spice  cross-coupled decap, widened nwell, smallest NMOS
* ======================================================================

* 8 sites, 3.68 um
* NMOS W 0.42 um, L 0.15 um
* PMOS fingers L 1.55 and 0.37 um
* widened-nwell PMOS W 0.795 um
* aid L 0.35 um

.subckt gu_xdecap_pps_8 VPWR VGND VPB VNB

* smallest NMOS
XMN    Y    X  VGND VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15

* PMOS, top row
XMP0   X    Y  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=1.55
XMP1   X    Y  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=0.37

* PMOS in widened nwell
XMP2   X    Y  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.795 l=0.37

* start-up aid
XAN    VGND Y  VGND VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.35
XAP    VPWR X  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=0.35

.ends gu_xdecap_pps_8
