MDAC differential and common-mode loop gain in each switch configuration

.param c_reset=0 c_t1vcm=0 c_t1x=0 c_b3vcm=0 c_b1vcm=0 c_samp=0 c_b3out=0 c_b1out=0 c_dp=0 c_dn=0
.param c_phih=0 c_phia=0
.param a_dmv=0 a_dmi=0 a_cmv=0 a_cmi=0

* supplies and references
vdd vdd 0 {vdd}
.include $ROOT/benches/board.spice

xbias vdd 0 nbias ncas pcas pbias pramp bias

* sampled inputs, idle in every configuration here
rinp vcm inp 100
rinn vcm inn 100

* amplifier, with the differential loop broken at its outputs and the common-mode loop at its cmfb input
xota vdd 0 xn xp ota_outp ota_outn ota_cmfb nbias ncas pcas pbias ota
xcmfb vdd 0 outp outn vcm cmfb phih phia phih_b phia_b pbias cmfb
xcaps vdd 0 xp xn outp outn inp inn refp refn vcm
+ s_reset s_reset_b s_t1vcm s_t1vcm_b s_t1x s_t1x_b s_b3vcm s_b3vcm_b s_b1vcm s_b1vcm_b
+ s_samp s_samp_b s_b3out s_b3out_b s_b1out s_b1out_b s_dp s_dp_b s_dn s_dn_b mdac_caps

* sub-ADC load, strobe held as in each phase
xladder 0 refp refn th_hi th_lo ladder
xcmphi vdd 0 outp outn th_hi th_lo strobe cmp_hi cmp_hi_b comparator
xcmplo vdd 0 outp outn th_lo th_hi strobe cmp_lo cmp_lo_b comparator
ccmp_hi cmp_hi 0 10f
ccmp_hi_b cmp_hi_b 0 10f
ccmp_lo cmp_lo 0 10f
ccmp_lo_b cmp_lo_b 0 10f
* with strobe high the latches need a decided state to start from, not the balanced one
.nodeset v(xcmphi.latchl)=0 v(xcmphi.latchr)=1.8 v(xcmplo.latchl)=0 v(xcmplo.latchr)=1.8

* differential injection (Tian), in antiphase on the two outputs
vdm_p outp ota_outp dc 0 ac {a_dmv}
vdm_n outn ota_outn dc 0 ac {a_dmv} 180
idm_p 0 outp dc 0 ac {a_dmi}
idm_n 0 outn dc 0 ac {a_dmi} 180

* common-mode injection (Tian)
vcm_inj ota_cmfb cmfb dc 0 ac {a_cmv}
icm_inj 0 ota_cmfb dc 0 ac {a_cmi}

* dc paths for the operating point only
* The summing nodes and the cmfb node hold charge alone, and the off switches leak more than a
* 1e12 ohm resistor would carry, so these are inductors. Each is a short at dc and at least 6e14 ohm
* at 100 Hz, the lowest frequency swept. ldccm takes cmfb to the level that the switched capacitors
* settle to, cmref + (output cm - vcm).
ldcxp xp outp 1e12
ldcxn xn outn 1e12
ldccm cmfb cmdc 1e12
bcmdc cmdc 0 v = (v(outp) + v(outn))/2 + v(xcmfb.cmref) - v(vcm)

* switch controls
vs_reset s_reset 0 {vdd*c_reset}
vs_reset_b s_reset_b 0 {vdd*(1-c_reset)}
vs_t1vcm s_t1vcm 0 {vdd*c_t1vcm}
vs_t1vcm_b s_t1vcm_b 0 {vdd*(1-c_t1vcm)}
vs_t1x s_t1x 0 {vdd*c_t1x}
vs_t1x_b s_t1x_b 0 {vdd*(1-c_t1x)}
vs_b3vcm s_b3vcm 0 {vdd*c_b3vcm}
vs_b3vcm_b s_b3vcm_b 0 {vdd*(1-c_b3vcm)}
vs_b1vcm s_b1vcm 0 {vdd*c_b1vcm}
vs_b1vcm_b s_b1vcm_b 0 {vdd*(1-c_b1vcm)}
vs_samp s_samp 0 {vdd*c_samp}
vs_samp_b s_samp_b 0 {vdd*(1-c_samp)}
vs_b3out s_b3out 0 {vdd*c_b3out}
vs_b3out_b s_b3out_b 0 {vdd*(1-c_b3out)}
vs_b1out s_b1out 0 {vdd*c_b1out}
vs_b1out_b s_b1out_b 0 {vdd*(1-c_b1out)}
vs_dp s_dp 0 {vdd*c_dp}
vs_dp_b s_dp_b 0 {vdd*(1-c_dp)}
vs_dn s_dn 0 {vdd*c_dn}
vs_dn_b s_dn_b 0 {vdd*(1-c_dn)}
vphih phih 0 {vdd*c_phih}
vphih_b phih_b 0 {vdd*(1-c_phih)}
vphia phia 0 {vdd*c_phia}
vphia_b phia_b 0 {vdd*(1-c_phia)}
vstrobe strobe 0 {vdd*(1-c_phih)}

.save v(outp) v(outn) v(ota_cmfb) vdm_p#branch vdm_n#branch vcm_inj#branch

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=10

foreach k 1 2 3 4
  foreach control c_reset c_t1vcm c_t1x c_b3vcm c_b1vcm c_samp c_b3out c_b1out c_dp c_dn c_phih c_phia
    alterparam $control = 0
  end

  * clock 0 H, unity-gain reset
  if $k = 1
    set config = reset
    alterparam c_reset = 1
    alterparam c_t1vcm = 1
    alterparam c_b3vcm = 1
    alterparam c_b1vcm = 1
    alterparam c_phih = 1
  end

  * clock 1 H, c1 and c3 both across the amplifier
  if $k = 2
    set config = hold1
    alterparam c_t1x = 1
    alterparam c_b3out = 1
    alterparam c_b1out = 1
    alterparam c_phih = 1
  end

  * clocks 2 to 14 H, c3 across and c1 sampling the output
  if $k = 3
    set config = hold
    alterparam c_t1vcm = 1
    alterparam c_b3out = 1
    alterparam c_b1out = 1
    alterparam c_phih = 1
  end

  * clocks 1 to 13 A, c3 feedback and c1 to vcm (d = 0, the slowest reference switch)
  if $k = 4
    set config = amp
    alterparam c_t1x = 1
    alterparam c_b3out = 1
    alterparam c_b1vcm = 1
    alterparam c_phia = 1
  end

  foreach injection dmv dmi cmv cmi
    alterparam a_dmv = 0
    alterparam a_dmi = 0
    alterparam a_cmv = 0
    alterparam a_cmi = 0
    alterparam a_$injection = 1
    reset
    ac dec 20 100 10g
    let dm_v_re = real((v(outp) - v(outn))/2)
    let dm_v_im = imag((v(outp) - v(outn))/2)
    let dm_i_re = real((i(vdm_p) - i(vdm_n))/2)
    let dm_i_im = imag((i(vdm_p) - i(vdm_n))/2)
    let cm_v_re = real(v(ota_cmfb))
    let cm_v_im = imag(v(ota_cmfb))
    let cm_i_re = real(i(vcm_inj))
    let cm_i_im = imag(i(vcm_inj))
    wrdata loopgain_{$config}_{$injection}.txt dm_v_re dm_v_im dm_i_re dm_i_im cm_v_re cm_v_im cm_i_re cm_i_im
  end
end
.endc

.end
