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

RESULTS_TABLE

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
