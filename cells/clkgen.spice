.subckt clkgen vdd vss clk m_idle m_sample m_first m_amp m_resamp m_stop dac_p dac_z dac_n cal_d ramp_reset_d ramp_hold_d
+ phih phia phih_b phia_b strobe s_reset s_reset_b s_t1vcm s_t1vcm_b s_t1x s_t1x_b s_b3vcm s_b3vcm_b
+ s_b1vcm s_b1vcm_b s_samp s_samp_b s_b3out s_b3out_b s_b1out s_b1out_b s_dp s_dp_b s_dn s_dn_b
+ cal ramp_reset ramp_hold

* clock input, the smallest cells: each drives one NOR input
* m_stop holds clk_n low, so the phases stop in H with every reset on while nothing is converted.
* it changes only while clk is high, and clk takes the pin next to the output, for the faster edge
xclkn m_stop clk vss vss vdd vdd clk_n sky130_fd_sc_hd__nor2_1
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

* phases: inv_1 squares the RC edge, a two-finger inverter drives the cmfb switches, the gates
* below and the strobe NOR, about 40 fF in all; the complements drive only the cmfb pmos switches
* the two-finger inverters are inv_2 written out with each device's fingers as one instance (m=2),
* which halves their share of the device evaluations in every converter run
xphihb hold_rc vss vss vdd vdd phih_b sky130_fd_sc_hd__inv_1
xphihn phih phih_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2 ad=0.19 as=0.19 pd=1.88 ps=1.88
xphihp phih phih_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xphiab amp_rc vss vss vdd vdd phia_b sky130_fd_sc_hd__inv_1
xphian phia phia_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2 ad=0.19 as=0.19 pd=1.88 ps=1.88
xphiap phia phia_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
* transmission-gate latches, open while phia is low: 8 devices each against the 18 of dlxtn_1.
* input and feedback gates and the storage inverter at the cell's inner sizes, the output
* inverter at inv_1's
xidle_in idle_s phia_b m_idle vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xidle_ip idle_s phia m_idle vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xidle_sn idle_b idle_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xidle_sp idle_b idle_s vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xidle_on idle idle_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xidle_op idle idle_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xidle_fn idle_s phia idle vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xidle_fp idle_s phia_b idle vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* the sample latch's storage inverter gives sample_n
xsample_in sample_s phia_b m_sample vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsample_ip sample_s phia m_sample vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsample_sn sample_n sample_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsample_sp sample_n sample_s vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xsample_on sample sample_n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xsample_op sample sample_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsample_fn sample_s phia sample vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsample_fp sample_s phia_b sample vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfirst_in first_s phia_b m_first vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfirst_ip first_s phia m_first vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfirst_sn first_b first_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfirst_sp first_b first_s vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xfirst_on first first_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xfirst_op first first_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfirst_fn first_s phia first vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfirst_fp first_s phia_b first vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xamp_in amp_s phia_b m_amp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xamp_ip amp_s phia m_amp vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xamp_sn amp_b amp_s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xamp_sp amp_b amp_s vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xamp_on amp amp_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xamp_op amp amp_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xamp_fn amp_s phia amp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xamp_fp amp_s phia_b amp vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* strobe: the comparators decide at the fall of phih and rest while idle
* nor2_2 written out with its fingers merged, for the clock inputs of both comparators, about 20 fF
xstrobe_pa strobe_m phih vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstrobe_pb strobe idle strobe_m vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstrobe_na strobe phih vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2 ad=0.19 as=0.19 pd=1.88 ps=1.88
xstrobe_nb strobe idle vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2 ad=0.19 as=0.19 pd=1.88 ps=1.88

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
* the mdac switch gates load about 1.5 fF per um of width: a two-finger inverter drives the nets
* up to 80 fF (the 20/40 um switches and the four reset pairs), inv_1 the small ones (b3vcm
* 4/8 um, the nmos side of the DAC)
xdresetn s_reset reset_n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2 ad=0.19 as=0.19 pd=1.88 ps=1.88
xdresetp s_reset reset_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdresetbn s_reset_b s_reset vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2 ad=0.19 as=0.19 pd=1.88 ps=1.88
xdresetbp s_reset_b s_reset vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdt1vcm t1vcm_n vss vss vdd vdd s_t1vcm sky130_fd_sc_hd__inv_1
xdt1vcmbn s_t1vcm_b s_t1vcm vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2 ad=0.19 as=0.19 pd=1.88 ps=1.88
xdt1vcmbp s_t1vcm_b s_t1vcm vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdt1xn s_t1x t1x_n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2 ad=0.19 as=0.19 pd=1.88 ps=1.88
xdt1xp s_t1x t1x_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdt1xbn s_t1x_b s_t1x vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2 ad=0.19 as=0.19 pd=1.88 ps=1.88
xdt1xbp s_t1x_b s_t1x vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdb3vcm b3vcm_n vss vss vdd vdd s_b3vcm sky130_fd_sc_hd__inv_1
xdb3vcmb s_b3vcm vss vss vdd vdd s_b3vcm_b sky130_fd_sc_hd__inv_1
xdb1vcmn s_b1vcm b1vcm_n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2 ad=0.19 as=0.19 pd=1.88 ps=1.88
xdb1vcmp s_b1vcm b1vcm_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdb1vcmbn s_b1vcm_b s_b1vcm vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2 ad=0.19 as=0.19 pd=1.88 ps=1.88
xdb1vcmbp s_b1vcm_b s_b1vcm vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdsampn s_samp samp_n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2 ad=0.19 as=0.19 pd=1.88 ps=1.88
xdsampp s_samp samp_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdsampbn s_samp_b s_samp vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2 ad=0.19 as=0.19 pd=1.88 ps=1.88
xdsampbp s_samp_b s_samp vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdb3outn s_b3out b3out_n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2 ad=0.19 as=0.19 pd=1.88 ps=1.88
xdb3outp s_b3out b3out_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdb3outbn s_b3out_b s_b3out vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2 ad=0.19 as=0.19 pd=1.88 ps=1.88
xdb3outbp s_b3out_b s_b3out vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdb1outbn s_b1out_b b1out vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2 ad=0.19 as=0.19 pd=1.88 ps=1.88
xdb1outbp s_b1out_b b1out vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdb1outn s_b1out s_b1out_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2 ad=0.19 as=0.19 pd=1.88 ps=1.88
xdb1outp s_b1out s_b1out_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xddp dp_n vss vss vdd vdd s_dp sky130_fd_sc_hd__inv_1
xddpbn s_dp_b s_dp vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2 ad=0.19 as=0.19 pd=1.88 ps=1.88
xddpbp s_dp_b s_dp vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xddn dn_n vss vss vdd vdd s_dn sky130_fd_sc_hd__inv_1
xddnbn s_dn_b s_dn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2 ad=0.19 as=0.19 pd=1.88 ps=1.88
xddnbp s_dn_b s_dn vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* level controls: buf_2 for cal, which goes to both input switches, buf_1 for the ramp
* buf_2 written out with its output fingers merged
xcal_in cal_dn cal_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcal_ip cal_dn cal_d vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
xcal_on cal cal_dn vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2 ad=0.19 as=0.19 pd=1.88 ps=1.88
xcal_op cal cal_dn vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
