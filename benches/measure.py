"""Measurements that turn bench records into figures."""

import math

import numpy as np

LSB_V = 1.6 / 1024
FINE_BITS = 6


class RecordError(ValueError):
    """A record is missing, garbled or does not hold what a figure needs."""


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().split("\n") if line.strip()]
    except OSError as error:
        raise RecordError(f"{path}: {error}") from error
    if len(lines) < 2:
        raise RecordError(f"{path}: no data")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise RecordError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise RecordError(f"{path}:{number}: {error}") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: values that are not finite")
    return {name: data[:, i] for i, name in enumerate(names)}


def _finite(*arrays):
    for array in arrays:
        if len(array) == 0 or not np.all(np.isfinite(array)):
            raise RecordError("empty or non-finite input")


def _waveform(time, value, least=1):
    """time and value as float arrays of one length, finite and at least least points long."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < least:
        raise RecordError("time and value differ in length")
    _finite(time, value)
    return time, value


def require(data, names, source):
    """Raise unless the record read from source holds every name."""
    missing = [name for name in names if name not in data]
    if missing:
        raise RecordError(f"{source} lacks {', '.join(missing)}")


def _unity_crossing(freq, loop_gain):
    freq = np.asarray(freq, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if freq.shape != loop_gain.shape or freq.size < 2:
        raise RecordError("frequency and loop gain differ in length")
    _finite(freq, loop_gain.real, loop_gain.imag)
    if np.any(np.diff(freq) <= 0):
        raise RecordError("frequency is not increasing")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise RecordError("loop gain is below one at the lowest frequency")
    if loop_gain[0].real <= 0:
        raise RecordError("loop gain is not positive at the lowest frequency (positive feedback or a sign error)")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise RecordError("loop gain never falls below one")
    i = below[0]
    fraction = math.log(magnitude[i - 1]) / (math.log(magnitude[i - 1]) - math.log(magnitude[i]))
    crossing_phase = phase[i - 1] + fraction * (phase[i] - phase[i - 1])
    crossing_freq = math.exp(math.log(freq[i - 1]) + fraction * (math.log(freq[i]) - math.log(freq[i - 1])))
    return 180.0 + crossing_phase, crossing_freq


def tian_return_ratio(v1, i1, v2, i2):
    """Return ratio at a loop break from a voltage injection (v1, i1) and a current injection (v2, i2).

    v is the voltage at the break on the side of the voltage source's positive terminal and i the
    current into that terminal, each per unit of injection.
    """
    arrays = [np.asarray(a, dtype=complex) for a in (v1, i1, v2, i2)]
    if len({a.shape for a in arrays}) != 1 or arrays[0].size == 0:
        raise RecordError("the injection records differ in length")
    for a in arrays:
        _finite(a.real, a.imag)
    v1, i1, v2, i2 = arrays
    return -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))


def phase_margin(freq, loop_gain):
    """Phase margin in degrees at the first unity crossing of the return ratio.

    loop_gain is the complex return ratio T, large and positive at low
    frequency for a negative-feedback loop.
    """
    return _unity_crossing(freq, loop_gain)[0]


def unity_frequency(freq, loop_gain):
    """Frequency in Hz of the first unity crossing of the return ratio."""
    return _unity_crossing(freq, loop_gain)[1]


def settling_error(time, value, t_launch, delay, final):
    """Absolute error of value against final at t_launch + delay."""
    time, value = _waveform(time, value)
    t = t_launch + delay
    if not time[0] <= t <= time[-1]:
        raise RecordError(f"{t:g} s is outside the record")
    return abs(float(np.interp(t, time, value)) - final)


def crossing_time(time, value, level, after=0.0, rising=True):
    """First time after 'after' at which value crosses level in the given direction."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    _finite(time, value)
    above = value > level
    for i in range(1, len(time)):
        if time[i] <= after:
            continue
        if (rising and above[i] and not above[i - 1]) or (not rising and above[i - 1] and not above[i]):
            v0, v1 = value[i - 1], value[i]
            return time[i - 1] + (level - v0) / (v1 - v0) * (time[i] - time[i - 1])
    raise RecordError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {after:g} s")


