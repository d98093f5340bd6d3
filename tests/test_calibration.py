import csv
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import calibration as cal  # noqa: E402

CASES = ROOT / "tests" / "cases"
VREF = 0.8
LSB = 2.0**-8
GRID = 2.0**-cal.BETA_BITS


# ideal 1.5-bit cyclic conversion, r(k+1) = G r(k) - d(k) D

def mdac(gain, ratio=1.0):
    a = gain / (1 + ratio)
    return gain, ratio * a * VREF


def convert(x, gain, step, forced=None):
    residue, digits = x, []
    for k in range(cal.CYCLES):
        if k == 0 and forced is not None:
            d = forced
        else:
            d = 1 if residue > VREF / 4 else (-1 if residue < -VREF / 4 else 0)
        digits.append(d)
        residue = gain * residue - d * step
    return digits


class Ramp:
    """Differential ramp level, reset to start and rising by rise per conversion while
    free. Every sample pulls it toward vcm by share of its distance. The hold starts
    in clock 2 of the conversion that saw the flip."""

    def __init__(self, gain, step, start=-0.3, rise=0.03, share=1 / 21):
        self.gain, self.step = gain, step
        self.start, self.rise, self.share = start, rise, share
        self.level, self.last = start, None

    def __call__(self, kind, forced):
        if kind == "reset":
            self.level = self.start
        elif kind == "hold" and self.last == "search":
            self.level += self.rise * 1.5 / 20
        digits = convert(self.level, self.gain, self.step, forced)
        self.level *= 1 - self.share
        if kind == "search":
            self.level += self.rise
        self.last = kind
        return digits


# transition DNL from forced pairs at DC levels just past each d(1) transition

LEVELS = np.linspace(0.0005, 0.02, 97)


def transition_dnl(gain, step, beta):
    weights = beta ** np.arange(cal.CYCLES)
    result = []
    for lower in (True, False):
        low, high = cal.forced_levels(lower)
        edge = -VREF / 4 if lower else VREF / 4
        jumps = [np.dot(convert(x, gain, step, high), weights) - np.dot(convert(x, gain, step, low), weights)
                 for x in edge + LEVELS]
        result.append(np.mean(jumps) / LSB)
    return result


def transition_dnl_codes(gain, step, beta):
    result = []
    for lower in (True, False):
        low, high = cal.forced_levels(lower)
        edge = -VREF / 4 if lower else VREF / 4
        jumps = [cal.correct(convert(x, gain, step, high), beta) - cal.correct(convert(x, gain, step, low), beta)
                 for x in edge + LEVELS]
        result.append(np.mean(jumps) / 2**cal.FINE_BITS)
    return result


def calibrated(gain, rise=0.03, order=cal.FORCE_ORDER, transitions=(True, False)):
    g, step = mdac(gain)
    result = cal.calibrate(Ramp(g, step, rise=rise), 1, order=order, transitions=transitions)
    assert not result.fail and result.dropped == 0
    return result, transition_dnl(g, step, cal.beta_value(result.beta))


# digit codes and forcing

def test_decode_table():
    assert [cal.decode(hi, lo) for hi, lo in ((1, 1), (0, 1), (0, 0), (1, 0))] == [1, 0, -1, 0]
    for d in (-1, 0, 1):
        assert cal.decode(*cal.encode(d)) == d


def test_forced_order():
    assert cal.forced_decisions(True) == [-1, 0, 0, -1, 0, -1, -1, 0]
    assert cal.forced_decisions(False) == [0, 1, 1, 0, 1, 0, 0, 1]
    assert cal.forced_signs() == [-1, 1, 1, -1, 1, -1, -1, 1]


# quad accumulation

def marked_pair(lower=True):
    """Conversion j carries a single +1 at d(j + 2), so S(j + 2) is the sign of step j."""
    conversions = []
    for j, d1 in enumerate(cal.forced_decisions(lower)):
        digits = [0] * cal.CYCLES
        digits[0] = d1
        digits[j + 1] = 1
        conversions.append(digits)
    return conversions


