MDAC residue settling after a full-scale DAC step, both signs

* supply, board references and a 0 V input
vdd vdd 0 {vdd}
.include $ROOT/benches/board.spice
rvinp vcm vinp 100
rvinn vcm vinn 100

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

* pattern: the clock with 1 ns edges behind 50 ohm, the controller's outputs after its delay
* logic_delay stands for the controller's clock-to-output delay
.param logic_delay=0.5n
apattern [c_clk c_idle c_sample c_first c_amp c_resamp c_dac_p c_dac_z c_dac_n] pattern
.model pattern d_source(input_file="$ROOT/benches/settling.pattern")
adelay_idle c_idle d_idle output_delay
adelay_sample c_sample d_sample output_delay
adelay_first c_first d_first output_delay
adelay_amp c_amp d_amp output_delay
adelay_resamp c_resamp d_resamp output_delay
adelay_dac_p c_dac_p d_dac_p output_delay
adelay_dac_z c_dac_z d_dac_z output_delay
adelay_dac_n c_dac_n d_dac_n output_delay
.model output_delay d_buffer(rise_delay={logic_delay} fall_delay={logic_delay})
aclk [c_clk] [clk_src] clock_edge
.model clock_edge dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
rclk clk_src clk 50
amodes [d_idle d_sample d_first d_amp d_resamp d_dac_p d_dac_z d_dac_n]
+ [m_idle m_sample m_first m_amp m_resamp dac_p dac_z dac_n] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* starting level only, since the cmfb node has no dc path until the switches run
.ic v(xmdac.cmfb)=0.72
.ic v(cmp_hi)=0 v(cmp_lo)=0

* 0.25 LSB is 0.39 mV on a 0.8 V step. At ss and 0 C this reltol and step, with xtrtol 7,
* gave the figure within 0.002 LSB of reltol 1e-5 with a 0.1 ns step, which took 14 minutes.
.options reltol=1e-4
.save v(outp) v(outn) v(s_dp) v(s_dn) v(vdd)

.control
set num_threads=1
option xtrtol=7
tran 2n 4850n
set wr_vecnames
set wr_singlescale
option numdgt=10
wrdata settling.txt v(outp) v(outn) v(s_dp) v(s_dn) v(vdd)
.endc

.end
