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

Every figure below comes from the schematic (kit transistors, passives and
standard cells, with estimated wire loads), in the sign-off run of
2026-12-20 on commit 0ec294e (`signoff run signoff/davric.toml` from
`.ci/run` on a fresh clone, CI=true, empty HOME; it ended SIGNOFF OPEN, with
only the rows of signoff/pending open). No block is drawn yet, so nothing
here is from an extracted layout, and the behavioural model is not written
yet.

| Row | Limit | tt | ss | ff | Met |
|---|---|---|---|---|---|
| code_error_typ, code error at DC after calibration | within 1 LSB at tt | -0.109 LSB | | | yes |
| code_error, same, every corner | within 1.5 LSB | -0.109 LSB | -0.038 LSB | +0.064 LSB | yes |
| power while converting | at most 1 mW at tt | 0.182 mW | (0.145 mW) | (0.246 mW) | yes |
| beta, calibrated weight (no limit) | | 0.50047 | 0.50031 | 0.50026 | |
| converter bench run time (no limit) | | 53 min | 59 min | 51 min | |
| transition_dnl, forced pairs after calibration | within 0.5 LSB | -0.031 LSB | -0.047 LSB | +0.063 LSB | yes |
| transition DNL with beta 0.5 (no limit) | | +0.125 LSB | +0.063 LSB | +0.125 LSB | |
| settling, residue error 80 ns after a full-scale step | at most 0.25 LSB at ss, 0 and 70 C | | 0.021 LSB (0 C), 0.012 LSB (70 C) | | yes |
| pm_diff, lowest of reset, clock 1 hold, hold and amplify | at least 60 deg, 0 and 70 C | 80.2 deg | 71.0 deg | 79.5 deg | yes |
| pm_cm, lowest of the same four | at least 45 deg, 0 and 70 C | 87.3 deg | 88.8 deg | 87.1 deg | yes |
| startup, bias and output common mode settled | at most 50 us | 9.8 us | 10.9 us | 19.0 us | yes |

Code errors are the worst of eight levels from -0.72 V to +0.73 V, with
gain and offset removed by a least-squares line, on `dout` with
`dout_fine`. Each figure of a row with two temperatures is the lower one.
Power at ss and ff is in brackets because the specification states it at
tt only. The beta printed by the transitions bench at ss was 0.50032 (its
own calibration run). Run times in that run, with six long benches sharing
eight cores: the converter bench took 53 min at tt, 59 min at ss and 51 min
at ff; the transitions bench 57, 61 and 54 min. The whole of `.ci/run` took
62 min.

During the converter and transitions runs ngspice prints "XSPICE time is
behind vtime" from the controller's d_cosim instance, 75 to 323 times a
run. Each message prints both times, and the Verilator side was ahead of
the analog one by at most 9 ps in that run (counted from the run logs), against the
100 ns half period of the 5 MHz clock and the smallest clkgen timing margin of 0.50 ns (b3 meeting
the output after the input lets go, at ff, in the clkgen bench on commit
66f446b).

The settling, loop-gain and transition rows are specified on the extracted
MDAC and are met here on the schematic only. The rows and parts that are
not met or not built yet are listed in signoff/pending, which `.ci/run`
prints.

## Use

Two commands cover normal work:

| Command | What it does |
|---|---|
| `make typ` | the whole converter on transistors at typical, with the controller in the loop through d_cosim and Verilator; it calibrates, converts eight DC levels and prints the code errors, beta, power and its own run time |
| `make test` | builds the controller library and runs the project's tests (measurement code, calibration reference, controller RTL) |

`make transitions CORNER=ss` runs the forced-pair DNL bench at one corner,
and `make gmid` remakes the gm/ID tables and their plot (doc/gmid.png, a
generated file).

The project needs `signoff`, the sign-off command of this design environment,
and the tools it drives: ngspice 45 with d_cosim, Verilator, Icarus Verilog,
Yosys and the SKY130 PDK under `$PDK_ROOT`. `signoff run signoff/davric.toml`
judges every row of the specification, and only a run whose last line is
SIGNOFF PASS is signed off. Rows that are not met yet are listed, with their
reasons, in signoff/pending.