def test_accumulate_pair_known_sums():
    assert cal.accumulate_pair(marked_pair()) == [4, -1, 1, 1, -1, 1, -1, -1, 1, 0, 0, 0, 0, 0]
    assert cal.accumulate_pair(marked_pair(False)) == [4, -1, 1, 1, -1, 1, -1, -1, 1, 0, 0, 0, 0, 0]


def test_accumulate_pair_depends_on_order():
    reversed_order = cal.FORCE_ORDER[::-1]
    assert cal.accumulate_pair(marked_pair(), reversed_order) == [4, 1, -1, -1, 1, -1, 1, 1, -1, 0, 0, 0, 0, 0]


@pytest.mark.parametrize("back, dropped", [((1, 1, 1), True), ((-1, -1, -1), True), ((1, 1, 0), False),
                                           ((1, -1, 1), False), ((0, 1, 1), False)])
def test_overrange_drops_pair(back, dropped):
    conversions = marked_pair()
    conversions[5] = [0, *back] + [0] * (cal.CYCLES - 4)
    assert (cal.accumulate_pair(conversions) is None) == dropped


def test_overrange_looks_at_d2_to_d4_only():
    conversions = marked_pair()
    conversions[3] = [0, 0, 1, 1, 1] + [0] * (cal.CYCLES - 5)
    assert cal.accumulate_pair(conversions) is not None


def test_garbled_pair_is_refused():
    with pytest.raises(ValueError):
        cal.accumulate_pair(marked_pair()[:7])
    with pytest.raises(ValueError):
        cal.accumulate_pair([digits[:13] for digits in marked_pair()])


# forward correction

def read_codes():
    with open(CASES / "ctrl_known_codes.csv", newline="") as file:
        rows = list(csv.DictReader(file))
    assert rows
    return rows


@pytest.mark.parametrize("row", read_codes(), ids=lambda row: row["case"])
def test_correct_known_codes(row):
    digits = [{"+": 1, "0": 0, "-": -1}[c] for c in row["digits"]]
    assert len(digits) == cal.CYCLES
    code = cal.correct(digits, int(row["beta"]))
    assert code == int(row["code16"])
    assert cal.split_code(code) == (code >> 6, code & 63)


def test_correction_error_below_limit():
    worst = 0.0
    for beta in range(cal.BRACKET[0], cal.BRACKET[1] + 1, 61):
        value = cal.beta_value(beta)
        exact = value ** np.arange(cal.CYCLES)
        # digits that line up with the sign of each power error give the largest sum error
        errors = []
        for k in range(cal.CYCLES):
            digits = [0] * cal.CYCLES
            digits[k] = 1
            errors.append(cal.corrected_sum(digits, beta) * 2.0**-30 - exact[k])
        digits = [1 if e > 0 else -1 for e in errors]
        total = cal.corrected_sum(digits, beta) * 2.0**-30 - np.dot(digits, exact)
        worst = max(worst, abs(total))
    assert worst < 2.0**-16


def test_correct_refuses_short_vector():
    with pytest.raises(ValueError):
        cal.correct([1] * 13, cal.BETA_HALF)


# solve

def read_roots():
    with open(CASES / "ctrl_known_roots.csv", newline="") as file:
        rows = list(csv.DictReader(file))
    assert rows
    return rows


def row_sums(row):
    sums = [int(s) for s in row["sums"].split()]
    return sums + [0] * (cal.CYCLES - len(sums))


def exact_value(sums, beta):
    """f(beta 2^-18) 2^(18 13), in whole numbers."""
    return sum(s * beta**k << (cal.BETA_BITS * (cal.CYCLES - 1 - k)) for k, s in enumerate(sums))


