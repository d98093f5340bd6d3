"""On-resistance of the input switch at each level, main path and valt path, from benches/input_switch.sp."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

NAMES = ("time", "v(vin)", "v(valt)", "v(vout)", "v(ref)", "v(sample)", "v(cal)", "v(vdd)")
LOAD_OHM = 10e3
BEFORE_END = 10e-9
LEVELS = 9
TRANSITIONS_V = (0.7, 1.1)


def resistances(data):
    """(level, cal, ohm) at the end of each sample phase."""
    measure.require(data, NAMES, "input_switch.txt")
    time = data["time"]
    half = float(np.median(data["v(vdd)"])) / 2
    ends = measure.crossing_times(time, data["v(sample)"], half, rising=False)
    found = []
    for end in ends:
        at = end - BEFORE_END
        cal = float(np.interp(at, time, data["v(cal)"])) > half
        source = float(np.interp(at, time, data["v(valt)" if cal else "v(vin)"]))
        out = float(np.interp(at, time, data["v(vout)"]))
        current = (out - float(np.interp(at, time, data["v(ref)"]))) / LOAD_OHM
        if current <= 0:
            raise measure.RecordError(f"no current through the switch at {at:g} s")
        found.append((source, cal, (source - out) / current))
    return found


def figures(found):
    """Figures of one run, in the order printed."""
    result = {}
    for cal, label in ((False, "ron_ohm"), (True, "valt_ron_ohm")):
        values = [ohm for _, on_valt, ohm in found if on_valt == cal]
        if len(values) != LEVELS:
            raise measure.RecordError(f"{len(values)} levels on the {'valt' if cal else 'main'} path, expected {LEVELS}")
        result[label] = max(values)
    ramp = [ohm for level, on_valt, ohm in found if on_valt and min(abs(level - t) for t in TRANSITIONS_V) < 0.01]
    if len(ramp) != len(TRANSITIONS_V):
        raise measure.RecordError("the valt path lacks a level at a transition")
    result["valt_ron_transitions_ohm"] = max(ramp)
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    found = resistances(measure.read_wrdata(folder / "input_switch.txt"))
    for level, cal, ohm in found:
        print(f"{'valt' if cal else 'vin '} {level:.2f} V: {ohm:.1f} ohm")
    for name, value in figures(found).items():
        print(f"{name} = {value:.1f}")


if __name__ == "__main__":
    try:
        main()
    except measure.RecordError as error:
        sys.exit(f"input_switch: {error}")
