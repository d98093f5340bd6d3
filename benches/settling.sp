MDAC residue settling after a full-scale DAC step, both signs

* supplies and references
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
.include $ROOT/benches/board.spice
rvinp vcm vinp 100
rvinn vcm vinn 100
vcal cal 0 0

.include $ROOT/cells/mdac.spice

xbias vdd 0 nbias ncas pcas pbias pramp bias
xladder 0 refp refn th_hi th_lo ladder
xinp vdd 0 vinp vcm inp s_samp cal input_switch
xinn vdd 0 vinn vcm inn s_samp cal input_switch
xmdac vdd 0 xp xn outp outn inp inn refp refn vcm nbias ncas pcas pbias phih phia phih_b phia_b
+ s_reset s_reset_b s_t1vcm s_t1vcm_b s_t1x s_t1x_b s_b3vcm s_b3vcm_b s_b1vcm s_b1vcm_b
+ s_samp s_samp_b s_b3out s_b3out_b s_b1out s_b1out_b s_dp s_dp_b s_dn s_dn_b mdac
xcmphi vdd 0 outp outn th_hi th_lo strobe cmp_hi cmp_hi_b comparator
xcmplo vdd 0 outp outn th_lo th_hi strobe cmp_lo cmp_lo_b comparator
ccmp_hi cmp_hi 0 10f
ccmp_hi_b cmp_hi_b 0 10f
ccmp_lo cmp_lo 0 10f
ccmp_lo_b cmp_lo_b 0 10f

* switch and phase drivers
xbuf_s_reset s_reset_pwl 0 0 vlogic vlogic s_reset sky130_fd_sc_hd__buf_4
xbuf_s_reset_b s_reset_b_pwl 0 0 vlogic vlogic s_reset_b sky130_fd_sc_hd__buf_4
xbuf_s_t1vcm s_t1vcm_pwl 0 0 vlogic vlogic s_t1vcm sky130_fd_sc_hd__buf_4
xbuf_s_t1vcm_b s_t1vcm_b_pwl 0 0 vlogic vlogic s_t1vcm_b sky130_fd_sc_hd__buf_4
xbuf_s_t1x s_t1x_pwl 0 0 vlogic vlogic s_t1x sky130_fd_sc_hd__buf_4
xbuf_s_t1x_b s_t1x_b_pwl 0 0 vlogic vlogic s_t1x_b sky130_fd_sc_hd__buf_4
xbuf_s_b3vcm s_b3vcm_pwl 0 0 vlogic vlogic s_b3vcm sky130_fd_sc_hd__buf_4
xbuf_s_b3vcm_b s_b3vcm_b_pwl 0 0 vlogic vlogic s_b3vcm_b sky130_fd_sc_hd__buf_4
xbuf_s_b1vcm s_b1vcm_pwl 0 0 vlogic vlogic s_b1vcm sky130_fd_sc_hd__buf_4
xbuf_s_b1vcm_b s_b1vcm_b_pwl 0 0 vlogic vlogic s_b1vcm_b sky130_fd_sc_hd__buf_4
xbuf_s_samp s_samp_pwl 0 0 vlogic vlogic s_samp sky130_fd_sc_hd__buf_4
xbuf_s_samp_b s_samp_b_pwl 0 0 vlogic vlogic s_samp_b sky130_fd_sc_hd__buf_4
xbuf_s_b3out s_b3out_pwl 0 0 vlogic vlogic s_b3out sky130_fd_sc_hd__buf_4
xbuf_s_b3out_b s_b3out_b_pwl 0 0 vlogic vlogic s_b3out_b sky130_fd_sc_hd__buf_4
xbuf_s_b1out s_b1out_pwl 0 0 vlogic vlogic s_b1out sky130_fd_sc_hd__buf_4
xbuf_s_b1out_b s_b1out_b_pwl 0 0 vlogic vlogic s_b1out_b sky130_fd_sc_hd__buf_4
xbuf_s_dp s_dp_pwl 0 0 vlogic vlogic s_dp sky130_fd_sc_hd__buf_4
xbuf_s_dp_b s_dp_b_pwl 0 0 vlogic vlogic s_dp_b sky130_fd_sc_hd__buf_4
xbuf_s_dn s_dn_pwl 0 0 vlogic vlogic s_dn sky130_fd_sc_hd__buf_4
xbuf_s_dn_b s_dn_b_pwl 0 0 vlogic vlogic s_dn_b sky130_fd_sc_hd__buf_4
xbuf_phih phih_pwl 0 0 vlogic vlogic phih sky130_fd_sc_hd__buf_4
xbuf_phih_b phih_b_pwl 0 0 vlogic vlogic phih_b sky130_fd_sc_hd__buf_4
xbuf_phia phia_pwl 0 0 vlogic vlogic phia sky130_fd_sc_hd__buf_4
xbuf_phia_b phia_b_pwl 0 0 vlogic vlogic phia_b sky130_fd_sc_hd__buf_4
xbuf_strobe strobe_pwl 0 0 vlogic vlogic strobe sky130_fd_sc_hd__buf_4