def bisection_root(sums):
    """The grid step at which f falls through zero in the bracket, found by bisection on
    the exact sum, or None where f does not fall through zero there."""
    low, high = cal.BRACKET
    if not exact_value(sums, low) > 0 >= exact_value(sums, high):
        return None
    while high - low > 1:
        middle = (low + high) // 2
        if exact_value(sums, middle) > 0:
            low = middle
        else:
            high = middle
    return high


def random_sums(count, seed):
    """(sums, pairs) of calibrations on ideal stages with random gain, DAC step, pair count
    and ramp, each quad pair on its own ramp."""
    rng = np.random.default_rng(seed)
    cases = []
    while len(cases) < count:
        pairs = int(rng.choice([1, 4, 8, 16]))
        gain = rng.uniform(1 / 0.545, 1 / 0.455)
        stage = mdac(gain, rng.uniform(0.97, 1.03))
        sums = [0] * cal.CYCLES
        for lower in (True, False):
            for _ in range(pairs):
                edge = -VREF / 4 if lower else VREF / 4
                ramp = Ramp(*stage, start=edge - rng.uniform(0.005, 0.06), rise=rng.uniform(0.015, 0.04),
                            share=rng.uniform(0.0, 1 / 15))
                result = cal.calibrate(ramp, 1, transitions=(lower,))
                sums = [a + b for a, b in zip(sums, result.sums)]
        cases.append((sums, pairs))
    return cases


@pytest.mark.parametrize("row", read_roots(), ids=lambda row: row["sums"].replace(" ", "_"))
def test_solve_known_roots(row):
    beta, fail = cal.solve_beta(row_sums(row), int(row["pairs"]))
    if row["root"] == "fail":
        assert fail and beta == cal.BETA_HALF
    else:
        assert not fail
        assert abs(cal.beta_value(beta) - float(row["root"])) <= GRID


@pytest.mark.parametrize("row", [r for r in read_roots() if r["sums"].split()[0] != "-8"],
                         ids=lambda row: row["sums"].replace(" ", "_"))
def test_solve_matches_bisection_on_known_sums(row):
    sums = row_sums(row)
    beta, fail = cal.solve_beta(sums, int(row["pairs"]))
    root = bisection_root(sums)
    assert fail == (root is None)
    if root is not None:
        assert abs(beta - root) <= 1


def test_solve_matches_bisection_on_random_sums():
    cases = random_sums(200, 17)
    assert len({pairs for _, pairs in cases}) == 4
    for sums, pairs in cases:
        beta, fail = cal.solve_beta(sums, pairs)
        root = bisection_root(sums)
        assert root is not None and not fail, sums
        assert abs(beta - root) <= 1, (sums, pairs, beta, root)


def test_solve_fails_on_rising_sum():
    # f = -8 + 17 beta has its root inside the bracket but rises through it
    sums = [-8, 17] + [0] * (cal.CYCLES - 2)
    assert bisection_root(sums) is None
    assert cal.solve_beta(sums, 1) == (cal.BETA_HALF, True)


@pytest.mark.parametrize("curvature, root", [(-64, 0.44949), (-63, 0.45014), (42, 0.54955), (43, 0.55099)])
def test_solve_near_bracket_ends(curvature, root):
    # sixteen pairs of f = 8 - 16 beta + S(3) beta^2 / 16, roots about 2e-4 outside and inside each end
    sums = [128, -256, curvature] + [0] * (cal.CYCLES - 3)
    inside = cal.BRACKET[0] <= root * 2**cal.BETA_BITS <= cal.BRACKET[1]
    exact = bisection_root(sums)
    assert (exact is not None) == inside
    beta, fail = cal.solve_beta(sums, 16)
    assert fail == (not inside)
    if inside:
        assert abs(beta - exact) <= 1 and abs(cal.beta_value(beta) - root) < 1e-5
    else:
        assert beta == cal.BETA_HALF


