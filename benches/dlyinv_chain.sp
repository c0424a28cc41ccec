* dlyinv_2 chain of four stages, each output loaded as a ruler tap
* Load per tap: the D pin of an errff_1 with CLK low, where its two data gates are both open, and 5 um each of
* met2 (0.0779 fF/um) and met3 (0.0857 fF/um) from the kit's nom.tlef.
.param cwire=0.82f

vpwr vpwr 0 {vdd}
vin in 0 pulse(0 {vdd} 200p 100p 100p 1.8n 4n)

x1 in 0 0 vpwr vpwr tap1 dlyinv_2
x2 tap1 0 0 vpwr vpwr tap2 dlyinv_2
x3 tap2 0 0 vpwr vpwr tap3 dlyinv_2
x4 tap3 0 0 vpwr vpwr tap4 dlyinv_2
c1 tap1 0 {cwire}
c2 tap2 0 {cwire}
c3 tap3 0 {cwire}
c4 tap4 0 {cwire}
xload1 0 tap1 0 0 vpwr vpwr err1 q1 errff_1
xload2 0 tap2 0 0 vpwr vpwr err2 q2 errff_1
xload3 0 tap3 0 0 vpwr vpwr err3 q3 errff_1
xload4 0 tap4 0 0 vpwr vpwr err4 q4 errff_1

.tran 1p 4.2n

.control
set num_threads=1
run

* STAGE DELAYS
* The rising input edge makes stage 2 rise and stage 3 fall; the falling edge the reverse.
let half = v(vpwr)[0] / 2
meas tran s2_rise trig v(tap1) val=$&half fall=1 targ v(tap2) val=$&half rise=1
meas tran s3_fall trig v(tap2) val=$&half rise=1 targ v(tap3) val=$&half fall=1
meas tran s2_fall trig v(tap1) val=$&half rise=1 targ v(tap2) val=$&half fall=1
meas tran s3_rise trig v(tap2) val=$&half fall=1 targ v(tap3) val=$&half rise=1
let rise_ps = (s2_rise + s3_rise) / 2 * 1e12
let fall_ps = (s2_fall + s3_fall) / 2 * 1e12
let mean_ps = (rise_ps + fall_ps) / 2
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "mean_ps = $&mean_ps"
.endc
.end
