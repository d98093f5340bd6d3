.subckt mdac_caps vdd vss xp xn outp outn inp inn refp refn vcm
+ s_reset s_reset_b s_t1vcm s_t1vcm_b s_t1x s_t1x_b s_b3vcm s_b3vcm_b s_b1vcm s_b1vcm_b
+ s_samp s_samp_b s_b3out s_b3out_b s_b1out s_b1out_b s_dp s_dp_b s_dn s_dn_b

* Every transmission gate has minimum length and a pmos twice the nmos width. Near 0.9 V at ss,
* 1.7 V and 0 C neither device is far above threshold, and a 20/40 um gate is about 4 kohm there
* against about 0.5 kohm at tt. The three switches of the clock 1 hold loop (t1x, b3out, b1out)
* are 30/60 um, because at 20/40 um their resistance with the 0.5 pF capacitors left 63 degrees of
* margin at ss and 0 C, against 69 at 30/60 um.

* c1p and c3p, 4 units of 125 fF each, top plates first
xc1p0 t1p b1p sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc1p1 t1p b1p sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc1p2 t1p b1p sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc1p3 t1p b1p sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc3p0 xp b3p sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc3p1 xp b3p sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc3p2 xp b3p sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc3p3 xp b3p sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75

* reset of xp, and its reference while the input is sampled, 5 ns at ss against 0.5 pF
xrxp_n xp s_reset vcm vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrxp_p xp s_reset_b vcm vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrop_n outp s_reset xp vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrop_p outp s_reset_b xp vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* top plate of c1p to vcm while it samples the residue, 5 ns at ss against 0.5 pF
xtvp_n t1p s_t1vcm vcm vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtvp_p t1p s_t1vcm_b vcm vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* top plate of c1p to the summing node, inside the amplify loop
xtxp_n t1p s_t1x xp vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xtxp_p t1p s_t1x_b xp vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58

* bottom plates to vcm, c3p only in reset and c1p also as the DAC's zero inside the amplify loop
xb3vp_n b3p s_b3vcm vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb3vp_p b3p s_b3vcm_b vcm vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xb1vp_n b1p s_b1vcm vcm vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xb1vp_p b1p s_b1vcm_b vcm vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
* bottom plates to the sampled input, 4 ns at ss in series with the input switch
xs3p_n b3p s_samp inp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs3p_p b3p s_samp_b inp vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs1p_n b1p s_samp inp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs1p_p b1p s_samp_b inp vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
* bottom plates to the output, inside every hold and amplify loop
xb3op_n b3p s_b3out outp vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xb3op_p b3p s_b3out_b outp vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
xb1op_n b1p s_b1out outp vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xb1op_p b1p s_b1out_b outp vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
* DAC, where the pmos carries refp (1.3 V) and the nmos refn (0.5 V), 0.3 and 0.2 kohm at ss
xdpp_n b1p s_dp refp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdpp_p b1p s_dp_b refp vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xdnp_n b1p s_dn refn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdnp_p b1p s_dn_b refn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* c1n and c3n, 4 units of 125 fF each, top plates first
xc1n0 t1n b1n sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc1n1 t1n b1n sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc1n2 t1n b1n sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc1n3 t1n b1n sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc3n0 xn b3n sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc3n1 xn b3n sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc3n2 xn b3n sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xc3n3 xn b3n sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75

* reset of xn, and its reference while the input is sampled, 5 ns at ss against 0.5 pF
xrxn_n xn s_reset vcm vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrxn_p xn s_reset_b vcm vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xron_n outn s_reset xn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xron_p outn s_reset_b xn vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* top plate of c1n to vcm while it samples the residue, 5 ns at ss against 0.5 pF
xtvn_n t1n s_t1vcm vcm vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtvn_p t1n s_t1vcm_b vcm vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* top plate of c1n to the summing node, inside the amplify loop
xtxn_n t1n s_t1x xn vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xtxn_p t1n s_t1x_b xn vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58

* bottom plates to vcm, c3n only in reset and c1n also as the DAC's zero inside the amplify loop
xb3vn_n b3n s_b3vcm vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb3vn_p b3n s_b3vcm_b vcm vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xb1vn_n b1n s_b1vcm vcm vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xb1vn_p b1n s_b1vcm_b vcm vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
* bottom plates to the sampled input, 4 ns at ss in series with the input switch
xs3n_n b3n s_samp inn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs3n_p b3n s_samp_b inn vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs1n_n b1n s_samp inn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs1n_p b1n s_samp_b inn vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
* bottom plates to the output, inside every hold and amplify loop
xb3on_n b3n s_b3out outn vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xb3on_p b3n s_b3out_b outn vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
xb1on_n b1n s_b1out outn vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xb1on_p b1n s_b1out_b outn vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
* DAC, where the pmos carries refp (1.3 V) and the nmos refn (0.5 V), 0.3 and 0.2 kohm at ss
xdpn_n b1n s_dp refn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdpn_p b1n s_dp_b refn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdnn_n b1n s_dn refp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdnn_p b1n s_dn_b refp vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
.ends mdac_caps
