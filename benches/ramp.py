"""Ramp slope per conversion while searching, its margin over the fall that 1 pF of sampled charge
would cause, and drift while held."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

NAMES = ("time", "v(ramp)", "v(ramp_reset)", "v(ramp_hold)", "v(vdd)")
CONVERSION = 4e-6
VCM = 0.9
# 1 pF sampled from the 20 pF ramp; the input switches and the MDAC's own capacitance are not in the deck
SAMPLE_SHARE = 1 / 21
LEVELS = {"low": 0.7, "high": 1.1, "top": 1.2}
SPAN = 0.02
HELD_CONVERSIONS = 10


def slope(time, ramp, level, start, stop):
    """Slope in V per conversion where the ramp passes level, over SPAN about it."""
    inside = (time >= start) & (time <= stop)
    t0 = measure.crossing_time(time[inside], ramp[inside], level - SPAN / 2, rising=True)
    t1 = measure.crossing_time(time[inside], ramp[inside], level + SPAN / 2, after=t0, rising=True)
    return SPAN / (t1 - t0) * CONVERSION


def figures(data):
    """Figures of one run, in the order printed."""
    measure.require(data, NAMES, "ramp.txt")
    time, ramp = data["time"], data["v(ramp)"]
    half = float(np.median(data["v(vdd)"])) / 2
    releases = measure.crossing_times(time, data["v(ramp_reset)"], half, rising=False)
    resets = measure.crossing_times(time, data["v(ramp_reset)"], half, rising=True)
    holds = measure.crossing_times(time, data["v(ramp_hold)"], half, rising=True)
    if releases.size != 2 or resets.size != 1 or holds.size != 1:
        raise measure.RecordError("the record does not hold one search and one hold")
    search, stop, held = releases[0], resets[0], releases[1]
    if not search < stop < holds[0] < held:
        raise measure.RecordError("reset, search and hold are out of order")

    result = {}
    for label, level in LEVELS.items():
        result[f"slope_{label}_mv"] = 1e3 * slope(time, ramp, level, search, stop)
    result["margin"] = result["slope_high_mv"] / (1e3 * SAMPLE_SHARE * (LEVELS["high"] - VCM))

    # from 1 us after the reset lets go, past its charge step
    start = held + 1e-6
    end = start + HELD_CONVERSIONS * CONVERSION
    if end > time[-1]:
        raise measure.RecordError("the hold is shorter than ten conversions")
    level = float(np.interp(start, time, ramp))
    result["held_v"] = level
    result["drift_uv"] = 1e6 * (float(np.interp(end, time, ramp)) - level) / HELD_CONVERSIONS
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for name, value in figures(measure.read_wrdata(folder / "ramp.txt")).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.RecordError as error:
        sys.exit(f"ramp: {error}")
