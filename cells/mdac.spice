.subckt mdac vdd vss xp xn outp outn inp inn refp refn vcm nbias ncas pcas pbias phih phia phih_b phia_b
+ s_reset s_reset_b s_t1vcm s_t1vcm_b s_t1x s_t1x_b s_b3vcm s_b3vcm_b s_b1vcm s_b1vcm_b
+ s_samp s_samp_b s_b3out s_b3out_b s_b1out s_b1out_b s_dp s_dp_b s_dn s_dn_b
xota vdd vss xn xp outp outn cmfb nbias ncas pcas pbias ota
xcmfb vdd vss outp outn vcm cmfb phih phia phih_b phia_b pbias cmfb
xcaps vdd vss xp xn outp outn inp inn refp refn vcm
+ s_reset s_reset_b s_t1vcm s_t1vcm_b s_t1x s_t1x_b s_b3vcm s_b3vcm_b s_b1vcm s_b1vcm_b
+ s_samp s_samp_b s_b3out s_b3out_b s_b1out s_b1out_b s_dp s_dp_b s_dn s_dn_b mdac_caps
.ends mdac
