* ======================================================================
* gu_gdecap_12_first.spice  first gated decap, header gate on the inverter only
* ======================================================================

* 12 sites, 5.52 um, as drawn before the header oxide repair
* header 2 fingers, W 0.875 um, L 0.15 um
* inverter W 0.42 um, L 1.0 um
* NMOS half L 2.92 um on VGND, PMOS half L 2.06 um

.subckt gu_gdecap_12_first Ctrl VPWR VGND VPB VNB

* slew-limiting inverter
XIN    SLEEP Ctrl  VGND VNB sky130_fd_pr__nfet_01v8     w=0.42  l=1.0
XIP    SLEEP Ctrl  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42  l=1.0

* header
XH0    VV    SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=0.15
XH1    VV    SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=0.15

* gated NMOS half
XDN    VGND  VV    VGND VNB sky130_fd_pr__nfet_01v8     w=0.58  l=2.92

* plain PMOS half
XDP    VPWR  VGND  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=2.06

.ends gu_gdecap_12_first
