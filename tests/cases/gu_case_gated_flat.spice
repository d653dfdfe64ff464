* ======================================================================
* gu_case_gated_flat.spice  gated decap as signoff extract writes it
* ======================================================================

.subckt gu_case_gated_flat Ctrl VPWR VGND VPB VNB
X0 SLEEP Ctrl VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.1092 ps=1.36
+ w=0.42 l=1
X1 VPWR Ctrl SLEEP VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1092 pd=1.36 as=0.1092 ps=1.36 w=0.42 l=1
X2 VV SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1225 pd=1.155 as=0.2275 ps=2.27 w=0.875 l=0.15
X3 VPWR SLEEP VV VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2275 pd=2.27 as=0.1225 ps=1.155 w=0.875 l=0.15
X4 VGND VV VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1508 pd=1.68 as=0.1508 ps=1.68 w=0.58 l=2.92
X5 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2275 pd=2.27 as=0.2275 ps=2.27 w=0.875 l=2.06
Cw0 VV VGND 3.1e-16
Cw1 SLEEP VPWR 1.2e-16
Cw2 Ctrl VGND 0.9e-16
.ends gu_case_gated_flat
