.subckt clkgen vdd vss clk m_idle m_sample m_first m_amp m_resamp dac_p dac_z dac_n cal_d ramp_reset_d ramp_hold_d
+ phih phia phih_b phia_b strobe s_reset s_reset_b s_t1vcm s_t1vcm_b s_t1x s_t1x_b s_b3vcm s_b3vcm_b
+ s_b1vcm s_b1vcm_b s_samp s_samp_b s_b3out s_b3out_b s_b1out s_b1out_b s_dp s_dp_b s_dn s_dn_b
+ cal ramp_reset ramp_hold

* clock input, the smallest inverters: each drives one NOR input
xclkn clk vss vss vdd vdd clk_n sky130_fd_sc_hd__inv_1
xclkp clk_n vss vss vdd vdd clk_p sky130_fd_sc_hd__inv_1

* non-overlap loop, closed through the buffered phases, so a phase rises only after the
* other has fallen at the nets that the switches see
xnorh clk_n phia vss vss vdd vdd hold_raw sky130_fd_sc_hd__nor2_1
xnora clk_p phih vss vss vdd vdd amp_raw sky130_fd_sc_hd__nor2_1

* phase delays
* rc sections in place of delay-cell chains, which cost ten times the transistors in every
* converter run. 21 kohm (65 squares of 317 ohm at w 0.35) and 100 fF (49 um2 of MIM) give
* 2.1 ns, which sets both the non-overlap and how far the early phases run ahead
xrh hold_raw hold_rc vss sky130_fd_pr__res_high_po w=0.35 l=21
xch hold_rc vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xra amp_raw amp_rc vss sky130_fd_pr__res_high_po w=0.35 l=21
xca amp_rc vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* phases: inv_1 squares the RC edge, inv_2 drives the cmfb switches, the gates below and the
* strobe NOR, about 40 fF in all; the complements drive only the cmfb pmos switches
xphihb hold_rc vss vss vdd vdd phih_b sky130_fd_sc_hd__inv_1
xphih phih_b vss vss vdd vdd phih sky130_fd_sc_hd__inv_2
xphiab amp_rc vss vss vdd vdd phia_b sky130_fd_sc_hd__inv_1
xphia phia_b vss vss vdd vdd phia sky130_fd_sc_hd__inv_2

* early phases rise with the phase and fall with its raw NOR, one RC delay before the phase
xearlyh hold_raw phih vss vss vdd vdd phih_early sky130_fd_sc_hd__and2_1
xearlya amp_raw phia vss vss vdd vdd phia_early sky130_fd_sc_hd__and2_1

* dac phase: a longer section, 52 kohm and 100 fF, holds the DAC select 2.5 to 5 ns after phia
* rises, 5 to 10 ns after phih falls over the corners, once the comparators have decided; it falls with phia
xrd phia dac_rc vss sky130_fd_pr__res_high_po w=0.35 l=52
xcd dac_rc vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xdacb dac_rc vss vss vdd vdd dac_late_b sky130_fd_sc_hd__inv_1
xphiadac phia_b dac_late_b vss vss vdd vdd phia_dac sky130_fd_sc_hd__nor2_1

* mode latches
* the mode outputs change just after clk rises, while phia is still high, so they are held
* until phia falls and reach the gates inside the non-overlap; m_resamp meets only the hold
* phases, which are low at that moment, and needs no latch
xlatidle m_idle phia vss vss vdd vdd idle sky130_fd_sc_hd__dlxtn_1
xlatsample m_sample phia vss vss vdd vdd sample sky130_fd_sc_hd__dlxtn_1
xlatfirst m_first phia vss vss vdd vdd first sky130_fd_sc_hd__dlxtn_1
xlatamp m_amp phia vss vss vdd vdd amp sky130_fd_sc_hd__dlxtn_1
xsamplen sample vss vss vdd vdd sample_n sky130_fd_sc_hd__inv_1

* strobe: the comparators decide at the fall of phih and rest while idle
* nor2_2 for the clock inputs of both comparators, about 20 fF
xstrobe phih idle vss vss vdd vdd strobe sky130_fd_sc_hd__nor2_2

