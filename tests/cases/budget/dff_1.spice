* dff_1 ports only, for the budget deck test
.subckt dff_1 CLK D VGND VNB VPB VPWR Q
.ends dff_1
