.subckt ramp vdd vss pramp vramp0 ramp_reset ramp_hold ramp

* control complements
* the smallest kit inverter, each drives one switch gate
xinvreset ramp_reset vss vss vdd vdd reset_b sky130_fd_sc_hd__inv_1
xinvhold ramp_hold vss vss vdd vdd hold_b sky130_fd_sc_hd__inv_1

* current source
* the same W and L as the diode that makes pramp, so it mirrors 150 nA 1:1
xsource source pramp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode
* weak inversion at 150 nA (gm/ID about 20 at L 0.5, make gmid), so it needs little headroom
xcascode steer pcas source vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode bias from a mirrored 150 nA
* the mirror devices copy the source, 1:1
* the diode is 150 times weaker than the cascode, which leaves 0.23 to 0.30 V across the source
xbiassource biasn pramp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbiasdiode biasn biasn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbiassink pcas biasn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcasdiode pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* steering to the ramp or to ground
* small switches, so the hold edges move the 20 pF ramp by tens of uV only
xtoramp ramp ramp_hold steer vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtodump vss hold_b steer vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset to vramp0
* sized to settle 20 pF through the 1 kohm source to 1 mV within about 0.3 us at ss
xresetn ramp ramp_reset vramp0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xresetp ramp reset_b vramp0 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ramp capacitor, 20 pF
xcramp ramp vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=4

.ends