* control sequence: 6 idle clocks, then for d = +1 and for d = -1 a sample clock, clock 1 with d = 0,
* and clock 2 whose amplify phase is held for 2 us; 3 idle clocks follow each event
vs_reset s_reset_pwl 0 pwl(
+ 0n {vdd} 48.425n {vdd} 48.575n 0 51.425n 0 51.575n {vdd} 147.425n {vdd} 147.575n 0 151.425n 0
+ 151.575n {vdd} 248.425n {vdd} 248.575n 0 251.425n 0 251.575n {vdd} 347.425n {vdd} 347.575n 0 351.425n 0
+ 351.575n {vdd} 448.425n {vdd} 448.575n 0 451.425n 0 451.575n {vdd} 547.425n {vdd} 547.575n 0 551.425n 0
+ 551.575n {vdd} 648.425n {vdd} 648.575n 0 651.425n 0 651.575n {vdd} 747.425n {vdd} 747.575n 0 751.425n 0
+ 751.575n {vdd} 848.425n {vdd} 848.575n 0 851.425n 0 851.575n {vdd} 947.425n {vdd} 947.575n 0 951.425n 0
+ 951.575n {vdd} 1048.42n {vdd} 1048.58n 0 1051.42n 0 1051.58n {vdd} 1147.42n {vdd} 1147.58n 0 1151.42n 0
+ 1151.58n {vdd} 1248.42n {vdd} 1248.58n 0 1251.42n 0 1251.58n {vdd} 1347.42n {vdd} 1347.58n 0 3651.43n 0
+ 3651.57n {vdd} 3748.43n {vdd} 3748.57n 0 3751.43n 0 3751.57n {vdd} 3847.43n {vdd} 3847.57n 0 3851.43n 0
+ 3851.57n {vdd} 3948.43n {vdd} 3948.57n 0 3951.43n 0 3951.57n {vdd} 4047.43n {vdd} 4047.57n 0 4051.43n 0
+ 4051.57n {vdd} 4148.43n {vdd} 4148.57n 0 4151.43n 0 4151.57n {vdd} 4247.43n {vdd} 4247.57n 0 4251.43n 0
+ 4251.57n {vdd} 4348.43n {vdd} 4348.57n 0 4351.43n 0 4351.57n {vdd} 4447.43n {vdd} 4447.57n 0 6751.43n 0
+ 6751.57n {vdd} 6848.43n {vdd} 6848.57n 0 6851.43n 0 6851.57n {vdd} 6947.43n {vdd} 6947.57n 0 6951.43n 0
+ 6951.57n {vdd} 7048.43n {vdd} 7048.57n 0 7051.43n 0 7051.57n {vdd} 7147.43n {vdd} 7147.57n 0 7151.43n 0
+ 7151.57n {vdd} 7248.43n {vdd} 7248.57n 0 7251.43n 0 7251.57n {vdd} 7347.43n {vdd} 7347.57n 0)
vs_reset_b s_reset_b_pwl 0 pwl(
+ 0n 0 48.425n 0 48.575n {vdd} 51.425n {vdd} 51.575n 0 147.425n 0 147.575n {vdd} 151.425n {vdd}
+ 151.575n 0 248.425n 0 248.575n {vdd} 251.425n {vdd} 251.575n 0 347.425n 0 347.575n {vdd} 351.425n {vdd}
+ 351.575n 0 448.425n 0 448.575n {vdd} 451.425n {vdd} 451.575n 0 547.425n 0 547.575n {vdd} 551.425n {vdd}
+ 551.575n 0 648.425n 0 648.575n {vdd} 651.425n {vdd} 651.575n 0 747.425n 0 747.575n {vdd} 751.425n {vdd}
+ 751.575n 0 848.425n 0 848.575n {vdd} 851.425n {vdd} 851.575n 0 947.425n 0 947.575n {vdd} 951.425n {vdd}
+ 951.575n 0 1048.42n 0 1048.58n {vdd} 1051.42n {vdd} 1051.58n 0 1147.42n 0 1147.58n {vdd} 1151.42n {vdd}
+ 1151.58n 0 1248.42n 0 1248.58n {vdd} 1251.42n {vdd} 1251.58n 0 1347.42n 0 1347.58n {vdd} 3651.43n {vdd}
+ 3651.57n 0 3748.43n 0 3748.57n {vdd} 3751.43n {vdd} 3751.57n 0 3847.43n 0 3847.57n {vdd} 3851.43n {vdd}
+ 3851.57n 0 3948.43n 0 3948.57n {vdd} 3951.43n {vdd} 3951.57n 0 4047.43n 0 4047.57n {vdd} 4051.43n {vdd}
+ 4051.57n 0 4148.43n 0 4148.57n {vdd} 4151.43n {vdd} 4151.57n 0 4247.43n 0 4247.57n {vdd} 4251.43n {vdd}
+ 4251.57n 0 4348.43n 0 4348.57n {vdd} 4351.43n {vdd} 4351.57n 0 4447.43n 0 4447.57n {vdd} 6751.43n {vdd}
+ 6751.57n 0 6848.43n 0 6848.57n {vdd} 6851.43n {vdd} 6851.57n 0 6947.43n 0 6947.57n {vdd} 6951.43n {vdd}
+ 6951.57n 0 7048.43n 0 7048.57n {vdd} 7051.43n {vdd} 7051.57n 0 7147.43n 0 7147.57n {vdd} 7151.43n {vdd}
+ 7151.57n 0 7248.43n 0 7248.57n {vdd} 7251.43n {vdd} 7251.57n 0 7347.43n 0 7347.57n {vdd})
vs_t1vcm s_t1vcm_pwl 0 pwl(
+ 0n {vdd} 48.425n {vdd} 48.575n 0 51.425n 0 51.575n {vdd} 147.425n {vdd} 147.575n 0 151.425n 0
+ 151.575n {vdd} 248.425n {vdd} 248.575n 0 251.425n 0 251.575n {vdd} 347.425n {vdd} 347.575n 0 351.425n 0
+ 351.575n {vdd} 448.425n {vdd} 448.575n 0 451.425n 0 451.575n {vdd} 547.425n {vdd} 547.575n 0 551.425n 0
+ 551.575n {vdd} 648.425n {vdd} 648.575n 0 651.425n 0 651.575n {vdd} 747.425n {vdd} 747.575n 0 751.425n 0
+ 751.575n {vdd} 848.425n {vdd} 848.575n 0 851.425n 0 851.575n {vdd} 947.425n {vdd} 947.575n 0 951.425n 0
+ 951.575n {vdd} 1048.42n {vdd} 1048.58n 0 1051.42n 0 1051.58n {vdd} 1147.42n {vdd} 1147.58n 0 1151.42n 0
+ 1151.58n {vdd} 1248.42n {vdd} 1248.58n 0 1251.42n 0 1251.58n {vdd} 1347.42n {vdd} 1347.58n 0 1551.42n 0
+ 1551.58n {vdd} 1647.42n {vdd} 1647.58n 0 3651.43n 0 3651.57n {vdd} 3748.43n {vdd} 3748.57n 0 3751.43n 0
+ 3751.57n {vdd} 3847.43n {vdd} 3847.57n 0 3851.43n 0 3851.57n {vdd} 3948.43n {vdd} 3948.57n 0 3951.43n 0
+ 3951.57n {vdd} 4047.43n {vdd} 4047.57n 0 4051.43n 0 4051.57n {vdd} 4148.43n {vdd} 4148.57n 0 4151.43n 0
+ 4151.57n {vdd} 4247.43n {vdd} 4247.57n 0 4251.43n 0 4251.57n {vdd} 4348.43n {vdd} 4348.57n 0 4351.43n 0
+ 4351.57n {vdd} 4447.43n {vdd} 4447.57n 0 4651.43n 0 4651.57n {vdd} 4747.43n {vdd} 4747.57n 0 6751.43n 0
+ 6751.57n {vdd} 6848.43n {vdd} 6848.57n 0 6851.43n 0 6851.57n {vdd} 6947.43n {vdd} 6947.57n 0 6951.43n 0
+ 6951.57n {vdd} 7048.43n {vdd} 7048.57n 0 7051.43n 0 7051.57n {vdd} 7147.43n {vdd} 7147.57n 0 7151.43n 0
+ 7151.57n {vdd} 7248.43n {vdd} 7248.57n 0 7251.43n 0 7251.57n {vdd} 7347.43n {vdd} 7347.57n 0)
vs_t1vcm_b s_t1vcm_b_pwl 0 pwl(
+ 0n 0 48.425n 0 48.575n {vdd} 51.425n {vdd} 51.575n 0 147.425n 0 147.575n {vdd} 151.425n {vdd}
+ 151.575n 0 248.425n 0 248.575n {vdd} 251.425n {vdd} 251.575n 0 347.425n 0 347.575n {vdd} 351.425n {vdd}
+ 351.575n 0 448.425n 0 448.575n {vdd} 451.425n {vdd} 451.575n 0 547.425n 0 547.575n {vdd} 551.425n {vdd}
+ 551.575n 0 648.425n 0 648.575n {vdd} 651.425n {vdd} 651.575n 0 747.425n 0 747.575n {vdd} 751.425n {vdd}
+ 751.575n 0 848.425n 0 848.575n {vdd} 851.425n {vdd} 851.575n 0 947.425n 0 947.575n {vdd} 951.425n {vdd}
+ 951.575n 0 1048.42n 0 1048.58n {vdd} 1051.42n {vdd} 1051.58n 0 1147.42n 0 1147.58n {vdd} 1151.42n {vdd}
+ 1151.58n 0 1248.42n 0 1248.58n {vdd} 1251.42n {vdd} 1251.58n 0 1347.42n 0 1347.58n {vdd} 1551.42n {vdd}
+ 1551.58n 0 1647.42n 0 1647.58n {vdd} 3651.43n {vdd} 3651.57n 0 3748.43n 0 3748.57n {vdd} 3751.43n {vdd}
+ 3751.57n 0 3847.43n 0 3847.57n {vdd} 3851.43n {vdd} 3851.57n 0 3948.43n 0 3948.57n {vdd} 3951.43n {vdd}
+ 3951.57n 0 4047.43n 0 4047.57n {vdd} 4051.43n {vdd} 4051.57n 0 4148.43n 0 4148.57n {vdd} 4151.43n {vdd}
+ 4151.57n 0 4247.43n 0 4247.57n {vdd} 4251.43n {vdd} 4251.57n 0 4348.43n 0 4348.57n {vdd} 4351.43n {vdd}
+ 4351.57n 0 4447.43n 0 4447.57n {vdd} 4651.43n {vdd} 4651.57n 0 4747.43n 0 4747.57n {vdd} 6751.43n {vdd}
+ 6751.57n 0 6848.43n 0 6848.57n {vdd} 6851.43n {vdd} 6851.57n 0 6947.43n 0 6947.57n {vdd} 6951.43n {vdd}
+ 6951.57n 0 7048.43n 0 7048.57n {vdd} 7051.43n {vdd} 7051.57n 0 7147.43n 0 7147.57n {vdd} 7151.43n {vdd}
+ 7151.57n 0 7248.43n 0 7248.57n {vdd} 7251.43n {vdd} 7251.57n 0 7347.43n 0 7347.57n {vdd})
vs_t1x s_t1x_pwl 0 pwl(
+ 0n 0 1350.42n 0 1350.58n {vdd} 1550.42n {vdd} 1550.58n 0 1651.42n 0 1651.58n {vdd} 3648.43n {vdd}
+ 3648.57n 0 4450.43n 0 4450.57n {vdd} 4650.43n {vdd} 4650.57n 0 4751.43n 0 4751.57n {vdd} 6748.43n {vdd}
+ 6748.57n 0)
vs_t1x_b s_t1x_b_pwl 0 pwl(
+ 0n {vdd} 1350.42n {vdd} 1350.58n 0 1550.42n 0 1550.58n {vdd} 1651.42n {vdd} 1651.58n 0 3648.43n 0
+ 3648.57n {vdd} 4450.43n {vdd} 4450.57n 0 4650.43n 0 4650.57n {vdd} 4751.43n {vdd} 4751.57n 0 6748.43n 0
+ 6748.57n {vdd})
vs_b3vcm s_b3vcm_pwl 0 pwl(
+ 0n {vdd} 48.425n {vdd} 48.575n 0 151.425n 0 151.575n {vdd} 248.425n {vdd} 248.575n 0 351.425n 0
+ 351.575n {vdd} 448.425n {vdd} 448.575n 0 551.425n 0 551.575n {vdd} 648.425n {vdd} 648.575n 0 751.425n 0
+ 751.575n {vdd} 848.425n {vdd} 848.575n 0 951.425n 0 951.575n {vdd} 1048.42n {vdd} 1048.58n 0 1151.42n 0
+ 1151.58n {vdd} 1248.42n {vdd} 1248.58n 0 3651.43n 0 3651.57n {vdd} 3748.43n {vdd} 3748.57n 0 3851.43n 0
+ 3851.57n {vdd} 3948.43n {vdd} 3948.57n 0 4051.43n 0 4051.57n {vdd} 4148.43n {vdd} 4148.57n 0 4251.43n 0
+ 4251.57n {vdd} 4348.43n {vdd} 4348.57n 0 6751.43n 0 6751.57n {vdd} 6848.43n {vdd} 6848.57n 0 6951.43n 0
+ 6951.57n {vdd} 7048.43n {vdd} 7048.57n 0 7151.43n 0 7151.57n {vdd} 7248.43n {vdd} 7248.57n 0)
vs_b3vcm_b s_b3vcm_b_pwl 0 pwl(
+ 0n 0 48.425n 0 48.575n {vdd} 151.425n {vdd} 151.575n 0 248.425n 0 248.575n {vdd} 351.425n {vdd}
+ 351.575n 0 448.425n 0 448.575n {vdd} 551.425n {vdd} 551.575n 0 648.425n 0 648.575n {vdd} 751.425n {vdd}
+ 751.575n 0 848.425n 0 848.575n {vdd} 951.425n {vdd} 951.575n 0 1048.42n 0 1048.58n {vdd} 1151.42n {vdd}
+ 1151.58n 0 1248.42n 0 1248.58n {vdd} 3651.43n {vdd} 3651.57n 0 3748.43n 0 3748.57n {vdd} 3851.43n {vdd}
+ 3851.57n 0 3948.43n 0 3948.57n {vdd} 4051.43n {vdd} 4051.57n 0 4148.43n 0 4148.57n {vdd} 4251.43n {vdd}
+ 4251.57n 0 4348.43n 0 4348.57n {vdd} 6751.43n {vdd} 6751.57n 0 6848.43n 0 6848.57n {vdd} 6951.43n {vdd}
+ 6951.57n 0 7048.43n 0 7048.57n {vdd} 7151.43n {vdd} 7151.57n 0 7248.43n 0 7248.57n {vdd})
vs_b1vcm s_b1vcm_pwl 0 pwl(
+ 0n {vdd} 48.425n {vdd} 48.575n 0 151.425n 0 151.575n {vdd} 248.425n {vdd} 248.575n 0 351.425n 0
+ 351.575n {vdd} 448.425n {vdd} 448.575n 0 551.425n 0 551.575n {vdd} 648.425n {vdd} 648.575n 0 751.425n 0
+ 751.575n {vdd} 848.425n {vdd} 848.575n 0 951.425n 0 951.575n {vdd} 1048.42n {vdd} 1048.58n 0 1151.42n 0
+ 1151.58n {vdd} 1248.42n {vdd} 1248.58n 0 1456.42n 0 1456.58n {vdd} 1548.42n {vdd} 1548.58n 0 3651.43n 0
+ 3651.57n {vdd} 3748.43n {vdd} 3748.57n 0 3851.43n 0 3851.57n {vdd} 3948.43n {vdd} 3948.57n 0 4051.43n 0
+ 4051.57n {vdd} 4148.43n {vdd} 4148.57n 0 4251.43n 0 4251.57n {vdd} 4348.43n {vdd} 4348.57n 0 4556.43n 0
+ 4556.57n {vdd} 4648.43n {vdd} 4648.57n 0 6751.43n 0 6751.57n {vdd} 6848.43n {vdd} 6848.57n 0 6951.43n 0
+ 6951.57n {vdd} 7048.43n {vdd} 7048.57n 0 7151.43n 0 7151.57n {vdd} 7248.43n {vdd} 7248.57n 0)
vs_b1vcm_b s_b1vcm_b_pwl 0 pwl(
+ 0n 0 48.425n 0 48.575n {vdd} 151.425n {vdd} 151.575n 0 248.425n 0 248.575n {vdd} 351.425n {vdd}
+ 351.575n 0 448.425n 0 448.575n {vdd} 551.425n {vdd} 551.575n 0 648.425n 0 648.575n {vdd} 751.425n {vdd}
+ 751.575n 0 848.425n 0 848.575n {vdd} 951.425n {vdd} 951.575n 0 1048.42n 0 1048.58n {vdd} 1151.42n {vdd}
+ 1151.58n 0 1248.42n 0 1248.58n {vdd} 1456.42n {vdd} 1456.58n 0 1548.42n 0 1548.58n {vdd} 3651.43n {vdd}
+ 3651.57n 0 3748.43n 0 3748.57n {vdd} 3851.43n {vdd} 3851.57n 0 3948.43n 0 3948.57n {vdd} 4051.43n {vdd}
+ 4051.57n 0 4148.43n 0 4148.57n {vdd} 4251.43n {vdd} 4251.57n 0 4348.43n 0 4348.57n {vdd} 4556.43n {vdd}
+ 4556.57n 0 4648.43n 0 4648.57n {vdd} 6751.43n {vdd} 6751.57n 0 6848.43n 0 6848.57n {vdd} 6951.43n {vdd}
+ 6951.57n 0 7048.43n 0 7048.57n {vdd} 7151.43n {vdd} 7151.57n 0 7248.43n 0 7248.57n {vdd})
vs_samp s_samp_pwl 0 pwl(
+ 0n 0 1251.42n 0 1251.58n {vdd} 1348.42n {vdd} 1348.58n 0 4351.43n 0 4351.57n {vdd} 4448.43n {vdd}
+ 4448.57n 0)
vs_samp_b s_samp_b_pwl 0 pwl(
+ 0n {vdd} 1251.42n {vdd} 1251.58n 0 1348.42n 0 1348.58n {vdd} 4351.43n {vdd} 4351.57n 0 4448.43n 0
+ 4448.57n {vdd})
vs_b3out s_b3out_pwl 0 pwl(
+ 0n 0 1350.42n 0 1350.58n {vdd} 3650.43n {vdd} 3650.57n 0 4450.43n 0 4450.57n {vdd} 6750.43n {vdd}
+ 6750.57n 0)
vs_b3out_b s_b3out_b_pwl 0 pwl(
+ 0n {vdd} 1350.42n {vdd} 1350.58n 0 3650.43n 0 3650.57n {vdd} 4450.43n {vdd} 4450.57n 0 6750.43n 0
+ 6750.57n {vdd})
vs_b1out s_b1out_pwl 0 pwl(
+ 0n 0 1351.42n 0 1351.58n {vdd} 1448.42n {vdd} 1448.58n 0 1551.42n 0 1551.58n {vdd} 1648.42n {vdd}
+ 1648.58n 0 4451.43n 0 4451.57n {vdd} 4548.43n {vdd} 4548.57n 0 4651.43n 0 4651.57n {vdd} 4748.43n {vdd}
+ 4748.57n 0)
vs_b1out_b s_b1out_b_pwl 0 pwl(
+ 0n {vdd} 1351.42n {vdd} 1351.58n 0 1448.42n 0 1448.58n {vdd} 1551.42n {vdd} 1551.58n 0 1648.42n 0
+ 1648.58n {vdd} 4451.43n {vdd} 4451.57n 0 4548.43n 0 4548.57n {vdd} 4651.43n {vdd} 4651.57n 0 4748.43n 0
+ 4748.57n {vdd})
vs_dp s_dp_pwl 0 pwl(
+ 0n 0 1656.42n 0 1656.58n {vdd} 3648.43n {vdd} 3648.57n 0)
vs_dp_b s_dp_b_pwl 0 pwl(
+ 0n {vdd} 1656.42n {vdd} 1656.58n 0 3648.43n 0 3648.57n {vdd})
vs_dn s_dn_pwl 0 pwl(
+ 0n 0 4756.43n 0 4756.57n {vdd} 6748.43n {vdd} 6748.57n 0)
vs_dn_b s_dn_b_pwl 0 pwl(
+ 0n {vdd} 4756.43n {vdd} 4756.57n 0 6748.43n 0 6748.57n {vdd})
vphih phih_pwl 0 pwl(
+ 0n {vdd} 48.425n {vdd} 48.575n 0 151.425n 0 151.575n {vdd} 248.425n {vdd} 248.575n 0 351.425n 0
+ 351.575n {vdd} 448.425n {vdd} 448.575n 0 551.425n 0 551.575n {vdd} 648.425n {vdd} 648.575n 0 751.425n 0
+ 751.575n {vdd} 848.425n {vdd} 848.575n 0 951.425n 0 951.575n {vdd} 1048.42n {vdd} 1048.58n 0 1151.42n 0
+ 1151.58n {vdd} 1248.42n {vdd} 1248.58n 0 1351.42n 0 1351.58n {vdd} 1448.42n {vdd} 1448.58n 0 1551.42n 0
+ 1551.58n {vdd} 1648.42n {vdd} 1648.58n 0 3651.43n 0 3651.57n {vdd} 3748.43n {vdd} 3748.57n 0 3851.43n 0
+ 3851.57n {vdd} 3948.43n {vdd} 3948.57n 0 4051.43n 0 4051.57n {vdd} 4148.43n {vdd} 4148.57n 0 4251.43n 0
+ 4251.57n {vdd} 4348.43n {vdd} 4348.57n 0 4451.43n 0 4451.57n {vdd} 4548.43n {vdd} 4548.57n 0 4651.43n 0
+ 4651.57n {vdd} 4748.43n {vdd} 4748.57n 0 6751.43n 0 6751.57n {vdd} 6848.43n {vdd} 6848.57n 0 6951.43n 0
+ 6951.57n {vdd} 7048.43n {vdd} 7048.57n 0 7151.43n 0 7151.57n {vdd} 7248.43n {vdd} 7248.57n 0)
vphih_b phih_b_pwl 0 pwl(
+ 0n 0 48.425n 0 48.575n {vdd} 151.425n {vdd} 151.575n 0 248.425n 0 248.575n {vdd} 351.425n {vdd}
+ 351.575n 0 448.425n 0 448.575n {vdd} 551.425n {vdd} 551.575n 0 648.425n 0 648.575n {vdd} 751.425n {vdd}
+ 751.575n 0 848.425n 0 848.575n {vdd} 951.425n {vdd} 951.575n 0 1048.42n 0 1048.58n {vdd} 1151.42n {vdd}
+ 1151.58n 0 1248.42n 0 1248.58n {vdd} 1351.42n {vdd} 1351.58n 0 1448.42n 0 1448.58n {vdd} 1551.42n {vdd}
+ 1551.58n 0 1648.42n 0 1648.58n {vdd} 3651.43n {vdd} 3651.57n 0 3748.43n 0 3748.57n {vdd} 3851.43n {vdd}
+ 3851.57n 0 3948.43n 0 3948.57n {vdd} 4051.43n {vdd} 4051.57n 0 4148.43n 0 4148.57n {vdd} 4251.43n {vdd}
+ 4251.57n 0 4348.43n 0 4348.57n {vdd} 4451.43n {vdd} 4451.57n 0 4548.43n 0 4548.57n {vdd} 4651.43n {vdd}
+ 4651.57n 0 4748.43n 0 4748.57n {vdd} 6751.43n {vdd} 6751.57n 0 6848.43n 0 6848.57n {vdd} 6951.43n {vdd}
+ 6951.57n 0 7048.43n 0 7048.57n {vdd} 7151.43n {vdd} 7151.57n 0 7248.43n 0 7248.57n {vdd})
vphia phia_pwl 0 pwl(
+ 0n 0 51.425n 0 51.575n {vdd} 148.425n {vdd} 148.575n 0 251.425n 0 251.575n {vdd} 348.425n {vdd}
+ 348.575n 0 451.425n 0 451.575n {vdd} 548.425n {vdd} 548.575n 0 651.425n 0 651.575n {vdd} 748.425n {vdd}
+ 748.575n 0 851.425n 0 851.575n {vdd} 948.425n {vdd} 948.575n 0 1051.42n 0 1051.58n {vdd} 1148.42n {vdd}
+ 1148.58n 0 1251.42n 0 1251.58n {vdd} 1348.42n {vdd} 1348.58n 0 1451.42n 0 1451.58n {vdd} 1548.42n {vdd}
+ 1548.58n 0 1651.42n 0 1651.58n {vdd} 3648.43n {vdd} 3648.57n 0 3751.43n 0 3751.57n {vdd} 3848.43n {vdd}
+ 3848.57n 0 3951.43n 0 3951.57n {vdd} 4048.43n {vdd} 4048.57n 0 4151.43n 0 4151.57n {vdd} 4248.43n {vdd}
+ 4248.57n 0 4351.43n 0 4351.57n {vdd} 4448.43n {vdd} 4448.57n 0 4551.43n 0 4551.57n {vdd} 4648.43n {vdd}
+ 4648.57n 0 4751.43n 0 4751.57n {vdd} 6748.43n {vdd} 6748.57n 0 6851.43n 0 6851.57n {vdd} 6948.43n {vdd}
+ 6948.57n 0 7051.43n 0 7051.57n {vdd} 7148.43n {vdd} 7148.57n 0 7251.43n 0 7251.57n {vdd} 7348.43n {vdd}
+ 7348.57n 0)
vphia_b phia_b_pwl 0 pwl(
+ 0n {vdd} 51.425n {vdd} 51.575n 0 148.425n 0 148.575n {vdd} 251.425n {vdd} 251.575n 0 348.425n 0
+ 348.575n {vdd} 451.425n {vdd} 451.575n 0 548.425n 0 548.575n {vdd} 651.425n {vdd} 651.575n 0 748.425n 0
+ 748.575n {vdd} 851.425n {vdd} 851.575n 0 948.425n 0 948.575n {vdd} 1051.42n {vdd} 1051.58n 0 1148.42n 0
+ 1148.58n {vdd} 1251.42n {vdd} 1251.58n 0 1348.42n 0 1348.58n {vdd} 1451.42n {vdd} 1451.58n 0 1548.42n 0
+ 1548.58n {vdd} 1651.42n {vdd} 1651.58n 0 3648.43n 0 3648.57n {vdd} 3751.43n {vdd} 3751.57n 0 3848.43n 0
+ 3848.57n {vdd} 3951.43n {vdd} 3951.57n 0 4048.43n 0 4048.57n {vdd} 4151.43n {vdd} 4151.57n 0 4248.43n 0
+ 4248.57n {vdd} 4351.43n {vdd} 4351.57n 0 4448.43n 0 4448.57n {vdd} 4551.43n {vdd} 4551.57n 0 4648.43n 0
+ 4648.57n {vdd} 4751.43n {vdd} 4751.57n 0 6748.43n 0 6748.57n {vdd} 6851.43n {vdd} 6851.57n 0 6948.43n 0
+ 6948.57n {vdd} 7051.43n {vdd} 7051.57n 0 7148.43n 0 7148.57n {vdd} 7251.43n {vdd} 7251.57n 0 7348.43n 0
+ 7348.57n {vdd})
vstrobe strobe_pwl 0 pwl(
+ 0n 0 48.425n 0 48.575n {vdd} 151.425n {vdd} 151.575n 0 248.425n 0 248.575n {vdd} 351.425n {vdd}
+ 351.575n 0 448.425n 0 448.575n {vdd} 551.425n {vdd} 551.575n 0 648.425n 0 648.575n {vdd} 751.425n {vdd}
+ 751.575n 0 848.425n 0 848.575n {vdd} 951.425n {vdd} 951.575n 0 1048.42n 0 1048.58n {vdd} 1151.42n {vdd}
+ 1151.58n 0 1248.42n 0 1248.58n {vdd} 1351.42n {vdd} 1351.58n 0 1448.42n 0 1448.58n {vdd} 1551.42n {vdd}
+ 1551.58n 0 1648.42n 0 1648.58n {vdd} 3651.43n {vdd} 3651.57n 0 3748.43n 0 3748.57n {vdd} 3851.43n {vdd}
+ 3851.57n 0 3948.43n 0 3948.57n {vdd} 4051.43n {vdd} 4051.57n 0 4148.43n 0 4148.57n {vdd} 4251.43n {vdd}
+ 4251.57n 0 4348.43n 0 4348.57n {vdd} 4451.43n {vdd} 4451.57n 0 4548.43n 0 4548.57n {vdd} 4651.43n {vdd}
+ 4651.57n 0 4748.43n 0 4748.57n {vdd} 6751.43n {vdd} 6751.57n 0 6848.43n 0 6848.57n {vdd} 6951.43n {vdd}
+ 6951.57n 0 7048.43n 0 7048.57n {vdd} 7151.43n {vdd} 7151.57n 0 7248.43n 0 7248.57n {vdd})

* starting level only, since the cmfb node has no dc path until the switches run
.ic v(xmdac.cmfb)=0.72

* 0.25 LSB is 0.39 mV on a 0.8 V step, far inside the default tolerances
.options reltol=1e-5 vntol=1e-7 abstol=1e-13
.save v(outp) v(outn) v(s_dp) v(s_dn) v(vdd)
.tran 0.1n 7300n 0 0.1n

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=10
run
wrdata settling.txt v(outp) v(outn) v(s_dp) v(s_dn) v(vdd)
.endc

.end
