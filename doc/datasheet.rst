Davric 10-bit 250 kS/s cyclic ADC
=================================

Davric is a 10-bit, 250 kS/s cyclic analog-to-digital converter for the
SKY130 process, made for a wearable bio-sensing chip that multiplexes ECG,
PPG and bioimpedance channels into one converter. One fully differential
MDAC is reused for all fourteen 1.5-bit decisions of a conversion, so a
single residue gain sets the weight of every decision. The converter
measures that gain itself after reset. A slow on-chip ramp rises until the
first decision flips, the ramp is held, and the controller converts it with
the first decision forced in quads of low, high, high, low and high, low,
low, high. The code jumps set the weight that the digital correction uses
from then on, so neither the capacitor ratio nor the ramp's linearity
enters the result.

The IP contains the bootstrapped input switches, the folded-cascode OTA with
switched-capacitor common-mode feedback, the MIM capacitor array, two
StrongARM comparators with their resistor ladder, the ramp, a self-biased
reference and the clock generator, all as transistors of the SKY130 PDK,
and the calibration controller as synthesisable SystemVerilog
(``rtl/davric_ctrl.sv``).

Ports
-----

=============================== ========= ===================================================
Port                            Direction Level and use
=============================== ========= ===================================================
``vdd``, ``vss``                supply    1.7 to 1.9 V
``vinp``, ``vinn``              analog in 0.9 V common mode, 1.6 Vpp differential full scale
``refp``, ``refn``              analog in 1.3 V and 0.5 V from the board, decoupled at the pin
``vcm``                         analog in 0.9 V from the board, also the ramp's other input
``vramp0``                      analog in start level of the ramp, 0.6 V
``clk``                         in        5 MHz, 50 % duty cycle, one conversion in 20 periods
``rst_n``                       in        asynchronous reset, active low; calibration
                                          starts when it rises
``cal_pairs[1:0]``              in        quad pairs a transition: 0, 1, 2, 3 give 1, 4, 8, 16
``test_force_cycle[3:0]``       in        decision forced in normal conversion (1 to 14), 0
                                          for none
``test_force_value[1:0]``       in        forced decision: ``11`` is +1, ``01`` is 0, ``00``
                                          is -1
``dout[9:0]``                   out       corrected code, offset binary
``dout_fine[5:0]``              out       the corrected sum below the LSB, six bits
``dout_valid``                  out       high for one clock when a new code is on ``dout``
``cal_busy``                    out       high from reset until calibration has ended
``cal_fail``                    out       high when calibration failed and beta = 0.5 is used
=============================== ========= ===================================================

Digital levels are those of vdd. Each digital output can drive 10 fF.

Operation
---------

A conversion takes 20 periods of ``clk``. The input is sampled on the whole
1 pF of C1 and C3 in clock 0, and held at the OTA output in clock 1, where
the comparators give d(1) at plus and minus a quarter of the reference
(0.2 V differential). In each of clocks 1 to 13 the MDAC forms the next
residue, r(k+1) = G r(k) - d(k) D, with the DAC taking refp, vcm or refn by
d(k), and the comparators decide d(k) at the end of each hold phase up to
clock 14. The phases stop in clocks 15 to 19, while nothing is converted.

The controller builds the corrected sum of d(k) beta^(k-1) as the decisions
arrive, with beta = 1/G from calibration. The code is registered at the
rising edge that ends clock 15 and ``dout_valid`` is high through clock
16, so a code appears 16 periods (3.2 us) after the start of the clock that
sampled it, and stays on the outputs until the next one. ``dout`` is
offset binary: 0 at -0.8 V, 512 at 0 V and 1023 at +0.8 V differential,
with an LSB of 1.5625 mV. ``dout_fine`` carries the six bits of the
corrected sum below the LSB. Fourteen decisions leave the residue of one
code at about 1/32 LSB, so ``dout`` with ``dout_fine`` resolves a
transition to a fraction of an LSB.

Calibration
-----------

When ``rst_n`` rises the controller waits 256 clocks (51.2 us) for the bias
and the common-mode loop to settle, and then calibrates at the lower
transition of d(1), near -0.2 V, and at the upper one, near +0.2 V. For
each transition it runs ``cal_pairs`` quad pairs. A pair starts with one
conversion in which the ramp is reset to ``vramp0``. The ramp then rises on
the positive input, with the negative input at ``vcm``, while the
controller converts with d(1) free. At the first conversion in which d(1)
has flipped, the ramp is held and eight conversions follow with d(1) forced
in the order L, H, H, L, H, L, L, H, where L and H are the two decisions
either side of the transition. The back-end decisions of each quad add to
the sum S(k) = d(H) + d(H) - d(L) - d(L).

While the ramp is held only the charge that each sample takes moves it.
The code is linear in the input at the right beta, so the linear part of
that motion cancels within each quad, and the two orders of a pair and the
two transitions cancel what remains. A forced conversion whose back-end
decisions d(2) to d(4) are all +1 or all -1 has overranged, and its pair is
dropped.

