* fill_1: one site of rails and wells
.subckt fill_1 VGND VNB VPB VPWR
.ends