def test_horner_value_and_slope():
    sums = [8, -14, -4, -1, 5, -2, -4, 3, 1, -2, 1, 1, -2, 2]
    half = cal.BETA_HALF
    assert cal.horner([16 * s for s in sums], half, 16) == cal.horner(sums, half, 1)
    value, slope = cal.horner(sums, half, 1, exact=True)
    assert value == round(np.polyval(sums[::-1], 0.5) * 2**cal.BETA_BITS)
    derivative = np.polyval(np.polyder(sums[::-1]), 0.5)
    assert slope == pytest.approx(derivative * 2**(cal.BETA_BITS - 1), abs=16)
    rough, _ = cal.horner(sums, half + 1000, 1)
    fine, _ = cal.horner(sums, half + 1000, 1, exact=True)
    assert fine == pytest.approx(np.polyval(sums[::-1], (half + 1000) * GRID) * 2**cal.BETA_BITS, abs=2)
    assert rough == pytest.approx(fine, abs=2**7)


def test_newton_step_rounds_and_saturates():
    # f' = 2 in units of 2^-17, so f/f' is 3.5 grid steps either way; a quarter or more saturates
    slope = 2 << 17
    assert cal.newton_step(1000, 7, slope) == 1000 - 4
    assert cal.newton_step(1000, -7, slope) == 1000 + 4
    assert cal.newton_step(1000, 7, -slope) == 1000 + 4
    assert cal.newton_step(1000, 0, -slope) == 1000
    assert cal.newton_step(1000, 1 << 18, -slope) == 1000 + (1 << 16)
    assert cal.newton_step(1000, 1, 0) == 1000 - (1 << 16)


def test_multiply_refuses_wide_operand():
    with pytest.raises(OverflowError):
        cal.multiply(1 << 24, cal.BETA_HALF)
    with pytest.raises(OverflowError):
        cal.multiply(1, 1 << cal.BETA_BITS)


# jump-to-weight on ramps with known gain error

def test_dnl_measure_known_answer():
    gain, step = mdac(2.0)
    assert transition_dnl(gain, step, 0.5) == pytest.approx([0, 0], abs=1e-9)
    assert transition_dnl(gain, step, 0.501) == pytest.approx([-0.512, -0.512], abs=0.005)
    assert transition_dnl(gain, step, 0.499) == pytest.approx([0.512, 0.512], abs=0.005)


@pytest.mark.parametrize("rise", [0.02, 0.03, 0.039])
@pytest.mark.parametrize("gain", [1.98, 1.99, 2.0, 2.01])
def test_calibration_bias_under_limit(gain, rise):
    result, dnl = calibrated(gain, rise)
    assert result.kept == 2 and result.sums[0] == 8
    assert abs(cal.beta_value(result.beta) - 1 / gain) < 1e-4
    assert max(abs(v) for v in dnl) < 0.05
    g, step = mdac(gain)
    assert max(abs(v) for v in transition_dnl_codes(g, step, result.beta)) < 0.05


@pytest.mark.parametrize("gain", [1.98, 2.0, 2.01])
def test_pair_cancels_second_difference(gain):
    one_order = "LHHL" * 2
    other_order = "HLLH" * 2
    for lower in (True, False):
        _, pair = calibrated(gain, transitions=(lower,))
        _, first = calibrated(gain, order=one_order, transitions=(lower,))
        _, second = calibrated(gain, order=other_order, transitions=(lower,))
        assert abs(pair[0]) < 0.05
        assert abs(first[0]) > 0.1 and abs(second[0]) > 0.1
        assert np.sign(first[0]) == -np.sign(second[0])
        assert abs(first[0]) > 2.5 * abs(pair[0]) and abs(second[0]) > 2.5 * abs(pair[0])

    _, pair = calibrated(gain)
    _, first = calibrated(gain, order=one_order)
    assert abs(first[0]) > 0.04 and abs(first[0]) > 3 * abs(pair[0])
