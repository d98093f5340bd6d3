MDAC gain and DAC step of clock 1 and of the back end, one sample at a few levels

* supply and board references
vdd vdd 0 {vdd}
.include $ROOT/benches/board.spice

* input, one level a conversion, through 100 ohm each side
* x = 0.4 and 0.2 V are each converted twice, with different d(1) and then different d(2),
* so that each cycle's DAC step is a difference of outputs from equal inputs
vdiff diff 0 pwl(0 0.4 3200n 0.4 3201n 0.2 4800n 0.2 4801n 0.1 5600n 0.1 5601n -0.4)
bvinp vinp_src 0 v = 0.9 + v(diff) / 2
bvinn vinn_src 0 v = 0.9 - v(diff) / 2
rvinp vinp_src vinp 100
rvinn vinn_src vinn 100

* leaves that stay schematics where the MDAC is drawn
.include $ROOT/cells/bias.spice
.include $ROOT/cells/ladder.spice
.include $ROOT/cells/input_switch.spice
.include $ROOT/cells/comparator.spice
.include $ROOT/cells/clkgen.spice
.include $ROOT/cells/mdac.spice

xbias vdd 0 nbias ncas pcas pbias pramp bias
xladder 0 refp refn th_hi th_lo ladder
xinp vdd 0 vinp vcm sp s_samp cal input_switch
xinn vdd 0 vinn vcm sn s_samp cal input_switch
xmdac vdd 0 xp xn outp outn sp sn refp refn vcm nbias ncas pcas pbias phih phia phih_b phia_b
+ s_reset s_reset_b s_t1vcm s_t1vcm_b s_t1x s_t1x_b s_b3vcm s_b3vcm_b s_b1vcm s_b1vcm_b
+ s_samp s_samp_b s_b3out s_b3out_b s_b1out s_b1out_b s_dp s_dp_b s_dn s_dn_b mdac
xcmphi vdd 0 outp outn th_hi th_lo strobe cmp_hi cmp_hi_b comparator
xcmplo vdd 0 outp outn th_lo th_hi strobe cmp_lo cmp_lo_b comparator
xclkgen vdd 0 clk m_idle m_sample m_first m_amp m_resamp 0 dac_p dac_z dac_n 0 0 0
+ phih phia phih_b phia_b strobe
+ s_reset s_reset_b s_t1vcm s_t1vcm_b s_t1x s_t1x_b s_b3vcm s_b3vcm_b s_b1vcm s_b1vcm_b
+ s_samp s_samp_b s_b3out s_b3out_b s_b1out s_b1out_b s_dp s_dp_b s_dn s_dn_b
+ cal ramp_reset ramp_hold clkgen

* loads as in the converter
ccmp_hi cmp_hi 0 10f
ccmp_lo cmp_lo 0 10f
cw_outp outp 0 10f
cw_outn outn 0 10f
cw_sp sp 0 5f
cw_sn sn 0 5f
cw_th_hi th_hi 0 5f
cw_th_lo th_lo 0 5f

* clock with 1 ns edges behind 50 ohm, high from the start so that clkgen's latches start open
vclk clk_src 0 pulse({vdd} 0 100n 1n 1n 99n 200n)
rclk clk_src clk 50

* controller outputs from the pattern, after its clock-to-output delay
.param logic_delay=0.5n
apattern [c_idle c_sample c_first c_amp c_resamp c_dac_p c_dac_z c_dac_n] pattern
.model pattern d_source(input_file="$ROOT/benches/mdac_gain.pattern")
adelay_idle c_idle d_idle output_delay
adelay_sample c_sample d_sample output_delay
adelay_first c_first d_first output_delay
adelay_amp c_amp d_amp output_delay
adelay_resamp c_resamp d_resamp output_delay
adelay_dac_p c_dac_p d_dac_p output_delay
adelay_dac_z c_dac_z d_dac_z output_delay
adelay_dac_n c_dac_n d_dac_n output_delay
.model output_delay d_buffer(rise_delay={logic_delay} fall_delay={logic_delay})
amodes [d_idle d_sample d_first d_amp d_resamp d_dac_p d_dac_z d_dac_n]
+ [m_idle m_sample m_first m_amp m_resamp dac_p dac_z dac_n] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* starting levels only: the cmfb node has no dc path until the switches run
.ic v(xmdac.cmfb)=0.72
.ic v(cmp_hi)=0 v(cmp_lo)=0

* 1e-3 loses the first conversion, and 3e-4 held x = 0.1 V 6.2 mV low in clock 1 in one
* mismatch sample at ff, which 1e-4 holds on the residue line
.options reltol=1e-4
.save v(outp) v(outn) v(diff) v(xclkgen.phih_early) v(s_samp) v(s_dp) v(s_dn) v(vdd)

.control
set num_threads=1
option xtrtol=7
tran 2n 6350n
set wr_vecnames
set wr_singlescale
option numdgt=10
wrdata mdac_gain.txt v(outp) v(outn) v(diff) v(xclkgen.phih_early) v(s_samp) v(s_dp) v(s_dn) v(vdd)
.endc

.end
