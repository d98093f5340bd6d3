Design review
=============

The plan of Davric went through a design review before any circuit was
drawn. By that review's own account (Design review of the plan, opening
section), the cases were worked through the plan with arithmetic and short
scripts, and no circuit was simulated. Each finding below restates a case
that failed, its severity, the fix that the design carries, and the test or
run that covers it. The column "Covered" says whether that test or run
exists in the project now.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Covered
   * - 1
     - With the ramp still rising through back-to-back quads, a forced low
       decision at the lower transition stops being valid about ten
       conversions after the flip. With four quads the second residue
       reached 0.82 to 1.13 V, the OTA clipped and beta came out 7e-3 high;
       with sixteen the bisection pinned at 0.55 without a flag.
     - serious
     - The ramp is held while d(1) is forced, and each quad pair starts
       from a ramp reset and a new search. cal_fail is set when a search
       sees no flip in 256 conversions or the bisection ends at a bracket
       end. A pair whose forced conversion overranges is dropped.
     - Controller RTL test of the reset, search, hold and pair sequence and
       of both cal_fail causes; the logic bench's fast-ramp and cal_fail
       cases. The model's calibration at cal_pairs 1, 4, 8 and 16 at every
       corner with 3 sigma comparator offsets (tests/test_model.py), six of
       whose cases at the specification's 15 mV sigma stay as listed misses
       (Design failures, Lower search margin).
     - yes, with six listed misses
   * - 2
     - The charge that each sample takes moves the held ramp geometrically,
       so one quad of L, H, H, L keeps a second difference of 0.5 to 1 mV.
       That biased the first transitions by 0.2 to 0.36 LSB.
     - serious
     - Quad pairs in both orders at both transitions, on the held ramp.
     - pytest of the jump-to-weight code on the geometric ramp in both
       orders, bias under 0.05 LSB. The transitions bench at every corner.
     - yes
   * - 3
     - The SNDR budget met exactly gave 56.996 dB, and the noise line left
       out the re-sampling in every cycle and both OTA phases, which gave
       56.8 dB at ff.
     - serious
     - C1 = C3 = 500 fF per side, with C1 kept on the summing node through
       clock 1 so the whole 1 pF holds the input. Noise budget 4e-8 V2 at
       70 C, distortion at most -66 dBc, gain compression at most 0.05 %.
       Ramp current raised to 150 nA.
     - The sndr row of the model, with .noise of the OTA in both phases.
     - yes
   * - 4
     - Horner's rule on one multiplier needed eleven dependent
       multiply-adds after d(12), finishing at clock 23, after the next
       conversion had overwritten d(1).
     - serious
     - The code is built forward, one multiply per clock, and is ready at
       clock 15. The solve runs while cal_busy is high.
     - Controller RTL test with back-to-back conversions whose d(1)
       differ, dout compared bit for bit and the clock of dout_valid
       checked.
     - yes
   * - 5
     - A forced-pair difference read on quarter-LSB steps can differ by
       0.5 LSB between the model and the transistors with no real
       difference, so model agreement failed by chance.
     - serious
     - Fourteen decisions and six fraction bits on dout_fine. The model
       runs with its noise off and the benches' own calibration stimulus
       when it is compared.
     - pytest of the DNL measurement with a known jump and with garbled
       records. The model_agreement row.
     - yes
   * - 6
     - One forced pair in the model carries about 0.23 LSB rms of noise,
       so each mismatch seed could fail the 0.5 LSB row by chance.
     - serious
     - The model takes each transition's DNL as the mean of 64 forced
       pairs after a 16-pair calibration.
     - The transition_dnl_seeds row.
     - yes
   * - 7
     - 15 ns of slewing and 8.3 time constants of 8 ns make 81 ns, and the
       DAC select arrives about 9 ns into the amplify phase.
     - minor
     - Closed-loop time constant at most 7 ns, and the 80 ns counted from
       the DAC select.
     - The settling bench at ss, 0 and 70 C, with the step launched by the
       DAC select.
     - yes
   * - 8
     - The CPU time of the longest bench was an estimate. With kit buffers
       and the clock generator it is near 20 minutes on one core with a
       2 ns step, and ten times that with 0.1 ns.
     - minor
     - The benches take steps of at most 5 ns, save only what they
       measure and keep the solve short; the clock generator makes its
       delays from RC sections instead of cell chains, and an idle
       converter holds its resets and rests its comparators.
     - The converter bench's run time at ss, recorded in the README.
     - yes
   * - 9
     - Comparator kickback could land on the sample that C1 takes of the
       output at the end of H, as a decision-dependent residue error that
       calibration cannot remove.
     - serious
     - The top plate of C1 leaves vcm on the early phase, before the
       strobe.
     - The settling bench strobes both comparators on the output as in
       operation; the converter bench's code error.
     - yes

