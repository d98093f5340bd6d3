"""Behavioural model of the converter: the residue equation cycle by cycle, with the controller's arithmetic."""

import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
if str(HERE.parent / "benches") not in sys.path:
    sys.path.append(str(HERE.parent / "benches"))
import calibration  # noqa: E402
import measure  # noqa: E402

CYCLES = calibration.CYCLES
LSB_V = measure.LSB_V
FULL_SCALE_V = 0.8
SAMPLE_RATE = 250e3
SPECTRUM_POINTS = 4096
TONE_HZ = 10e3
TONE_DBFS = -1.0
PRODUCT_START_V = 0.6
PRODUCT_PAIRS = 16
FORCED_PAIRS = 64
SECOND_LEVELS = (-0.5, -0.3, -0.1, 0.1, 0.3, 0.5)
FIRST_LEVELS = (-0.2, 0.2)
# wide enough for the transfer of a mismatch seed that moves it by 35 mV, beta = 1/2 stretching it further
SWEEP_MARGIN = 1.10


class ModelError(RuntimeError):
    """The model cannot give a figure from what it was asked."""


@dataclass
class Parameters:
    vref: float = 0.8
    gain_first: float = 2.0
    step_first: float = 0.8
    offset_first: float = 0.0
    compression_first_pos: float = 0.0
    compression_first_neg: float = 0.0
    gain_back: float = 2.0
    step_back: float = 0.8
    offset_back: float = 0.0
    compression_back_pos: float = 0.0
    compression_back_neg: float = 0.0
    threshold_hi: float = 0.2
    threshold_lo: float = -0.2
    threshold_cal_hi: float = 0.2
    threshold_cal_lo: float = -0.2
    ramp_step: float = 0.03
    ramp_linear: float = 1.0
    ramp_square: float = 0.0
    ramp_share: float = 1 / 21
    vcm: float = 0.9
    lower_start: float = 0.6
    upper_start: float = 0.6
    noise_input_v2: float = 0.0
    noise_cycle_v2: float = 0.0


@dataclass
class Conversion:
    comparators: list
    decisions: list
    residues: list


def amplify(params, residue, digit, first):
    """One amplify phase: r(k+1) from r(k) and d(k), with the stage's compression.

    The compression is the shortfall from the line as a share of the excursion from
    the offset, growing with the square of the excursion so that it equals the
    measured share at vref, where the mdac_gain bench takes it.
    """
    if first:
        gain, step, offset = params.gain_first, params.step_first, params.offset_first
        positive, negative = params.compression_first_pos, params.compression_first_neg
    else:
        gain, step, offset = params.gain_back, params.step_back, params.offset_back
        positive, negative = params.compression_back_pos, params.compression_back_neg
    line = gain * residue - digit * step + offset
    excursion = line - offset
    share = np.where(excursion >= 0, positive, negative) * (excursion / params.vref) ** 2
    return line - share * excursion


def run(params, inputs, forced=None, first_thresholds=None, rng=None):
    """Comparator outputs, decisions and residues of a batch of conversions.

    Returns hi, lo, d and r as arrays of shape (conversions, 14). rng, when given,
    draws the sampled input noise and the noise of each amplify phase.
    """
    inputs = np.atleast_1d(np.asarray(inputs, dtype=float))
    if inputs.ndim != 1 or not np.all(np.isfinite(inputs)):
        raise ModelError("inputs must be a finite list of volts")
    forced = forced or {}
    if any(k not in range(1, CYCLES + 1) or d not in (-1, 0, 1) for k, d in forced.items()):
        raise ModelError(f"cannot force {forced}")
    if first_thresholds is None:
        first_thresholds = (params.threshold_hi, params.threshold_lo)
    count = inputs.size

    # noise draws
    residue = inputs.copy()
    if rng is not None:
        input_noise = rng.standard_normal(count)
        cycle_noise = rng.standard_normal((count, CYCLES - 1))
        residue += math.sqrt(params.noise_input_v2) * input_noise

    hi = np.zeros((count, CYCLES), dtype=bool)
    lo = np.zeros((count, CYCLES), dtype=bool)
    digits = np.zeros((count, CYCLES), dtype=int)
    residues = np.zeros((count, CYCLES))
    for k in range(CYCLES):
        residues[:, k] = residue
        high, low = first_thresholds if k == 0 else (params.threshold_hi, params.threshold_lo)
        hi[:, k] = residue > high
        lo[:, k] = residue > low

        # calibration.decode on whole columns
        digit = hi[:, k].astype(int) + lo[:, k].astype(int) - 1
        if k + 1 in forced:
            digit = np.full(count, forced[k + 1])
        digits[:, k] = digit

        if k < CYCLES - 1:
            residue = amplify(params, residue, digit, first=k == 0)
            if rng is not None:
                residue = residue + math.sqrt(params.noise_cycle_v2) * cycle_noise[:, k]
    return hi, lo, digits, residues


