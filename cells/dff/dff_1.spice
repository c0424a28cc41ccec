* dff_1: Q takes D at CLK rising
.subckt dff_1 CLK D VGND VNB VPB VPWR Q
* CLOCK INVERTERS
XMN1 clkn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 clkn CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XMN2 clkp clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 clkp clkn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
* MASTER: clocked inverter from D, transparent while CLK is low
XMN3 master_n D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 m clkn master_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 master_p D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP4 m clkp master_p VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* master inverter
XMN5 mb m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP5 mb m VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* master feedback, holding while CLK is high
XMN6 m clkp hold_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN7 hold_n mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP6 m clkn hold_p VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP7 hold_p mb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* SLAVE: transmission gate, open while CLK is high
XMN8 s clkp mb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP8 s clkn mb VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* slave feedback, holding while CLK is low
XMN9 s clkn slave_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN10 slave_n sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP9 s clkp slave_p VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP10 slave_p sb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* slave inverter
XMN11 sb s VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP11 sb s VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* OUTPUT
XMN12 Q sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP12 Q sb VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
