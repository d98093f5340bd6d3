# Davric

Davric is a 10-bit, 250 kS/s cyclic ADC IP on SKY130 for wearable
bio-sensing front ends (ECG, PPG and bioimpedance multiplexed into one
converter). One fully differential MDAC is reused for all fourteen 1.5-bit
decisions. At power-up the converter measures its own residue gain: a slow
on-chip ramp rises until the first decision flips, the ramp is held, and the
controller converts it with the first decision forced in quads of low, high,
high, low and high, low, low, high. The code jumps set the weight that the
digital correction uses from then on, so the ramp's linearity does not enter.

## Block diagram

```
            vinp ──► input_switch ─┐                        ┌──► comparator hi ──┐
 ramp ──────────────► (valt)       ├──► mdac: C1, C3, ota,  ┤                    ├──► davric_ctrl ──► dout[9:0]
            vinn ──► input_switch ─┘    cmfb, switches      └──► comparator lo ──┘    (SystemVerilog)  dout_fine[5:0]
   vcm ─────────────► (valt)                ▲     ▲                ▲ ladder              │          dout_valid
                                            │     │ refp refn vcm                        │          cal_busy, cal_fail
 bias ──► nbias ncas pcas pbias ────────────┘     │                                      │
      └─► pramp ──► ramp ◄── vramp0               └──── clkgen (phases, switch drives) ◄─┘ modes, DAC select
                                                          ▲ clk
```

## Results

Each figure names its source and run. "Extracted" means ota, cmfb and
mdac_caps from Magic's extraction of the drawing, merged by layout/merge.py
as signoff/davric.toml uses them, with every other leaf from its schematic;
"schematic" means every leaf from its schematic with estimated wire loads.
The sign-off run of commit aed79e6 is `.ci/run` on a fresh clone on this
machine on 2026-12-22, CI=true and an empty HOME, which runs `signoff run`
on both configurations; its figures are the worst over the samples and the
temperatures of each row. signoff's own table of that run labels each row
"met on the schematic", its name for the converter's top-level netlist; the
cells that the run simulated hold ota, cmfb and mdac_caps from the merged
extraction.

| Row | Limit | tt | ss | ff | Source | Met |
|---|---|---|---|---|---|---|
| code_error_typ, code error at DC after calibration | within 1 LSB at tt | +0.203 LSB |  |  | extracted, sign-off run of commit aed79e6 | yes |
| code_error, same, every corner | within 1.5 LSB | +0.203 LSB | +0.175 LSB | +0.173 LSB | same | yes |
| power while converting | at most 1 mW at tt | 0.175 mW | (0.139 mW) | (0.237 mW) | same | yes |
| transition_dnl, forced pairs after calibration | within 0.5 LSB | -0.094 LSB | -0.141 LSB | +0.094 LSB | same | yes |
| settling, residue error 80 ns after a full-scale step | at most 0.25 LSB at ss, 0 and 70 C |  | 0.178 LSB |  | same; the raw extraction gave 0.174 LSB in the same run (signoff/mdac.toml, SIGNOFF PASS) | yes |
| pm_diff, lowest of reset, clock 1 hold, hold and amplify | at least 60 deg, 0 and 70 C | 80.6 deg | 74.6 deg | 79.8 deg | same | yes |
| pm_cm, lowest of the same four | at least 45 deg, 0 and 70 C | 88.7 deg | 87.7 deg | 89.0 deg | same | yes |
| startup, bias and output common mode settled | at most 50 us | 9.7 us | 11.2 us | 15.5 us | same | yes |
| ota_gain_mid, open loop at mid swing | at least 72 dB, 0 and 70 C | 73.98 dB | 73.80 dB | 73.82 dB | same | yes |
| ota_gain_swing, each output 0.4 V from vcm | at least 67 dB, 0 and 70 C | 71.22 dB | 67.73 dB | 71.66 dB | same | yes |
| comparator_offset_hi, sigma of 10 samples | at most 15 mV | 8.72 mV | 9.07 mV | 8.34 mV | same (no drawn leaf) | yes |
| comparator_offset_lo, sigma of 10 samples | at most 15 mV | 5.26 mV | 5.54 mV | 5.00 mV | same | yes |
| comparator_decision, 1 mV overdrive, every sample | at most 3 ns | 1.07 ns | 1.55 ns | 0.81 ns | same | yes |
| mdac_gain_first, every one of 10 samples | 1.96 to 2.04 | 1.9786 to 1.9800 | 1.9810 to 1.9820 | 1.9748 to 1.9758 | same | yes |
| mdac_gain_back, every one of 10 samples | 1.96 to 2.04 | 1.9867 to 1.9889 | 1.9863 to 1.9891 | 1.9871 to 1.9881 | same | yes |
| mdac_step_ratio, every one of 10 samples | within 0.1 % | -0.010 to +0.012 % | -0.017 to +0.018 % | -0.009 to -0.000 % | same | yes |
| ramp_margin | at least 1.6 | 3.12 | 2.02 | 5.03 | same (no drawn leaf) | yes |
| input_switch_ron, worst over 0.5 to 1.3 V | at most 300 ohm | 92.3 ohm | 102.5 ohm | 94.9 ohm | same | yes |

