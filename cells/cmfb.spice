.subckt cmfb vdd vss outp outn vcm cmfb phih phia phih_b phia_b pbias

* quiescent sink gate level, a two-unit replica of the sinks fed from a pbias copy
* The charge that cs moves every phase lands here, never on the core's nbias, so it can neither
* disturb the tail current nor start the reference core. The replica has the sinks' own 2.5 um
* fingers, because a narrower device has its own threshold (a half-width one sat 20 mV off).
xrefp cmref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=13.5 l=1.5 ad=3.91 as=3.91 pd=27.58 ps=27.58
xrefn cmref cmref vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* sense capacitors, 100 fF each against about 55 fF of sink gate on cmfb
xccp outp cmfb sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xccn outn cmfb sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9

* switched capacitors, equal to the sense ones, so half the error is removed each clock
xcsp sp ap sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcsn sn an sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9

* refresh in A
* small gates, since 100 fF settles within 10 ns even at ss where the switch is slowest near 0.9 V
xrvp_n sp phia vcm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrvp_p sp phia_b vcm vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xrvn_n sn phia vcm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrvn_p sn phia_b vcm vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xrbp ap phia cmref vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrbn an phia cmref vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* transfer in H, when the amplify phase is not being settled
xtop_n sp phih outp vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtop_p sp phih_b outp vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xton_n sn phih outn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xton_p sn phih_b outn vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xtcp ap phih cmfb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtcn an phih cmfb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends cmfb