class Converter:
    def __init__(self, params, noise=False, seed=0, pairs=1):
        self.params = params
        self.rng = np.random.default_rng(seed) if noise else None
        self.pairs = pairs
        self.log = []
        self.resets = 0
        self.vramp = params.lower_start
        self.rise = 0.0
        self.last_kind = None

    def batch(self, inputs, forced=None):
        return run(self.params, inputs, forced, rng=self.rng)

    def convert(self, x, forced=None, first_thresholds=None):
        hi, lo, digits, residues = run(self.params, [x], forced, first_thresholds, self.rng)
        return Conversion(comparators=list(zip(hi[0].tolist(), lo[0].tolist())),
                          decisions=digits[0].tolist(), residues=residues[0].tolist())

    def bend(self, rise):
        return self.params.ramp_linear * rise + self.params.ramp_square * rise ** 2

    def calibration_convert(self, kind, forced=None):
        """One conversion of the calibration sequence, on the ramp, for calibration.calibrate().

        The reset conversion samples vramp0 while the reset still drives it, so it takes
        no charge. Each later sample shares the ramp's 20 pF with the 1 pF reset to vcm,
        and the sampled input is the level after the sharing. The ramp is held from
        clock 2 of the conversion where d(1) flips, so the forced conversions see no rise.
        """
        params = self.params
        if kind == "reset":
            self.resets += 1
            lower = self.resets <= self.pairs
            self.vramp = params.lower_start if lower else params.upper_start
            self.rise = 0.0
        elif kind in ("search", "hold"):
            if kind == "search" and self.last_kind == "search":
                self.vramp += self.bend(self.rise + params.ramp_step) - self.bend(self.rise)
                self.rise += params.ramp_step
            self.vramp -= params.ramp_share * (self.vramp - params.vcm)
        else:
            raise ModelError(f"unknown calibration conversion {kind!r}")
        self.last_kind = kind

        if kind == "hold" and forced not in (-1, 0, 1):
            raise ModelError(f"a held conversion needs d(1) forced, got {forced!r}")
        conversion = self.convert(self.vramp - params.vcm, {1: forced} if kind == "hold" else None,
                                  (params.threshold_cal_hi, params.threshold_cal_lo))
        self.log.append((kind, conversion))
        return list(conversion.decisions)


def calibrate(params, pairs, noise=False, seed=0):
    if pairs not in calibration.PAIRS.values():
        raise ModelError(f"cal_pairs must be one of {sorted(calibration.PAIRS.values())}")
    converter = Converter(params, noise, seed, pairs=pairs)
    return calibration.calibrate(converter.calibration_convert, pairs), converter


# digital correction

def beta_word(beta):
    """The controller's 18-bit beta from its word or from a value near 1/2."""
    if isinstance(beta, (int, np.integer)) and not isinstance(beta, bool):
        word = int(beta)
    else:
        value = float(beta)
        if not 0.25 < value < 1:
            raise ModelError(f"beta {value} is neither a word nor a weight near 1/2")
        word = round(value * (1 << calibration.BETA_BITS))
    if not 0 < word < 1 << calibration.BETA_BITS:
        raise ModelError(f"beta word {word} is out of range")
    return word


def words(digits, beta):
    """16-bit corrected codes of rows of decisions, each row through calibration.correct()."""
    digits = np.asarray(digits, dtype=int)
    word = beta_word(beta)
    unique, index = np.unique(digits, axis=0, return_inverse=True)
    values = np.array([calibration.correct([int(d) for d in row], word) for row in unique], dtype=np.int64)
    return values[np.ravel(index)]


