"""Code error and power of the converter bench, from its run folder."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

LEVELS = 8
DOUT = [f"r_d{i}" for i in range(9, -1, -1)]
FINE = [f"r_f{i}" for i in range(5, -1, -1)]


def conversions(vcd):
    """(time of dout_valid, code in LSB) of each normal conversion, in order."""
    rises = measure.edges(vcd["r_valid"])
    falls = measure.edges(vcd["r_valid"], rising=False)
    out = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size == 0:
            break
        sample = later[0]
        code = measure.code_value(measure.word_at(vcd, DOUT, sample), measure.word_at(vcd, FINE, sample))
        out.append((rise, float(code)))
    return out


def main():
    run = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vcd = measure.read_vcd(run / "codes.vcd")
    data = measure.read_wrdata(run / "supplies.txt")
    time = data["time"]

    found = conversions(vcd)
    calibrated = measure.calibration_end(vcd, last=found[-1][0] if found else None)
    if len(found) < LEVELS:
        raise measure.RecordError(f"{len(found)} conversions after calibration, expected {LEVELS}")
    found = found[:LEVELS]

    # the level of a conversion stands at its input until after its dout_valid
    inputs = [float(measure.np.interp(t - 1e-6, time, data["v(diff)"])) for t, _ in found]
    codes = [code for _, code in found]
    errors = measure.code_error_fit(inputs, codes)

    print("cal_fail = 0")
    for x, code, error in zip(inputs, codes, errors):
        print(f"level {x:+.4f} V: code {code:9.4f}")
        print(f"code_error_lsb = {error:.4f}")
    print(f"code_error_worst_lsb = {measure.worst(errors):.4f}")

    sources = [(data["v(vdd)"], data["i(vdd)"]),
               (data["v(refp_src)"], data["i(vrefp)"]),
               (data["v(refn_src)"], data["i(vrefn)"]),
               (data["v(vcm_src)"], data["i(vvcm)"])]
    power = measure.power_average(time, sources, calibrated, time[-1])
    print(f"power_mw = {power * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.RecordError as error:
        sys.exit(f"converter: {error}")
