* A stand-in for errff_1 whose gates follow CLK and whose ERR sees rising D only, for the window bench's own
* tests. The main sample-and-hold follows D until CLK rises after 600 ps, the capture edge of a deck with a 400 ps
* period, and the shadow one until CLK falls after 800 ps, half a period later. ERR is the shadow less the main,
* so it is high for a rising D that arrives between 0 and 200 ps after the capture edge, and never for a falling D.
.subckt errff_1 CLK D VGND VNB VPB VPWR ERR Q
vone one 0 1

* MAIN
bset_main set_main 0 v=(time > 600p) * v(CLK)
sset_main one held_main set_main 0 latch
chold_main held_main 0 1f
rhold_main held_main 0 1e12
bgate_main gate_main 0 v=1 - v(held_main)
smain D main gate_main 0 hold
cmain main 0 10f

* SHADOW
bset_shadow set_shadow 0 v=(time > 800p) * (1.8 - v(CLK))
sset_shadow one held_shadow set_shadow 0 latch
chold_shadow held_shadow 0 1f
rhold_shadow held_shadow 0 1e12
bgate_shadow gate_shadow 0 v=1 - v(held_shadow)
sshadow D shadow gate_shadow 0 hold
cshadow shadow 0 10f

berr ERR 0 v=max(v(shadow) - v(main), 0)
rq Q 0 1k

* The held nodes set once and keep their level, so each gate opens at one clock edge only.
.model hold sw vt=0.5 vh=0.001 ron=1 roff=1e15
.model latch sw vt=0.9 vh=0.001 ron=10 roff=1e15
.ends
