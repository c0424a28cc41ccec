* one row of one tap, for the tap capacitance
.subckt monitor_8x4 CLK ERR[0] VPWR VGND
X0 ERR[0] r0_tap_1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 ERR[0] r0_tap_1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X2 r0_tap_1 CLK VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C0 r0_tap_1 VGND 1e-15

.ends monitor_8x4
