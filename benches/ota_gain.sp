OTA open-loop gain at mid swing and with each output 0.4 V from vcm

.param target=0

vdd vdd 0 {vdd}
.include $ROOT/benches/board.spice

xbias vdd 0 nbias ncas pcas pbias pramp bias
xota vdd 0 inp inn outp outn cmfb nbias ncas pcas pbias ota
xcmfb vdd 0 outp outn vcm cmfb phih phia phih_b phia_b pbias cmfb

* cmfb parked in hold, its dc level as in the loop-gain bench
vphih phih 0 {vdd}
vphih_b phih_b 0 0
vphia phia 0 0
vphia_b phia_b 0 {vdd}
ldccm cmfb cmdc 1e12
bcmdc cmdc 0 v = (v(outp) + v(outn))/2 + v(xcmfb.cmref) - v(vcm)

* servo for the operating point: the inductors close it at dc and open it for the ac sweep,
* where the capacitors hand the inputs to the test source
bservo_p servo_p 0 v = 0.9 - (v(outp) - v(outn) - {target}) / 2
bservo_n servo_n 0 v = 0.9 + (v(outp) - v(outn) - {target}) / 2
lservo_p servo_p inp 1e12
lservo_n servo_n inn 1e12
vtest_p test_p 0 dc 0 ac 0.5
vtest_n test_n 0 dc 0 ac 0.5 180
ctest_p test_p inp 1
ctest_n test_n inn 1

* the amplify-phase load, c3 and the comparators
cload_p outp 0 1p
cload_n outn 0 1p

.control
set num_threads=1
foreach level 0 0.8 -0.8
  alterparam target = $level
  reset
  op
  let vod_dc = v(outp) - v(outn)
  print vod_dc
  ac dec 5 1 100
  let gain_db = db(vecmax(abs(v(outp) - v(outn))))
  print gain_db
  if $level = 0
    set mid = "$&gain_db"
  end
  if $level = 0.8
    set swing_p = "$&gain_db"
  end
  if $level = -0.8
    set swing_n = "$&gain_db"
  end
end
let swing = min($swing_p, $swing_n)
echo gain_mid_db = $mid
echo gain_swing_db = $&swing
.endc
.end
