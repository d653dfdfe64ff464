* ======================================================================
* gu_gdecap_24_b.spice  gated NMOS decap beside a plain PMOS decap
* ======================================================================

* 24 sites, 11.04 um
* header 4 fingers, W 0.875 um, L 0.15 um
* inverter W 0.42 um, L 1.0 um
* NMOS half 2 fingers of L 4.34 um
* PMOS half 2 fingers of L 3.48 um

.subckt gu_gdecap_24_b Ctrl VPWR VGND VPB VNB

* slew-limiting inverter
XIN    SLEEP Ctrl  VGND VNB sky130_fd_pr__nfet_01v8     w=0.42  l=1.0
XIP    SLEEP Ctrl  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42  l=1.0

* header
XH0    VV    SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=0.15
XH1    VV    SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=0.15
XH2    VV    SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=0.15
XH3    VV    SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=0.15

* gated NMOS half
XDN0   VGND  VV    VGND VNB sky130_fd_pr__nfet_01v8     w=0.60  l=4.34
XDN1   VGND  VV    VGND VNB sky130_fd_pr__nfet_01v8     w=0.60  l=4.34

* plain PMOS half
XDP0   VPWR  VGND  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=3.48
XDP1   VPWR  VGND  VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=3.48

.ends gu_gdecap_24_b
