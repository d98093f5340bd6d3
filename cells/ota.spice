.subckt ota vdd vss inp inn outp outn cmfb nbias ncas pcas pbias

* tail, 8 units of the nbias diode for 40 uA
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* input pair, gm/ID 17 at L 0.5 (make gmid): 1.7 uA/um
xinp foldn inp tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xinn foldp inn tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* fold sources, 7 units of the pbias diode, gm/ID 13 at L 1 (make gmid): 0.5 uA/um
* they carry 31 uA at their 0.22 V drop, against 35 uA at the diode's drop
xsrcp foldp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=63 l=1 ad=18.27 as=18.27 pd=126.58 ps=126.58
xsrcn foldn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=63 l=1 ad=18.27 as=18.27 pd=126.58 ps=126.58

* pmos cascodes, gm/ID 15 at L 0.5 (make gmid): 0.55 uA/um
* L 0.5 keeps the fold pole near 300 MHz, about four times the fastest loop crossover (clock 1 hold)
xpcp outp pcas foldp vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpcn outn pcas foldn vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* nmos cascodes, gm/ID 17 at L 1 (make gmid): 0.8 uA/um
xncp outp ncas sinkp vss sky130_fd_pr__nfet_01v8 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
xncn outn ncas sinkn vss sky130_fd_pr__nfet_01v8 w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58

* sinks under common-mode control, 2 units of the nbias diode, 11 uA at cmfb near nbias
xsinkp sinkp cmfb vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsinkn sinkn cmfb vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends ota
