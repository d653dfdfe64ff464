* ======================================================================
* gu_gdecap_24_a.spice  gated decap, both halves on the virtual supply
* ======================================================================

* 24 sites, 11.04 um
* header 8 fingers, W 0.875 um, L 0.15 um
* inverter W 0.42 um, L 1.0 um
* NMOS half 2 fingers of L 4.34 um
* PMOS half 2 fingers of L 2.62 um

.subckt gu_gdecap_24_a Ctrl VPWR VGND VPB VNB

* slew-limiting inverter
XIN    SLEEP Ctrl  VGND VNB sky130_fd_pr__nfet_01v8     w=0.42  l=1.0
XIP    SLEEP Ctrl  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42  l=1.0

* header
XH0    VV    SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=0.15
XH1    VV    SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=0.15
XH2    VV    SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=0.15
XH3    VV    SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=0.15
XH4    VV    SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=0.15
XH5    VV    SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=0.15
XH6    VV    SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=0.15
XH7    VV    SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=0.15

* decap on the virtual supply
XDN0   VGND  VV    VGND VNB sky130_fd_pr__nfet_01v8     w=0.60  l=4.34
XDN1   VGND  VV    VGND VNB sky130_fd_pr__nfet_01v8     w=0.60  l=4.34
XDP0   VV    VGND  VV   VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=2.62
XDP1   VV    VGND  VV   VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=2.62

.ends gu_gdecap_24_a
