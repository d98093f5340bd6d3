"""Residue error 80 ns after the DAC select launches a full-scale step, from benches/settling.sp."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

DELAY = 80e-9
FINAL_WINDOW = (25e-9, 5e-9)
NAMES = ("time", "v(outp)", "v(outn)", "v(s_dp)", "v(s_dn)", "v(vdd)")


def event(data, control, expected_sign):
    """Error in LSB of one event, launched by the rising edge of its DAC control."""
    time = data["time"]
    residue = data["v(outp)"] - data["v(outn)"]
    half = float(np.median(data["v(vdd)"])) / 2
    launch = measure.crossing_time(time, data[f"v({control})"], half, rising=True)
    end = measure.crossing_time(time, data[f"v({control})"], half, after=launch, rising=False)
    if end - launch < 1e-6:
        raise measure.RecordError(f"the {control} amplify phase lasts only {end - launch:.3g} s")
    window = (time >= end - FINAL_WINDOW[0]) & (time <= end - FINAL_WINDOW[1])
    if np.count_nonzero(window) < 2:
        raise measure.RecordError(f"too few points before the end of the {control} phase")
    final = float(np.mean(residue[window]))
    if np.sign(final) != expected_sign or abs(final) < 0.5:
        raise measure.RecordError(f"the {control} step ended at {final:.3f} V, not near {expected_sign * 0.8:+.1f} V")
    error = measure.settling_error(time, residue, launch, DELAY, final)
    return error / measure.LSB_V, final


def figures(data):
    """Figures of one run, in the order printed."""
    measure.require(data, NAMES, "settling.txt")
    result = {}
    errors = []
    for control, sign, label in (("s_dp", -1, "dp"), ("s_dn", 1, "dn")):
        error, final = event(data, control, sign)
        result[f"final_{label}_v"] = final
        result[f"error_{label}_lsb"] = error
        errors.append(error)
    result["error_lsb"] = max(errors)
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    result = figures(measure.read_wrdata(folder / "settling.txt"))
    for name, value in result.items():
        print(f"{name} = {value:.5f}" if name.startswith("final") else f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.RecordError as error:
        sys.exit(f"settling: {error}")
