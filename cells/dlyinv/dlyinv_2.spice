* dlyinv_2: Y = !A, long channel
.subckt dlyinv_2 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.95 l=0.5
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.16 l=0.5
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.16 l=0.5
.ends
