* errff_1 ports only, for the budget deck test
.subckt errff_1 CLK D VGND VNB VPB VPWR ERR Q
.ends errff_1
