* ======================================================================
* gu_pdecap_8_ref.spice  plain N+P decap on the gucap rows, reference
* ======================================================================

* 8 sites, 3.68 um
* the kit's decap_8 length, the gucap row widths

.subckt gu_pdecap_8_ref VPWR VGND VPB VNB
XN     VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8     w=0.60  l=2.89
XP     VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.875 l=2.89
.ends gu_pdecap_8_ref
