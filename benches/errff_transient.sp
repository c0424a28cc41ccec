* errff_1 transient: rising and falling D inside and after the window, ERR read in the read slice
* A deck is not told its corner, so the corner's times follow vdd: 1.80 V at tt, 1.60 V at ss.
* D after the window comes 2.2 ns (tt) and 3.2 ns (ss) after CLK rises, past the close edge of the extracted netlist,
* and ERR is read 500 ps (tt) and 700 ps (ss) after that.
* The 8 ns period lets the shadow latch reopen about 1 ns before the capture edge at ss.
.param period=8n
.param ramp=80p
.param first=0.5n
.param capture={first + period}
.param inside=200p
.param outside={vdd < 1.7 ? 3200p : 2200p}
.param read={vdd < 1.7 ? 3900p : 2700p}

vpwr vpwr 0 {vdd}
vclk clk 0 pulse(0 {vdd} {first - ramp / 2} {ramp} {ramp} {period / 2 - ramp} {period})

* read time as a node, for the control section
vread read 0 {capture + read}

* DATA
vrise_inside rise_inside_d 0 pwl(0 0 {capture + inside - ramp / 2} 0 {capture + inside + ramp / 2} {vdd})
vrise_outside rise_outside_d 0 pwl(0 0 {capture + outside - ramp / 2} 0 {capture + outside + ramp / 2} {vdd})
vfall_inside fall_inside_d 0 pwl(0 {vdd} {capture + inside - ramp / 2} {vdd} {capture + inside + ramp / 2} 0)
vfall_outside fall_outside_d 0 pwl(0 {vdd} {capture + outside - ramp / 2} {vdd} {capture + outside + ramp / 2} 0)

* CELLS
xrise_inside clk rise_inside_d 0 0 vpwr vpwr rise_inside_err rise_inside_q errff_1
xrise_outside clk rise_outside_d 0 0 vpwr vpwr rise_outside_err rise_outside_q errff_1
xfall_inside clk fall_inside_d 0 0 vpwr vpwr fall_inside_err fall_inside_q errff_1
xfall_outside clk fall_outside_d 0 0 vpwr vpwr fall_outside_err fall_outside_q errff_1

.tran 1p 12.5n 0 2p

.control
set num_threads=1
run

* SHADOW CLOCK DELAY
let supply = v(vpwr)[0]
let half = supply / 2
meas tran t_d trig v(clk) val=$&half rise=2 targ v(xrise_inside.dclkp) val=$&half rise=2
let t_d_ps = t_d * 1e12
echo "t_d_ps = $&t_d_ps"

* ERR AT THE READ TIME
let tread = v(read)[0]
meas tran v_err_rise_inside find v(rise_inside_err) at=$&tread
meas tran v_err_rise_outside find v(rise_outside_err) at=$&tread
meas tran v_err_fall_inside find v(fall_inside_err) at=$&tread
meas tran v_err_fall_outside find v(fall_outside_err) at=$&tread
let err_rise_inside = v_err_rise_inside / supply
let err_rise_outside = v_err_rise_outside / supply
let err_fall_inside = v_err_fall_inside / supply
let err_fall_outside = v_err_fall_outside / supply
echo "err_rise_inside = $&err_rise_inside"
echo "err_rise_outside = $&err_rise_outside"
echo "err_fall_inside = $&err_fall_inside"
echo "err_fall_outside = $&err_fall_outside"
.endc
.end
