* The first stand-in for errff_1, kept for a listed miss in tests/test_window.py. D reaches two taps of ideal
* delay lines, 600 ps and 1050 ps late, and ERR is the difference of the taps: read 1000 ps after the capture
* edge, ERR is high for D arriving between -50 ps and 400 ps. ngspice-45 often crashed re-running a transient
* of it in one session.
.subckt errff_1 CLK D VGND VNB VPB VPWR ERR Q
tnear D 0 near 0 z0=50 td=600p
rnear near 0 50
tfar D 0 far 0 z0=50 td=1050p
rfar far 0 50
berr ERR 0 v=abs(v(near) - v(far))
rq Q 0 1k
rclk CLK 0 1meg
.ends