def codes(digits, beta):
    """Codes in LSB at full precision (dout with dout_fine)."""
    dout, fine = np.vectorize(calibration.split_code)(words(digits, beta))
    return measure.code_value(dout, fine)


def code(conversion, beta):
    dout, fine = calibration.split_code(calibration.correct(list(conversion.decisions), beta_word(beta)))
    return float(measure.code_value(dout, fine))


# static linearity

@dataclass
class Transfer:
    codes: np.ndarray
    inl: np.ndarray
    dnl: np.ndarray
    missing: int


def transfer(params, beta, points_per_code=16):
    """INL at each code transition and DNL of each code between them, in LSB.

    The transitions come from a dense sweep, gain and offset removed by a least-squares
    line. INL is in the code's sense: positive where a transition comes early. Codes
    beyond the reach of the corrected sum (the top and bottom few when beta is under
    1/2) are left out and counted in missing.
    """
    span = SWEEP_MARGIN * FULL_SCALE_V
    step = LSB_V / points_per_code
    inputs = np.arange(-span, span, step)
    _, _, digits, _ = run(params, inputs)
    dout = np.sort(words(digits, beta) >> calibration.FINE_BITS)

    levels = np.arange(1, 1024)
    below = np.searchsorted(dout, levels, side="left")
    reached = (below > 0) & (below < inputs.size)
    levels, below = levels[reached], below[reached]
    if levels.size < 1000 or np.any(np.diff(levels) != 1):
        raise ModelError(f"only {levels.size} code transitions in the sweep")
    if below[0] < 2 * points_per_code or below[-1] > inputs.size - 2 * points_per_code:
        raise ModelError("the sweep ends within 2 LSB of the first or the last transition")
    transitions = inputs[0] - step / 2 + below * step
    slope, offset = np.polyfit(levels, transitions, 1)
    if slope <= 0:
        raise ModelError("codes fall as the input rises")
    inl = (offset + slope * levels - transitions) / slope
    dnl = np.diff(transitions) / slope - 1
    return Transfer(codes=levels, inl=inl, dnl=dnl, missing=1023 - levels.size)


def linearity_rows(before, after):
    """Per-code INL and DNL before and after calibration, on the codes that both reach."""
    shared = np.intersect1d(before.codes[:-1], after.codes[:-1])
    rows = []
    for level in shared:
        i = int(np.searchsorted(before.codes, level))
        j = int(np.searchsorted(after.codes, level))
        rows.append({"code": int(level), "inl_uncal_lsb": float(before.inl[i]), "dnl_uncal_lsb": float(before.dnl[i]),
                     "inl_cal_lsb": float(after.inl[j]), "dnl_cal_lsb": float(after.dnl[j])})
    return rows


# dynamic linearity

def tone_bin():
    """The bin nearest TONE_HZ that is prime to the record length, so every code is hit once a period."""
    nearest = TONE_HZ * SPECTRUM_POINTS / SAMPLE_RATE
    candidates = [b for b in range(int(nearest) - 2, int(nearest) + 3) if math.gcd(b, SPECTRUM_POINTS) == 1]
    return min(candidates, key=lambda b: abs(b - nearest))


def tone_record(params, beta, noise, seed):
    """The 10-bit output in volts, mean removed, for the -1 dBFS tone."""
    converter = Converter(params, noise, seed)
    amplitude = FULL_SCALE_V * 10 ** (TONE_DBFS / 20)
    phase = 2 * np.pi * tone_bin() * np.arange(SPECTRUM_POINTS) / SPECTRUM_POINTS
    _, _, digits, _ = converter.batch(amplitude * np.sin(phase + 0.1))
    output = (words(digits, beta) >> calibration.FINE_BITS) * LSB_V
    return output - output.mean()


def output_spectrum(params, beta, seed, noise=True):
    """Frequency in Hz and power in dBFS of each bin, for the datasheet's plot."""
    transform = np.fft.rfft(tone_record(params, beta, noise, seed))
    power = 2 * np.abs(transform) ** 2 / SPECTRUM_POINTS ** 2
    full_scale = FULL_SCALE_V ** 2 / 2
    frequency = np.arange(transform.size) * SAMPLE_RATE / SPECTRUM_POINTS
    return frequency[1:], 10 * np.log10(np.maximum(power[1:], 1e-30) / full_scale)


