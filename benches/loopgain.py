"""Phase margins of the MDAC loops from the Tian injections of benches/loopgain.sp."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

CONFIGS = ("reset", "hold1", "hold", "amp")


def record(folder, config, injection):
    data = measure.read_wrdata(folder / f"loopgain_{config}_{injection}.txt")
    needed = ("frequency", "dm_v_re", "dm_v_im", "dm_i_re", "dm_i_im", "cm_v_re", "cm_v_im", "cm_i_re", "cm_i_im")
    if missing := [name for name in needed if name not in data]:
        raise measure.RecordError(f"loopgain_{config}_{injection}.txt lacks {', '.join(missing)}")
    return data


def tian(voltage_run, current_run, loop):
    """Return ratio from a voltage injection and a current injection at the same break."""
    if not np.array_equal(voltage_run["frequency"], current_run["frequency"]):
        raise measure.RecordError("the two injections were swept on different frequencies")
    v1 = voltage_run[f"{loop}_v_re"] + 1j * voltage_run[f"{loop}_v_im"]
    i1 = voltage_run[f"{loop}_i_re"] + 1j * voltage_run[f"{loop}_i_im"]
    v2 = current_run[f"{loop}_v_re"] + 1j * current_run[f"{loop}_v_im"]
    i2 = current_run[f"{loop}_i_re"] + 1j * current_run[f"{loop}_i_im"]
    return voltage_run["frequency"], measure.tian_return_ratio(v1, i1, v2, i2)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    margins = {"diff": {}, "cm": {}}
    for config in CONFIGS:
        runs = {injection: record(folder, config, injection) for injection in ("dmv", "dmi", "cmv", "cmi")}
        for loop, name, pair in (("dm", "diff", ("dmv", "dmi")), ("cm", "cm", ("cmv", "cmi"))):
            freq, ratio = tian(runs[pair[0]], runs[pair[1]], loop)
            peak = float(np.max(np.abs(ratio)))
            if peak < 1:
                # a loop whose gain never reaches one has no crossing to lose its margin at
                print(f"note: the {name} loop in {config} stays below unity gain")
                print(f"peak_gain_{name}_{config} = {peak:.4g}")
                continue
            margin = measure.phase_margin(freq, ratio)
            margins[name][config] = margin
            print(f"pm_{name}_{config}_deg = {margin:.2f}")
            if config == "amp" and name == "diff":
                print(f"loop_gain_amp_db = {20 * math.log10(abs(ratio[0])):.2f}")
                crossover = measure.unity_frequency(freq, ratio)
                print(f"crossover_amp_mhz = {crossover / 1e6:.2f}")
                print(f"tau_amp_ns = {1e9 / (2 * math.pi * crossover):.2f}")
    for name in ("diff", "cm"):
        if not margins[name]:
            raise measure.RecordError(f"no configuration gave a {name} crossing")
        print(f"pm_{name}_deg = {min(margins[name].values()):.2f}")


if __name__ == "__main__":
    try:
        main()
    except measure.RecordError as error:
        sys.exit(f"loopgain: {error}")
