* ======================================================================
* gu_fill_3.spice  bare row template, three sites
* ======================================================================

.subckt gu_fill_3 VPWR VGND VPB VNB
.ends gu_fill_3