def spectrum(params, beta, noise, seed):
    """Signal power and the power of everything else in V2, from the 10-bit codes."""
    output = tone_record(params, beta, noise, seed)
    transform = np.fft.rfft(output)
    signal = 2 * abs(transform[tone_bin()]) ** 2 / SPECTRUM_POINTS ** 2
    return signal, float(np.mean(output ** 2)) - signal


def sndr(params, beta, seed, noise=True):
    """SNDR with its quantization, noise and distortion in V2 at the output.

    Quantization is what an ideal converter leaves, distortion what this one adds with
    its noise off, and noise what the noise adds on top.
    """
    _, quantization = spectrum(Parameters(), calibration.BETA_HALF, False, seed)
    _, quiet = spectrum(params, beta, False, seed)
    signal, total = spectrum(params, beta, True, seed) if noise else spectrum(params, beta, False, seed)
    if total <= 0:
        raise ModelError("no power outside the tone")
    return {
        "sndr_db": 10 * math.log10(signal / total),
        "signal_v2": signal,
        "quantization_v2": quantization,
        "distortion_v2": quiet - quantization,
        "noise_v2": total - quiet,
    }


# forced pairs

def forced_levels(params, levels, cycle):
    """Low and high value of d(cycle) at each level, from the side of the transition that the residue is on."""
    _, _, _, residues = run(params, levels)
    return [(0, 1) if r > 0 else (-1, 0) for r in residues[:, cycle - 1]]


def forced_pair_dnl(params, beta, levels, cycle=2, pairs=64, noise=False, seed=0):
    levels = [float(level) for level in levels]
    if not levels or pairs < 1:
        raise ModelError("forced pairs need at least one level and one pair")
    converter = Converter(params, noise, seed)
    result = []
    for level, (low, high) in zip(levels, forced_levels(params, levels, cycle)):
        inputs = np.full(pairs, level)
        code_low = codes(converter.batch(inputs, {cycle: low})[2], beta)
        code_high = codes(converter.batch(inputs, {cycle: high})[2], beta)
        result.append(float(np.mean(measure.pair_dnl(code_low, code_high))))
    return result


def bench_gap(params, levels, pairs=1):
    """Forced-pair DNL at each level after the transistor bench's own calibration, noise off."""
    result, _ = calibrate(params, pairs)
    if result.fail:
        raise ModelError("calibration failed on the bench's stimulus")
    return forced_pair_dnl(params, result.beta, levels, cycle=2, pairs=1)


def product(params):
    return replace(params, lower_start=PRODUCT_START_V, upper_start=PRODUCT_START_V)


def figures(params, seed):
    """The model bench's figures at one corner and seed.

    A failed calibration leaves the controller's fallback beta of 1/2 in every figure
    below and cal_fail at 1.
    """
    result, _ = calibrate(product(params), PRODUCT_PAIRS, noise=True, seed=seed)
    after = transfer(params, result.beta)
    before = transfer(params, calibration.BETA_HALF)
    second = forced_pair_dnl(params, result.beta, SECOND_LEVELS, 2, FORCED_PAIRS, True, seed)
    first = forced_pair_dnl(params, result.beta, FIRST_LEVELS, 1, FORCED_PAIRS, True, seed)
    spectral = sndr(params, result.beta, seed)
    return {
        "inl_lsb": measure.worst(after.inl),
        "dnl_lsb": measure.worst(after.dnl),
        "inl_uncal_lsb": measure.worst(before.inl),
        "dnl_uncal_lsb": measure.worst(before.dnl),
        "codes_missing": after.missing,
        **spectral,
        "transition_dnl_lsb": measure.worst(second + first),
        "transition_dnl_second_lsb": measure.worst(second),
        "transition_dnl_first_lsb": measure.worst(first),
        "cal_conversions": result.conversions,
        "cal_dropped": result.dropped,
        "beta": calibration.beta_value(result.beta),
        "cal_fail": int(result.fail),
    }