Second reading
--------------

A second reading of the plan and the specification, again with no
simulation, gave three more cases. The first and third are fixed: the
controller RTL test runs the start-up wait and a search that never leaves
zero, and the loop-gain bench runs all four configurations. The third case
held: at ss and 0 C the clock 1 hold margin was 71.0 deg against 97.0 deg
in amplify (sign-off run of 2026-12-20 on commit 0ec294e). The second waits
for the MDAC layout.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Covered
   * - 10
     - Calibration could start while the bias was still settling. An
       unbiased OTA gives all-zero decisions, the lower search then flips
       at once, and a pair with all-zero back-end digits passes the
       overrange check. With 16 pairs one such pair moves beta to 0.516
       without cal_fail, and transition DNL is about 8 LSB until the next
       reset.
     - serious
     - The controller waits 256 clocks (51.2 us, longer than the 50 us
       start-up limit) after rst_n rises before it calibrates, and a search
       must see the decision on its own side of the transition before it
       takes a flip.
     - Controller RTL test of the wait and of a search that never leaves
       zero. The converter run from a 10 us supply ramp with the real
       wait (README, Results).
     - yes
   * - 11
     - No configuration checks the drawn MDAC for DRC and LVS, so a spacing
       error or two capacitor units exchanged between C1 and C3 would pass
       CI while the extracted rows were met by the schematic.
     - serious
     - The MDAC, once drawn, gets a configuration of kind analog with its
       DRC, LVS and extracted settling and loop-gain benches, and the
       transitions bench uses that same extracted netlist.
     - signoff run signoff/mdac.toml (DRC in Magic and KLayout, LVS,
       extraction, settling), with the layout fault caught by LVS, and the
       converter and transitions rows on the extracted MDAC.
     - yes
   * - 12
     - The loop gain of the amplify configuration alone hides the hold and
       reset configurations, where the feedback factor is about 0.9 instead
       of 0.45 and the crossover at least doubles. An amplify margin of 65
       degrees can leave 47 in clock 1 hold.
     - serious
     - The loop-gain bench runs unity-gain reset, clock 1 hold, later hold
       and amplify, each with its real load, and reports the lowest margin
       of each loop.
     - The pm_diff and pm_cm rows.
     - yes

Checked and found sound: the conversion rate, the residue recursion and
beta = 1/G, the ladder taps and thresholds, the residue range against
comparator offsets under 200 mV, input and reference settling through
100 ohm, the matching of the MIM units (absorbed by beta), power near
0.55 mW, and the decision-to-DAC timing.

Findings on the first circuit
-----------------------------

