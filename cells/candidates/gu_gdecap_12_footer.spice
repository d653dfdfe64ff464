* ======================================================================
* gu_gdecap_12_footer.spice  gated decap, nfet footer and Ctrl buffer
* ======================================================================

* 12 sites, 5.52 um
* footer 2 fingers nfet_01v8, W 0.58 um, L 0.5 um
* buffer two inverters, W 0.42 um, L 1.0 um
* decap halves as in gu_gdecap_12, two fingers each, NMOS half L 1.745 um, PMOS half L 1.315 um

.subckt gu_gdecap_12_footer Ctrl VPWR VGND VPB VNB

* slew-limiting buffer, Ctrl high turns the footer on
XAN    CB    Ctrl  VGND VNB sky130_fd_pr__nfet_01v8     w=0.42  l=1.0
XAP    CB    Ctrl  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42  l=1.0
XBN    EN    CB    VGND VNB sky130_fd_pr__nfet_01v8     w=0.42  l=1.0
XBP    EN    CB    VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42  l=1.0

* footer
XF0    VG    EN    VGND VNB sky130_fd_pr__nfet_01v8     w=0.58  l=0.5
XF1    VG    EN    VGND VNB sky130_fd_pr__nfet_01v8     w=0.58  l=0.5

* gated NMOS half, on the virtual ground
XDN0   VG    VPWR  VG   VNB sky130_fd_pr__nfet_01v8     w=0.58  l=1.745
XDN1   VG    VPWR  VG   VNB sky130_fd_pr__nfet_01v8     w=0.58  l=1.745

* plain PMOS half
XDP0   VPWR  VGND  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=1.315
XDP1   VPWR  VGND  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=1.315

.ends gu_gdecap_12_footer
