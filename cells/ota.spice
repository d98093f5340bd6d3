.subckt ota vdd vss inp inn outp outn cmfb nbias ncas pcas pbias

* Every mirror and stack is drawn in fingers, and nf gives the drawn finger width, because the
* kit's models are binned on it: a single 81 um source is not six 13.5 um ones, and the amplifier
* sized on whole-width devices lost 5 dB once drawn.

* tail, 9 units of the nbias diode, 38 uA at its 0.2 V drop against 45 uA at the diode's
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=22.5 l=1 nf=9 ad=6.53 as=6.53 pd=45.58 ps=45.58

* input pair, gm/ID 18 at L 0.5 (make gmid): 1.6 uA/um, four fingers each in the common-centroid quad
xinp foldn inp tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xinn foldp inn tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58

* fold sources, 6 units of the pbias diode, gm/ID 13 at L 1.5 (make gmid): 0.34 uA/um
* L 1.5 keeps the fold node's resistance up at the 0.2 to 0.25 V drop that the swing leaves them;
* L 2 gave 0.3 dB more gain at swing and cost 3.5 degrees of margin in clock 1 hold
xsrcp foldp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=81 l=1.5 nf=6 ad=23.49 as=23.49 pd=162.58 ps=162.58
xsrcn foldn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=81 l=1.5 nf=6 ad=23.49 as=23.49 pd=162.58 ps=162.58

* pmos cascodes, gm/ID 16 at L 0.5 (make gmid): 0.42 uA/um, the 8 uA that the fold leaves over
* L 0.5 keeps the fold pole well above the fastest loop crossover (clock 1 hold)
xpcp outp pcas foldp vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpcn outn pcas foldn vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* nmos cascodes, gm/ID 18 at L 1 (make gmid): 0.6 uA/um
xncp outp ncas sinkp vss sky130_fd_pr__nfet_01v8 w=14 l=1 nf=4 ad=4.06 as=4.06 pd=28.58 ps=28.58
xncn outn ncas sinkn vss sky130_fd_pr__nfet_01v8 w=14 l=1 nf=4 ad=4.06 as=4.06 pd=28.58 ps=28.58

* sinks under common-mode control, 4 units of the nbias diode carrying 8 uA at 0.8 uA/um
* the cmfb reference runs two units at 1 uA/um, which makes up for the sinks' lower drain
* voltage and puts the output common mode within 7 mV of vcm
xsinkp sinkp cmfb vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsinkn sinkn cmfb vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends ota
