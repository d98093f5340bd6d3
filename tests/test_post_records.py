import csv
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "post_records.csv"
CLOCK = 200e-9
CONVERSION = 20 * CLOCK
CONVERSIONS = {"converter": 8, "transitions": 12}
BITS = ([f"r_d{i}" for i in range(9, -1, -1)] + [f"r_f{i}" for i in range(5, -1, -1)]
        + ["r_valid", "r_busy", "r_fail", "r_sample", "r_hi", "r_lo", "r_fv1", "r_fv0"])


def read_cases():
    with open(CASES, newline="") as file:
        return list(csv.DictReader(file))


def write_vcd(path, changes):
    """changes: {name: [(time, bit), ...]}, each list in time order."""
    codes = {name: chr(33 + i) for i, name in enumerate(changes)}
    lines = ["$timescale 1ps $end"]
    lines += [f"$var wire 1 {codes[name]} {name} $end" for name in changes]
    lines += ["$enddefinitions $end", "#0", "$dumpvars"]
    events = sorted((round(t * 1e12), name, bit) for name, rows in changes.items() for t, bit in rows)
    now = 0
    for stamp, name, bit in events:
        if stamp != now:
            lines.append(f"#{stamp}")
            now = stamp
        lines.append(f"{bit}{codes[name]}")
    path.write_text("\n".join(lines) + "\n")


DNL_LSB = 0.25


