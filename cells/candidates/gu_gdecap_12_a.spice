* ======================================================================
* gu_gdecap_12_a.spice  gated decap, both halves on the virtual supply
* ======================================================================

* 12 sites, 5.52 um
* header 4 fingers, W 0.875 um, L 0.15 um
* inverter W 0.42 um, L 1.0 um
* NMOS half L 3.44 um, PMOS half L 1.72 um

.subckt gu_gdecap_12_a Ctrl VPWR VGND VPB VNB

* slew-limiting inverter
XIN    SLEEP Ctrl  VGND VNB sky130_fd_pr__nfet_01v8     w=0.42  l=1.0
XIP    SLEEP Ctrl  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42  l=1.0

* header
XH0    VV    SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=0.15
XH1    VV    SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=0.15
XH2    VV    SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=0.15
XH3    VV    SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=0.15

* decap on the virtual supply
XDN    VGND  VV    VGND VNB sky130_fd_pr__nfet_01v8     w=0.60  l=3.44
XDP    VV    VGND  VV   VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=1.72

.ends gu_gdecap_12_a
