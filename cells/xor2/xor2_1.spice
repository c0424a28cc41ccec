* xor2_1: X = A ^ B, a NOR2 driving an AOI21
.subckt xor2_1 A B VGND VNB VPB VPWR X
* NOR2: nor = !(A | B)
XMN1 nor A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2 nor B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 nor_series A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMP2 nor B nor_series VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
* AOI21: X = !(A & B | nor)
XMN3 X B and_series VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN4 and_series A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN5 X nor VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP3 pull_up A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMP4 pull_up B VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMP5 X nor pull_up VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
