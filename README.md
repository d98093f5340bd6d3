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
2026-12-20 (`signoff run signoff/davric.toml` from `.ci/run` on a fresh
clone). No block is drawn yet, so nothing here is from an extracted layout,
and the behavioural model is not written yet.

| Row | Limit | tt | ss | ff | Met |
|---|---|---|---|---|---|
| code_error_typ, code error at DC after calibration | within 1 LSB at tt | -0.083 LSB | | | yes |
| code_error, same, every corner | within 1.5 LSB | -0.083 LSB | no value | -0.101 LSB | no, listed |
| power while converting | at most 1 mW at tt | 0.182 mW | | (0.246 mW) | yes |
| beta, calibrated weight (no limit) | | 0.50048 | none | 0.50026 | |
| transition_dnl, forced pairs after calibration | within 0.5 LSB | -0.031 LSB | no value | +0.063 LSB | no, listed |
| transition DNL with beta 0.5 (no limit) | | +0.125 LSB | no value | +0.125 LSB | |
| settling, residue error 80 ns after a full-scale step | at most 0.25 LSB at ss, 0 and 70 C | | 0.021 LSB (0 C), 0.012 LSB (70 C) | | yes |
| pm_diff, lowest of reset, clock 1 hold, hold and amplify | at least 60 deg, 0 and 70 C | 80.2 deg | 71.0 deg | 79.5 deg | yes |
| pm_cm, lowest of the same four | at least 45 deg, 0 and 70 C | 87.3 deg | 88.8 deg | 87.1 deg | yes |
| startup, bias and output common mode settled | at most 50 us | 9.8 us | 10.9 us | 19.0 us | yes |

Code errors are the worst of eight levels from -0.72 V to +0.73 V, with
gain and offset removed by a least-squares line, on `dout` with
`dout_fine`. Each figure of a row with two temperatures is the lower one.
The converter bench took 53 min at tt and 49 min at ff in that run, with
six long benches sharing eight cores. At ss calibration did not finish, so
the converter and transitions benches ran until signoff stopped them at their
120-minute limit, and gave no value.
In clock 1 the output common mode stepped under the strobe and moved the
first decision's thresholds to about -0.25 V, below the ramp's start. The
clock generator has been changed since, so that the step comes after the
strobe, and that change has not yet had a converter run at ss.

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
