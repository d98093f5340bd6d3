import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import comparator_offset  # noqa: E402
import input_switch  # noqa: E402
import mdac_gain  # noqa: E402
import measure  # noqa: E402
import ramp  # noqa: E402
import settling  # noqa: E402

VDD = 1.8


def pulses(time, windows):
    """A 0 to VDD logic waveform with 0.2 ns edges, crossing half of VDD 0.1 ns after each start and stop."""
    value = np.zeros_like(time)
    for start, stop in windows:
        value = np.maximum(value, np.clip((time - start) / 0.2e-9, 0, 1) * np.clip((stop + 0.2e-9 - time) / 0.2e-9, 0, 1))
    return VDD * value


# shared helpers

def test_crossing_times_finds_every_edge():
    time = np.linspace(0, 10e-6, 10001)
    value = np.sin(2 * np.pi * 1e6 * time)
    rising = measure.crossing_times(time, value, 0.5, rising=True)
    falling = measure.crossing_times(time, value, 0.5, rising=False)
    assert rising.size == 10 and falling.size == 10
    assert rising[0] == pytest.approx(math.asin(0.5) / (2 * np.pi * 1e6), abs=2e-9)
    assert falling[0] == pytest.approx((np.pi - math.asin(0.5)) / (2 * np.pi * 1e6), abs=2e-9)


