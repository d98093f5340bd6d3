import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402


def two_pole(freq, dc_gain, pole1, pole2):
    s = 2j * np.pi * freq
    return dc_gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


# phase margin

def test_phase_margin_two_pole():
    freq = np.logspace(2, 10, 801)
    loop = two_pole(freq, 1e4, 1e4, 2e8)
    crossing = measure.unity_frequency(freq, loop)
    expected = 90 - math.degrees(math.atan(crossing / 2e8))
    assert measure.phase_margin(freq, loop) == pytest.approx(expected, abs=0.2)
    assert crossing == pytest.approx(91.0e6, rel=0.01)


def test_phase_margin_tracks_second_pole():
    freq = np.logspace(2, 10, 801)
    near = measure.phase_margin(freq, two_pole(freq, 1e4, 1e4, 1e8))
    far = measure.phase_margin(freq, two_pole(freq, 1e4, 1e4, 4e8))
    assert near == pytest.approx(51.8, abs=0.5)
    assert far == pytest.approx(76.3, abs=0.5)


def test_phase_margin_sign_error_fails():
    freq = np.logspace(2, 10, 801)
    with pytest.raises(measure.RecordError):
        measure.phase_margin(freq, -two_pole(freq, 1e4, 1e4, 2e8))


def test_phase_margin_no_crossing_fails():
    freq = np.logspace(2, 6, 101)
    with pytest.raises(measure.RecordError):
        measure.phase_margin(freq, two_pole(freq, 1e4, 1e4, 2e8))


def test_phase_margin_garbled_fails():
    freq = np.logspace(2, 10, 801)
    loop = two_pole(freq, 1e4, 1e4, 2e8)
    loop[400] = np.nan
    with pytest.raises(measure.RecordError):
        measure.phase_margin(freq, loop)
    with pytest.raises(measure.RecordError):
        measure.phase_margin(freq[:-1], two_pole(freq, 1e4, 1e4, 2e8))


# settling

def test_settling_error_exponential():
    time = np.linspace(0, 200e-9, 2001)
    tau = 7e-9
    launch = 10e-9
    value = np.where(time < launch, 0.0, 0.8 * (1 - np.exp(-(time - launch) / tau)))
    error = measure.settling_error(time, value, launch, 40e-9, 0.8)
    assert error == pytest.approx(0.8 * math.exp(-40 / 7), rel=0.01)
    later = measure.settling_error(time, value, launch, 80e-9, 0.8)
    assert later < error / 100


def test_settling_error_outside_record_fails():
    time = np.linspace(0, 50e-9, 51)
    with pytest.raises(measure.RecordError):
        measure.settling_error(time, np.zeros(51), 10e-9, 80e-9, 0.0)


def test_crossing_time_direction():
    time = np.linspace(0, 10, 101)
    value = np.sin(time)
    assert measure.crossing_time(time, value, 0.5, rising=True) == pytest.approx(math.asin(0.5), abs=0.01)
    assert measure.crossing_time(time, value, 0.5, rising=False) == pytest.approx(math.pi - math.asin(0.5), abs=0.01)
    with pytest.raises(measure.RecordError):
        measure.crossing_time(time, value, 2.0)


# code error

def test_code_error_removes_gain_and_offset():
    inputs = np.linspace(-0.7, 0.7, 8)
    bow = np.array([0.0, 0.0, 0.0, 0.6, 0.0, 0.0, 0.0, 0.0])
    codes = 511.5 + inputs / measure.LSB_V * 1.03 + 3.0 + bow
    error = measure.code_error_fit(inputs, codes)
    assert measure.worst(error) == pytest.approx(0.6 * 7 / 8, abs=0.05)
    assert np.sum(error) == pytest.approx(0.0, abs=1e-9)


def test_code_error_needs_levels():
    with pytest.raises(measure.RecordError):
        measure.code_error_fit([0.1, 0.2], [1.0, 2.0])
    with pytest.raises(measure.RecordError):
        measure.code_error_fit([0.1, 0.1, 0.1], [1.0, 2.0, 3.0])
    with pytest.raises(measure.RecordError):
        measure.code_error_fit([0.1, 0.2, 0.3], [3.0, 2.0, 1.0])
    with pytest.raises(measure.RecordError):
        measure.code_error_fit([0.1, 0.2, 0.3], [1.0, np.nan, 3.0])


def test_code_value_full_precision():
    assert measure.code_value([512], [32])[0] == pytest.approx(512.5)
    with pytest.raises(measure.RecordError):
        measure.code_value([1024], [0])
    with pytest.raises(measure.RecordError):
        measure.code_value([10], [64])


# transition DNL