def code_value(dout, dout_fine):
    """Corrected code in LSB at full precision."""
    dout = np.asarray(dout, dtype=float)
    dout_fine = np.asarray(dout_fine, dtype=float)
    if np.any((dout < 0) | (dout > 1023) | (dout_fine < 0) | (dout_fine >= 2 ** FINE_BITS)):
        raise RecordError("code out of range")
    return dout + dout_fine / 2 ** FINE_BITS


def code_error_fit(inputs, codes):
    """Code error in LSB at each input after a least-squares line removes gain and offset."""
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if inputs.shape != codes.shape:
        raise RecordError("inputs and codes differ in length")
    if inputs.size < 3:
        raise RecordError("a line fit needs at least three levels")
    _finite(inputs, codes)
    if np.ptp(inputs) == 0:
        raise RecordError("every level is the same")
    slope, offset = np.polyfit(inputs, codes, 1)
    if slope <= 0:
        raise RecordError("codes fall as the input rises")
    return codes - (slope * inputs + offset)


def pair_dnl(code_low, code_high):
    """Transition DNL in LSB from one input converted with a decision forced low and then high."""
    code_low = np.asarray(code_low, dtype=float)
    code_high = np.asarray(code_high, dtype=float)
    if code_low.shape != code_high.shape or code_low.size == 0:
        raise RecordError("forced pairs are incomplete")
    _finite(code_low, code_high)
    return code_high - code_low


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise RecordError("nothing to take the worst of")
    _finite(values)
    return float(values[np.argmax(np.abs(values))])


def power_average(time, sources, t_start, t_stop):
    """Mean power in W delivered by sources over [t_start, t_stop].

    sources is a list of (voltage, current) arrays on the time axis, the
    current in ngspice's convention (into the positive terminal), so a
    source that delivers power has a negative current.
    """
    time = np.asarray(time, dtype=float)
    _finite(time)
    if not time[0] <= t_start < t_stop <= time[-1]:
        raise RecordError("the averaging window is outside the record")
    if not sources:
        raise RecordError("no sources")
    grid = np.concatenate(([t_start], time[(time > t_start) & (time < t_stop)], [t_stop]))
    total = 0.0
    for voltage, current in sources:
        voltage = np.asarray(voltage, dtype=float)
        current = np.asarray(current, dtype=float)
        if voltage.shape != time.shape or current.shape != time.shape:
            raise RecordError("a source record differs in length from the time axis")
        _finite(voltage, current)
        power = -np.interp(grid, time, voltage) * np.interp(grid, time, current)
        total += float(np.sum((power[1:] + power[:-1]) * np.diff(grid)) / 2)
    return total / (t_stop - t_start)