def record(folder, bench, busy_falls_us, cal_fail):
    """A converter or transitions record: calibration, then one code a conversion on a line.

    The transitions record holds pairs at six levels, each high code DNL_LSB above its low one.
    """
    changes = {name: [(0.0, 0)] for name in BITS}
    changes["r_busy"] = [(0.0, 1)]
    if bench == "converter":
        levels = np.linspace(-0.7, 0.7, CONVERSIONS[bench])
        offsets = np.zeros(len(levels))
    else:
        levels = np.repeat(np.linspace(-0.5, 0.5, CONVERSIONS[bench] // 2), 2)
        offsets = np.tile([0.0, DNL_LSB], CONVERSIONS[bench] // 2)
    stop = 60e-6
    if busy_falls_us:
        end = float(busy_falls_us) * 1e-6
        changes["r_busy"].append((end, 0))
        changes["r_fail"].append((end, int(cal_fail)))
        for i, (level, offset) in enumerate(zip(levels, offsets)):
            start = end + i * CONVERSION
            changes["r_sample"] += [(start, 1), (start + CLOCK, 0)]
            for k in range(1, 15):
                digit = 1 if level > 0.2 else (-1 if level < -0.2 else 0)
                hi, lo = {1: (1, 1), 0: (0, 1), -1: (0, 0)}[digit]
                changes["r_hi"].append((start + (k + 0.5) * CLOCK, hi))
                changes["r_lo"].append((start + (k + 0.5) * CLOCK, lo))
            code = round((512 + level / 1.6 * 1024 + offset) * 64)
            valid = start + 15.5 * CLOCK
            for bit, name in enumerate(reversed(BITS[:16])):
                changes[name].append((valid - 10e-9, (code >> bit) & 1))
            changes["r_valid"] += [(valid, 1), (valid + CLOCK, 0)]
        stop = end + len(levels) * CONVERSION + CLOCK
    for name in changes:
        changes[name].sort()
    write_vcd(folder / "codes.vcd", changes)

    if bench == "converter":
        time = np.arange(0, stop, 50e-9)
        diff = np.full_like(time, levels[0])
        if busy_falls_us:
            for i, level in enumerate(levels):
                diff[time >= end + i * CONVERSION + 16 * CLOCK] = levels[min(i + 1, len(levels) - 1)]
        columns = {"time": time, "v(diff)": diff, "v(vdd)": np.full_like(time, 1.8),
                   "i(vdd)": np.full_like(time, -1e-4), "v(refp_src)": np.full_like(time, 1.3),
                   "i(vrefp)": np.zeros_like(time), "v(refn_src)": np.full_like(time, 0.5),
                   "i(vrefn)": np.zeros_like(time), "v(vcm_src)": np.full_like(time, 0.9),
                   "i(vvcm)": np.zeros_like(time), "v(cal_busy)": np.zeros_like(time)}
        rows = [" ".join(columns)] + [" ".join(f"{v:.9e}" for v in row) for row in zip(*columns.values())]
        (folder / "supplies.txt").write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("case", read_cases(), ids=lambda c: f"{c['bench']}-{c['case']}")
def test_post_script_on_record(tmp_path, case):
    record(tmp_path, case["bench"], case["busy_falls_us"], case["cal_fail"])
    run = subprocess.run([sys.executable, str(ROOT / "benches" / f"{case['bench']}.py")],
                         env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                         capture_output=True, text=True, timeout=60)
    if case["expect"] == "pass":
        assert run.returncode == 0, run.stderr
        figures = dict(line.split(" = ") for line in run.stdout.splitlines() if " = " in line)
        assert figures["cal_fail"] == "0"
        if case["bench"] == "converter":
            assert float(figures["code_error_worst_lsb"]) == pytest.approx(0, abs=1e-3)
            assert float(figures["power_mw"]) == pytest.approx(0.18, rel=1e-3)
        else:
            assert float(figures["dnl_worst_lsb"]) == pytest.approx(DNL_LSB, abs=1e-3)
    else:
        assert run.returncode != 0, run.stdout
        assert "cal_" in run.stderr, run.stderr


# profile.py: counts split by phase

def profile_record(folder, rate=1000, garble=False):
    """A run of one ramp reset, two searches, eight forced, a solve and two levels at 4 us a
    conversion, with `rate` iterations a microsecond; returns the phases expected."""
    kinds = ["ramp reset", "search", "search", "forced", "forced", "solve", "levels", "levels"]
    start = 0.3e-6
    changes = {name: [(0.0, 0)] for name in ("r_sample", "r_busy", "r_fail")}
    changes["r_busy"] = [(0.0, 1)]
    reset, hold = [(0.0, 0.0)], [(0.0, 0.0)]
    now = start
    for kind in kinds:
        if kind == "solve":
            now += 6e-6
            changes["r_busy"].append((now, 0))
            continue
        changes["r_sample"] += [(now, 1), (now + CLOCK, 0)]
        level = {"ramp reset": (1.8, 0.0), "forced": (0.0, 1.8)}.get(kind, (0.0, 0.0))
        reset += [(now + 1e-9, level[0]), (now + CONVERSION - 1e-9, level[0])]
        hold += [(now + 1e-9, level[1]), (now + CONVERSION - 1e-9, level[1])]
        now += CONVERSION
    write_vcd(folder / "codes.vcd", changes)
    time = np.arange(0, now + 1e-9, 10e-9)
    columns = {"time": time, "v(xdut.ramp)": np.full_like(time, 0.7),
               "v(xdut.ramp_reset)": np.interp(time, *zip(*reset)),
               "v(xdut.ramp_hold)": np.interp(time, *zip(*hold))}
    lines = [" ".join(columns)] + [" ".join(f"{v:.9e}" for v in row) for row in zip(*columns.values())]
    (folder / "profile.txt").write_text("\n".join(lines) + "\n")
    supplies = ["time v(vdd)", f"0 1.8", f"{now:.9e} 1.8"]
    (folder / "supplies.txt").write_text("\n".join(supplies) + "\n")
    log = []
    for us in range(1, int(now * 1e6) + 2):
        log += [f"profile_us {us}", f"Transient iterations = {rate * us}", f"Transient timepoints = {rate * us // 5}"]
    if garble:
        log[4] = "Transient iterations = many"
    (folder / "run.log").write_text("\n".join(log) + "\n")
    return {"reset": 0.3, "ramp_reset": 4.0, "search": 8.0, "forced": 8.0, "solve": 6.0, "levels": 8.0}


def test_profile_splits_counts_by_phase(tmp_path):
    expected = profile_record(tmp_path, rate=1000)
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "profile.py")],
                         env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines() if " = " in line)
    for phase, microseconds in expected.items():
        assert float(figures[f"{phase}_us"]) == pytest.approx(microseconds, abs=1e-6)
        assert float(figures[f"{phase}_iterations"]) == pytest.approx(1000 * microseconds, abs=1)


def test_profile_garbled_log_fails(tmp_path):
    profile_record(tmp_path, garble=True)
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "profile.py")],
                         env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                         capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
