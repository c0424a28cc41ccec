* errff_1: a flip-flop with a shadow latch on a delayed clock, ERR = Q xor S
.subckt errff_1 CLK D VGND VNB VPB VPWR ERR Q
* MAIN FLOP, as dff_1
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
* DELAYED CLOCK: three inverters from clkn, each a series pair of dlyinv_2's channel length, so that delayed
* follows CLK and slows down cold at low supply as the ruler does
XMN13 delay1 clkn delay1_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XMN13B delay1_n clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XMP13 delay1 clkn delay1_p VPB sky130_fd_pr__pfet_01v8 w=0.9 l=0.5
XMP13B delay1_p clkn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.9 l=0.5
XMN14 delay2 delay1 delay2_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XMN14B delay2_n delay1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XMP14 delay2 delay1 delay2_p VPB sky130_fd_pr__pfet_01v8 w=0.9 l=0.5
XMP14B delay2_p delay1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.9 l=0.5
XMN15 delayed delay2 delayed_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XMN15B delayed_n delay2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XMP15 delayed delay2 delayed_p VPB sky130_fd_pr__pfet_01v8 w=0.9 l=0.5
XMP15B delayed_p delay2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.9 l=0.5
* shadow clock inverters: dclkp is DCLK
XMN16 dclkn delayed VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP16 dclkn delayed VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XMN17 dclkp dclkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP17 dclkp dclkn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
* SHADOW LATCH: clocked inverter from D, transparent while DCLK is low, so that S (shadow_s) follows D
XMN18 shadow_n D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN19 shadow dclkn shadow_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP18 shadow_p D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP19 shadow dclkp shadow_p VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* latch inverter
XMN20 shadow_s shadow VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP20 shadow_s shadow VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* latch feedback, holding while DCLK is high
XMN21 shadow dclkp shadow_hold_n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN22 shadow_hold_n shadow_s VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP21 shadow dclkn shadow_hold_p VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMP22 shadow_hold_p shadow_s VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* XOR: NOR2 into AOI21, ERR = !(Q S + !(Q + S)), S = shadow_s
XMN23 nor Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN24 nor shadow_s VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP23 nor_series Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XMP24 nor shadow_s nor_series VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XMN25 ERR shadow_s and_series VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN26 and_series Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN27 ERR nor VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP25 pull_up Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XMP26 pull_up shadow_s VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
XMP27 ERR nor pull_up VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15
.ends
