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
   S(k) registers with their merge logic about 850. The plan's figure is a
   size estimate, not a row. The flow (flow/run.py, 2026-12-22) places
   3,901 cells with 469 flip-flops and 17 clock gates, against 4,625
   cells before clock gating.

Controller power
   The first routed controller drew 0.253 mW at tt (flow.power_mw, with the
   activity of the logic bench's normal conversions on the routed netlist)
   against the 0.1 mW of its row: 0.098 mW in the 469 flip-flops and 0.100
   mW in the clock tree, which data activity does not change. Each attempt
   was one run of flow/run.py (2026-12-22):

   .. list-table::
      :header-rows: 1

      * - Flow setting
        - Power
        - Slack, slow
        - Slack, fast
      * - stock flow
        - 0.253 mW
        - +0.102 ns
        - +0.228 ns
      * - clock gating at synthesis (Yosys clockgate onto dlclkp_1, groups of four flip-flops or more)
        - 0.118 mW
        - -1.155 ns
        - +0.190 ns
      * - clkbuf_2 to clkbuf_8 in the clock tree, no gating
        - 0.251 mW
        - +0.118 ns
        - +0.222 ns
      * - gating, clock tree without insertion delay
        - 0.104 mW
        - +0.280 ns
        - +0.179 ns
      * - the same with clkbuf_2 to clkbuf_8
        - 0.097 mW
        - +0.470 ns
        - +0.154 ns
      * - the same, groups of eight flip-flops or more
        - 0.100 mW
        - +0.444 ns
        - +0.144 ns
      * - gating, no insertion delay, clkbuf_1 to clkbuf_4
        - 0.093 mW
        - +0.332 ns
        - +0.160 ns

   With gating alone the clock tree balanced the gated branches by putting
   about 1.3 ns of buffers ahead of every ungated register, which broke the
   4 ns window of the DAC select. The last setting is kept: 423 of the 469
   flip-flops sit behind 17 gates, and the clock skew of about 1.45 ns is
   covered by hold repair. Its combinational logic, 0.054 mW, is now the
   largest part. The logic bench's cases on the routed netlist gave no
   failure in any run.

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
   At ss and 1.7 V the gain at 0.4 V from vcm on each output fell with
   temperature to 62.2 dB at 70 C, against the 67 dB that keeps the
   residue gain compression under 0.05 %. The ota_gain bench, added for
   this, read 61.2 dB there on the first circuit. The PMOS side has
   0.4 V for a fold source and a cascode at a 1.3 V output, both near
   0.11 to 0.15 V of saturation voltage when hot. Each attempt below is an
   ``ota_gain`` and ``loopgain`` run on the schematic (``signoff sim
   --schematic``, 2026-12-20, working tree before commit of this fix):

   1. Cascode levels from diode replicas of the cascodes lifted by the
      core current through res_high_po (2.4 I R_deg), fold sources still
      L 1: 64.9 dB at swing and 70 C, and the mid-swing gain fell from
      75 to 70 dB, because the smaller drop raised the fold sources'
      output conductance 2.4 times.
   2. Fold sources at L 2 in seven units: 63.8 dB. The longer sources
      delivered the diode's full 35 uA, which left 15 uA in the cascodes
      and took away their headroom.
   3. Fold sources at L 2 in six units: 70.9 dB at swing, but the clock 1
      hold margin at ss and 0 C fell from 71 to 62 degrees.
   4. Fold sources at L 1.5 in six units, the pbias mirror family at
      L 1.5, 3.4 I R_deg for the PMOS cascode level: 70.9 dB at swing and
      65.7 degrees. This is the sizing kept, with the changes in the two
      entries below.

   On the drawn OTA the ota_gain rows read 67.7 dB at swing (ss, 70 C)
   and at least 73.8 dB at mid swing. At the crossing of ff, 1.7 V and
   70 C the gain at swing is 64.9 dB (Crossed corners), listed in
   signoff/pending: the fast corner's larger current raises both
   saturation voltages by 15 to 20 mV at the lowest supply.

Amplifier sized on whole-width devices
   The OTA was first sized with each device as one wide instance, while
   the drawing builds every mirror from fingers of its reference diode's
   width. The kit's models are binned on the finger width, so a 20 um tail
   is not eight 2.5 um fingers, and the drawn OTA lost 5 dB of loop gain
   against its schematic (loopgain bench, extracted against schematic,
   2026-12-20). The schematic now gives every drawn device its finger
   count (nf), the tail has nine units so that the input pair keeps 19 uA
   at the tail's 0.2 V drop, and the sinks have four units with a
   two-unit CMFB reference, which puts the output common mode within
   7 mV of vcm at every corner.

Phase margin set by the hold-loop switches
   In clock 1 hold the feedback factor is near 0.9, and at ss, 1.7 V and
   0 C the 20/40 um switches in that loop (t1x, b3out, b1out) are about
   4 kohm against 0.5 pF, a pole near the loop's crossover. With the
   OTA of attempt 4 above the margin there was 63 degrees. The three
   switches are 30/60 um now: 72 degrees on the schematic and 74.5 on
   the extracted MDAC (loopgain bench, 2026-12-20), at 0.9 to 1.1 ns more
   closed-loop time constant in amplify.

Cascode length fault no longer reaches pm_diff
   The planted fault drew the PMOS cascodes at L 2 to pull the fold pole
   down and fail pm_diff. On the drawn MDAC the margin is set by the
   hold-loop switches, not the fold pole: with the cascodes at L 2 and
   at L 5 in schematic and drawing the lowest pm_diff was 67.1 and 65.6
   degrees, and a b3out switch of 5/8 um left 64.4 degrees on the
   schematic (loopgain bench on patched copies, 2026-12-20). The OTA
   fault is now the cascodes drawn at L 0.15, which the ota_gain swing
   row catches at every corner (46.9 to 58.0 dB on the patched copy).

Back-end step smaller at d = -1 on the extracted MDAC
   At the crossed corners (``make crossings``, 2026-12-20) the mdac_gain
   bench read the back end's compression at -0.8 V as -0.60 to -0.87 % on
   the extracted MDAC, against -0.03 to -0.13 % on the schematic. The
   point at -0.8 V is the one conversion with d = -1, so the figure holds
   the step at d = -1 as well as the swing. The whole converter on the
   extracted MDAC at tt (commit d40b669 with KLU, 2026-12-21) showed what
   it costs: beta 0.50315, worst code error 0.81 LSB, and transition DNL
   of +0.41 LSB at every lower transition of d(2) and -0.41 LSB at every
   upper one, against 1 and 0.5 LSB.

   Cause, found with the mdac_gain deck at tt, one run each (2026-12-21):
   the extracted mdac_caps alone gave -0.73 %, the extracted OTA or CMFB
   alone -0.17 % and -0.18 %. The schematic's devices with the extracted
   wiring capacitors gave -0.74 %, so the wiring does it, and of its
   groups only the 40 capacitors between the top plates of C1 and the
   switch controls did (-0.82 %). Among them s_b1vcm_b, the control of b1's
   switch to vcm, put 0.75 fF on t1p and 0.65 fF on xp and 0.03 fF on each
   of t1n and xn. That control falls at the rise of ``phia_dac`` only when
   d = 0, while t1 is on x, so one side's summing node took about 2.5 fC
   more at d = 0 than at d = +-1, which is a step larger on one side of
   zero than on the other. The feeds of t1p and xp come down from the array
   beside the left edge of that pmos switch.

   Fix: the b1 switch to vcm stands one place further in, behind b1's
   input switch, and now puts 0.16 and 0.14 fF on t1p and xp. The
   compression at -0.8 V reads -0.24 %. s_samp_b now stands beside the
   feeds (0.94 and 0.82 fF); it moves only while t1 and x float after the
   sample, the same at every decision, so clock 1's offset went from -4.1
   to -10.2 mV, which the 1.5-bit redundancy and the offset removal
   absorb. signoff run signoff/mdac.toml on the new drawing: SIGNOFF PASS,
   settling 0.179 LSB at ss (2026-12-21). Tried first without effect: a
   2 um met3 pitch between the DAC select drops and the quiet feeds (0.65
   and 0.57 fF), and a vdd met2 shield under each feed across the pmos row
   (0.75 and 0.65 fF).

Residue step when t1 opens
   In the mdac_gain deck at tt on the schematic (2026-12-20) the residue
   stepped by about -0.28 mV at a 0.2 V output at the end of amplify, as
   t1 left x and its charge reached the summing node. The step depends on
   the signal, so calibration takes out only its linear part. Open.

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

Input switch
------------

Gate-off device over its oxide rating
   While the switch conducted, xgoff held its gate on on_b at ground and
   its drain on the bootstrapped gate node at vin plus the bootstrap
   voltage: 3.09 V with 1.3 V in at ss, 1.9 V and 0 C, against the 1.95 V
   rating of the kit's 1.8 V devices (input_switch bench on the schematic
   under signoff sim, 2026-12-23). Its sizing note weighed drain to source alone, and the
   bench measured only the on-resistance. The bench now takes the largest
   voltage that any two terminals of each device hold for 2 ns
   (input_switch_held_voltage row), and the cascode xgoffc, its gate at
   vdd, sits between the gate node and xgoff. At the same corner the worst
   device then held 1.90 V, the supply itself, with xgoffc at 1.82 V.
   At ss, 1.7 V and 0 C xgoffc held 1.83 V, and the on-resistance rose
   from 102.5 ohm (sign-off run of commit 56b333d) to 104.8 ohm with the
   larger capacitance of the gate node. The same deck run by hand at fs,
   1.9 V and 0 C gave 1.90 V, with xgoffc at 1.81 V.

