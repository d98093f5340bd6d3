Design failures
===============

Each design failure met while building Davric, with its cause and fix. A
figure that is still missed lists each attempt at it.

Controller
----------

Cell count over the plan
   Synthesis of the controller gives 3,663 generic cells (3,684
   sky130_fd_sc_hd cells, 405 of them flip-flops) against the plan's
   2,000. The 18 by 18 multiplier alone takes about 1,500 cells and the
   S(k) registers with their merge logic about 850. Not fixed yet. The
   plan's figure is a size estimate, not a row, and the flow that places
   the controller is not built.

Power of beta at 16 fraction bits
   Holding (2 beta)^(k-1) in 16 fraction bits left a worst truncation error
   of 1.002 times 2^-16 in the corrected sum, just over the dout_fine
   resolution. The power is now held in 17 fraction bits and halved once at
   k = 9 so that it stays below 2, which gives 0.23 times 2^-16.

Clamp in a combinational block
   Icarus refused the constant part-selects of the code clamp inside
   ``always_comb`` ("sorry: constant selects in always_*"). The clamp is a
   continuous assignment now.

Amplifier
---------

OTA gain short at first sizing
   PMOS cascodes at L 0.25 and fold sources at L 0.5 gave 63.6 dB. The
   fold sources are now L 1 at a 0.22 V drop, the PMOS cascodes L 0.5
   (a longer one lowers the fold pole), the NMOS cascodes and sinks L 1,
   and the branch current is about half the input device current.

OTA gain at full swing, slow corner and hot
   At ss and 1.7 V the gain at 0.4 V from vcm on each output falls with
   temperature: 69.3 dB at 27 C, 66.1 dB at 50 C and 62.2 dB at 70 C,
   against the 67 dB of the plan's budget (not a row of the
   specification). The pcas level comes from a diode in strong inversion
   that does not track the cascode in moderate inversion, so the fold
   source drop grows from 0.22 to 0.27 V and leaves the PMOS cascode
   0.13 V at a 1.3 V output. Shorter diodes gave 66 dB at 70 C but cost
   1 to 2 dB elsewhere and were not taken. Open: a cascode bias that
   tracks temperature.

Switches dead near vcm at the slow corner
   A transmission gate of 2 and 4 um was 45 kohm at 0.9 V at ss, 1.7 V,
   0 C, because both devices sit near threshold there. The switches inside
   the loops are 20 and 40 um now, about 4 kohm at that corner (2 ns
   against 0.5 pF), which still leaves settling and phase margin with wide
   room.

Loop-gain operating point
   With 1e12 ohm resistors as the DC paths of the summing nodes and the
   CMFB node, the outputs railed at 1.74 V and the amplify loop gain read
   0.7, because the off switches leak more than such a resistor carries.
   The bench uses 1e12 H inductors instead, a short at DC and at least
   6e14 ohm at the lowest frequency swept.

Bias core started with its start-up device held off
   The CMFB capacitors, charged from the board's vcm before the supply
   rose, dumped their charge into nbias when phia first closed, and that
   started the core on its own. The CMFB now steers to its own copy of the
   nbias diode, fed from pbias, so its switching charge never reaches the
   core.

Output common mode low
   The fold sources deliver 31.6 uA at their low drop against 35 uA
   nominal, which left the output common mode 24 mV low. The sinks were
   cut to two units. A half-width copy of the reference diode in the CMFB
   left another 20 mV, from its different threshold; the copy is full
   size now.

Start-up bench never settled
   With trapezoidal integration the probe currents rang by 6 %, so the
   1 % band was never met (100.1 us). The start-up bench integrates with
   Gear's method.

Clock generator and benches
---------------------------

Delay chains too costly to simulate
   The first clkgen made its delays from chains of seven to eleven
   clkdlybuf4s50 cells: 110 kit cells, 604 of the converter's 808
   transistors, and 205 s of ngspice for 2 us of the converter. The delays
   are now RC sections of high-resistance poly and MIM capacitor, each
   squared up by one inverter, and the mode and switch logic lost its
   cross-coupled keepers: 53 cells and 288 transistors. The non-overlap is
   2.16 ns at ff and 4.59 ns at ss (clkgen bench on commit 66f446b).