When every pair is done, the controller solves sum of S(k) beta^(k-1) = 0
for beta by Newton's method from beta = 0.5, with ``cal_busy`` high and
``dout_valid`` low. The merge and the solve take 168 clocks. ``cal_busy``
then falls and normal conversions start. ``cal_fail`` is set and beta = 0.5
is kept if a search sees no flip within 256 conversions, or if the root
lies outside 0.45 to 0.55.

============= ================== =========== ============================
``cal_pairs`` Pairs a transition Conversions Calibration time after reset
============= ================== =========== ============================
0             1                  38          0.24 ms
1             4                  152         0.69 ms
2             8                  304         1.30 ms
3             16                 608         2.52 ms
============= ================== =========== ============================

The conversions are the model's at tt from a 0.6 V ramp start, with the
block figures of the model bench at tt (``davric.calibrate`` in
model/davric.py, 2026-12-22). Each pair costs about 38 conversions there:
two ramp resets, two searches and sixteen forced conversions. The
calibration time adds the 256-clock start wait and the 168 clocks of merge
and solve to 4 us a conversion. A slower ramp current lengthens the
searches.

Integration
-----------

References
   ``refp``, ``refn`` and ``vcm`` come from the board, each through about
   100 ohm with 100 nF at the pin. The differential reference refp - refn
   sets full scale, and a change of it after calibration changes the gain
   of every code alike.

Ramp start
   ``vramp0`` is the level that the ramp restarts from in each pair. At
   0.6 V it lies below the lower transition at every corner, and the ramp
   reaches the upper transition within the 256-conversion limit of the
   search at the slowest ramp current. A level closer to a transition
   shortens calibration, as the transistor benches do, but must stay below
   clock 1's threshold at that transition with margin for offset.

Reset and start-up
   ``rst_n`` may rise once the supply is up. The 256-clock wait covers the
   bias start-up, which settles within 50 us of a 10 us supply ramp from
   the zero-current state (startup row below). Holding ``test_force_cycle``
   at 15 on the first clock after reset skips the wait. That is meant for
   testbenches that start from an operating point with the bias settled,
   never for a chip powering up.

Calibration length
   ``cal_pairs`` at 3 (16 pairs) averages the comparator and sampled noise
   of each jump over 16 pairs, and is the product setting. Fewer pairs
   shorten calibration at the cost of a noisier beta.

Test forcing
   In normal conversions ``test_force_cycle`` = k (1 to 14) forces d(k) to
   ``test_force_value``. Converting one DC level with d(k) forced low and
   then high, and taking the difference of the two codes with
   ``dout_fine``, measures the transition DNL at that decision.

Results
-------

The table gives the worst figure of each row at each corner over its
mismatch samples, temperatures and supplies, from the sign-off run named in
its first line, where the transition_dnl row forces d(2) at its six
transitions and the transitions of d(1) are not measured after calibration
on transistors. "Transistors, extracted MDAC" means the whole converter or
block with ota, cmfb and mdac_caps from Magic's extraction of the drawing and
every other leaf from its schematic. "Model" means model/davric.py with its
parameters from the block decks that the model bench runs at the same
corner, temperature and mismatch seed on the same netlists. Its noise is an
estimate from .noise of the OTA in the hold and amplify configurations,
because ngspice has no periodic noise analysis and its devices are silent in
transient.

.. include:: results.rst

Power
-----

The transistor figure of the power row is the analog part alone, because
the controller runs in d_cosim and draws nothing in the transistor benches.
The controller's own power comes from the flow's power report of the routed
netlist at tt, with the switching activity of the logic bench's normal
conversions (flow.power_mw, logic_power row). The converter's power is the
sum of the two: 0.175 mW of transistors and 0.093 mW of controller at tt,
0.268 mW in all, in the sign-off run of the result table.

Figures
-------

The figures are made by scripts/plots.py from the run folders of the
sign-off run named in the result table, and are generated files.

.. figure:: model_linearity.png

   INL and DNL of every code before and after calibration, model at tt
   (model bench, product stimulus of 16 pairs from 0.6 V).

.. figure:: model_spectrum.png

   Output spectrum of the 4096-point record of a 10 kHz tone at -1 dBFS,
   model at tt with its noise estimated from .noise.

.. figure:: settling.png

   Residue error after the DAC select launches a full-scale step, extracted
   MDAC at ss and 1.7 V, 0 and 70 C. The settling row reads it 80 ns after
   the select.

.. figure:: loopgain.png

   Differential loop gain of the MDAC in the amplify configuration at 0 C,
   extracted, at each corner, from the Tian injections of the loop-gain
   bench.

.. figure:: mdac_layout.png

   The drawn MDAC core: the OTA, the CMFB and the 4 by 4 common-centroid
   MIM array inside its dummy ring (layout/mdac.py).