The second round of the review (Design review of the plan, section "Review
of the first circuit") read the landed converter, one sign-off run of it and
its first 30 us at tt, and then the plan for the drawn MDAC, mismatch,
crossings, the model and the controller's flow. Its findings continue the
numbering above.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Covered
   * - 13
     - The OTA gain at 0.4 V from vcm on each output fell to 62.2 dB at ss,
       1.7 V and 70 C, against the 67 dB that keeps the residue gain
       compression under 0.05 %. The model's rows would see ss at 0 C only.
     - serious
     - Cascode levels from diode replicas lifted by the core current
       through high-resistance poly, so that their headroom tracks
       temperature and process, fold sources at L 1.5 in six units
       (Design failures, Amplifier).
     - The ota_gain_mid and ota_gain_swing rows at every corner, 0 and
       70 C, on the extracted OTA. The model's INL and SNDR rows at ss
       across 0 and 70 C come with the model.
     - yes
   * - 14
     - The long benches left no room in CI: 62 min on the developer's
       machine, 108 min on a fresh clone at the review.
     - serious
     - A start-wait skip on test_force_cycle for benches that start from an
       operating point, a Newton solve in place of the 16-step bisection,
       shorter sample benches. The real start wait runs in the supply-ramp
       run and the controller's RTL test.
     - ci_time in signoff/pending, with each run's figure; each attempt in
       Design failures (Simulation time). ``.ci/run`` of commit 7e36ab1
       took 2,294 s with the model, the logic bench and the flow, under
       the 45 minutes and over the 30.
     - yes, ci_time listed
   * - 15
     - A fault that patched cells/ota.spice alone would leave the extracted
       OTA unchanged once drawn.
     - serious
     - The OTA fault (cascodes at L 0.15) patches the schematic and
       layout/mdac.py together, and its build remakes the layout and the
       extracted netlists.
     - The [[fault]] entry of signoff/davric.toml, aimed at ota_gain_swing.
     - yes
   * - 16
     - The locked settling row could not be judged by a configuration of
       kind analog that lists only the drawn leaves.
     - serious
     - signoff/mdac.toml lists exactly ota, cmfb and mdac_caps, and the
       settling deck includes the schematics of the undrawn leaves itself.
     - signoff run signoff/mdac.toml, from .ci/run.
     - yes
   * - 17
     - Clock 1 is switched differently from clocks 2 to 14, so a model fed
       with first-cycle figures would miss the back end's DAC step.
     - serious
     - The mdac_gain bench prints the gain, DAC step and compression of
       clock 1 and of a back-end clock, one sample a run.
     - The mdac_gain rows at every corner with samples = 10, now on the
       model bench's figures. The pytest that plants a 1.002 step ratio
       and reads 0.26 to 0.27 LSB at the d(2) transitions.
     - yes
   * - 18
     - The transistor benches run the controller with 10 ps of output delay,
       so no bench sees the race that real cells could lose against
       clkgen's window.
     - serious
     - The controller's flow constrains the mode outputs to clkgen's window
       and the comparator-to-DAC path to 4 ns (finding 22), and the benches
       take the flow's delays at the slow corner.
     - The flow's slack rows, the bench delay rows, and the converter and
       transitions rows with those delays.
     - yes
   * - 19
     - The settling deck's stimulus was a table written by a program that
       is not in the project.
     - minor
     - The step is launched through the real clkgen from a short digital
       pattern (benches/settling.pattern).
     - The settling rows, in signoff/mdac.toml and signoff/davric.toml.
     - yes
   * - 20
     - The ladder's poly bodies sat on refn.
     - minor
     - The ladder has a vss port and the bodies are on it.
     - The converter and transitions rows, and comparator_offset.
     - yes

The runs behind the "yes" entries: ``.ci/run`` on a clean clone of commit
aed79e6 (2026-12-22), whose ``signoff run`` gave SIGNOFF PASS on
signoff/mdac.toml (settling 0.174 LSB at ss and 0 C on the raw extraction,
the layout fault caught by LVS) and met every transistor row of
signoff/davric.toml at every corner on the extracted MDAC: the ota_gain
rows (67.73 dB at swing, ss and 70 C), the sampled comparator and mdac_gain
rows, and the converter and transitions rows (worst code error +0.203 LSB
at tt, worst transition DNL -0.141 LSB at ss); the OTA fault on a patched
copy in the same run; the mdac_gain bench at tt, ss and ff (README,
Results).

Findings on the drawn MDAC
--------------------------

The third round of the review (Design review of the plan, section "Review
of the drawn MDAC") read the project of commit 5092e02 with the drawn MDAC,
one ``.ci/run`` of it, and the plan for the model, the controller's bench and
flow, the faults and the datasheet. Its findings continue the numbering.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Covered
   * - 21
     - ``.ci/run`` took 6,579 s and 6,902 s against the 7,200 s limit. The
       six long runs and the 60 runs of the mdac_gain and comparator_offset
       decks already filled the machine, and the model bench as planned
       would have run those decks again for each corner and seed.
     - serious
     - The long runs cut to at most 60 % of their cost: the upper ramp start
       just below the transition, clkgen's phases stopped while nothing is converted,
       and 413 MOSFETs in place of 493 (Design failures, Simulation time).
       Every long run prints ngspice's counts. The model bench takes over
       the per-seed block runs, and the transitions bench runs its block
       decks beside the converter deck.
     - The counts of the long runs of each ``.ci/run`` against those of
       commit 5092e02 (Design failures, Simulation time); ci_time.
     - yes
   * - 22
     - The DAC select must settle between the comparators' decision and the
       rise of ``phia_dac``, about 4.1 ns at ff, not 5 ns, and the mode
       outputs are used from the rise of ``phih``, not within the
       non-overlap alone.
     - serious
     - Clock phases and switch controls tabulates both windows per corner
       from the clkgen bench. The flow holds the comparator-to-DAC path to 4 ns and the mode
       outputs to each corner's window, and the benches take the flow's
       delays.
     - The clkgen bench (Clock phases and switch controls, Windows of the
       controller's outputs); the flow's slack rows.
     - yes
   * - 23
     - converter.py and transitions.py printed cal_fail but accepted the
       record, so a calibration that failed with beta left at 0.5 passed
       code_error at ss and ff.
     - serious
     - Both post scripts refuse a record in which cal_busy never falls or
       cal_fail is high once it has, or at the last conversion.
     - pytest on the records of tests/cases/post_records.csv: one of each
       kind per script that must fail, and one that must pass.
     - yes
   * - 24
     - The power row counts the transistors only, since the controller runs
       in d_cosim and draws nothing.
     - serious
     - The flow prints the controller's power at tt, with a row of the
       project's own at 0.1 mW, and the README and datasheet give the sum.
     - The logic_power row; the datasheet's power section.
     - yes
   * - 25
     - The model would take the ramp's bend and the sampling charge as
       constants, the comparator thresholds at 0.9 V only while clock 1
       sees about 0.874 V at the lower transition, and no model row sees
       ff at 1.7 V and 70 C, where the OTA's gain at swing is lowest.
     - serious
     - The model bench runs the ramp and input_switch decks, takes each
       threshold at clock 1's common modes, and has INL and SNDR rows of
       its own at ff, 1.7 V and 70 C.
     - The model's inl and sndr rows and its rows at ss across 0 and 70 C
       and at ff, 1.7 V and 70 C; model_agreement.
     - yes

The runs behind the "yes" entries of findings 21 to 23 are the same
``.ci/run`` of commit aed79e6, whose six long runs cost 0.50 to 0.58 of
those of commit 5092e02 by count (Design failures, Simulation time) and
whose ``make test`` ran the post-record cases, and the clkgen bench on
commit e6119bf for the windows (Clock phases and switch controls, section
"Windows of the controller's outputs").

The runs behind the entries that the model, the logic bench and the flow
now cover (findings 1, 3, 5, 6, 13, 17, 18, 21, 22, 24 and 25) are the
``.ci/run`` of commit 7e36ab1 on a clean clone (2026-12-23), whose
``signoff run`` gave SIGNOFF PASS on both configurations: the model's inl,
sndr and transition_dnl_seeds rows at every corner and its own rows at ss
across 0 and 70 C and at ff, 1.7 V and 70 C (SNDR 59.92 dB at worst, INL
-0.374 LSB), model_agreement at most 0.141 LSB, the logic bench, reset
test and flow rows, the controller's power of 0.093 mW, the converter and
transitions rows with the flow's delays, the model and logic faults on
patched copies, and ``make test`` with the model's pytest cases (six of
which stay as listed misses, Design failures, Lower search margin).

Findings after sign-off
-----------------------

Two faults were found by reading and simulating the project of commit
7c5e847 after its sign-off run. They continue the numbering.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Covered
   * - 26
     - xgoff held the bootstrapped gate against its grounded gate, up to
       3.09 V at ss, 1.9 V and 0 C (input_switch bench, schematic).
     - serious
     - Cascode xgoffc, its gate at vdd.
     - input_switch_held_voltage row
     - yes
   * - 27
     - ramp_margin's description counted sampling charge that its deck
       lacks, and the datasheet let transition_dnl seem to cover d(1).
     - minor
     - Both descriptions state what is measured.
     - None, wording only
     - not applicable
