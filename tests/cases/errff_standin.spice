* A stand-in for errff_1 with a known window, for the window bench's own tests. Two ideal sample-and-hold
* stages take D: the main one follows D until 700 ps, the capture edge of a deck with a 400 ps period, and the
* shadow one until 1100 ps. ERR is their difference, so it is high for D arriving between 0 and 400 ps after the
* capture edge.
.subckt errff_1 CLK D VGND VNB VPB VPWR ERR Q
vmain main_gate 0 pwl(0 1 699p 1 701p 0)
smain D main main_gate 0 hold
cmain main 0 10f
vshadow shadow_gate 0 pwl(0 1 1099p 1 1101p 0)
sshadow D shadow shadow_gate 0 hold
cshadow shadow 0 10f
berr ERR 0 v=abs(v(main) - v(shadow))
rq Q 0 1k
rclk CLK 0 1meg
.model hold sw vt=0.5 vh=0.1 ron=1 roff=1e15
.ends
