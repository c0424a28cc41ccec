* two rows of one tap each, sharing CLK and the supplies, for the row split
.subckt monitor_1x2 CLK ERR[1] ERR[0] VPWR VGND
X0 ERR[0] r0_tap_1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 ERR[0] r0_tap_1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X2 r0_tap_1 CLK VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 ERR[1] r1_tap_1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X4 ERR[1] r1_tap_1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X5 r1_tap_1 CLK VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C0 r0_tap_1 VGND 1e-15
C1 r0_tap_1 r1_tap_1 2e-16
C2 CLK r1_tap_1 3e-16
C3 CLK VGND 5e-15

.ends monitor_1x2
