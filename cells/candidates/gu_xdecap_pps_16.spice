* ======================================================================
* gu_xdecap_pps_16.spice  two smallest-NMOS groups over one widened nwell
* ======================================================================

* 16 sites, 7.36 um
* NMOS W 0.42 um, L 0.15 um
* PMOS fingers L 0.92 and 1.05 um
* widened-nwell PMOS W 0.795 um
* aid L 0.35 um

.subckt gu_xdecap_pps_16 VPWR VGND VPB VNB

* group 0
XMN0   Y0   X0 VGND VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15
XMP00  X0   Y0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=0.92
XMP01  X0   Y0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=1.05
XMP02  X0   Y0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.795 l=1.05
XAN0   VGND Y0 VGND VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.35
XAP0   VPWR X0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=0.35

* group 1
XMN1   Y1   X1 VGND VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.15
XMP10  X1   Y1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=0.92
XMP11  X1   Y1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=1.05
XMP12  X1   Y1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.795 l=1.05
XAN1   VGND Y1 VGND VNB sky130_fd_pr__nfet_01v8     w=0.42  l=0.35
XAP1   VPWR X1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=0.35

.ends gu_xdecap_pps_16