Layout
------

Input pair dummies seen by LVS
   The first drawing of the OTA gave the common-centroid pair's end
   dummies their own gate, so LVS found devices that the schematic does
   not hold. The dummies now have gate, source and drain on the tail, so
   they are off and LVS drops them as it does any such device.

Summing-node wiring
   The first placement of mdac_caps ran the top plates of C1 and C3 to the
   OTA inputs around the switch rows, and the extraction put 122.8 fF of
   wiring on xp. Shorter top-plate straps with the summing-node switches
   next to the array brought it to 96.7 fF, which the feedback factor and
   the settling row on the extracted MDAC include.

Nitride short of the poly contacts
   The npc over a row's gate heads reached only 0.02 um past the poly of
   the outer heads. A contact in a head 0.27 um wide then had 0.07 um of
   npc beside it, under the 0.1 um of the kit's rule licon.15, in six
   places in cmfb and eight in mdac_caps (drawing of commit 47c650d, read
   by the kit's KLayout deck with its front-end rules on). The sign-off's
   drc check passed that drawing. The npc is now drawn from the contacts
   out, and tests/test_layout.py measures its enclosure of every poly
   contact in the three cells.

Long benches on the raw extraction
   Magic extracts each finger of a drawn device as its own transistor (the
   OTA's 12 devices became 55, mdac_caps' 48 became 168), and a 20 us
   piece of the converter took 1,218 s against about 810 s on the
   schematic. layout/merge.py joins the parallel fingers of each device
   into one instance, and the same piece took 774 s. The first merge gave
   the instance the fingers' whole width with nf, and the kit's corner
   threshold term, computed from the whole width of an instance, moved
   the OTA: 0.6 dB more gain at swing and a settling error of 0.337 LSB at
   ss and 0 C, over the 0.25 LSB row, against 0.169 LSB on the raw
   extraction (settling bench, 2026-12-21). The merge now keeps one
   finger's width with a multiplier m and the fingers' mean junctions:
   0.1691 LSB and 67.73 dB at swing (ss, 70 C), against 0.1689 LSB and
   67.7 dB on the raw extraction. signoff/mdac.toml judges the raw
   extraction and signoff/davric.toml the merged one.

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

Lower search stuck at a mismatch seed
   The transitions bench with mismatch on at tt (``make mismatch``, the
   drawing of commit 91e8318, started on 2026-12-21) ended seed 1 with
   cal_fail low and a worst transition DNL of -0.109 LSB. Seed 2 had not
   left calibration at 216 us, where seed 1 had ended at 185 us, and was
   stopped there to leave the machine to ``.ci/run``. Seed 2's deck was run
   again to 13 us with the MDAC output, the thresholds and the comparators
   saved. The bench started the ramp at 0.64 V, and in clock 1 of the first
   search conversion the output held -0.247 V, 47 mV past the lower
   threshold of -0.200 V, yet the lower comparator gave 0. The search never
   saw d(1) = -1 before the flip, so by the controller's RTL it would run
   on until its 255-conversion limit sets cal_fail. In the later clocks of
   the same conversions that comparator tripped between -0.205 and -0.213
   V. A second run to 22 us with the ramp started at 0.60 V, the product's
   level, saw -1 at -0.284 V and the flip at -0.238 V, so in clock 1 this
   seed's lower comparator trips between -0.284 and -0.247 V.

   The cause is the common mode that the comparators see in clock 1. The
   signal and threshold pairs share one tail, so a common-mode difference
   between them shifts the tail current from one pair to the other and
   scales the trip point. The comparator_offset deck (schematic) at tt
   with no mismatch, its input common mode moved from 0.9 V and the thresholds
   left on the ladder (2026-12-22), trips at +-0.246 V for 0.860 V,
   +-0.239 V for 0.874 V, +-0.163 V for 0.926 V and +-0.154 V for 0.940 V,
   about 1.5 mV of trip point for each mV of common mode. In calibration
   the negative input sits at vcm while the ramp drives the positive one,
   so at the lower transition the sampled common mode is about 0.77 V, and
   in clock 1 hold the output common mode was 0.874 V in seed 2's run, with
   a further 15 mV dip while the latch decided. At that common mode the
   lower threshold of clock 1 lies at -0.239 to -0.246 V even without
   mismatch in the comparator, and the 0.64 V start (-0.247 V held) left
   only 1 to 8 mV. At the upper transition the effect is small: a run of
   the transitions deck at tt on the extracted MDAC with the ramp held at
   1.04 V (10 us, 2026-12-22) had the output common mode at 0.903 V in
   clock 1, and the first search conversions held +0.128 V and +0.147 V
   with d(1) = 0.

   The benches now start the lower search at 0.60 V, as the product does,
   where seed 2's run held -0.284 V in clock 1, 38 to 45 mV past the
   threshold that clock 1 has without mismatch. ``make mismatch`` with that
   start (2026-12-22) calibrated both seeds, ending at 137.9 us: seed 1
   with beta 0.50309 and a worst transition DNL of -0.141 LSB, seed 2 with
   0.50301 and -0.078 LSB. The circuit is unchanged: the comparator's
   common-mode sensitivity and the 26 mV low output common mode of clock 1
   at the lower transition remain, and how much of that margin mismatch
   takes is known from two seeds only. Separate tails for the two pairs
   were tried in the same comparator deck: the trip point at 0.874 V moved
   23 mV out instead of 39 mV, and at 0.9 V it sat 2.5 mV inside the
   threshold. That only narrows the shift, and the comparator keeps its
   shared tail.

Mode latches and the solver's timestep control
   The converter and transitions decks were tried with ``option xtrtol=7``,
   which stops ngspice from cutting trtol to 1 for the whole circuit
   because of the XSPICE devices. On the first 30 us at tt it ran 2.1 times
   faster, but in a whole transitions run at tt the calibrated beta moved
   from 0.50048 to 0.50085 and the worst transition DNL from -0.031 to
   -0.156 LSB, and the converter run at tt did not finish calibrating in
   120 min. With the looser control the clkgen mode latches flipped as
   ``phia`` rose. Both decks keep the default.

First conversion lost in the mdac_gain deck
   At reltol 1e-3 the mdac_gain deck's first conversion held 0.389 V after
   clock 1 for a 0.4 V input, about half the residue, so the post script
   found it 843 mV off the residue line (tt, schematic, 2026-12-21). At
   3e-4 and 1e-4 every conversion lay on the line, and the deck ran at
   3e-4 to save time. In the sign-off run of commit 9dc4807 (2026-12-21)
   sample 6 at ff held x = 0.1 V at 0.18980 V after clock 1, 6.2 mV
   under the line, and the post script refused the run. The same deck at
   1e-4 gave 0.19603 V and every other point within 0.4 mV of the run at
   3e-4, so the deck runs at 1e-4 again.

Mode latches midway at the operating point
   The first converter run with clkgen's mode latches written out as
   transmission-gate latches (commit e6119bf, ss, 2026-12-22) calibrated,
   but beta came out 0.50315 against 0.50331, and the lower search flipped on
   its second conversion where the earlier circuit flipped on its third. The
   converter benches started with ``clk`` low, so ``phia`` was high and the
   latches were closed at the operating point, where all four settled at
   0.76 V. The switches they drive then drew 134 uA from the vcm pin, which
   left that pin 13 mV low, and its 100 nF behind 100 ohm took tens of
   microseconds to recover. The output common mode in clock 1 of the first
   search conversions sat 6 to 9 mV low and the held differential 4 to 8 mV
   off, decaying by about half a conversion. The kit's dlxtn_1 had found a
   different operating point. The converter benches now start ``clk`` high,
   as the mdac_gain and settling benches already did, so the latches are
   open at the operating point: the vcm pin draws under 1 uA there, and a run
   to 17 us at ss held the first search conversions at -0.2802 V with a
   common mode of 0.8917 V, against -0.2811 V and 0.8925 V before the change
   of clkgen.

Non-overlap measured at one edge
   The clkgen bench took the non-overlap as the smaller of two differences,
   but counted the rise of ``phih`` one clock late, so only the gap at the
   falling edge of ``clk`` was measured. Both gaps are now taken, one at each
   edge of ``clk``, and the smaller is 2.11 ns at ff (clkgen bench on commit
   e6119bf).

Model and its benches
---------------------

Model fault that stopped its own bench
   The first circuit slip aimed at the model left one unit of C1 out on
   each side (C1/C3 = 3/4, G about 1.75, beta outside the calibration
   bracket). In four of ten samples at tt the mdac_gain deck then had no
   residue beyond +0.6 V, its post script stopped with "no point near
   +0.8 V", and a bench that stops gives no figure, which signoff does not
   count as a catch (a dummy configuration with a command that exits 1 on a
   patched file, 2026-12-22). One unit of C3 left out on each side (C1/C3 =
   4/3) keeps every mdac_gain point on its line: G is 2.303 at tt, 2.305 at
   ss and 2.297 at ff, beta 0.434 lies below the bracket, the model's
   calibration sets cal_fail, and its INL is 37.4 LSB at ss
   (tests/faults/caps_c3_unit_left_out.patch, aimed at the inl row).

Lower search margin
   The pytest cases that calibrate the model at every corner with 3 sigma
   comparator offsets fail from the product's 0.6 V ramp start when the
   lower comparator sits 3 sigma outward at the specification's 15 mV
   sigma. Clock 1's lower threshold during calibration is then about
   -0.291 V, and the first search sample, after the charge that it takes,
   is -0.286 V, so the search never sees d(1) = -1 and gives up after 256
   conversions. From 0.59 V every case calibrates, with forced residues
   under 0.585 V and beta within 2.7e-5 of 1/G. At the lower comparator's
   measured sigma (5.26 to 5.54 mV, comparator_offset_lo) 3 sigma is
   16.6 mV and the 0.6 V start calibrates. Not fixed: the specification
   puts the ramp's range at 0.6 to 1.2 V. The six failing cases stay in
   tests/test_model.py as strict expected failures and the case is listed
   in signoff/pending.

Clock 1 common mode in the model's thresholds
   The model bench takes clock 1's output common mode during calibration
   from the mdac_gain deck cut to two conversions, with the input sampled
   as in calibration (vinn at vcm). It reads about 0.887 V at the lower
   transition at tt, against 0.874 V in the converter runs, so its lower
   threshold during calibration is about -0.218 V where the converter's
   record gives about -0.239 to -0.246 V. The deck drives vinp from a stiff
   source behind 100 ohm, while the converter samples the 20 pF ramp
   behind 1 kohm, and it reads the output before the latch's dip of about
   15 mV. Not fixed yet. The threshold enters only the search, not the
   forced pairs that set beta.

One DAC step for both signs in the model
   The mdac_gain deck measures each stage's DAC step between d = +1 and
   d = 0 only, and the model uses that step for d = -1 too. On the
   extracted MDAC the back-end step is smaller at d = -1 ("Back-end step
   smaller at d = -1 on the extracted MDAC", above),
   and the transistors' transition DNL alternates in sign between the
   lower and upper transitions of d(2) (+0.094 and -0.05 to -0.09 LSB at
   ff) where the model's does not. The gap stays within the 0.25 LSB of
   model_agreement: 0.125 LSB at worst at ff in the transitions command
   bench (2026-12-22, before the controller delays of the flow).

Model's search from the benches' upper start
   In the sign-off run of commit 5beef08 (2026-12-22) the transitions
   bench stopped at tt and ss, because the model, given the bench's own
   stimulus, never calibrated: its clock 1 upper threshold during
   calibration came out at 185 mV (tt), 180 mV (ss) and 190 mV (ff), 10 to
   17 mV below the transistors' (held outputs of at least 0.196 V, item 23
   of Simulation time), so the first search sample from the upper starts of
   1.097 V (tt) and 1.109 V (ss), at 0.188 and 0.199 V after the charge
   that it takes, already lay beyond the model's threshold, and the model's
   search never saw its own side. The cause is the clock 1 common mode that
   the model bench reads (Clock 1 common mode in the model's thresholds,
   above). The benches now start the upper search at 1.08 V at every
   corner, whose first sample lies about 8 mV below the model's threshold
   at ss and about 25 mV below the transistors', so both searches see their
   own side first. In the sign-off run of commit 7e36ab1 the model
   calibrated at every corner on the bench's stimulus, and model_gap_lsb
   was at most 0.141 LSB (tt), 0.094 LSB (ss) and 0.125 LSB (ff). The
   upper searches take a few more conversions at ss, which raised the
   transitions run there from 960,575 to 1,082,757 iterations (item 30).

Ramp deck too short for a slow sample
   In the same run the model bench stopped at ss in mismatch sample 4,
   because the ramp deck's search of 35 conversions did not bring that
   sample's ramp to 1.2 V (about 16.7 mV a conversion, against 19.2 mV
   without mismatch). The search now lasts 45 conversions, and all ten
   samples at ss reach 1.2 V (ramp bench with ten samples at ss,
   2026-12-22, 16.68 to 23.63 mV a conversion).

