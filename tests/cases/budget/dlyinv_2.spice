* dlyinv_2 ports only, for the budget deck test
.subckt dlyinv_2 A VGND VNB VPB VPWR Y
.ends dlyinv_2
