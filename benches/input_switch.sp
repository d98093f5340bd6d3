Input switch on-resistance and terminal voltages over the input range, main path and valt path

vdd vdd 0 {vdd}

.include $ROOT/cells/input_switch.spice

xswitch vdd 0 vin valt vout sample cal input_switch

* one level each 400 ns, 0.5 to 1.3 V in steps of 0.1 V, on the main path and then on valt,
* with the path not under test at vcm
.param period=400n
bindex index 0 v = floor(time / {period})
blevel level 0 v = 0.5 + 0.1 * (v(index) - 9 * floor(v(index) / 9))
bvin vin_source 0 v = v(index) > 8.5 ? 0.9 : v(level)
bvalt valt_source 0 v = v(index) > 8.5 ? v(level) : 0.9
rvin vin_source vin 100
rvalt valt_source valt 100
bcal cal_d 0 v = v(index) > 8.5 ? {vdd} : 0

* 10 uA drawn through the switch into the bottom plates of C1 and C3
bref ref 0 v = v(level) - 0.1
rload vout ref 10k
xcload vout 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* sample high for 100 ns of each level, from clkgen's last stage with the sampling switches'
* gates as load, and cal through clkgen's buf_2
vsample samp_n 0 pulse({vdd} 0 200n 1n 1n 99n {period})
xsample samp_n 0 0 vdd vdd sample sky130_fd_sc_hd__inv_2
cl_sample sample 0 65f
xcal cal_d 0 0 vdd vdd cal sky130_fd_sc_hd__buf_2

.options reltol=1e-5
.tran 1n {18 * period}
.save v(vin) v(valt) v(vout) v(ref) v(sample) v(cal) v(vdd)
* every inner net of the cell, for the terminal voltages
.save v(xswitch.sample_b) v(xswitch.cal_b) v(xswitch.on) v(xswitch.alt) v(xswitch.on_b) v(xswitch.alt_b)
.save v(xswitch.gate) v(xswitch.top) v(xswitch.bottom) v(xswitch.ctl) v(xswitch.off_mid)

.control
set num_threads=1
run
set wr_vecnames
set wr_singlescale
option numdgt=10
wrdata input_switch.txt v(vin) v(valt) v(vout) v(ref) v(sample) v(cal) v(vdd) v(xswitch.sample_b) v(xswitch.cal_b) v(xswitch.on) v(xswitch.alt) v(xswitch.on_b) v(xswitch.alt_b) v(xswitch.gate) v(xswitch.top) v(xswitch.bottom) v(xswitch.ctl) v(xswitch.off_mid)
.endc

.end
