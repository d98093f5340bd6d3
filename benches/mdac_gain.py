"""Gain, DAC step, offset and compression of clock 1 and of the back end, from benches/mdac_gain.sp."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

NAMES = ("time", "v(outp)", "v(outn)", "v(diff)", "v(xclkgen.phih_early)", "v(s_samp)", "v(s_dp)",
         "v(s_dn)", "v(vdd)")
CLOCK = 200e-9
LARGE_V = 0.6
SAME_INPUT_V = 0.01
OFF_LINE_V = 0.01
SAME_HOLD_V = 1e-4


def conversions(data):
    """(x, d(1), r(2), d(2), r(3)) of every conversion in the record.

    r(k) is the output at the fall of phih_early in clock k, where C1 takes its sample.
    """
    measure.require(data, NAMES, "mdac_gain.txt")
    time = data["time"]
    half = float(np.median(data["v(vdd)"])) / 2
    residue = data["v(outp)"] - data["v(outn)"]
    sample_ends = measure.crossing_times(time, data["v(s_samp)"], half, rising=False)
    holds = measure.crossing_times(time, data["v(xclkgen.phih_early)"], half, rising=False)
    if sample_ends.size == 0:
        raise measure.RecordError("no sample phase in the record")

    found = []
    for start in sample_ends:
        ends = holds[holds > start][:3]
        if ends.size < 3 or ends[-1] - start > 3.5 * CLOCK:
            raise measure.RecordError(f"the conversion sampled at {start:g} s does not reach clock 3")
        x = float(np.interp(start, time, data["v(diff)"]))
        digits = []
        for begin, end in zip(ends[:-1], ends[1:]):
            positive = measure.high_between(time, data["v(s_dp)"], half, begin, end)
            negative = measure.high_between(time, data["v(s_dn)"], half, begin, end)
            if positive and negative:
                raise measure.RecordError(f"both DAC switches closed between {begin:g} and {end:g} s")
            digits.append(1 if positive else (-1 if negative else 0))
        r1, r2, r3 = (float(np.interp(t, time, residue)) for t in ends)
        found.append((x, digits[0], r2, digits[1], r3, r1))

    # equal levels must be held alike in clock 1, or the steps from them mean nothing
    for a, first in enumerate(found):
        for second in found[a + 1:]:
            if abs(first[0] - second[0]) < 1e-6 and abs(first[5] - second[5]) > SAME_HOLD_V:
                raise measure.RecordError(f"x = {first[0]:+.3f} V is held {1e6 * abs(first[5] - second[5]):.0f} uV apart in two conversions")
    return [conversion[:5] for conversion in found]


def cycle(points):
    """Gain, step, offset and compression at +0.8 and -0.8 V of one cycle, from (r_in, d, r_out).

    The gain and offset are the line through the d = 0 points below 0.6 V. The step is the change
    of output with d at equal inputs, so that it does not depend on the gain, and it holds
    whatever error the amplifier has at the two outputs of each pair. The compression is the
    shortfall of the points beyond 0.6 V from the line, as a share of their swing from the offset.
    """
    points = np.asarray(points, dtype=float)
    if points.ndim != 2 or points.shape[1] != 3:
        raise measure.RecordError("points are not (input, decision, output)")
    r_in, d, r_out = points.T

    small = (d == 0) & (np.abs(r_out) < LARGE_V)
    if np.count_nonzero(small) < 2 or np.ptp(r_in[small]) < 0.05:
        raise measure.RecordError("fewer than two levels with d = 0 below 0.6 V")
    gain, offset = np.polyfit(r_in[small], r_out[small], 1)

    steps = []
    for a in range(len(points)):
        for b in range(a + 1, len(points)):
            if d[a] != d[b] and abs(r_in[a] - r_in[b]) < SAME_INPUT_V:
                steps.append((gain * (r_in[a] - r_in[b]) - (r_out[a] - r_out[b])) / (d[a] - d[b]))
    if not steps:
        raise measure.RecordError("no pair of points with equal inputs and different d")
    step = float(np.mean(steps))

    line = gain * r_in - d * step + offset
    worst = float(np.max(np.abs(line - r_out)))
    if worst > OFF_LINE_V:
        raise measure.RecordError(f"a point lies {1e3 * worst:.1f} mV off the residue line")
    compression = {}
    for sign in (1, -1):
        large = sign * r_out > LARGE_V
        if not np.any(large):
            raise measure.RecordError(f"no point near {sign * 0.8:+.1f} V")
        compression[sign] = float(np.mean((line[large] - r_out[large]) / (line[large] - offset)))
    return float(gain), step, float(offset), compression[1], compression[-1]


def figures(found):
    """Figures of one run, in the order printed."""
    first = cycle([(x, d1, r2) for x, d1, r2, _, _ in found])
    back = cycle([(r2, d2, r3) for _, _, r2, d2, r3 in found])
    result = {}
    for label, (gain, step, offset, positive, negative) in (("first", first), ("back", back)):
        result[f"gain_{label}"] = gain
        result[f"step_{label}_v"] = step
        result[f"offset_{label}_mv"] = 1e3 * offset
        result[f"compression_{label}_pos_pct"] = 100 * positive
        result[f"compression_{label}_neg_pct"] = 100 * negative
    result["step_ratio_pct"] = 100 * (back[1] / first[1] - 1)
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    found = conversions(measure.read_wrdata(folder / "mdac_gain.txt"))
    for x, d1, r2, d2, r3 in found:
        print(f"x {x:+.4f} V, d(1) {d1:+d}, r(2) {r2:+.6f} V, d(2) {d2:+d}, r(3) {r3:+.6f} V")
    for name, value in figures(found).items():
        print(f"{name} = {value:.6f}" if name.startswith(("gain", "step_f", "step_b")) else f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.RecordError as error:
        sys.exit(f"mdac_gain: {error}")
