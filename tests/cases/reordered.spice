.subckt gu_case VGND VNB VPB VPWR
.ends gu_case
