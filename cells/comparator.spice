.subckt comparator vdd vss inp inn thp thn strobe outp outn

* tail
* kept narrow so the common source falls slowly, which halves the kickback onto the ota output
* and still decides 1 mV in about 1 ns at ss
xtail tail strobe vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* signal and threshold pairs
* gm/ID 10 to 15 at L 0.5 over the 0.8 to 1.0 V inputs (make gmid), about 2.8 mV Vth sigma a device
* both pairs are equal, so with the input at the ladder's 0.9 V common mode the trip point is thp - thn.
* the pairs share one tail: in clock 1 at the lower transition of calibration the input sits near
* 0.874 V, and the trip point moves out by about 1.5 mV per mV, to -0.239 V at tt
xinp left inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinn right inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xthn left thn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xthp right thp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* regenerative latch
* L 0.3 halves the latch mismatch, which the short integration phase refers to the input almost in full
xnl latchl latchr left vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr latchr latchl right vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpl latchl latchr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr latchr latchl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset to vdd while strobe is low
* minimum width, the nodes are back at vdd within a few ns of the 100 ns reset
xrstl latchl strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrstr latchr strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrstdl left strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrstdr right strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* set-reset latch
* inverters isolate the latch nodes, because a nand latch loads them by an amount that depends
* on the held state and gave 12 mV of hysteresis toward the previous decision
* the smallest kit cells drive the 10 fF output load in well under 0.5 ns
xsetp latchl vss vss vdd vdd setp sky130_fd_sc_hd__inv_1
xsetn latchr vss vss vdd vdd setn sky130_fd_sc_hd__inv_1
xsrp setn outn vss vss vdd vdd outp sky130_fd_sc_hd__nor2_1
xsrn setp outp vss vss vdd vdd outn sky130_fd_sc_hd__nor2_1

.ends
