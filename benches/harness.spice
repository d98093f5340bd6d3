* converter harness shared by the converter and transitions benches
* supply and board references; the supply rises from supply_start over supply_rise
vdd vdd 0 pwl(0 {supply_start} {supply_rise} {vdd})
.include $ROOT/benches/board.spice

* clock and reset
* clk starts high, so that clkgen's mode latches are open at the operating point; closed, they
* settled midway there and the switches they drive drew 134 uA from the vcm pin
vclk clk_src 0 pulse({vdd} 0 100n 1n 1n 99n 200n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 {release} 0 {release + 1n} {vdd})
rrst rst_src rst_n 50
vpairs pairs 0 0

* sequencer: ripple counters of conversions after calibration and of ramp resets
aseq_in [dout_valid cal_busy xdut.ramp_reset_d] [q_valid q_busy q_ramp] seq_in
apull one seq_one
abusy q_busy q_busy_b seq_inv
acount0 one q_valid null null n0 n0_b seq_toggle
acount1 one n0_b null null n1 n1_b seq_toggle
acount2 one n1_b null null n2 n2_b seq_toggle
acount3 one n2_b null null n3 n3_b seq_toggle
aresets0 one q_ramp null null r0 r0_b seq_toggle
aresets1 one r0_b null null r1 r1_b seq_toggle
astarted one q_busy_b null null started started_b seq_flop
aseq_out [n3 n2 n1 n0 r1 started] [a_n3 a_n2 a_n1 a_n0 ramp_upper a_started] seq_out
.model seq_in adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p)
.model seq_one d_pullup(load=0)
.model seq_inv d_inverter(rise_delay=10p fall_delay=10p)
.model seq_toggle d_tff(clk_delay=10p set_delay=10p reset_delay=10p ic=0 rise_delay=10p fall_delay=10p)
.model seq_flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p ic=0 rise_delay=10p fall_delay=10p)
.model seq_out dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)
bcount count 0 v = v(a_n0) + 2*v(a_n1) + 4*v(a_n2) + 8*v(a_n3)

* converter mode: one conversion at each level; transitions mode: a pair at each,
* d(2) forced low then high, odd levels at its upper transition
bindex index 0 v = {mode} > 0.5 ? floor(v(count) / 2 + 0.01) : v(count)
bhigh high 0 v = {mode} > 0.5 ? v(count) - 2 * v(index) : 0
bupper upper 0 v = v(index) - 2 * floor(v(index) / 2 + 0.01)
bdone done 0 v = v(count) > ({mode} > 0.5 ? 11.5 : 7.5) ? 1 : 0
* the run stops 280 ns after the last dout_valid rises, once it has fallen again
rdone done done_late 1k
cdone done_late 0 400p
bfv1 fv1 0 v = v(upper) > 0.5 && v(high) > 0.5 ? {vdd} : 0
bfv0 fv0 0 v = v(upper) > 0.5 || v(high) > 0.5 ? {vdd} : 0

* With skip_wait, test_force_cycle holds 15 until calibration ends, which makes the
* controller skip its start wait: the run starts from an operating point, where the bias
* has already settled. Afterwards it is 2 in transitions mode and 0 in converter mode.
bfc3 fc3 0 v = {skip_wait} > 0.5 && v(a_started) < 0.5 ? {vdd} : 0
bfc2 fc2 0 v = v(fc3)
bfc1 fc1 0 v = {mode} > 0.5 ? {vdd} : v(fc3)
bfc0 fc0 0 v = v(fc3)

* input levels, differential volts, through 100 ohm each side
bdiff diff 0 v = pwl(v(index), 0, {x0}, 1, {x1}, 2, {x2}, 3, {x3}, 4, {x4}, 5, {x5}, 6, {x6}, 7, {x7}, 8, {x7})
bvinp vinp_src 0 v = 0.9 + v(diff) / 2
bvinn vinn_src 0 v = 0.9 - v(diff) / 2
rvinp vinp_src vinp 100
rvinn vinn_src vinn 100

* ramp start below each transition of d(1), lower_start and upper_start from the deck, through 1 kohm
bvramp vramp_src 0 v = v(ramp_upper) > 0.5 ? {upper_start} : {lower_start}
rvramp vramp_src vramp0 1k

xdut vdd 0 vinp vinn refp refn vcm vramp0 clk rst_n pairs pairs fc3 fc2 fc1 fc0 fv1 fv0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ dout_fine5 dout_fine4 dout_fine3 dout_fine2 dout_fine1 dout_fine0
+ dout_valid cal_busy cal_fail davric

* output loads
cd9 dout9 0 10f
cd8 dout8 0 10f
cd7 dout7 0 10f
cd6 dout6 0 10f
cd5 dout5 0 10f
cd4 dout4 0 10f
cd3 dout3 0 10f
cd2 dout2 0 10f
cd1 dout1 0 10f
cd0 dout0 0 10f
cf5 dout_fine5 0 10f
cf4 dout_fine4 0 10f
cf3 dout_fine3 0 10f
cf2 dout_fine2 0 10f
cf1 dout_fine1 0 10f
cf0 dout_fine0 0 10f
cvalid dout_valid 0 10f
cbusy cal_busy 0 10f
cfail cal_fail 0 10f

* record of the outputs, the decisions and the sample phase
arec [dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ dout_fine5 dout_fine4 dout_fine3 dout_fine2 dout_fine1 dout_fine0 dout_valid cal_busy cal_fail
+ clk xdut.cmp_hi xdut.cmp_lo xdut.m_sample fv1 fv0]
+ [r_d9 r_d8 r_d7 r_d6 r_d5 r_d4 r_d3 r_d2 r_d1 r_d0 r_f5 r_f4 r_f3 r_f2 r_f1 r_f0 r_valid r_busy r_fail
+ r_clk r_hi r_lo r_sample r_fv1 r_fv0] seq_in