DAC select glitch at the end of the amplify phase
   The controller's DAC select followed its forcing registers, which
   change at the rising edge of ``clk``, while ``phia_dac`` stays high
   for about 2.7 ns after that edge. After a forced decision, C1's bottom
   plate would have moved to the comparator's own choice of reference
   just before its top plate left the summing node, and the forced
   residues that calibration measures would have carried that charge.
   The select now takes copies of the forcing made at the falling edge of
   ``clk``, when ``phia_dac`` is low.

DAC phase early at ff
   With a 38 kohm section ``phia_dac`` rose 4.41 ns after ``phih`` fell
   at ff, under the 5 ns of the timing plan. The section is 52 kohm now:
   5.15 ns at ff, 9.70 ns at ss (clkgen bench on commit 66f446b).

Two d_cosim instances in one deck
   ngspice 45 crashed (segmentation fault) with two d_cosim instances in
   one deck, Verilator with Verilator and Verilator with Icarus alike; with
   irreversible=0 it ran but neither model advanced. The bench's sequencer,
   which counts conversions and ramp resets and sets the input level and
   the forced pairs, is built from XSPICE digital primitives instead of a
   second SystemVerilog model.

Calibrated weight 0.36 % low
   The first converter run at tt calibrated to beta = 0.49823, while the
   codes of its DC levels fitted best near 0.5004, and the code error
   reached -1.19 LSB near a transition of d(2). The DAC switches opened one
   gate delay before ``t1`` left ``x``, so for a moment C1's bottom plate
   floated with its top plate still in the loop, and the DAC switch's
   charge moved the output. That charge depends on the decision (a 24 um
   pmos on one side, an 8 um nmos on the other), and in clock 1 the
   ``first`` latch held ``t1`` on ``x`` half a nanosecond longer, so the
   first decision's step, which calibration measures, differed from the
   back end's. ``s_t1x`` now falls with the early phase, 1.6 ns (ff) to 3.6
   ns (ss) before the DAC opens (clkgen bench on commit 66f446b). In the
   sign-off run of 2026-12-20 on commit 994a75c the converter calibrated to
   0.50048 at tt and its worst code error was -0.083 LSB.

Comparator thresholds moved in clock 1
   The first fix for the calibrated weight let ``t1`` leave ``x`` at the
   fall of ``phih`` in clock 1 and rejoin it in the amplify phase. Its
   charge, with that of ``b1`` leaving the output, dipped the output
   common mode by 60 mV just as the strobe rose, and the threshold pairs
   read the first decision's thresholds as about +-0.26 V instead of
   +-0.2 V. The lower search then never saw a decision of -1 at the
   ramp's start (0.64 V) and calibration ran on past 300 us. ``t1`` now
   stays on ``x`` in clock 1 from the rise of ``phih`` until ``clk``
   rises, and still leaves it before the DAC opens.

First decision's thresholds wide at ss
   In the sign-off run of 2026-12-20 on commit 994a75c calibration finished
   at tt and ff but not at ss. A run of the same deck to 80 us at ss showed
   why: the lower search's first conversion held -0.244 V and the
   comparators still gave 0, so the search never saw the decision on its
   own side of the transition and waited for a flip that had already
   passed. In clock 1 ``b1`` left the output at the fall of ``phih`` while
   ``t1`` was still on ``x``, which stepped the output common mode down by
   35 mV just as the strobe rose, and the threshold pairs moved with it.
   ``b1`` now stays on the output through the non-overlap and leaves it as
   ``phia`` rises, 5.2 ns after the strobe at ss (clkgen bench on commit
   66f446b). The same 80 us run at ss with that clkgen saw -1 at -0.244 V
   and the flip at -0.212 V, and the forced conversions began. In the
   sign-off run of 2026-12-20 on commit 0ec294e calibration finished at
   every corner (beta 0.50031 at ss), the worst code error at ss was -0.038
   LSB and the transition DNL -0.047 LSB.