def read_vcd(path):
    """Read a one-bit VCD (as ngspice's eprvcd writes it) into {name: (times, values)}."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise RecordError(f"{path}: {error}") from error
    header, separator, body = text.partition("$enddefinitions")
    if not separator:
        raise RecordError(f"{path}: no $enddefinitions")
    scale = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
    timescale = None
    codes = {}
    tokens = header.split()
    for i, token in enumerate(tokens):
        if token == "$timescale":
            unit = "".join(tokens[i + 1:tokens.index("$end", i)])
            number = unit.rstrip("fpnums")
            timescale = float(number or 1) * scale.get(unit[len(number):], math.nan)
        if token == "$var":
            if tokens[i + 2] != "1":
                raise RecordError(f"{path}: {tokens[i + 4]} is not one bit wide")
            codes[tokens[i + 3]] = tokens[i + 4]
    if timescale is None or not math.isfinite(timescale) or not codes:
        raise RecordError(f"{path}: no timescale or no signals")
    changes = {name: ([], []) for name in codes.values()}
    now = None
    for token in body.split()[2:]:
        if token.startswith("#"):
            try:
                now = int(token[1:]) * timescale
            except ValueError as error:
                raise RecordError(f"{path}: bad time {token}") from error
        elif token in ("$dumpvars", "$end"):
            continue
        elif token[0] in "01xXzZ" and token[1:] in codes:
            if now is None:
                now = 0.0
            times, values = changes[codes[token[1:]]]
            times.append(now)
            values.append(int(token[0]) if token[0] in "01" else -1)
        else:
            raise RecordError(f"{path}: cannot read {token!r}")
    return {name: (np.array(t), np.array(v)) for name, (t, v) in changes.items()}


def bit_at(signal, time):
    """Value of a recorded bit at a time; an unknown value fails."""
    times, values = signal
    index = np.searchsorted(times, time, side="right") - 1
    if index < 0:
        raise RecordError(f"no value before {time:g} s")
    if values[index] not in (0, 1):
        raise RecordError(f"unknown value at {time:g} s")
    return int(values[index])


def edges(signal, rising=True, longest_unknown=1e-9):
    """Times at which a recorded bit rises (or falls).

    The logic bridges pass through an unknown value for a few picoseconds at each
    edge, so an edge is taken between known values. An unknown that lasts longer
    than longest_unknown fails.
    """
    times, values = signal
    before, after = (0, 1) if rising else (1, 0)
    found = []
    last = None
    for i, value in enumerate(values):
        if value not in (0, 1):
            end = times[i + 1] if i + 1 < len(times) else math.inf
            if end - times[i] > longest_unknown:
                raise RecordError(f"unknown value from {times[i]:g} s")
            continue
        if last == before and value == after:
            found.append(times[i])
        last = value
    return np.array(found)


def calibration_end(vcd, last=None, settle=100e-9):
    """Time at which cal_busy falls; a record where it never falls, or where cal_fail is
    high once it has or at the time last, is refused."""
    for name in ("r_busy", "r_fail"):
        if name not in vcd:
            raise RecordError(f"{name} is not in the record")
    falls = edges(vcd["r_busy"], rising=False)
    if falls.size == 0:
        raise RecordError("cal_busy never fell, so calibration did not end")
    end = float(falls[0])
    for when in (end + settle, last):
        if when is not None and bit_at(vcd["r_fail"], when):
            raise RecordError(f"cal_fail is high at {when:g} s, after calibration ended at {end:g} s")
    return end


def word_at(vcd, names, time):
    """Unsigned value of bits listed MSB first."""
    value = 0
    for name in names:
        if name not in vcd:
            raise RecordError(f"{name} is not in the record")
        value = 2 * value + bit_at(vcd[name], time)
    return value


def decision(hi, lo):
    """Digit of the two comparator latches: +1, 0 or -1."""
    if hi not in (0, 1) or lo not in (0, 1):
        raise RecordError("comparator latch is not 0 or 1")
    return 1 if hi and lo else (0 if hi or lo else -1)


def code_from_digits(digits, beta):
    """Corrected code in LSB at full precision: (sum d(k) beta^(k-1) + 2) * 256."""
    if not digits or any(d not in (-1, 0, 1) for d in digits):
        raise RecordError("digits must be -1, 0 or +1")
    return (sum(d * beta ** k for k, d in enumerate(digits)) + 2) * 256


def crossing_times(time, value, level, rising=True):
    """Every time at which value crosses level in the given direction, by linear interpolation."""
    time, value = _waveform(time, value, least=2)
    above = value > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    v0, v1 = value[index], value[index + 1]
    return time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index])


def high_between(time, value, level, start, stop):
    """True if value is above level at any recorded point strictly between start and stop."""
    time, value = _waveform(time, value)
    inside = (time > start) & (time < stop)
    if not np.any(inside):
        raise RecordError(f"no record between {start:g} and {stop:g} s")
    return bool(np.any(value[inside] > level))
