"""ngspice's counts of a converter run split by phase of calibration, from its run folder."""

import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

CLOCK = 200e-9
CONVERSION = 20 * CLOCK


def read_counts(log):
    """(time, cumulative transient iterations, cumulative timepoints) at each microsecond stop."""
    try:
        lines = log.read_text().splitlines()
    except OSError as error:
        raise measure.RecordError(f"{log}: {error}") from error
    times, iterations, points = [0.0], [0], [0]
    for number, line in enumerate(lines):
        if not line.startswith("profile_us "):
            continue
        following = [text for text in lines[number + 1:number + 5] if text.strip()][:2]
        found = [re.fullmatch(rf"Transient {name} = (\d+)", text.strip())
                 for name, text in zip(("iterations", "timepoints"), following)]
        stop = re.fullmatch(r"profile_us (\d+)", line.strip())
        if not stop or len(found) != 2 or not all(found):
            raise measure.RecordError(f"{log}:{number + 1}: a stop without its counts")
        times.append(int(stop.group(1)) * 1e-6)
        iterations.append(int(found[0].group(1)))
        points.append(int(found[1].group(1)))
    if len(times) < 2:
        raise measure.RecordError(f"{log}: no counts")
    times, iterations, points = (measure.np.array(v) for v in (times, iterations, points))
    if measure.np.any(measure.np.diff(times) <= 0) or measure.np.any(measure.np.diff(iterations) < 0):
        raise measure.RecordError(f"{log}: counts out of order")
    return times, iterations, points


def phases(vcd, data, vdd):
    """[(name, start, stop)] in time order: reset, each ramp reset, search and forced set, solve, levels."""
    time = data["time"]
    starts = measure.edges(vcd["r_sample"])
    end = measure.calibration_end(vcd)
    kinds = []
    for start in starts:
        probe = start + CLOCK / 2
        if measure.np.interp(probe, time, data["v(xdut.ramp_reset)"]) > vdd / 2:
            kind = "ramp reset"
        elif measure.np.interp(probe, time, data["v(xdut.ramp_hold)"]) > vdd / 2:
            kind = "forced"
        elif start < end:
            kind = "search"
        else:
            kind = "levels"
        kinds.append((kind, start))
    out = [["reset", 0.0, starts[0]]]
    for kind, start in kinds:
        if kind == "levels" and out[-1][0] not in ("levels", "solve"):
            out.append(["solve", out[-1][2], start])
        if out[-1][0] == kind:
            out[-1][2] = start + CONVERSION
        else:
            out.append([kind, start, start + CONVERSION])
    out[-1][2] = min(out[-1][2], time[-1])
    return [tuple(phase) for phase in out]


def main():
    run = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    times, iterations, points = read_counts(run / "run.log")
    vcd = measure.read_vcd(run / "codes.vcd")
    data = measure.read_wrdata(run / "profile.txt")
    vdd = float(measure.read_wrdata(run / "supplies.txt")["v(vdd)"][-1])
    found = phases(vcd, data, vdd)
    kinds = [name for name, _, _ in found]
    seen = {}
    for name, start, stop in found:
        if stop > times[-1]:
            raise measure.RecordError(f"the counts stop at {times[-1]:g} s, before the {name} phase ends")
        count = measure.np.interp([start, stop], times, iterations)
        pts = measure.np.interp([start, stop], times, points)
        print(f"{name:10s} {start * 1e6:7.2f} to {stop * 1e6:7.2f} us: {(stop - start) * 1e6:6.2f} us, "
              f"{count[1] - count[0]:9.0f} iterations, {pts[1] - pts[0]:8.0f} timepoints")
        seen[name] = seen.get(name, 0) + 1
        label = name.replace(" ", "_")
        if kinds.count(name) == 2:
            label += "_lower" if seen[name] == 1 else "_upper"
        elif kinds.count(name) > 2:
            label += f"_{seen[name]}"
        print(f"{label}_us = {(stop - start) * 1e6:.2f}")
        print(f"{label}_iterations = {count[1] - count[0]:.0f}")
    print(f"iterations = {iterations[-1]}")


if __name__ == "__main__":
    try:
        main()
    except measure.RecordError as error:
        sys.exit(f"profile: {error}")
