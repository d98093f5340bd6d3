.subckt input_switch vdd vss vin valt vout sample cal

* enables
* the smallest kit cells, they only drive gates inside this cell
xinvs sample vss vss vdd vdd sample_b sky130_fd_sc_hd__inv_1
xinvc cal vss vss vdd vdd cal_b sky130_fd_sc_hd__inv_1
xnoron sample_b cal vss vss vdd vdd on sky130_fd_sc_hd__nor2_1
xnoralt sample_b cal_b vss vss vdd vdd alt sky130_fd_sc_hd__nor2_1
xinvon on vss vss vdd vdd on_b sky130_fd_sc_hd__inv_1
xinvalt alt vss vss vdd vdd alt_b sky130_fd_sc_hd__inv_1

* main switch
* 10 um keeps the on-resistance near 100 ohm at every corner, a third of the 300 ohm allowed
xmain vout gate vin vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* bootstrap capacitor
* 0.5 pF against about 35 fF on the gate side gives 93 % of vdd across the switch
xcboot top bottom sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* precharge to vdd while off
* the pmos bodies sit on the top plate, which is the highest node in both phases
* xbotlow is 4 um to hold the bottom plate near ground when the turn-off edge kicks it
xchg top gate vdd top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbotlow bottom on_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* on: top plate to gate, bottom plate to vin
* ctl follows the bottom plate, through xctlg once the gate is up, so xtop never sees more than vdd
* the ctl devices only move the gate of xtop and are minimum width
xtop gate ctl top top sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbotin bottom gate vin vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xctldn ctl on bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xctlg ctl gate bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xctlup ctl on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* off: gate to the bottom plate, which xbotlow takes to ground
* xgoffc, its gate at vdd, keeps off_mid below vdd while the gate rides at vin plus the bootstrap
* voltage, so xgoff holds at most vdd and xgoffc vin plus about a threshold (1.83 V at ss, 1.7 V, 0 C)
* 3 um each keeps the gate's fall within 0.06 ns of a lone 2 um device
xgoffc gate vdd off_mid vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgoff off_mid on_b bottom vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* calibration path
* the gate is weak near 0.9 V (8 kohm at ss), where the bottom plates already sit at vcm,
* and up to 1.7 kohm at the ramp levels near the transitions (0.7 and 1.1 V, input_switch bench)
xaltn vout alt valt vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xaltp vout alt_b valt vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

.ends
