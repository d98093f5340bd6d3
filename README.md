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

The table gives each figure with its source: the schematic (kit
transistors, passives and standard cells, with estimated wire loads) or the
extracted MDAC (ota, cmfb and mdac_caps from Magic's extraction of the
drawing, every other leaf from its schematic), and the run that made it.
Runs named "sign-off run" are `signoff run signoff/davric.toml` from
`.ci/run` on a fresh clone, CI=true and an empty HOME. Runs named
"2026-12-21" are single `signoff sim` runs of this commit's benches on
this machine.

| Row | Limit | tt | ss | ff | Source | Met |
|---|---|---|---|---|---|---|
| code_error_typ, code error at DC after calibration | within 1 LSB at tt | -0.109 LSB | | | schematic, sign-off run of 2026-12-20 on commit 0ec294e | yes |
| code_error, same, every corner | within 1.5 LSB | -0.109 LSB | -0.038 LSB | +0.064 LSB | schematic, same run | yes |
| power while converting | at most 1 mW at tt | 0.182 mW | (0.145 mW) | (0.246 mW) | schematic, same run | yes |
| transition_dnl, forced pairs after calibration | within 0.5 LSB | -0.031 LSB | -0.047 LSB | +0.063 LSB | schematic, same run | yes |
| settling, residue error 80 ns after a full-scale step | at most 0.25 LSB at ss, 0 and 70 C | | 0.169 LSB (0 C), 0.088 LSB (70 C) | | extracted, `signoff run signoff/mdac.toml`, 2026-12-21 (SIGNOFF PASS) | yes |
| pm_diff, lowest of reset, clock 1 hold, hold and amplify | at least 60 deg, 0 and 70 C | | 74.5 deg (0 C) | | extracted, loopgain bench, 2026-12-20 | yes |
| ota_gain_swing, open loop with each output 0.4 V from vcm | at least 67 dB, 0 and 70 C | | 68.3 dB (70 C) | | extracted, ota_gain bench, 2026-12-20 | yes |
| mdac_gain_first, mdac_gain_back, one nominal sample | 1.96 to 2.04 | 2.0015, 1.9981 | 1.9813, 1.9880 | 1.9749, 1.9870 | tt schematic, ss and ff extracted, mdac_gain bench, 2026-12-21 | yes |
| mdac_step_ratio, one nominal sample | within 0.1 % | +0.003 % | +0.009 % | -0.005 % | same runs | yes |

Code errors are the worst of eight levels from -0.72 V to +0.73 V, with
gain and offset removed by a least-squares line, on `dout` with
`dout_fine`. Power at ss and ff is in brackets because the specification
states it at tt only. The ss mdac_gain run had three idle clocks before its
first sample and the tt run reltol 1e-4 (doc/failures.rst, Simulation time);
the deck now has eight idle clocks and reltol 3e-4.

The converter, transitions, power, startup and loop-gain rows at every
corner, the mismatch rows (comparator_offset and mdac_gain with ten samples
a corner) and the fault entries are judged on the extracted MDAC by the
sign-off run in CI, which prints its table and signoff/pending. Of the
long runs outside CI, the crossed corners are in doc/corners.rst.

During the converter and transitions runs ngspice prints "XSPICE time is
behind vtime" from the controller's d_cosim instance, 75 to 323 times a
run. In the sign-off run of commit 0ec294e the Verilator side was ahead of
the analog one by at most 9 ps (counted from the run logs), against the
100 ns half period of the 5 MHz clock and the smallest clkgen timing margin
of 0.60 ns (b3 meeting the output after the input lets go, at ff, in the
clkgen bench of 2026-12-20).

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
each device's fingers merged into one instance by layout/merge.py (`make
merged`), and every other leaf from its schematic.

## Use

| Command | What it does |
|---|---|
| `make test` | builds the controller library and runs the project's tests (measurement code, calibration reference, controller RTL) |
| `make typ` | the whole converter on transistors at typical, with the controller in the loop through d_cosim and Verilator; it calibrates, converts eight DC levels and prints the code errors, beta, power and its own run time |
| `make transitions CORNER=ss` | the forced-pair DNL bench at one corner |
| `make layout`, `make merged` | the drawn MDAC, and its extracted netlists with merged fingers |
| `make core` | the layout, `signoff run signoff/mdac.toml`, then the settling and loop-gain benches of signoff/davric.toml on the extracted MDAC |
| `make crossings` | each block's shortest bench at the crossed corners of benches/crossings.toml, one line a bench and crossing (doc/corners.rst) |
| `make supply_ramp`, `make mismatch` | the long runs kept out of CI (benches/outside.toml): the converter from a supply ramp, and the transitions bench with mismatch on |
| `make gmid` | the gm/ID tables and their plot (doc/gmid.png, a generated file) |

The project needs `signoff`, the sign-off command of this design environment,
and the tools it drives: ngspice 45 with d_cosim, Verilator, Icarus Verilog,
Yosys, Magic, Netgen, KLayout, the gdstk Python package and the SKY130 PDK
under `$PDK_ROOT`. `signoff run signoff/davric.toml` judges every row of the
specification, and only a run whose last line is SIGNOFF PASS is signed
off. Rows that are not met or not built yet are listed, with their reasons,
in signoff/pending, which `.ci/run` prints.
