* A stand-in for errff_1 whose shadow clock lags CLK through an RC of 150 ps, for the tests of the restart. In a
* deck with a 400 ps period the RC is still falling from the launch cycle between the edges, so the close edge, about
* 80 ps after the capture edge, comes out right only where a restart carries that state. The main sample-and-hold
* follows D while CLK is low, the shadow one while the delayed clock is, and ERR is their difference. The gates
* are smooth conductances rather than switches, which would act only at ngspice's time points.
.subckt errff_1 CLK D VGND VNB VPB VPWR ERR Q
rdelay CLK dclk 15k
cdelay dclk 0 10f
bmain D main i=(v(D) - v(main)) * 10m / (1 + exp((v(CLK) - 0.9) / 0.02))
cmain main 0 10f
bshadow D shadow i=(v(D) - v(shadow)) * 10m / (1 + exp((v(dclk) - 0.9) / 0.02))
cshadow shadow 0 10f
berr difference 0 v=abs(v(main) - v(shadow))
rerr difference ERR 1
rq Q 0 1k
.ends
