"""Transition DNL of the forced pairs of the transitions bench, from its run folder."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
from converter import conversions  # noqa: E402

LEVELS = 6
DECISIONS = 14
CLOCK = 200e-9
FORCED = 2


def raw_digits(vcd, valid_time):
    """d(1)..d(14) of the conversion whose dout_valid rose at valid_time, from the latches."""
    starts = measure.edges(vcd["r_sample"])
    starts = starts[starts < valid_time]
    if starts.size == 0:
        raise measure.RecordError(f"no sample phase before {valid_time:g} s")
    start = starts[-1]
    digits = []
    for k in range(1, DECISIONS + 1):
        when = start + (k + 0.75) * CLOCK
        digits.append(measure.decision(measure.bit_at(vcd["r_hi"], when), measure.bit_at(vcd["r_lo"], when)))
    return digits


def main():
    run = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vcd = measure.read_vcd(run / "codes.vcd")
    found = conversions(vcd)
    measure.calibration_end(vcd, last=found[-1][0] if found else None)
    if len(found) < 2 * LEVELS:
        raise measure.RecordError(f"{len(found)} conversions after calibration, expected {2 * LEVELS}")

    print("cal_fail = 0")
    after, before = [], []
    for pair in range(LEVELS):
        (t_low, code_low), (t_high, code_high) = found[2 * pair], found[2 * pair + 1]
        after.append(float(measure.pair_dnl([code_low], [code_high])[0]))
        digits = []
        for t in (t_low, t_high):
            d = raw_digits(vcd, t)
            d[FORCED - 1] = measure.decision(measure.bit_at(vcd["r_fv1"], t), measure.bit_at(vcd["r_fv0"], t))
            digits.append(measure.code_from_digits(d, 0.5))
        before.append(float(measure.pair_dnl([digits[0]], [digits[1]])[0]))
        print(f"transition {pair}: dnl {after[-1]:+.4f} LSB, with beta 0.5 {before[-1]:+.4f} LSB")
        print(f"dnl_lsb = {after[-1]:.4f}")
        print(f"dnl_before_lsb = {before[-1]:.4f}")
    print(f"dnl_worst_lsb = {measure.worst(after):.4f}")
    print(f"dnl_before_worst_lsb = {measure.worst(before):.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.RecordError as error:
        sys.exit(f"transitions: {error}")
