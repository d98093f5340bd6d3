.subckt ladder vss refp refn th_hi th_lo

* eight equal units of 10 kohm, 3:2:3, 10 uA from the references
* separate instances so the units vary apart and the head resistance cancels in the ratio
xr1 refp top1 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xr2 top1 top2 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xr3 top2 th_hi vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xr4 th_hi mid vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xr5 mid th_lo vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xr6 th_lo bot1 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xr7 bot1 bot2 vss sky130_fd_pr__res_high_po w=0.69 l=20.1
xr8 bot2 refn vss sky130_fd_pr__res_high_po w=0.69 l=20.1

* tap decoupling, 3 pF each
* the threshold pairs pull the taps down at each strobe while the ota holds the signal inputs,
* and with 1 pF the thresholds shrank by 7 mV. the kick has died out well before the next strobe.
xcdhi th_hi refn sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xcdlo th_lo refn sky130_fd_pr__cap_mim_m3_1 w=38 l=38

.ends