def test_crossing_times_garbled_fails():
    with pytest.raises(measure.RecordError):
        measure.crossing_times([0.0, 1.0], [0.0], 0.5)
    with pytest.raises(measure.RecordError):
        measure.crossing_times([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 0.5)


def test_high_between():
    time = np.linspace(0, 1, 101)
    value = np.where((time > 0.4) & (time < 0.5), 1.0, 0.0)
    assert measure.high_between(time, value, 0.5, 0.3, 0.6)
    assert not measure.high_between(time, value, 0.5, 0.55, 0.9)
    with pytest.raises(measure.RecordError):
        measure.high_between(time, value, 0.5, 2.0, 3.0)


# settling

def settling_record(tau_dp, tau_dn, final_dp=-0.8, final_dn=0.8):
    time = np.arange(0, 3.5e-6, 0.5e-9)
    dp = (1.0e-6, 2.1e-6)
    dn = (2.2e-6, 3.3e-6)
    residue = np.zeros_like(time)
    for (start, stop), tau, final in ((dp, tau_dp, final_dp), (dn, tau_dn, final_dn)):
        launch = start + 0.1e-9
        inside = (time >= launch) & (time < stop)
        residue[inside] = final * (1 - np.exp(-(time[inside] - launch) / tau))
    return {
        "time": time,
        "v(outp)": 0.9 + residue / 2,
        "v(outn)": 0.9 - residue / 2,
        "v(s_dp)": pulses(time, [dp]),
        "v(s_dn)": pulses(time, [dn]),
        "v(vdd)": np.full_like(time, VDD),
    }


def test_settling_known_error():
    result = settling.figures(settling_record(20e-9, 10e-9))
    assert result["error_dp_lsb"] == pytest.approx(0.8 * math.exp(-80 / 20) / measure.LSB_V, rel=0.02)
    assert result["error_dn_lsb"] == pytest.approx(0.8 * math.exp(-80 / 10) / measure.LSB_V, rel=0.02)
    assert result["final_dp_v"] == pytest.approx(-0.8, abs=1e-6)
    assert result["final_dn_v"] == pytest.approx(0.8, abs=1e-6)


def test_settling_takes_the_worse_sign_in_both_orders():
    slow_dp = settling.figures(settling_record(20e-9, 10e-9))
    slow_dn = settling.figures(settling_record(10e-9, 20e-9))
    assert slow_dp["error_lsb"] == slow_dp["error_dp_lsb"]
    assert slow_dn["error_lsb"] == slow_dn["error_dn_lsb"]
    assert slow_dp["error_lsb"] == pytest.approx(slow_dn["error_lsb"], rel=0.01)


def test_settling_wrong_sign_fails():
    with pytest.raises(measure.RecordError):
        settling.figures(settling_record(10e-9, 10e-9, final_dp=0.8))


def test_settling_garbled_fails():
    data = settling_record(10e-9, 10e-9)
    del data["v(s_dn)"]
    with pytest.raises(measure.RecordError):
        settling.figures(data)
    data = settling_record(10e-9, 10e-9)
    data["v(s_dp)"] = pulses(data["time"], [(1.0e-6, 1.5e-6)])
    with pytest.raises(measure.RecordError):
        settling.figures(data)


# mdac_gain

def residue_points(gain, step, offset, compression, inputs):
    """(r_in, d, r_out) on a line, with the points beyond 0.6 V short of it by compression."""
    points = []
    for r_in, d in inputs:
        ideal = gain * r_in - d * step
        sign = 1 if ideal > 0 else -1
        shortfall = compression[sign] if abs(ideal) > 0.6 else 0.0
        points.append((r_in, d, offset + ideal * (1 - shortfall)))
    return points


INPUTS = [(0.4, 0), (0.4, 1), (0.2, 0), (0.2, 0), (0.1, 0), (-0.4, 0)]


def test_mdac_cycle_known_answer():
    points = residue_points(1.99, 0.7968, 2e-4, {1: 1e-3, -1: 4e-4}, INPUTS)
    gain, step, offset, positive, negative = mdac_gain.cycle(points)
    assert gain == pytest.approx(1.99, abs=1e-9)
    assert offset == pytest.approx(2e-4, abs=1e-9)
    # the pair at 0.4 V has its d = 0 output at 0.8 V, so the step carries that compression
    assert step == pytest.approx(0.7968 - 1e-3 * 1.99 * 0.4, abs=1e-9)
    assert positive == pytest.approx(1e-3, rel=0.01)
    assert negative == pytest.approx(4e-4, rel=0.01)


def test_mdac_cycle_straight_line():
    gain, step, offset, positive, negative = mdac_gain.cycle(residue_points(2.0, 0.8, -1e-3, {1: 0, -1: 0}, INPUTS))
    assert (gain, step, offset) == pytest.approx((2.0, 0.8, -1e-3), abs=1e-9)
    assert positive == pytest.approx(0.0, abs=1e-9)
    assert negative == pytest.approx(0.0, abs=1e-9)


def test_mdac_cycle_sees_expansion_as_negative():
    points = residue_points(2.0, 0.8, 0.0, {1: 0.0, -1: -5e-4}, INPUTS)
    assert mdac_gain.cycle(points)[4] == pytest.approx(-5e-4, rel=1e-3)


def test_mdac_figures_step_ratio_sign():
    found = []
    for x, d1, d2 in [(0.4, 0, 1), (0.4, 1, 0), (0.2, 0, 0), (0.2, 0, 1), (0.1, 0, 0), (-0.4, 0, -1)]:
        r2 = 2.0 * x - 0.8 * d1
        r3 = 2.0 * r2 - 0.8008 * d2
        found.append((x, d1, r2, d2, r3))
    result = mdac_gain.figures(found)
    assert result["gain_first"] == pytest.approx(2.0)
    assert result["gain_back"] == pytest.approx(2.0)
    assert result["step_first_v"] == pytest.approx(0.8)
    assert result["step_back_v"] == pytest.approx(0.8008)
    assert result["step_ratio_pct"] == pytest.approx(0.1, abs=1e-6)


def test_mdac_step_ignores_the_gain():
    bent = residue_points(2.0, 0.8, 0.0, {1: 0, -1: 0}, INPUTS)
    bent[4] = (0.1, 0, 0.2 - 2e-4)
    straight = residue_points(2.0, 0.8, 0.0, {1: 0, -1: 0}, INPUTS)
    assert mdac_gain.cycle(bent)[1] == pytest.approx(mdac_gain.cycle(straight)[1], abs=1e-9)
    assert mdac_gain.cycle(bent)[0] != pytest.approx(2.0, abs=1e-4)


def test_mdac_cycle_incomplete_fails():
    line = {1: 0, -1: 0}
    with pytest.raises(measure.RecordError):
        mdac_gain.cycle(residue_points(2.0, 0.8, 0.0, line, [INPUTS[i] for i in (0, 1, 2, 3, 5)]))
    with pytest.raises(measure.RecordError):
        mdac_gain.cycle(residue_points(2.0, 0.8, 0.0, line, [INPUTS[i] for i in (0, 2, 3, 4, 5)]))
    with pytest.raises(measure.RecordError):
        mdac_gain.cycle(residue_points(2.0, 0.8, 0.0, line, INPUTS[:5]))


def test_mdac_cycle_stray_point_fails():
    points = residue_points(2.0, 0.8, 0.0, {1: 0, -1: 0}, INPUTS)
    points[5] = (-0.4, 0, -0.393)
    with pytest.raises(measure.RecordError):
        mdac_gain.cycle(points)


def mdac_record(conversions, clock=200e-9):
    """A record of conversions of four clocks each, with the residue held through each clock."""
    time = np.arange(0, (4 * len(conversions) + 2) * clock, 0.25e-9)
    diff = np.zeros_like(time)
    residue = np.zeros_like(time)
    samples, holds, dp, dn = [], [], [], []
    for n, (x, d1, r2, d2, r3) in enumerate(conversions):
        start = (2 + 4 * n) * clock
        samples.append((start + clock / 2, start + clock))
        for k in range(1, 4):
            holds.append((start + k * clock, start + k * clock + 0.48 * clock))
        for k, d in ((1, d1), (2, d2)):
            window = (start + k * clock + 0.55 * clock, start + (k + 1) * clock)
            (dp if d > 0 else dn if d < 0 else []).append(window)
        diff[(time >= start) & (time < start + 4 * clock)] = x
        for k, value in ((1, x), (2, r2), (3, r3)):
            residue[(time >= start + k * clock) & (time < start + (k + 1) * clock)] = value
    return {
        "time": time,
        "v(outp)": 0.9 + residue / 2,
        "v(outn)": 0.9 - residue / 2,
        "v(diff)": diff,
        "v(xclkgen.phih_early)": pulses(time, holds),
        "v(s_samp)": pulses(time, samples),
        "v(s_dp)": pulses(time, dp),
        "v(s_dn)": pulses(time, dn),
        "v(vdd)": np.full_like(time, VDD),
    }


def test_mdac_conversions_from_record():
    expected = [(0.4, 0, 0.8, 1, 0.8), (-0.05, 0, -0.1, 0, -0.2), (0.4, 1, 0.0, -1, 0.8)]
    found = mdac_gain.conversions(mdac_record(expected))
    assert len(found) == 3
    for got, want in zip(found, expected):
        assert got == pytest.approx(want, abs=1e-9)


def test_mdac_conversions_held_apart_fails():
    data = mdac_record([(0.4, 0, 0.8, 1, 0.8), (0.4, 1, 0.0, 0, 0.0)])
    clock = 200e-9
    second_hold = (data["time"] >= (2 + 4 + 1) * clock) & (data["time"] < (2 + 4 + 2) * clock)
    data["v(outp)"] = np.where(second_hold, data["v(outp)"] + 2e-4, data["v(outp)"])
    with pytest.raises(measure.RecordError):
        mdac_gain.conversions(data)


def test_mdac_conversions_garbled_fails():
    data = mdac_record([(0.4, 0, 0.8, 1, 0.8)])
    data["v(s_dn)"] = data["v(s_dp)"]
    with pytest.raises(measure.RecordError):
        mdac_gain.conversions(data)
    data = mdac_record([(0.4, 0, 0.8, 1, 0.8)])
    del data["v(xclkgen.phih_early)"]
    with pytest.raises(measure.RecordError):
        mdac_gain.conversions(data)


# comparator_offset

def comparator_record(trips, delays, steps=4, period=200e-9):
    """Two phases of searches, each phase's trip points after 0 and after 1, and its timed flips.

    trips[label] is (after 0, after 1) in volts, delays[label] is (rise after 1 mV above, fall
    after 1 mV below) in seconds.
    """
    length = 4 * steps + 10
    time = np.arange(0, 2 * length * period, 0.05e-9)
    rises = [k * period + period / 2 for k in range(2 * length)]
    strobe = pulses(time, [(t, t + period / 2) for t in rises])
    held = np.zeros_like(time)
    outputs = {}
    for phase, label in enumerate(("hi", "lo")):
        first = phase * length
        after_zero, after_one = trips[label]
        held[(time >= first * period) & (time < (first + 2 * steps + 7) * period)] = after_zero
        held[(time >= (first + 2 * steps + 7) * period) & (time < (first + length) * period)] = after_one
        up, down = delays[label]
        outputs[label] = pulses(time, [(rises[first + 2 * steps + 6] + up, rises[first + 4 * steps + 9] + down)])
    return {
        "time": time,
        "v(held)": held,
        "v(strobe)": strobe,
        "v(cmp_hi)": outputs["hi"],
        "v(cmp_lo)": outputs["lo"],
        "v(vdd)": np.full_like(time, VDD),
    }


CENTRED = {"hi": (0.2, 0.2), "lo": (-0.2, -0.2)}


def test_comparator_known_offsets_and_times():
    trips = {"hi": (0.2041, 0.2021), "lo": (-0.2042, -0.2052)}
    data = comparator_record(trips, {"hi": (1.2e-9, 0.8e-9), "lo": (0.9e-9, 1.5e-9)})
    result = comparator_offset.figures(data)
    assert result["offset_hi_mv"] == pytest.approx(3.1, abs=1e-6)
    assert result["hysteresis_hi_mv"] == pytest.approx(2.0, abs=1e-6)
    assert result["offset_lo_mv"] == pytest.approx(-4.7, abs=1e-6)
    assert result["hysteresis_lo_mv"] == pytest.approx(1.0, abs=1e-6)
    assert result["decision_hi_ns"] == pytest.approx(1.2, abs=0.02)
    assert result["decision_lo_ns"] == pytest.approx(1.5, abs=0.02)
    assert result["decision_ns"] == pytest.approx(1.5, abs=0.02)


def test_comparator_worst_time_in_both_orders():
    first = comparator_offset.figures(comparator_record(CENTRED, {"hi": (2.0e-9, 0.7e-9), "lo": (0.7e-9, 0.7e-9)}))
    second = comparator_offset.figures(comparator_record(CENTRED, {"hi": (0.7e-9, 0.7e-9), "lo": (0.7e-9, 2.0e-9)}))
    assert first["decision_ns"] == pytest.approx(2.0, abs=0.02)
    assert second["decision_ns"] == pytest.approx(2.0, abs=0.02)


def test_comparator_search_at_its_end_fails():
    trips = {"hi": (0.325, 0.2), "lo": (-0.2, -0.2)}
    with pytest.raises(measure.RecordError):
        comparator_offset.figures(comparator_record(trips, {"hi": (1e-9, 1e-9), "lo": (1e-9, 1e-9)}))


def test_comparator_latch_that_does_not_flip_fails():
    data = comparator_record(CENTRED, {"hi": (1e-9, 1e-9), "lo": (1e-9, 1e-9)})
    data["v(cmp_lo)"] = np.zeros_like(data["time"])
    with pytest.raises(measure.RecordError):
        comparator_offset.figures(data)
    data = comparator_record(CENTRED, {"hi": (1e-9, 1e-9), "lo": (1e-9, 1e-9)})
    keep = data["time"] < data["time"][-1] - 300e-9
    with pytest.raises(measure.RecordError):
        comparator_offset.figures({name: value[keep] for name, value in data.items()})


# ramp

def ramp_record(slope_per_conversion, drift_per_conversion, top=1.8):
    time = np.arange(0, 186e-6, 20e-9)
    rate = slope_per_conversion / ramp.CONVERSION
    searched = np.clip(0.6 + rate * (time - 2e-6), 0.6, top)
    held = 1.1 + drift_per_conversion / ramp.CONVERSION * (time - 144e-6)
    value = np.where(time < 142e-6, searched, np.where(time < 144e-6, 1.1, held))
    return {
        "time": time,
        "v(ramp)": value,
        "v(ramp_reset)": pulses(time, [(-1e-6, 2e-6), (142e-6, 144e-6)]),
        "v(ramp_hold)": pulses(time, [(143e-6, 200e-6)]),
        "v(vdd)": np.full_like(time, VDD),
    }


def test_ramp_known_slope_margin_and_drift():
    result = ramp.figures(ramp_record(0.030, 2e-6))
    for label in ("low", "high", "top"):
        assert result[f"slope_{label}_mv"] == pytest.approx(30.0, rel=0.01)
    assert result["margin"] == pytest.approx(30.0 / (1e3 * 0.2 / 21), rel=0.01)
    assert result["drift_uv"] == pytest.approx(2.0, rel=0.01)
    assert ramp.figures(ramp_record(0.030, -2e-6))["drift_uv"] == pytest.approx(-2.0, rel=0.01)


def test_ramp_that_stops_short_fails():
    with pytest.raises(measure.RecordError):
        ramp.figures(ramp_record(0.030, 0.0, top=1.15))


def test_ramp_garbled_fails():
    data = ramp_record(0.030, 0.0)
    data["v(ramp_hold)"] = np.zeros_like(data["time"])
    with pytest.raises(measure.RecordError):
        ramp.figures(data)


# input_switch

def switch_record(main_ohm, valt_ohm, period=400e-9):
    time = np.arange(0, 18 * period, 0.5e-9)
    index = np.floor(time / period).astype(int)
    level = 0.5 + 0.1 * (index % 9)
    on_valt = index >= 9
    ohm = np.where(on_valt, np.asarray(valt_ohm)[index % 9], np.asarray(main_ohm)[index % 9])
    reference = level - 0.1
    out = (level * input_switch.LOAD_OHM + reference * ohm) / (input_switch.LOAD_OHM + ohm)
    return {
        "time": time,
        "v(vin)": np.where(on_valt, 0.9, level),
        "v(valt)": np.where(on_valt, level, 0.9),
        "v(vout)": out,
        "v(ref)": reference,
        "v(sample)": pulses(time, [(k * period + 200e-9, k * period + 300e-9) for k in range(18)]),
        "v(cal)": VDD * on_valt,
        "v(vdd)": np.full_like(time, VDD),
    }


MAIN = [90, 92, 94, 96, 140, 100, 102, 104, 106]
VALT = [200, 300, 500, 1300, 5000, 7000, 1700, 800, 500]


def test_switch_known_resistances():
    found = input_switch.resistances(switch_record(MAIN, VALT))
    assert [ohm for _, cal, ohm in found if not cal] == pytest.approx(MAIN, rel=1e-6)
    result = input_switch.figures(found)
    assert result["ron_ohm"] == pytest.approx(140, rel=1e-6)
    assert result["valt_ron_ohm"] == pytest.approx(7000, rel=1e-6)
    assert result["valt_ron_transitions_ohm"] == pytest.approx(1700, rel=1e-6)


def test_switch_worst_in_both_orders():
    assert input_switch.figures(input_switch.resistances(switch_record(MAIN[::-1], VALT)))["ron_ohm"] == pytest.approx(140)
    swapped = list(VALT)
    swapped[2], swapped[6] = swapped[6], swapped[2]
    assert input_switch.figures(input_switch.resistances(switch_record(MAIN, swapped)))["valt_ron_transitions_ohm"] == pytest.approx(1700)


def test_switch_missing_level_or_current_fails():
    data = switch_record(MAIN, VALT)
    keep = data["time"] < 17 * 400e-9
    with pytest.raises(measure.RecordError):
        input_switch.figures(input_switch.resistances({name: value[keep] for name, value in data.items()}))
    data = switch_record(MAIN, VALT)
    data["v(ref)"] = data["v(vout)"] + 0.01
    with pytest.raises(measure.RecordError):
        input_switch.resistances(data)


# input_switch terminal voltages

def test_switch_devices_take_their_terminals():
    text = """.subckt input_switch vdd vss vin valt vout sample cal
* comment
xinv sample vss vss vdd vdd sample_b sky130_fd_sc_hd__inv_1
xmain vout gate vin vss sky130_fd_pr__nfet_01v8 w=10 l=0.15
xtop gate ctl top top sky130_fd_pr__pfet_01v8 w=4 l=0.15
xcap top bottom sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
.ends
"""
    assert input_switch.devices(text) == [
        ("xinv", ["sample", "vss", "vss", "vdd", "vdd", "sample_b"]),
        ("xmain", ["vout", "gate", "vin"]),
        ("xtop", ["gate", "ctl", "top"]),
        ("xcap", ["top", "bottom"]),
    ]


def test_switch_devices_unknown_or_missing_fail():
    with pytest.raises(measure.RecordError):
        input_switch.devices("xres a b sky130_fd_pr__res_high_po w=1 l=1\n")
    with pytest.raises(measure.RecordError):
        input_switch.devices("xsub a b other_cell\n")
    with pytest.raises(measure.RecordError):
        input_switch.devices(".subckt input_switch a b\n.ends\n")


def test_held_ignores_a_short_spike():
    time = np.arange(0, 100e-9, 0.1e-9)
    voltage = np.where((time > 20e-9) & (time < 60e-9), -1.2, 0.3)
    voltage = np.where((time > 70e-9) & (time < 70.5e-9), 3.0, voltage)
    volts, at = input_switch.held(time, voltage)
    assert volts == pytest.approx(1.2, abs=1e-9)
    assert 20e-9 < at < 60e-9
    volts, _ = input_switch.held(time, 2 * voltage)
    assert volts == pytest.approx(2.4, abs=1e-9)


def test_held_counts_a_level_of_the_holding_time():
    time = np.arange(0, 100e-9, 0.05e-9)
    voltage = np.where((time > 50e-9) & (time < 52.5e-9), 3.0, 1.0)
    assert input_switch.held(time, voltage)[0] == pytest.approx(3.0, abs=1e-9)
    voltage = np.where((time > 50e-9) & (time < 51.5e-9), 3.0, 1.0)
    assert input_switch.held(time, voltage)[0] == pytest.approx(1.0, abs=1e-9)


def test_held_short_record_fails():
    time = np.arange(0, 1e-9, 0.1e-9)
    with pytest.raises(measure.RecordError):
        input_switch.held(time, np.ones_like(time))


def stress_record(gate_high, mid_high):
    data = switch_record(MAIN, VALT)
    on = data["v(sample)"] > VDD / 2
    data["v(xswitch.gate)"] = np.where(on, data["v(vin)"] + gate_high, 0.0)
    data["v(xswitch.mid)"] = np.where(on, mid_high, 0.0)
    return data


def test_switch_terminal_voltages_known():
    found = input_switch.terminal_voltages(stress_record(1.9, 1.0), [("xcascode", ["gate", "vdd", "mid"]), ("xoff", ["mid", "vss", "vin"])])
    assert [name for name, _, _, _ in found] == ["xcascode", "xoff"]
    assert found[0][1] == "gate-mid"
    assert found[0][2] == pytest.approx(1.3 + 1.9 - 1.0, abs=1e-6)
    assert found[1][2] == pytest.approx(1.3, abs=1e-6)


def test_switch_terminal_voltages_worst_pair_in_both_orders():
    data = stress_record(1.9, 1.0)
    forward = input_switch.terminal_voltages(data, [("xcascode", ["gate", "vdd", "mid"])])[0]
    backward = input_switch.terminal_voltages(data, [("xcascode", ["mid", "vdd", "gate"])])[0]
    assert (forward[1], backward[1]) == ("gate-mid", "mid-gate")
    assert forward[2] == pytest.approx(backward[2]) == pytest.approx(2.2, abs=1e-6)


def test_switch_terminal_voltages_missing_net_fails():
    data = stress_record(1.9, 1.0)
    del data["v(xswitch.mid)"]
    with pytest.raises(measure.RecordError):
        input_switch.terminal_voltages(data, [("xoff", ["mid", "vss", "vin"])])


def test_switch_deck_saves_every_net_of_the_cell():
    deck = (pathlib.Path(input_switch.__file__).parent / "input_switch.sp").read_text()
    written = next(line for line in deck.splitlines() if line.startswith("wrdata input_switch.txt")).split()[2:]
    record = {name: np.zeros(4) for name in ["time"] + written}
    for name, terminals in input_switch.devices(input_switch.CELL.read_text()):
        for net in terminals:
            input_switch.node(record, net)
