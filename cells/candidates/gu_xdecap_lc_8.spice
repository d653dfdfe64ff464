* ======================================================================
* gu_xdecap_lc_8.spice  long-channel cross-coupled decap, one finger
* ======================================================================

* 8 sites, 3.68 um
* main pair L 2.25 um
* aid L 0.35 um

.subckt gu_xdecap_lc_8 VPWR VGND VPB VNB

* cross-coupled pair
XMN    Y    X  VGND VNB sky130_fd_pr__nfet_01v8     w=0.60  l=2.25
XMP    X    Y  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=2.25

* start-up aid
XAN    VGND Y  VGND VNB sky130_fd_pr__nfet_01v8     w=0.60  l=0.35
XAP    VPWR X  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=0.35

.ends gu_xdecap_lc_8
