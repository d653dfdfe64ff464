* ======================================================================
* gu_gdecap_24.spice  gated decap, header and inverter on Ctrl
* ======================================================================

.subckt gu_gdecap_24 Ctrl VPWR VGND VPB VNB

* inverter on Ctrl
XIN    SLEEP Ctrl  VGND  VNB sky130_fd_pr__nfet_01v8     w=0.6   l=0.15
XIP    SLEEP Ctrl  VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=0.42  l=0.15

* header
XH0    VV    SLEEP VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=0.15
XH1    VV    SLEEP VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=0.15
XH2    VV    SLEEP VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=0.15
XH3    VV    SLEEP VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=0.15

* gated NMOS half, source and drain on the header gate
XDN0   SLEEP VV    SLEEP VNB sky130_fd_pr__nfet_01v8     w=0.58  l=2.11
XDN1   SLEEP VV    SLEEP VNB sky130_fd_pr__nfet_01v8     w=0.58  l=2.11
XDN2   SLEEP VV    SLEEP VNB sky130_fd_pr__nfet_01v8     w=0.58  l=2.11
XDN3   SLEEP VV    SLEEP VNB sky130_fd_pr__nfet_01v8     w=0.58  l=2.11

* plain PMOS half
XDP0   VPWR  VGND  VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=1.68
XDP1   VPWR  VGND  VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=1.68
XDP2   VPWR  VGND  VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=1.68
XDP3   VPWR  VGND  VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=1.68

.ends gu_gdecap_24
