Crossed corners
===============

The sign-off corners are tt (1.8 V, 27 C), ss (1.7 V, 0 C, high resistors
and capacitors) and ff (1.9 V, 70 C, low resistors and capacitors). The
specification's ranges allow crossings that those three leave out, so each
block's shortest bench was also run once at the crossings below, outside CI,
by ``make crossings``. It runs ``scripts/crossings.py``, which calls
``signoff sim benches/crossings.toml BENCH --corner CROSSING`` with the
temperature pinned, and prints one line for each bench and crossing.
benches/crossings.toml includes signoff/davric.toml, so the same rows judge
the figures, and adds the crossings as corners. Mismatch is off
(``--samples 0``), so the rows that hold ten samples are not judged there
and their figures are read against the limits by hand in the table.

========================= ======= ====== ==== ============ =====================================================
Crossing                  Process Supply Temp Res and cap  What it stresses
========================= ======= ====== ==== ============ =====================================================
ss_hot                    ss      1.7 V  70 C high         the OTA's gain at full swing, bias and cascode levels
ff_low_supply             ff      1.7 V  70 C low          leakage of held nodes, headroom at the lowest supply
ff_cold                   ff      1.9 V  0 C  low          phase margin, the clock generator's non-overlap
sf                        sf      1.8 V  27 C nominal      threshold pairs, transmission gates
fs                        fs      1.8 V  27 C nominal      threshold pairs, transmission gates
ss_low_rc                 ss      1.7 V  0 C  low          RC delays against gates, ramp current, bias resistor
ff_high_rc                ff      1.9 V  70 C high         RC delays against gates, ramp current, bias resistor
========================= ======= ====== ==== ============ =====================================================

Results
-------

The drawn ota, cmfb and mdac_caps are simulated from Magic's extracted
netlists and every other leaf from its schematic. The clkgen and mdac_gain
figures come from ``scripts/crossings.py --only clkgen mdac_gain`` on
2026-12-22, on commit cdb8971, where clkgen stops its phases on ``m_stop``
and its two-finger cells and mode latches are written out from the kit's
devices; its non-overlap there is the smaller of the two at the edges of
``clk``, where the earlier runs measured one. The loopgain figures come from
``scripts/crossings.py --only mdac_gain loopgain`` on 2026-12-21, on the
drawing of commit 91e8318, in which b1's switch to vcm stands one place
further in (Design failures, "Back-end step smaller at d = -1 on the
extracted MDAC"). The input_switch figures come from
``scripts/crossings.py --only input_switch`` on 2026-12-23, on the working
tree of the commit that adds the cascode xgoffc (Design failures, "Gate-off
device over its oxide rating"), with held_max_v the worst of the crossing's
temperature at 1.7 and 1.9 V. Every other figure comes from one run of ``make
crossings`` on 2026-12-20, on the working tree of the commit that adds this
file; the cells of those benches have not changed since. The startup, ramp
and clkgen benches at ff_high_rc finished after the table was first drawn
up, in the same run.

.. list-table::
   :header-rows: 1

   * - Bench, figure (limit)
     - ss_hot
     - ff_low_supply
     - ff_cold
     - sf
     - fs
     - ss_low_rc
     - ff_high_rc
   * - startup, settle_us (at most 50 us)
     - 19.7
     - 15.1
     - 9.9
     - 9.9
     - 9.7
     - 11.6
     - 13.7
   * - ota_gain, gain_mid_db (at least 72 dB)
     - 73.8
     - **72.0 (71.98)**
     - 73.9
     - 73.9
     - 73.9
     - 72.2
     - 75.0
   * - ota_gain, gain_swing_db (at least 67 dB)
     - 67.7
     - **64.9**
     - 72.5
     - 72.0
     - 71.7
     - 67.8
     - 73.3
   * - loopgain, pm_diff_deg (at least 60 deg)
     - 81.4
     - 80.8
     - 79.8
     - 79.0
     - 82.0
     - 73.8
     - 80.2
   * - loopgain, pm_cm_deg (at least 45 deg)
     - 89.5
     - 90.2
     - 89.0
     - 88.4
     - 91.2
     - 91.9
     - 88.3
   * - loopgain, tau_amp_ns (no row)
     - 7.87
     - 5.92
     - 5.54
     - 6.64
     - 6.73
     - 4.51
     - 8.06
   * - mdac_gain, gain_first (1.96 to 2.04)
     - 1.9815
     - 1.9757
     - 1.9748
     - 1.9775
     - 1.9792
     - 1.9756
     - 1.9804
   * - mdac_gain, gain_back (1.96 to 2.04)
     - 1.9890
     - 1.9870
     - 1.9856
     - 1.9872
     - 1.9874
     - 1.9862
     - 1.9898
   * - mdac_gain, step_ratio_pct (within 0.1 %)
     - -0.0009
     - 0.0025
     - -0.0080
     - 0.0029
     - -0.0054
     - 0.0014
     - -0.0033
   * - comparator_offset, decision_ns (at most 3 ns)
     - 1.41
     - 0.93
     - 0.77
     - 1.04
     - 1.05
     - 1.50
     - 0.78
   * - ramp, margin (at least 1.6)
     - 2.29
     - 4.91
     - 4.53
     - 3.43
     - 2.83
     - 3.48
     - 2.95
   * - input_switch, ron_ohm (at most 300 ohm)
     - 126.4
     - 106.5
     - 65.1
     - 89.0
     - 100.0
     - 108.3
     - 94.3
   * - input_switch, held_max_v (at most 1.95 V), at 1.7 and 1.9 V
     - 1.90
     - 1.90
     - 1.90
     - 1.90
     - 1.90
     - 1.90
     - 1.90
   * - clkgen, nonoverlap_ns (at least 2 ns)
     - 4.20
     - 2.40
     - 2.07
     - 2.88
     - 3.04
     - 3.39
     - 3.10

Figures in bold miss their row. The ota_gain rows miss at ff_low_supply:
the fast corner's larger current raises the saturation voltages of the fold
sources and PMOS cascodes by 15 to 20 mV, and at 1.7 V the PMOS side has
only 0.4 V for both at a 1.3 V output. It is listed in signoff/pending with
its figure. The mdac_gain run at that crossing puts the back end's
compression at -0.8 V at -0.18 % and clock 1's at +0.03 %, inside the
spread of the crossings where the gain rows are met. Design failures,
"Amplifier", records the attempts on the OTA's gain at swing.

The nominal comparator offsets at the crossings lie between 2.2 and 3.9 mV,
well inside the 15 mV sigma of the mismatch row. The back end's compression
at -0.8 V on the extracted MDAC reads -0.18 to -0.27 % at the crossings,
against -0.60 to -0.87 % on the drawing of 2026-12-20 and -0.03 to -0.13 %
on the schematic. Design failures records the cause and the fix.
