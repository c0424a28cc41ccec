* A stand-in row for the period bisection, in XSPICE digital models with no transistor. Q starts low and
* toggles 2 ps after each digital clock event (clk_delay and rise_delay of 1 ps each), and each line node follows
* Q after a known delay (delay_1 300 ps, delay_2 600 ps, tap_1 1000 ps, tap_2 1400 ps, tap_3 1800 ps). Each flop
* flags its tap when the tap's edge comes in the 500 ps after the capture event. Launch and capture are events of
* the same bridge, so tap k's ERR flips at a period of 2 ps plus its delay. The bridge registers a CLK crossing a
* few ps late (a 10 ps step put Q's crossing 18 ps after CLK's, 10 ps of it the output ramp), and the flips that
* tests/test_margin.py finds lie within 1 ps of 2 ps plus the delay, so the lateness is alike at both edges.
abridge_clk [clk] [d_clk] to_digital
abridge_one [vpwr] [d_one] to_digital
abridge_reset [reset] [d_reset] to_digital
atoggle d_one d_clk d_none d_reset d_q d_qb toggle

* START
* XSPICE keeps a digital state from one analysis to the next, where a transistor row is solved afresh, so a
* pulse just after the start of every analysis resets the toggle to the state of its operating point.
vreset reset 0 pwl(0 0 5p 0 6p 1.8 20p 1.8 21p 0)

* LINE
* Stages of 300 and 400 ps, shorter than half of any period that the tests bisect, so that no edge is swallowed.
astage_1 d_q d_delay_1 stage_300
astage_2 d_delay_1 d_delay_2 stage_300
astage_3 d_delay_2 d_tap_1 stage_400
astage_4 d_tap_1 d_tap_2 stage_400
astage_5 d_tap_2 d_tap_3 stage_400
aline [d_q d_delay_1 d_delay_2 d_tap_1 d_tap_2 d_tap_3] [r0_launched r0_delay_1 r0_delay_2 r0_tap_1 r0_tap_2 r0_tap_3] to_analog

* FLOPS
ashadow_clock d_clk d_shadow_clock window
amain_1 d_tap_1 d_clk d_none d_none d_main_1 d_main_1b flop
ashadow_1 d_tap_1 d_shadow_clock d_none d_none d_shadow_1 d_shadow_1b flop
axor_1 [d_main_1 d_shadow_1] d_err_1 differ
amain_2 d_tap_2 d_clk d_none d_none d_main_2 d_main_2b flop
ashadow_2 d_tap_2 d_shadow_clock d_none d_none d_shadow_2 d_shadow_2b flop
axor_2 [d_main_2 d_shadow_2] d_err_2 differ
amain_3 d_tap_3 d_clk d_none d_none d_main_3 d_main_3b flop
ashadow_3 d_tap_3 d_shadow_clock d_none d_none d_shadow_3 d_shadow_3b flop
axor_3 [d_main_3 d_shadow_3] d_err_3 differ
aerr [d_err_1 d_err_2 d_err_3] [err_0_ err_1_ err_2_] to_analog

.model to_digital adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-15 fall_delay=1e-15)
.model to_analog dac_bridge(out_low=0 out_high=1.8 t_rise=20e-12 t_fall=20e-12)
.model toggle d_tff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model stage_300 d_buffer(rise_delay=300e-12 fall_delay=300e-12)
.model stage_400 d_buffer(rise_delay=400e-12 fall_delay=400e-12)
.model window d_buffer(rise_delay=500e-12 fall_delay=500e-12)
.model flop d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model differ d_xor(rise_delay=1e-12 fall_delay=1e-12)