Model's sweep narrower than a sample's offset
   The first ``.ci/run`` with the input switch's cascode (commit dd70c8f on
   a clean clone, 2026-12-23, 2,016 s) stopped the model bench at tt and
   ff in mismatch sample 9: "the sweep ends within 2 LSB of the first or
   the last transition". With the new device in each input switch, that
   sample gave the MDAC an offset of -48.7 mV in clock 1 and -25.3 mV in
   the back end at tt, which moves the transfer by about 35 mV, and at
   beta = 1/2 its last transition fell at 0.838 V, inside the 0.84 V end
   of the sweep. The sweep now spans 1.10 of full scale. From the block
   figures of that run the model then gave sample 9 an INL of 0.431 LSB
   and a transition DNL of -0.144 LSB at tt, and 59.72 dB of SNDR at ff.
   Every other row of that run was met, input_switch_held_voltage with
   1.9005 V at ss, 1.9 V and 0 C.

Simulation time
---------------

``.ci/run`` took 62 min on this machine for commit 0ec294e, 108 min on a
fresh clone at the review, and the CI run of commit ba64956 did not end
within its 120 min. The aim is 45 min here, so that a machine 1.7 times
slower still lands it, and ci_time stays in signoff/pending until
``.ci/run`` is under 30 min. Each attempt below names its run.

