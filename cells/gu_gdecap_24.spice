* ======================================================================
* gu_gdecap_24.spice  gated decap, header and slew-limiting inverter
* ======================================================================

.subckt gu_gdecap_24 Ctrl VPWR VGND VPB VNB

* slew-limiting inverter
XIN    SLEEP Ctrl  VGND VNB sky130_fd_pr__nfet_01v8     w=0.42  l=1.0
XIP    SLEEP Ctrl  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42  l=1.0

* header
XH0    VV    SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=0.15
XH1    VV    SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=0.15
XH2    VV    SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=0.15
XH3    VV    SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=0.15

* gated NMOS half
XDN0   VGND  VV    VGND VNB sky130_fd_pr__nfet_01v8     w=0.58  l=4.08
XDN1   VGND  VV    VGND VNB sky130_fd_pr__nfet_01v8     w=0.58  l=4.08

* plain PMOS half
XDP0   VPWR  VGND  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=3.22
XDP1   VPWR  VGND  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=3.22

.ends gu_gdecap_24