* switch logic, active low
* outside clock 0 the idle reset is held on and does not follow the phases
xgreset phih phia_early sample_n idle vss vss vdd vdd reset_n sky130_fd_sc_hd__o31ai_1
xgt1vcm m_resamp phih_early s_reset vss vss vdd vdd t1vcm_n sky130_fd_sc_hd__a21oi_1
* t1 leaves x on the early phase, before the DAC opens, to keep that switch charge off x.
* in clock 1 it stays on x across the strobe, because a common-mode step there moves the thresholds
xgt1x amp phia_early first clk_n first phih vss vss vdd vdd t1x_n sky130_fd_sc_hd__a222oi_1
xgb3vcm phih sample_n idle vss vss vdd vdd b3vcm_n sky130_fd_sc_hd__o21ai_1
xgb1vcm amp phia_dac dac_z s_b3vcm vss vss vdd vdd b1vcm_n sky130_fd_sc_hd__a31oi_1
xgsamp sample phia vss vss vdd vdd samp_n sky130_fd_sc_hd__nand2_1
* in clock 1 b1 stays on the output until phia rises, after the strobe, for the same reason
xgb1outh first m_resamp phih vss vss vdd vdd b1out_hold_n sky130_fd_sc_hd__o21ai_1
xgb1outgap first clk_n phia_b vss vss vdd vdd b1out_gap_n sky130_fd_sc_hd__nand3_1
xgb1out b1out_hold_n b1out_gap_n vss vss vdd vdd b1out sky130_fd_sc_hd__nand2_1
xgdp amp phia_dac dac_p vss vss vdd vdd dp_n sky130_fd_sc_hd__nand3_1
xgdn amp phia_dac dac_n vss vss vdd vdd dn_n sky130_fd_sc_hd__nand3_1
* b3 meets the output one delay cell after idle falls, once s_samp has let go of the input
xb3outdly idle vss vss vdd vdd b3out_n sky130_fd_sc_hd__clkdlybuf4s50_1

* switch drivers
* each control comes from its active-low node through one inverter and its complement through
* a second, 0.1 to 0.2 ns later. b1out is active high, so its complement comes first.
* the mdac switch gates load about 1.5 fF per um of width: inv_2 drives the nets up to 80 fF
* (the 20/40 um switches and the four reset pairs), inv_1 the small ones (b3vcm 4/8 um,
* the nmos side of the DAC)
xdreset reset_n vss vss vdd vdd s_reset sky130_fd_sc_hd__inv_2
xdresetb s_reset vss vss vdd vdd s_reset_b sky130_fd_sc_hd__inv_2
xdt1vcm t1vcm_n vss vss vdd vdd s_t1vcm sky130_fd_sc_hd__inv_1
xdt1vcmb s_t1vcm vss vss vdd vdd s_t1vcm_b sky130_fd_sc_hd__inv_2
xdt1x t1x_n vss vss vdd vdd s_t1x sky130_fd_sc_hd__inv_2
xdt1xb s_t1x vss vss vdd vdd s_t1x_b sky130_fd_sc_hd__inv_2
xdb3vcm b3vcm_n vss vss vdd vdd s_b3vcm sky130_fd_sc_hd__inv_1
xdb3vcmb s_b3vcm vss vss vdd vdd s_b3vcm_b sky130_fd_sc_hd__inv_1
xdb1vcm b1vcm_n vss vss vdd vdd s_b1vcm sky130_fd_sc_hd__inv_2
xdb1vcmb s_b1vcm vss vss vdd vdd s_b1vcm_b sky130_fd_sc_hd__inv_2
xdsamp samp_n vss vss vdd vdd s_samp sky130_fd_sc_hd__inv_2
xdsampb s_samp vss vss vdd vdd s_samp_b sky130_fd_sc_hd__inv_2
xdb3out b3out_n vss vss vdd vdd s_b3out sky130_fd_sc_hd__inv_2
xdb3outb s_b3out vss vss vdd vdd s_b3out_b sky130_fd_sc_hd__inv_2
xdb1outb b1out vss vss vdd vdd s_b1out_b sky130_fd_sc_hd__inv_2
xdb1out s_b1out_b vss vss vdd vdd s_b1out sky130_fd_sc_hd__inv_2
xddp dp_n vss vss vdd vdd s_dp sky130_fd_sc_hd__inv_1
xddpb s_dp vss vss vdd vdd s_dp_b sky130_fd_sc_hd__inv_2
xddn dn_n vss vss vdd vdd s_dn sky130_fd_sc_hd__inv_1
xddnb s_dn vss vss vdd vdd s_dn_b sky130_fd_sc_hd__inv_2

* level controls: buf_2 for cal, which goes to both input switches, buf_1 for the ramp
xcal cal_d vss vss vdd vdd cal sky130_fd_sc_hd__buf_2
xrreset ramp_reset_d vss vss vdd vdd ramp_reset sky130_fd_sc_hd__buf_1
xrhold ramp_hold_d vss vss vdd vdd ramp_hold sky130_fd_sc_hd__buf_1

* estimated wire loads: the phases and strobe run to the mdac and both comparators
cw_phih phih vss 5f
cw_phia phia vss 5f
cw_strobe strobe vss 10f
cw_reset s_reset vss 5f
cw_reset_b s_reset_b vss 5f
cw_t1x s_t1x vss 5f
cw_t1x_b s_t1x_b vss 5f
cw_samp s_samp vss 5f
cw_samp_b s_samp_b vss 5f
cw_b3out s_b3out vss 5f
cw_b3out_b s_b3out_b vss 5f
cw_b1out s_b1out vss 5f
cw_b1out_b s_b1out_b vss 5f
cw_b1vcm s_b1vcm vss 5f
cw_b1vcm_b s_b1vcm_b vss 5f

.ends