1. Profile of the converter bench at tt on the schematic (one ngspice run
   stopped at each event, 2026-12-20, with other runs sharing the
   machine). CPU and simulated time of each part: start wait 822 s for
   51.3 us, lower search 263 s for 8.4 us, lower forced conversions 784 s
   for 35.6 us, upper search 514 s for 20.4 us, upper forced conversions
   934 s for 35.6 us, bisection solve 755 s for 47.6 us, the eight levels
   749 s for 31.5 us. The idle parts cost about two thirds of the active
   ones per us, because clkgen and the switched-capacitor CMFB run on
   every clock.
2. Start-wait skip and Newton solve. test_force_cycle held at 15 on the
   first clock after reset skips the 256-clock wait in benches that start
   from an operating point, and three Newton steps on the same polynomial
   replace the 16-step bisection, bit for bit with the Python reference in
   the RTL tests. Calibration ends at 133.9 us instead of 198.9 us. The
   whole converter run at tt took 4,859 s of CPU on a loaded machine
   (beta 0.50047, worst code error -0.137 LSB) and the transitions run
   5,414 s (beta 0.50048, worst DNL -0.031 LSB).
3. A 20 ns instead of a 5 ns step given to tran: the same figures and no
   gain in time (5,699 s against 4,859 s for the converter, under
   different loads).
