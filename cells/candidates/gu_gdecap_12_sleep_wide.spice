* ======================================================================
* gu_gdecap_12_sleep_wide.spice  NMOS half on the header gate, wide inverter NMOS
* ======================================================================

* 12 sites, 5.52 um, sizes of gu_gdecap_12_first
* NMOS half source and drain on SLEEP
* inverter NMOS W 3.36 um, L 0.15 um

.subckt gu_gdecap_12_sleep_wide Ctrl VPWR VGND VPB VNB

* slew-limiting inverter
XIN    SLEEP Ctrl  VGND  VNB sky130_fd_pr__nfet_01v8     w=3.36  l=0.15
XIP    SLEEP Ctrl  VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=0.42  l=1.0

* header
XH0    VV    SLEEP VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=0.15
XH1    VV    SLEEP VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=0.15

* gated NMOS half
XDN    SLEEP  VV    SLEEP VNB sky130_fd_pr__nfet_01v8     w=0.58  l=2.92

* plain PMOS half
XDP    VPWR  VGND  VPWR  VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=2.06

.ends gu_gdecap_12_sleep_wide
