MDAC bias and output common mode after a supply ramp from the zero-current state

.param start_hold=1e12

* supply ramp and probes
vdd vdd 0 pwl(0 0 10u {vdd})
vprobe_bias vdd vdd_bias 0
vprobe_mdac vdd vdd_mdac 0

* board references, present before the supply ramps
.include $ROOT/benches/board.spice
.ic v(refp)=1.3 v(refn)=0.5 v(vcm)=0.9
rinp vcm inp 100
rinn vcm inn 100

.include $ROOT/cells/mdac.spice

xbias vdd_bias 0 nbias ncas pcas pbias pramp bias
xmdac vdd_mdac 0 xp xn outp outn inp inn refp refn vcm nbias ncas pcas pbias phih phia phih_b phia_b
+ s_reset s_reset_b s_t1vcm s_t1vcm_b s_t1x s_t1x_b s_b3vcm s_b3vcm_b s_b1vcm s_b1vcm_b
+ s_samp s_samp_b s_b3out s_b3out_b s_b1out s_b1out_b s_dp s_dp_b s_dn s_dn_b mdac
xladder 0 refp refn th_hi th_lo ladder
xcmphi vdd 0 outp outn th_hi th_lo strobe cmp_hi cmp_hi_b comparator
xcmplo vdd 0 outp outn th_lo th_hi strobe cmp_lo cmp_lo_b comparator
ccmp_hi cmp_hi 0 10f
ccmp_hi_b cmp_hi_b 0 10f
ccmp_lo cmp_lo 0 10f
ccmp_lo_b cmp_lo_b 0 10f

* 5 MHz clock and non-overlapping phases, a stand-in for the clock generator
vclk clk_src 0 pulse(0 {vdd} 50n 1n 1n 99n 200n)
rclk clk_src clk_in 50
xclkbuf clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_1
xclkinv clk 0 0 vdd vdd clk_b sky130_fd_sc_hd__inv_1
xnorh clk_b phia_late 0 0 vdd vdd phih sky130_fd_sc_hd__nor2_1
xnora clk phih_late 0 0 vdd vdd phia sky130_fd_sc_hd__nor2_1
xdelh1 phih 0 0 vdd vdd phih_d1 sky130_fd_sc_hd__inv_1
xdelh2 phih_d1 0 0 vdd vdd phih_late sky130_fd_sc_hd__inv_1
xdela1 phia 0 0 vdd vdd phia_d1 sky130_fd_sc_hd__inv_1
xdela2 phia_d1 0 0 vdd vdd phia_late sky130_fd_sc_hd__inv_1
xinvh phih 0 0 vdd vdd phih_b sky130_fd_sc_hd__inv_2
xinva phia 0 0 vdd vdd phia_b sky130_fd_sc_hd__inv_2
xstrobe phih 0 0 vdd vdd strobe sky130_fd_sc_hd__inv_2

* reset configuration: ties through kit buffers, so the levels follow the supply
xtie_hi vdd 0 0 vdd vdd on sky130_fd_sc_hd__buf_2
xtie_lo 0 0 0 vdd vdd off sky130_fd_sc_hd__buf_2
xtie_hi_b vdd 0 0 vdd vdd on_b sky130_fd_sc_hd__inv_2
xtie_lo_b 0 0 0 vdd vdd off_b sky130_fd_sc_hd__inv_2
rs_reset on s_reset 1
rs_reset_b on_b s_reset_b 1
rs_t1vcm on s_t1vcm 1
rs_t1vcm_b on_b s_t1vcm_b 1
rs_b3vcm on s_b3vcm 1
rs_b3vcm_b on_b s_b3vcm_b 1
rs_b1vcm on s_b1vcm 1
rs_b1vcm_b on_b s_b1vcm_b 1
rs_t1x off s_t1x 1
rs_t1x_b off_b s_t1x_b 1
rs_samp off s_samp 1
rs_samp_b off_b s_samp_b 1
rs_b3out off s_b3out 1
rs_b3out_b off_b s_b3out_b 1
rs_b1out off s_b1out 1
rs_b1out_b off_b s_b1out_b 1
rs_dp off s_dp 1
rs_dp_b off_b s_dp_b 1
rs_dn off s_dn 1
rs_dn_b off_b s_dn_b 1

* test fixture on the gate of the start-up device, which 1e12 ohm leaves free and 1 ohm holds at 0 V
rstart_hold xbias.start 0 {start_hold}

* gear integration: with trapezoidal steps the probe currents ring by several percent around
* their true value, which the 1% band would read as unsettled
.options method=gear
.save v(outp) v(outn) i(vprobe_bias) i(vprobe_mdac)

.control
set num_threads=1

* normal start: the last out-of-band sample, on a 100 ns grid whose points fall mid-phase
tran 100n 100u 0 2n uic
linearize v(outp) v(outn) i(vprobe_bias) i(vprobe_mdac)
let cm = (v(outp) + v(outn))/2
let ibias = i(vprobe_bias)
let imdac = i(vprobe_mdac)
let tail = time ge 90u
let cm_final = mean(cm*tail)/mean(tail)
let ibias_final = mean(ibias*tail)/mean(tail)
let imdac_final = mean(imdac*tail)/mean(tail)
let out_cm = abs(cm - cm_final) gt 5m
let out_bias = abs(ibias - ibias_final) gt 0.01*ibias_final
let out_mdac = abs(imdac - imdac_final) gt 0.01*imdac_final
let late = vecmax(((out_cm + out_bias + out_mdac) gt 0)*time)
let settle_us = (late + 100n)/1u
let ibias_ua = ibias_final/1u
let imdac_ua = imdac_final/1u
let cm_final_v = cm_final
print ibias_ua imdac_ua cm_final_v
set settle_value = "$&settle_us"
set normal_imdac = "$&imdac_final"

* the same ramp with the start-up device held off must leave the amplifier without current
alterparam start_hold = 1
reset
tran 100n 30u 0 2n uic
let held_ratio = abs(i(vprobe_mdac)[length(time) - 1])/$normal_imdac
print held_ratio
if held_ratio lt 0.01
  echo settle_us = $settle_value
else
  echo zero-current check failed: the amplifier drew current with its start-up device held off
end
.endc

.end