Code errors are the worst of eight levels from -0.72 V to +0.73 V, with
gain and offset removed by a least-squares line, on `dout` with
`dout_fine`. Each figure of a row with two temperatures is the worse one.
Power at ss and ff is in brackets because the specification states it at
tt only. Calibration gave beta 0.50314 (tt), 0.50332 (ss) and 0.50309 (ff)
in the converter runs, and the transitions runs the same within 2e-5. The
whole `.ci/run` took 1,434 s alone on this machine, and that of commit
5a55a7e, with the same decks and post scripts rearranged, 1,341 s with the
same counts and figures. Its six long runs took
776,554 to 960,575 transient iterations each, 0.50 to 0.58 of the same runs
of commit 5092e02 by iterations times MOSFETs, and 1,004 to 1,269 s of CPU
(Design failures, Simulation time). The benches start the upper search
just below the transition at each corner, the phases stop while nothing is
converted, and clkgen holds 208 MOSFETs instead of 288. The machine ran
about three times faster that day than in the 6,579 s run of commit 4c8927b.

On the drawing of commit d40b669 the whole converter at tt (runs of
2026-12-21 with KLU, Design failures, Simulation time) calibrated to beta
0.50315 with a worst code error of 0.81 LSB and a transition DNL of +-0.41
LSB, because the control of b1's switch to vcm coupled to the p side's
summing node only when d = 0. The drawing of this commit moves that switch
away (Design failures, "Back-end step smaller at d = -1 on the extracted
MDAC").

The long runs at tt are kept out of CI (benches/outside.toml), on the
extracted MDAC. The supply-ramp run is on the drawing of commit 91e8318
(2026-12-21), with the lower ramp start then at 0.64 V. The mismatch runs
(2026-12-22, the same drawing and the benches of commit 4c8927b) start the
lower search at 0.60 V, as the benches now do, and calibration ended at
137.9 us in both. Neither has been run again since clkgen stops its phases
on `m_stop` (commit e6119bf) and the benches start their clock high, and
both keep the upper start at 1.04 V.

| Run | Result |
|---|---|
| `make supply_ramp`: the converter from a 10 us supply ramp, rst_n released at its end, with the 256-clock start wait | calibration completed, cal_fail low, beta 0.50314, worst code error +0.179 LSB over the eight levels (limit 1 LSB), power 0.178 mW |
| `make mismatch`, seed 1: the transitions bench with transistor mismatch on | cal_fail low, beta 0.50309, worst transition DNL -0.141 LSB (limit 0.5 LSB), +0.81 LSB before calibration |
| `make mismatch`, seed 2 | cal_fail low, beta 0.50301, worst transition DNL -0.078 LSB, +0.88 LSB before calibration |

With the earlier 0.64 V start seed 2 never left the lower search, because
clock 1 places the lower threshold about 40 mV further out than the later
clocks (Design failures, "Lower search stuck at a mismatch seed").

The crossed corners are tabulated in Crossed corners.

During the converter and transitions runs ngspice prints "XSPICE time is
behind vtime" from the controller's d_cosim instance, 237 to 561 times a
run. In the sign-off run of commit aed79e6 the Verilator side was ahead of
the analog one by at most 8.2 ps (counted from the run logs), against the
100 ns half period of the 5 MHz clock and the smallest clkgen timing margin
of 0.45 ns (b3 meeting the output after the input lets go, at ff, in the
clkgen bench on commit e6119bf).

## Layout

The MDAC core (ota, cmfb and mdac_caps) is drawn by one gdstk script,
layout/mdac.py, from the kit's layers and rules: a common-centroid 4 by 4
MIM array for C1 and C3 of both sides inside a ring of dummy units, a
common-centroid input pair with dummies, and guard rings around each well.
`make layout` writes build/gds/{ota,cmfb,mdac_caps}.gds and
doc/mdac_layout.png, a generated file. The drawn areas are 1,563 um2 (ota),
1,428 um2 (cmfb) and 7,619 um2 (mdac_caps).

![MDAC layout](doc/mdac_layout.png)

Two sign-off configurations judge the design. signoff/mdac.toml lists the
three drawn leaves: DRC in Magic and KLayout, LVS, capacitance extraction,
the settling row on the extracted MDAC alone, and a layout fault (one unit
of C1 wired to C3's bottom plate) that LVS must refuse. signoff/davric.toml
judges the whole converter with those leaves taken from Magic's extraction,
the fingers of each device merged by layout/merge.py into one finger with a
multiplier (`make merged`), and every other leaf from its schematic.

## Use

| Command | What it does |
|---|---|
| `make test` | builds the controller library and runs the project's tests (measurement code, calibration reference, controller RTL) |
| `make typ` | the whole converter on transistors at typical, with the controller in the loop through d_cosim and Verilator; it calibrates, converts eight DC levels and prints the code errors, beta, power and its own run time |
| `make transitions CORNER=ss` | the forced-pair DNL bench at one corner |
| `make layout`, `make merged` | the drawn MDAC, and its extracted netlists with merged fingers |
| `make core` | the layout, `signoff run signoff/mdac.toml`, then the settling and loop-gain benches of signoff/davric.toml on the extracted MDAC |
| `make crossings` | each block's shortest bench at the crossed corners of benches/crossings.toml, one line a bench and crossing (Crossed corners) |
| `make supply_ramp`, `make mismatch` | the long runs kept out of CI (benches/outside.toml): the converter from a supply ramp, and the transitions bench with mismatch on |
| `make profile CORNER=ss` | the converter run with ngspice's iterations and timepoints split by phase of calibration (benches/outside.toml) |
| `make gmid` | the gm/ID tables and their plot (doc/gmid.png, a generated file) |

The project needs `signoff`, the sign-off command of this design environment,
and the tools it drives: ngspice 45 with d_cosim, Verilator, Icarus Verilog,
Yosys, Magic, Netgen, KLayout, the gdstk Python package and the SKY130 PDK
under `$PDK_ROOT`. `signoff run signoff/davric.toml` judges every row of the
specification, and only a run whose last line is SIGNOFF PASS is signed
off. Rows that are not met or not built yet are listed, with their reasons,
in signoff/pending, which `.ci/run` prints.
