clkgen: phase timing and switch order at the end of sampling, lumped switch loads

* the mode inputs change 0.5 ns after clk rises, as the controller's do:
* clock 0 (idle and sample) from 300 ns, clock 1 (first and amp) from 500 ns,
* clock 2 (amp and resamp) from 700 ns, with the DAC select at +1 from 600 ns,
* then idle with the phases stopped from 900 ns, and clock 0 and clock 1 again from 1300 ns
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 100n 1n 1n 99n 200n)
vidle m_idle 0 pwl(0 {vdd} 500.5n {vdd} 500.6n 0 900.5n 0 900.6n {vdd} 1500.5n {vdd} 1500.6n 0)
vsamp m_sample 0 pwl(0 0 300.5n 0 300.6n {vdd} 500.5n {vdd} 500.6n 0 1300.5n 0 1300.6n {vdd} 1500.5n {vdd} 1500.6n 0)
vfirst m_first 0 pwl(0 0 500.5n 0 500.6n {vdd} 700.5n {vdd} 700.6n 0 1500.5n 0 1500.6n {vdd})
vamp m_amp 0 pwl(0 0 500.5n 0 500.6n {vdd} 900.5n {vdd} 900.6n 0 1500.5n 0 1500.6n {vdd})
vres m_resamp 0 pwl(0 0 700.5n 0 700.6n {vdd} 900.5n {vdd} 900.6n 0)
vstop m_stop 0 pwl(0 0 900.5n 0 900.6n {vdd} 1300.5n {vdd} 1300.6n 0)
vdp dac_p 0 pwl(0 0 600.5n 0 600.6n {vdd})
vdz dac_z 0 0
vdn dac_n 0 0
vcal cal_d 0 0
vrr ramp_reset_d 0 0
vrh ramp_hold_d 0 0

xclk vdd 0 clk m_idle m_sample m_first m_amp m_resamp m_stop dac_p dac_z dac_n cal_d ramp_reset_d ramp_hold_d
+ phih phia phih_b phia_b strobe s_reset s_reset_b s_t1vcm s_t1vcm_b s_t1x s_t1x_b s_b3vcm s_b3vcm_b
+ s_b1vcm s_b1vcm_b s_samp s_samp_b s_b3out s_b3out_b s_b1out s_b1out_b s_dp s_dp_b s_dn s_dn_b
+ cal ramp_reset ramp_hold clkgen

* switch gates of both sides of the mdac at about 1.5 fF per um, pmos nets twice the nmos
cl_reset s_reset 0 50f
cl_reset_b s_reset_b 0 100f
cl_t1vcm s_t1vcm 0 25f
cl_t1vcm_b s_t1vcm_b 0 50f
cl_t1x s_t1x 0 90f
cl_t1x_b s_t1x_b 0 180f
cl_b3vcm s_b3vcm 0 12f
cl_b3vcm_b s_b3vcm_b 0 24f
cl_b1vcm s_b1vcm 0 60f
cl_b1vcm_b s_b1vcm_b 0 120f
cl_samp s_samp 0 60f
cl_samp_b s_samp_b 0 120f
cl_b3out s_b3out 0 90f
cl_b3out_b s_b3out_b 0 180f
cl_b1out s_b1out 0 90f
cl_b1out_b s_b1out_b 0 180f
cl_dp s_dp 0 15f
cl_dp_b s_dp_b 0 40f
cl_dn s_dn 0 15f
cl_dn_b s_dn_b 0 40f
cl_phih phih 0 10f
cl_phia phia 0 10f
cl_phih_b phih_b 0 5f
cl_phia_b phia_b 0 5f
cl_strobe strobe 0 20f

.control
set num_threads=1
tran 0.02n 1700n
let h = {vdd} / 2
* phases, at the rising edge of clk at 700 ns and the falling edge at 600 ns
meas tran clk_rise when v(clk)=h rise=1 from=690n
meas tran phih_fall when v(phih)=h fall=1 from=590n
meas tran phia_rise when v(phia)=h rise=1 from=590n
meas tran phia_fall when v(phia)=h fall=1 from=690n
meas tran phih_rise when v(phih)=h rise=1 from=690n
meas tran early_fall when v(xclk.phih_early)=h fall=1 from=590n
meas tran dac_rise when v(xclk.phia_dac)=h rise=1 from=590n
let nonoverlap_ns = 1e9 * min(phia_rise - phih_fall, phih_rise - phia_fall)
let early_lead_ns = 1e9 * (phih_fall - early_fall)
let dac_delay_ns = 1e9 * (dac_rise - phih_fall)
* windows of the controller's outputs: the mode latches open when phia falls and the new
* mode is used from the rise of phih; the DAC select must settle before phia_dac rises
let clk_to_phia_fall_ns = 1e9 * (phia_fall - clk_rise)
let clk_to_phih_rise_ns = 1e9 * (phih_rise - clk_rise)
* the end of sampling, clock 0 to clock 1
meas tran reset_off when v(s_reset)=h fall=1 from=480n
meas tran t1vcm_off when v(s_t1vcm)=h fall=1 from=480n
meas tran samp_off when v(s_samp)=h fall=1 from=480n
meas tran t1x_on when v(s_t1x)=h rise=1 from=480n
meas tran b3out_on when v(s_b3out)=h rise=1 from=480n
let top_before_bottom_ns = 1e9 * (samp_off - max(reset_off, t1vcm_off))
let input_before_output_ns = 1e9 * (b3out_on - samp_off)
* the end of the amplify phase of clock 1, with the DAC at +1
meas tran t1x_off when v(s_t1x)=h fall=1 from=690n
meas tran dp_off when v(s_dp)=h fall=1 from=690n
let top_before_dac_ns = 1e9 * (dp_off - t1x_off)
* t1 stays on x through clock 1, across the strobe
meas tran t1x_clock1_min_v min v(s_t1x) from=520n to=699n
* b1 leaves the output in clock 1 after the strobe, once phia has risen
meas tran strobe1 when v(strobe)=h rise=1 from=590n
meas tran b1out_off1 when v(s_b1out)=h fall=1 from=590n
let b1_after_strobe_ns = 1e9 * (b1out_off1 - strobe1)
let strobe_to_dac_ns = 1e9 * (dac_rise - strobe1)
* stopped from 900 to 1300 ns: phih held high, phia low, then sampling at the fall of clk at 1400 ns
meas tran stop_phih_min_v min v(phih) from=910n to=1390n
meas tran stop_phia_max_v max v(phia) from=910n to=1390n
meas tran restart_phih_fall when v(phih)=h fall=1 from=1390n
meas tran restart_phia_rise when v(phia)=h rise=1 from=1390n
meas tran restart_samp_on when v(s_samp)=h rise=1 from=1390n
let restart_nonoverlap_ns = 1e9 * (restart_phia_rise - restart_phih_fall)
let restart_sample_ns = 1e9 * (restart_samp_on - restart_phia_rise)
print nonoverlap_ns early_lead_ns dac_delay_ns top_before_bottom_ns input_before_output_ns top_before_dac_ns b1_after_strobe_ns
print clk_to_phia_fall_ns clk_to_phih_rise_ns strobe_to_dac_ns stop_phih_min_v stop_phia_max_v restart_nonoverlap_ns restart_sample_ns
.endc
.end