def test_pair_dnl_sign_and_size():
    low = measure.code_value([300, 700], [0, 10])
    high = measure.code_value([300, 700], [19, 0])
    dnl = measure.pair_dnl(low, high)
    assert dnl[0] == pytest.approx(19 / 64)
    assert dnl[1] == pytest.approx(-10 / 64)


def test_pair_dnl_incomplete_fails():
    with pytest.raises(measure.RecordError):
        measure.pair_dnl([1.0, 2.0], [1.0])
    with pytest.raises(measure.RecordError):
        measure.pair_dnl([], [])


def test_worst_keeps_sign_in_both_orders():
    assert measure.worst([0.2, -0.45, 0.3]) == -0.45
    assert measure.worst([0.3, -0.45, 0.2]) == -0.45
    assert measure.worst([-0.2, 0.45, -0.3]) == 0.45
    assert measure.worst([-0.3, 0.45, -0.2]) == 0.45
    with pytest.raises(measure.RecordError):
        measure.worst([])


# power

def test_power_average_square_wave():
    time = np.linspace(0, 4e-6, 4001)
    current = np.where((time % 1e-6) < 0.25e-6, -400e-6, -100e-6)
    voltage = np.full_like(time, 1.8)
    power = measure.power_average(time, [(voltage, current)], 0.0, 4e-6)
    assert power == pytest.approx(1.8 * 175e-6, rel=0.01)


def test_power_average_sums_sources_and_window():
    time = np.linspace(0, 2e-6, 2001)
    supply = (np.full_like(time, 1.8), np.full_like(time, -200e-6))
    reference = (np.full_like(time, 1.3), np.where(time < 1e-6, -10e-6, -50e-6))
    assert measure.power_average(time, [supply, reference], 1e-6, 2e-6) == pytest.approx(360e-6 + 65e-6, rel=0.01)
    assert measure.power_average(time, [supply, reference], 0.0, 1e-6) == pytest.approx(360e-6 + 13e-6, rel=0.01)


def test_power_average_bad_window_fails():
    time = np.linspace(0, 1e-6, 11)
    source = (np.ones(11), -np.ones(11))
    with pytest.raises(measure.RecordError):
        measure.power_average(time, [source], 0.5e-6, 2e-6)
    with pytest.raises(measure.RecordError):
        measure.power_average(time, [], 0.0, 1e-6)


# records

def test_read_wrdata(tmp_path):
    path = tmp_path / "rec.txt"
    path.write_text(" time v(out) i(vdd)\n 0.0 0.9 -1e-4\n 1e-9 0.91 -1.1e-4\n")
    data = measure.read_wrdata(path)
    assert list(data) == ["time", "v(out)", "i(vdd)"]
    assert data["v(out)"][1] == pytest.approx(0.91)


@pytest.mark.parametrize("text", [
    "",
    " time v(out)\n",
    " time v(out)\n 0.0 0.9\n 1e-9\n",
    " time v(out)\n 0.0 abc\n",
    " time v(out)\n 0.0 nan\n",
])
def test_read_wrdata_garbled_fails(tmp_path, text):
    path = tmp_path / "rec.txt"
    path.write_text(text)
    with pytest.raises(measure.RecordError):
        measure.read_wrdata(path)


def test_read_wrdata_missing_fails(tmp_path):
    with pytest.raises(measure.RecordError):
        measure.read_wrdata(tmp_path / "absent.txt")


VCD = """$date today $end
$version ngspice 45 $end
$timescale 1 ps $end
$var wire 1 ! a $end
$var wire 1 " b $end
$enddefinitions $end
$dumpvars
0!
1"
$end
#1000
1!
#3000
0!
0"
#5000
1!
"""


def test_read_vcd_edges_and_words(tmp_path):
    path = tmp_path / "r.vcd"
    path.write_text(VCD)
    vcd = measure.read_vcd(path)
    assert list(measure.edges(vcd["a"])) == pytest.approx([1e-9, 5e-9])
    assert list(measure.edges(vcd["a"], rising=False)) == pytest.approx([3e-9])
    assert measure.word_at(vcd, ["a", "b"], 2e-9) == 3
    assert measure.word_at(vcd, ["b", "a"], 4e-9) == 0
    assert measure.word_at(vcd, ["b", "a"], 6e-9) == 1
    assert measure.word_at(vcd, ["a", "b"], 6e-9) == 2


def test_edges_through_short_unknown(tmp_path):
    path = tmp_path / "r.vcd"
    path.write_text(VCD.replace("#1000\n1!", "#980\nx!\n#1000\n1!").replace("#3000\n0!", "#2990\nx!\n#3000\n0!"))
    vcd = measure.read_vcd(path)
    assert list(measure.edges(vcd["a"])) == pytest.approx([1e-9, 5e-9])
    assert list(measure.edges(vcd["a"], rising=False)) == pytest.approx([3e-9])
    path.write_text(VCD.replace("#1000\n1!", "#980\nx!\n#1000\n0!"))
    vcd = measure.read_vcd(path)
    assert list(measure.edges(vcd["a"])) == pytest.approx([5e-9])


