* inv_1 ports only, for the budget deck test
.subckt inv_1 A VGND VNB VPB VPWR Y
.ends inv_1
