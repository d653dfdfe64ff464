* ======================================================================
* gu_gdecap_12_clamp.spice  first gated decap with a capacitor on the header gate
* ======================================================================

* 12 sites, 5.52 um, sizes of gu_gdecap_12_first
* NMOS capacitor W 0.84 um, L 4 um, gate on SLEEP, body and diffusion on VGND

.subckt gu_gdecap_12_clamp Ctrl VPWR VGND VPB VNB

* slew-limiting inverter
XIN    SLEEP Ctrl  VGND  VNB sky130_fd_pr__nfet_01v8     w=0.42  l=1.0
XIP    SLEEP Ctrl  VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=0.42  l=1.0

* header
XH0    VV    SLEEP VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=0.15
XH1    VV    SLEEP VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=0.15

* gated NMOS half
XDN    VGND  VV    VGND VNB sky130_fd_pr__nfet_01v8     w=0.58  l=2.92

* plain PMOS half
XDP    VPWR  VGND  VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=2.06

* header gate capacitor
XC     VGND  SLEEP VGND  VNB sky130_fd_pr__nfet_01v8     w=0.84  l=4

.ends gu_gdecap_12_clamp