def test_edges_long_unknown_fails(tmp_path):
    path = tmp_path / "r.vcd"
    path.write_text(VCD.replace("#1000\n1!", "#500\nx!\n#1000\n1!"))
    vcd = measure.read_vcd(path)
    with pytest.raises(measure.RecordError):
        measure.edges(vcd["a"], longest_unknown=1e-10)
    path.write_text(VCD.replace("#5000\n1!", "#5000\nx!"))
    vcd = measure.read_vcd(path)
    with pytest.raises(measure.RecordError):
        measure.edges(vcd["a"])


def test_read_vcd_unknown_and_garbled(tmp_path):
    path = tmp_path / "r.vcd"
    path.write_text(VCD.replace("#5000\n1!", "#5000\nx!"))
    vcd = measure.read_vcd(path)
    with pytest.raises(measure.RecordError):
        measure.bit_at(vcd["a"], 6e-9)
    with pytest.raises(measure.RecordError):
        measure.word_at(vcd, ["c"], 2e-9)
    path.write_text(VCD.replace("#3000", "#3k00"))
    with pytest.raises(measure.RecordError):
        measure.read_vcd(path)
    path.write_text(VCD.split("$enddefinitions")[0])
    with pytest.raises(measure.RecordError):
        measure.read_vcd(path)
    with pytest.raises(measure.RecordError):
        measure.read_vcd(tmp_path / "absent.vcd")


def test_decision_table():
    assert measure.decision(1, 1) == 1
    assert measure.decision(0, 1) == 0
    assert measure.decision(1, 0) == 0
    assert measure.decision(0, 0) == -1
    with pytest.raises(measure.RecordError):
        measure.decision(-1, 1)


def test_code_from_digits_weights():
    assert measure.code_from_digits([0] * 14, 0.5) == 512
    assert measure.code_from_digits([1] + [0] * 13, 0.5) == 768
    assert measure.code_from_digits([0, -1] + [0] * 12, 0.5) == 384
    assert measure.code_from_digits([0, 0, 1], 0.4) == pytest.approx(512 + 0.16 * 256)
    # a forced pair at a transition: (0, +1, ...) against (+1, -1, ...) at beta 0.5
    assert measure.code_from_digits([1, -1], 0.5) == measure.code_from_digits([0, 1], 0.5)
    with pytest.raises(measure.RecordError):
        measure.code_from_digits([2], 0.5)
    with pytest.raises(measure.RecordError):
        measure.code_from_digits([], 0.5)


# loop gain by Tian's two injections

def break_solution(freq, gm, beta, z_load, z_source, v_test, i_test):
    """V at the load side of the break and I into the test source, from nodal analysis."""
    out = []
    for f in freq:
        zl, zs = z_load(f), z_source(f)
        # unknowns: load node, source node, current through the test source (load to source)
        a = np.array([[1 / zl, 0, 1],
                      [gm * beta, 1 / zs, -1],
                      [1, -1, 0]], dtype=complex)
        b = np.array([i_test, 0, v_test], dtype=complex)
        v_load, _, current = np.linalg.solve(a, b)
        out.append((v_load, current))
    return np.array(out).T


def test_tian_matches_return_ratio_with_loading():
    freq = np.logspace(3, 10, 141)
    gm, beta = 2e-4, 0.45
    z_load = lambda f: 1 / (2j * np.pi * f * 0.4e-12 + 1e-9)
    z_source = lambda f: 2e6 / (1 + 2j * np.pi * f * 2e6 * 0.2e-12)
    v1, i1 = break_solution(freq, gm, beta, z_load, z_source, 1, 0)
    v2, i2 = break_solution(freq, gm, beta, z_load, z_source, 0, 1)
    ratio = measure.tian_return_ratio(v1, i1, v2, i2)
    expected = np.array([gm * beta / (1 / z_load(f) + 1 / z_source(f)) for f in freq])
    assert np.allclose(ratio, expected, rtol=1e-9)
    # a plain voltage break at this high-impedance node reads the wrong loop
    assert not np.allclose(-v1 / (1 - v1), expected, rtol=0.05)


def test_tian_garbled_fails():
    with pytest.raises(measure.RecordError):
        measure.tian_return_ratio([1, 2], [1], [1, 2], [1, 2])
    with pytest.raises(measure.RecordError):
        measure.tian_return_ratio([1, np.nan], [1, 2], [1, 2], [1, 2])