4. ``option xtrtol=7``: not kept (Mode latches and the solver's timestep
   control, above).
5. The merged extraction (Layout, above): 774 s against 1,218 s on the raw
   extraction for a 20 us piece.
6. The mdac_gain deck, 30 runs a CI at 263 s each at tt. reltol 3e-4
   instead of 1e-4 took 202 s at tt and moved the gains by 2e-4 and the
   step ratio by 0.002 %, and it was kept (193 s at ff on the extracted
   MDAC) until it lost a conversion in one mismatch sample at ff ("First
   conversion lost in the mdac_gain deck", above). Three idle clocks
   before the first sample instead of eight saved another 40 s at tt, but
   at ff the two conversions of x = 0.4 V were held 112 uV apart in clock
   1, so the common-mode loop had not settled, and the eight clocks stay.
   reltol 1e-3 lost the first conversion, and ``option chgtol=1e-13`` (157
   s) moved the step ratio by 0.04 %, which the rows cannot afford. Runs
   of 2026-12-21 with other runs sharing the machine.
7. Solver settings on the transitions deck's first 12 us at tt on the
   extracted MDAC, with other runs sharing the machine (2026-12-21): the
   default took 565 s for 21,676 timepoints, ``option chgtol=1e-13`` 295 s
   for 10,293, reltol 2e-3 385 s, and Gear integration 743 s.
8. ``option chgtol=1e-13`` on whole converter and transitions runs at tt
   on the extracted MDAC (2026-12-21): beta came out 0.49824 and 0.50309,
   the worst code error -1.44 LSB and the worst transition DNL 0.97 LSB,
   against beta 0.50047 and 0.50048, -0.137 LSB and -0.031 LSB on the
   schematic with the default (attempt 2). The looser charge
   control moves the edges of the small logic nodes, which brings back the
   switch-timing error of "Calibrated weight 0.36 % low" above. Not kept.
9. With seven long runs sharing this machine on 2026-12-21, the transitions
   bench at tt on the extracted MDAC reached 102 us in 73 min, about 43 s
   of CPU per simulated us, and later the same day three long runs alone
   on the machine still took 42 to 44 s, three times the 14 s that the
   review measured on an idle machine. A 4 us piece of the converter cost
   the same on the extracted MDAC, on the schematic and on the cells of
   commit ba64956 (203, 188 and 184 s), so the drawn MDAC is not the
   cause. At that rate a transitions run takes about 130 min, over its own
   120-minute limit, so ci_time stays listed.
10. The supply-ramp run and the transitions run with mismatch (seed 1),
    both at tt on the extracted MDAC and outside CI, were started on
    2026-12-21 under the 120-minute limit of the converter configuration's
    long benches and were stopped by it at 205 us of about 227 us and at
    167 us of about 182 us, with their records lost. benches/outside.toml
    now gives both benches 240 minutes (transitions_mismatch runs the
    transitions deck under its own name for that). The whole of
    ``.ci/run`` was started on clean clones of commits 15de258 and b7b9175
    and stopped after 8 and 9 min to leave the machine to those runs,
    since at this machine's rate its six long runs could not end within
    their own 120 minutes.
11. With 240 minutes the supply-ramp run was started again on 2026-12-21,
    next to a converter run at tt on the extracted MDAC with the merge of
    commit a92fe8e, outside signoff so that no limit applied. At 42 to 50
    s of CPU per simulated us neither could end that day, and both were
    stopped, at 114 us and 55 us, with no figure.
12. KLU (``option klu``) on the converter deck's first 4 us at tt on the
    extracted MDAC, alone on the machine (2026-12-21): 44 s of CPU against
    63 s with the default solver. Whole runs at tt with KLU (layout of
    commit d40b669, seven long runs sharing the machine) took 3,900 s
    (converter) and 4,719 s (transitions) of CPU. But the converter
    deck's first 2 us at ff with KLU had reached 0.3 us after 596 s, where
    the default solver ran them in 44 s, and with KLU the mdac_gain deck
    moved clock 1's gain by 7e-4 and two of ten comparator_offset runs at
    tt ended their trip search more than 1 mV off. Not kept.
13. ``option xtrtol=2`` with KLU on the same whole runs at tt: 23 % fewer
    Newton iterations and 3,072 s and 3,705 s of CPU, but against the KLU
    runs at trtol 1 the code errors moved by up to 0.039 LSB and the
    transition DNL by 0.031 LSB, over the 0.02 LSB that a kept setting may
    move them. Not kept.
14. ``.ci/run`` on clean clones on 2026-12-21, CI=true and an empty HOME:
    commit 9dc4807 took 4,166 s, with three outside-CI runs at nice 19
    beside it, and failed on one mdac_gain sample ("First conversion lost
    in the mdac_gain deck", above); commit 7f62285 took 3,432 s and passed,
    with every transistor row of signoff/davric.toml met at every corner
    on the extracted MDAC. Still over the 45 min aimed at, so ci_time stays
    listed.
15. ``.ci/run`` on a clean clone of commit 5ade291 (2026-12-21, CI=true, an
    empty HOME), with the second mismatch seed at nice 19 and three
    diagnostic ngspice runs of 6 to 22 us beside it, took 7,273 s and was
    red: the transitions run at ss had reached 193 us when its 120-minute
    limit stopped it. Under that load the long runs at ss used 109 min of
    CPU, where the converter run at ss of item 14 took 54 min in all, so
    the machine must be left to ``.ci/run`` alone.
16. ``.ci/run`` on a clean clone of commit e3af1fd, alone on the machine
    the same evening, had its long runs at ss at 63 to 66 us after 42 min,
    about 38 s of CPU per simulated us against about 18 s in the run of
    item 14. It had not ended when this was written, and at that rate its
    runs at ss would reach their 120-minute limit.
17. Profile of the converter deck's first 4 us at tt on the extracted
    MDAC, alone on the machine (``rusage all``, 2026-12-22): 120 s, of
    which 86 s went to evaluating the devices and 19 s to factoring the
    matrix. ngspice took 6,650 timepoints, 1,776 of them rejected, and
    31,219 Newton iterations. Of the 493 MOSFETs, clkgen's standard cells
    hold 286. The accepted points crowd into the 15 ns after each clock
    edge, about 107 an edge, with one point each 5 ns at rest. ``option
    bypass=1``, which skips devices whose terminal voltages have not
    moved, ran the same 4 us in 99 s (65 s evaluating). Whole converter
    and transitions runs at tt with the 0.60 V lower start, with and
    without bypass (2026-12-22, six runs sharing the machine), went at
    about 26 against 37 s of CPU per simulated us, but bypass moved beta
    from 0.50314 to 0.50295 in the converter run and 0.50309 in the
    transitions run, the code errors by up to 0.16 LSB (worst +0.259
    against +0.174 LSB) and the worst transition DNL from -0.094 to -0.234
    LSB. Not kept.
18. A second multiplier in the solver, so that f' is updated beside f,
    with two quotient bits a clock in the division. By the count of its
    states the solve takes 86 clocks instead of 155, 13.8 us less a run.
    It passed the lint, but Yosys counted 6,597 cells against 4,307. The
    controller keeps its one shared multiplier, because the specification
    counts calibration in conversions, to which the solve adds none, and
    the area is the product's. The variant was not
    run through the RTL tests.
19. The landing check's CI run of commit 2898cd5 took 6,902 s, where that
    of commit 91e8318, with the same circuit and benches, took 4,230 s.
20. Eight copies of the converter deck's first 1.5 us at tt on the
    extracted MDAC, started together on this machine's eight cores
    (2026-12-22), took 54 to 59 s of CPU each, against 50 s for one copy
    alone. Sharing the machine therefore costs the long runs about 12 %,
    far less than the spread between days (item 14 against items 9 and
    16).
21. ``.ci/run`` on a clean clone of commit 4c8927b, alone on this machine
    (2026-12-22, CI=true, an empty HOME), took 6,579 s and passed. From
    their run folders' file times the converter runs took 5,201 s (ff),
    5,481 s (tt) and 6,089 s (ss), and the transitions runs 5,623, 5,997
    and 6,512 s. The runs simulated 161 us (converter, ff) to about 213 us
    (transitions, ss), at about 31 s of CPU per simulated us, and
    calibration ended at 141.9 us (tt), 165.9 us (ss) and 129.9 us (ff) in
    the converter runs. The transitions run at ss ended 688 s inside its
    120-minute limit. ci_time stays listed.
22. Counts of commit 5092e02 with ``rusage`` after the transient, run on
    this machine on 2026-12-22 with the profile deck (``make profile``,
    which stops ngspice at every microsecond to print its counts and adds
    no breakpoint), three runs sharing the machine. A run's cost is counted
    as its transient iterations times the MOSFETs that it evaluates, 493 in
    that circuit.

    ========================= ========== ==================== ==========
    Run                       Iterations Timepoints (accepted Calibration
                                         , rejected)          ends
    ========================= ========== ==================== ==========
    converter, tt             1,266,567  266,069 (193,980,    141.9 us
                                         71,388)
    converter, ss             1,445,070  306,079 (223,464,    165.9 us
                                         81,812)
    converter, ff             1,175,633  247,053 (181,396,    129.9 us
                                         65,031)
    ========================= ========== ==================== ==========

    By phase at ss, in simulated us and iterations: reset 0.3 us and 2,399,
    each ramp reset 4 us and about 31,000, the lower search 12 us and
    91,622, each set of eight forced conversions 32 us and about 245,500,
    the upper search 48 us and 367,028, the merge and solve 33.6 us and
    184,524, the eight levels 31.5 us and 244,780. An active conversion
    costs about 7,700 iterations a microsecond and the solve, where nothing
    is converted, 5,500. The upper search is the one part that grows at ss:
    it takes twelve conversions there, six at tt and four at ff.
23. The ramp in the same runs, at the end of each search conversion's
    sample: from the 1.04 V start at ss it rose by 9.2, 8.7, 8.1, 7.6, 7.1,
    6.6, 6.2, 5.7, 5.4, 5.1 and 4.7 mV a conversion, because the charge that
    each sample takes grows with the distance from vcm while the ramp
    current is 0.65 times nominal. Clock 1's upper threshold lay between
    held outputs of +0.197 and +0.202 V at ss, +0.196 and +0.210 V at tt and
    +0.196 and +0.227 V at ff, where the ramp rose by about 5, 15 and 31 mV
    a conversion. At the lower transition the 0.6 V start saw -1 first at
    every corner and flipped on the third conversion at tt and ss and the
    second at ff.
24. Upper ramp start for each locked corner: 1.097 V (tt), 1.109 V (ss) and
    1.081 V (ff), told apart in the decks by the supply, put the first
    search sample about two conversions' rise below clock 1's threshold
    (5 to 10 mV at ss, 15 to 30 mV at tt, 33 to 64 mV at ff). The lower
    start stays at the product's 0.6 V. In the runs of items 27 and 29
    each search saw its own side first and flipped within three
    conversions at every corner. The supply-ramp and mismatch runs keep
    0.6 V and 1.04 V, which leave room for mismatch in clock 1's
    thresholds.
25. Phases stopped while nothing is converted: the controller's new output
    ``m_stop`` holds clkgen in H in clocks 15 to 19 and through the solve
    (Clock phases and switch controls). On the first 12 us of the converter
    deck at tt, 80,241 iterations against 94,206. Over a whole run a
    stopped microsecond of the solve costs about 740 iterations, against
    5,500 while it clocked. The 256-clock start wait still clocks, so that the
    common-mode loop settles there. Over the whole run at ss the merge and
    solve fell from 184,524 to 24,924 iterations (item 27).
26. Fewer MOSFETs per clock edge: clkgen's inv_2, nor2_2 and buf_2 are
    written out from the kit's devices with each device's two fingers as
    one instance (m=2), and its four dlxtn_1 latches are eight-device
    transmission-gate latches, the sample latch giving sample_n from its
    storage inverter. clkgen holds 208 MOSFETs instead of 288 and the
    converter 413 instead of 493. At ff the clkgen bench's smallest
    margin, b3 meeting the output after the input lets go, went from 0.60
    to 0.45 ns, and the non-overlap is 2.11 ns (Clock phases and switch
    controls). A shorter solve was not needed once the solve stops the
    phases, and the ramp-reset conversions still clock, because the first
    of them is the only time the benches give the common-mode loop to
    settle after the operating point.
27. Whole runs of commit 9149001 on this machine (2026-12-22, four runs
    sharing the machine), against item 22:

    ============================= ========== ========== ========= ======
    Run                           Iterations Timepoints Cal. ends Cost
                                                                  ratio
    ============================= ========== ========== ========= ======
    converter, tt                 853,689    194,529    130.0 us  0.565
    converter, ss (profile deck)  858,093    195,804    130.0 us  0.497
    converter, ff (profile deck)  776,186    179,799    122.0 us  0.553
    transitions, ss               960,575    218,382    130.0 us  0.513
    ============================= ========== ========== ========= ======

    The cost ratio is iterations times 413 MOSFETs over the same run's
    iterations times 493 in item 22; the transitions run at ss is taken
    against its own baseline (item 28). At ss by phase: each search 12 us
    and about 77,000 iterations, each set of forced conversions 32 us and
    about 206,800, the merge and solve 24,924, the levels 208,450. Beta
    was 0.50314 (tt), 0.50332 (ss) and 0.50310 (ff), within 1e-5 of the
    runs of item 22 at tt and ss and 4.6e-5 lower at ff. The code errors moved by at most 0.013 LSB at ss and
    ff, and at tt by 0.031 LSB at -0.12 V and 0.016 LSB at -0.31 V and
    +0.09 V, which are one and two steps of dout_fine (1/64 LSB). The
    stimulus differs from that of item 22 by the upper start and by the
    clock, which starts high and so moves every edge 100 ns later, and
    the switch edges of clkgen moved by up to 0.3 ns, so the noise-free
    residues of those levels landed on other steps. Power fell from
    0.178 to 0.175 mW at tt, because the phases stop in the idle clocks.
    After the longest stop, the 33.6 us of merge and solve at ff and 70 C,
    the output common mode in clock 1 of the first conversion was 0.8963
    V, against 0.8952 V in the run of item 22 and 0.8961 to 0.8962 V in
    the conversions after it.
28. The transitions runs of commit 5092e02 with ``rusage`` added, on this
    machine (2026-12-22, three runs sharing the machine): 1,389,686
    iterations and 292,241 timepoints at tt, 1,569,719 and 332,661 at ss,
    1,298,140 and 272,599 at ff. The run at ss is the costliest of the six
    long runs, 1,569,719 times 493. The transitions run at ss of item 27
    costs 0.513 of it; its worst transition DNL was -0.141 LSB against
    -0.156 LSB, one step of dout_fine.
29. ``.ci/run`` on a clean clone of commit aed79e6, alone on this machine
    (2026-12-22, CI=true, an empty HOME), took 1,434 s and passed, with
    every transistor row of signoff/davric.toml met at every corner on the
    extracted MDAC and SIGNOFF PASS on signoff/mdac.toml. Its long runs
    against items 22 and 28, the cost ratio being iterations times 413
    over the baseline's iterations times 493:

    ================ ========== ================= ========== ===== ======= ==========
    Run              Iterations Timepoints        Baseline   Ratio Cost    CPU
                                (accepted,        iterations       ratio
                                rejected)
    ================ ========== ================= ========== ===== ======= ==========
    converter, tt    853,689    194,529 (146,756, 1,266,567  0.674 0.565   1,136 s
                                47,115)
    converter, ss    858,670    195,670 (146,923, 1,445,070  0.594 0.498   1,121 s
                                48,117)
    converter, ff    776,554    179,612 (136,075, 1,175,633  0.661 0.553   1,004 s
                                42,953)
    transitions, tt  958,982    217,806 (163,999, 1,389,686  0.690 0.578   1,247 s
                                53,055)
    transitions, ss  960,575    218,382 (163,756, 1,569,719  0.612 0.513   1,269 s
                                53,919)
    transitions, ff  876,515    202,016 (152,796, 1,298,140  0.675 0.566   1,138 s
                                48,566)
    ================ ========== ================= ========== ===== ======= ==========

    The costliest run, the transitions run at ss, costs 0.513 of the
    costliest before, and the six together 0.544 of theirs. The CPU column
    is ngspice's own analysis time in the run log. The transitions run at ss
    went at about 760 iterations a second of CPU, where the same run in item
    21 took 6,512 s for about the baseline's 1,569,719, about 240 a second.
    Most of the fall from 110 to 24 minutes is therefore this machine's day,
    and the cuts account for the rest. ``.ci/run`` on a clean clone of
    commit 5a55a7e, which moves the ramp starts into one include and the
    cal_fail checks into measure.py, took 1,341 s the same evening and gave
    the same iterations, beta and figures in all six long runs.
30. ``.ci/run`` on a clean clone of commit 7e36ab1, alone on this machine
    (2026-12-23, CI=true, an empty HOME), took 2,294 s and passed, with
    SIGNOFF PASS on signoff/mdac.toml and signoff/davric.toml. It adds the
    model bench (35 runs, about 150 s of CPU each), the logic bench, the
    flow (about 23 min of CPU) and the transitions bench's block decks,
    and its benches start the upper search at 1.08 V and give the
    controller's outputs the flow's delays. Its long runs against items 22
    and 28:

    ================ ========== ================= ========== ===== ======= ==========
    Run              Iterations Timepoints        Baseline   Ratio Cost    CPU
                                (accepted,        iterations       ratio
                                rejected)
    ================ ========== ================= ========== ===== ======= ==========
    converter, tt    870,900    201,912 (153,012, 1,266,567  0.688 0.576   1,233 s
                                48,239)
    converter, ss    977,752    223,270 (167,797, 1,445,070  0.677 0.567   1,346 s
                                54,764)
    converter, ff    806,714    187,292 (141,955, 1,175,633  0.686 0.575   1,128 s
                                44,748)
    transitions, tt  975,350    225,406 (170,483, 1,389,686  0.702 0.588   1,390 s
                                54,173)
    transitions, ss  1,082,757  246,772 (185,169, 1,569,719  0.690 0.578   1,557 s
                                60,821)
    transitions, ff  906,789    210,050 (158,984, 1,298,140  0.699 0.585   1,270 s
                                50,391)
    ================ ========== ================= ========== ===== ======= ==========

    The costliest run, the transitions run at ss, costs 0.578 of the
    costliest before, and the six together 0.578 of theirs, within the
    budget of 0.6 and above the aim of 0.5. Against item 29 the upper
    start of 1.08 V adds about 13 % at ss and 2 to 4 % elsewhere, and the
    controller's delay buffers add a few XSPICE events on each clock edge.
    The whole run used 260 min of CPU in 38 min.
31. ``.ci/run`` on a clean clone of commit 56b333d, which adds the row
    transition_dnl_seeds_corners on the model bench's existing runs, took
    2,227 s and passed (2026-12-23), SIGNOFF PASS on both configurations.
32. ``.ci/run`` on a clean clone of commit 583634b, which adds the cascode
    xgoffc to each input switch (415 MOSFETs) and widens the model's sweep,
    took 2,104 s and passed (2026-12-23, CI=true, an empty HOME), SIGNOFF
    PASS on both configurations. Its long runs against items 22 and 28:

    ================ ========== ================= ========== ===== ======= ==========
    Run              Iterations Timepoints        Baseline   Ratio Cost    CPU
                                (accepted,        iterations       ratio
                                rejected)
    ================ ========== ================= ========== ===== ======= ==========
    converter, tt    871,505    201,971 (153,117, 1,266,567  0.688 0.579   1,086 s
                                48,186)
    converter, ss    978,480    223,322 (167,830, 1,445,070  0.677 0.570   1,176 s
                                54,781)
    converter, ff    805,378    187,208 (141,891, 1,175,633  0.685 0.577   983 s
                                44,730)
    transitions, tt  974,594    225,243 (170,426, 1,389,686  0.701 0.590   1,247 s
                                54,068)
    transitions, ss  1,082,473  246,733 (185,225, 1,569,719  0.690 0.580   1,334 s
                                60,719)
    transitions, ff  905,656    209,752 (158,800, 1,298,140  0.698 0.587   1,108 s
                                50,282)
    ================ ========== ================= ========== ===== ======= ==========

    The iterations are within 0.2 % of item 30's, and the two added
    MOSFETs raise each cost ratio by 0.5 %. The costliest run, the
    transitions run at tt, costs 0.590 of its baseline, and the six together
    0.581 of theirs, within the budget of 0.6.
33. ``.ci/run`` on a clean clone of commit b1a549d, which only reworks the
    held-voltage measurement and comments, took 2,215 s and passed
    (2026-12-23, CI=true, an empty HOME), SIGNOFF PASS on both
    configurations, with the same iterations in all six long runs and the
    same figures as item 32. The result table of the datasheet and the
    README is from this run.
34. ``.ci/run`` on a clean clone of commit 192b99c, which changes only the
    npc of the drawn cells, took 2,878 s and passed (2026-12-24, CI=true,
    an empty HOME), SIGNOFF PASS on both configurations. The six long runs
    took the same iterations as in item 32 and 1,490 to 2,054 s of CPU
    each, against 983 to 1,334 s there, on a slower day of the same
    machine. scripts/results.py gives the same result table from it.
35. ``.ci/run`` on a clean clone of commit 3c4bdef, which changes only the
    layout test, took 2,584 s and passed (2026-12-24, CI=true, an empty
    HOME), SIGNOFF PASS on both configurations, with the same iterations
    in the six long runs as in item 32 and 1,290 to 1,883 s of CPU each.
