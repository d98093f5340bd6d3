import dataclasses
import itertools
import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import calibration as cal  # noqa: E402
import davric  # noqa: E402
import measure  # noqa: E402

LSB = measure.LSB_V

# block figures at each locked corner, README Results, sign-off run of commit aed79e6:
# mdac_gain_first and mdac_gain_back (mid of each range), ramp current from the
# Calibration section (0.65 to 1.3 times nominal)
CORNERS = {
    "tt": (1.9793, 1.9878, 1.0),
    "ss": (1.9815, 1.9877, 0.65),
    "ff": (1.9753, 1.9876, 1.3),
}

# 3 sigma of the specification's 15 mV comparator offset bound
OFFSET_3SIGMA = 0.045

# clock 1's lower threshold at the lower transition's common mode (Design review, Findings
# on the drawn MDAC, 25: -0.246 V at tt)
CLOCK1_LOWER = -0.246


def corner(name, **changes):
    first, back, ramp = CORNERS[name]
    params = davric.Parameters(gain_first=first, gain_back=back, step_first=0.4 * back,
                               step_back=0.4 * back, ramp_step=0.03 * ramp)
    return dataclasses.replace(params, **changes)


def capacitor_error(ratio):
    return davric.Parameters(gain_first=1 + ratio, gain_back=1 + ratio,
                             step_first=ratio * 0.8, step_back=ratio * 0.8)


# residue equation and codes

def test_ideal_code_at_known_inputs():
    converter = davric.Converter(davric.Parameters())
    for x, expected in ((0.1, 576.0), (-0.3, 320.0), (0.7, 960.0)):
        conversion = converter.convert(x)
        assert davric.code(conversion, cal.BETA_HALF) == pytest.approx(expected, abs=1 / 64)
        assert conversion.residues[0] == x
        assert conversion.decisions[0] == (1 if x > 0.2 else (-1 if x < -0.2 else 0))


def test_decisions_follow_the_comparators_and_forcing():
    params = davric.Parameters(threshold_hi=0.25, threshold_lo=-0.1)
    converter = davric.Converter(params)
    for x, pair in ((0.3, (True, True)), (0.2, (False, True)), (-0.15, (False, False))):
        conversion = converter.convert(x)
        assert conversion.comparators[0] == pair
        assert conversion.decisions[0] == cal.decode(*pair)
    forced = converter.convert(0.3, {1: -1})
    assert forced.comparators[0] == (True, True)
    assert forced.decisions[0] == -1
    assert forced.residues[1] == pytest.approx(2 * 0.3 + 0.8)


def test_first_and_back_stages_are_apart():
    params = davric.Parameters(gain_first=1.9, step_first=0.7, offset_first=0.01, offset_back=-0.02)
    conversion = davric.Converter(params).convert(0.3)
    r1, r2, r3 = conversion.residues[:3]
    d1, d2 = conversion.decisions[:2]
    assert r2 == pytest.approx(1.9 * r1 - 0.7 * d1 + 0.01)
    assert r3 == pytest.approx(2.0 * r2 - 0.8 * d2 - 0.02)


def test_compression_is_the_share_at_vref():
    # a 0.8 V excursion falls short by the stated share, on the side that has it
    params = davric.Parameters(compression_first_pos=0.001, compression_first_neg=0.003)
    high = davric.amplify(params, np.array([0.4]), np.array([0]), first=True)
    low = davric.amplify(params, np.array([-0.4]), np.array([0]), first=True)
    assert high[0] == pytest.approx(0.8 * (1 - 0.001))
    assert low[0] == pytest.approx(-0.8 * (1 - 0.003))
    back = davric.amplify(params, np.array([0.4]), np.array([0]), first=False)
    assert back[0] == pytest.approx(0.8)


def test_codes_are_the_controllers():
    rng = np.random.default_rng(5)
    params = corner("ss", offset_first=0.003, threshold_hi=0.21)
    inputs = rng.uniform(-0.8, 0.8, 200)
    beta = 131900
    _, _, digits, _ = davric.run(params, inputs)
    expected = [measure.code_value(*cal.split_code(cal.correct(row.tolist(), beta))) for row in digits]
    assert np.array_equal(davric.codes(digits, beta), expected)
    converter = davric.Converter(params)
    for x, value in zip(inputs[:20], expected[:20]):
        assert davric.code(converter.convert(x), beta) == value


# static linearity

def test_ideal_inl_within_quantization():
    result = davric.transfer(davric.Parameters(), cal.BETA_HALF, points_per_code=16)
    assert result.missing == 0
    assert np.max(np.abs(result.inl)) <= 1 / 16
    assert np.max(np.abs(result.dnl)) <= 1 / 16


def test_transfer_reaches_every_code_with_a_large_offset():
    ideal = davric.transfer(davric.Parameters(offset_first=-0.0487, offset_back=-0.0253), cal.BETA_HALF)
    assert ideal.missing == 0
    assert np.max(np.abs(ideal.inl)) <= 1 / 16
    low_gain = davric.Parameters(gain_first=1.978, gain_back=1.985, offset_first=-0.0487, offset_back=-0.0253)
    assert davric.transfer(low_gain, cal.BETA_HALF).missing == 0


def test_capacitor_error_removed_by_calibration():
    params = capacitor_error(1.01)
    result, _ = davric.calibrate(params, 16)
    assert not result.fail
    assert cal.beta_value(result.beta) == pytest.approx(1 / 2.01, abs=1e-4)
    after = davric.transfer(params, result.beta)
    before = davric.transfer(params, cal.BETA_HALF)
    assert abs(measure.worst(after.inl)) < 0.25
    assert abs(measure.worst(before.inl)) > 1.0


# forced pairs

def test_forced_levels_follow_the_transistor_bench():
    # even levels at the lower transition of d(2), odd ones at the upper
    found = davric.forced_levels(davric.Parameters(), davric.SECOND_LEVELS, 2)
    assert found == [(-1, 0), (0, 1)] * 3
    assert davric.forced_levels(davric.Parameters(), davric.FIRST_LEVELS, 1) == [(-1, 0), (0, 1)]


@pytest.mark.parametrize("ratio, expected", [(1.002, -0.27), (0.998, 0.27)])
def test_back_end_step_ratio_gives_transition_dnl(ratio, expected):
    # a back-end step 0.2 % apart from clock 1's gives 0.27 LSB at the d(2) transitions
    # (Design review, Findings on the first circuit, 17), and a larger step makes the code
    # with d(2) forced high the lower one. A little input noise dithers the 1/64 LSB steps
    # of dout_fine out of the mean.
    params = davric.Parameters(step_back=0.8 * ratio, noise_input_v2=1e-9)
    result, _ = davric.calibrate(params, 16)
    assert not result.fail
    second = davric.forced_pair_dnl(params, result.beta, davric.SECOND_LEVELS, pairs=256, noise=True, seed=2)
    assert all(value == pytest.approx(expected, abs=0.02) for value in second)
    first = davric.forced_pair_dnl(params, result.beta, davric.FIRST_LEVELS, cycle=1, pairs=256, noise=True, seed=2)
    assert max(abs(value) for value in first) < 0.05


def test_forced_pairs_keep_the_order_of_levels():
    params = davric.Parameters(compression_back_pos=0.01, compression_back_neg=0.002)
    levels = (-0.45, 0.5)
    forward = davric.forced_pair_dnl(params, cal.BETA_HALF, levels, cycle=2)
    backward = davric.forced_pair_dnl(params, cal.BETA_HALF, levels[::-1], cycle=2)
    assert forward == backward[::-1]
    assert forward[0] != forward[1]


def test_noisy_pairs_average_to_the_jump():
    params = davric.Parameters(step_back=0.8 * 1.002, noise_input_v2=4e-8, noise_cycle_v2=1e-7)
    quiet = davric.forced_pair_dnl(params, 131339, (0.1,))[0]
    noisy = davric.forced_pair_dnl(params, 131339, (0.1,), pairs=64, noise=True, seed=3)[0]
    assert noisy == pytest.approx(quiet, abs=0.1)
    assert noisy != quiet


# noise and spectrum

def expected_sndr(noise_v2):
    amplitude = 0.8 * 10 ** (-1 / 20)
    return 10 * math.log10(amplitude ** 2 / 2 / (LSB ** 2 / 12 + noise_v2))


@pytest.mark.parametrize("changes, referred", [
    ({"noise_input_v2": 4e-8}, 4e-8),
    # each residue's noise is referred to the input by the gain of every cycle before it
    ({"noise_cycle_v2": 1.2e-7}, 1.2e-7 * sum(0.25 ** k for k in range(1, 14))),
])
def test_known_noise_gives_the_formula_sndr(changes, referred):
    params = dataclasses.replace(davric.Parameters(), **changes)
    result = davric.sndr(params, cal.BETA_HALF, seed=11)
    assert result["sndr_db"] == pytest.approx(expected_sndr(referred), abs=0.1)
    assert result["noise_v2"] == pytest.approx(referred, rel=0.1)
    assert result["quantization_v2"] == pytest.approx(LSB ** 2 / 12, rel=0.05)
    assert abs(result["distortion_v2"]) < 1e-9


def test_compression_shows_as_distortion():
    params = davric.Parameters(compression_first_pos=0.002, compression_first_neg=0.002,
                               compression_back_pos=0.002, compression_back_neg=0.002)
    result = davric.sndr(params, cal.BETA_HALF, seed=1, noise=False)
    assert result["distortion_v2"] > 1e-8
    assert result["noise_v2"] == 0


def test_noise_draws_follow_the_seed():
    params = davric.Parameters(noise_input_v2=1e-6)
    first = davric.Converter(params, noise=True, seed=4).batch(np.zeros(50))[3]
    again = davric.Converter(params, noise=True, seed=4).batch(np.zeros(50))[3]
    other = davric.Converter(params, noise=True, seed=5).batch(np.zeros(50))[3]
    quiet = davric.Converter(params).batch(np.zeros(50))[3]
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)
    assert np.all(quiet == 0)
    assert np.std(first[:, 0]) == pytest.approx(1e-3, rel=0.3)


# calibration on the ramp

def calibration_case(name, hi_offset, lo_offset):
    return corner(name, threshold_hi=0.2 + hi_offset, threshold_lo=-0.2 + lo_offset,
                  threshold_cal_hi=0.2 + hi_offset, threshold_cal_lo=CLOCK1_LOWER + lo_offset)


# With the lower comparator 3 sigma outward, clock 1's lower threshold sits at -0.291 V,
# below the first sample of the lower search from the product's 0.6 V (-0.286 V once the
# sample has taken its charge), so the search never sees d(1) = -1.
LOWER_SEARCH_MISS = "lower search from 0.6 V never sees d(1) = -1 with clock 1's lower threshold at -0.291 V"

MISSED = pytest.mark.xfail(strict=True, raises=AssertionError, reason=LOWER_SEARCH_MISS)
SIGNS = (-OFFSET_3SIGMA, OFFSET_3SIGMA)
OFFSET_CASES = [pytest.param(name, hi, lo, marks=MISSED if lo < 0 else ())
                for name, hi, lo in itertools.product(CORNERS, SIGNS, SIGNS)]


@pytest.mark.parametrize("name, hi_offset, lo_offset", OFFSET_CASES)
def test_calibration_at_corners_with_offsets(name, hi_offset, lo_offset):
    params = calibration_case(name, hi_offset, lo_offset)
    for pairs in (1, 4, 8, 16):
        result, converter = davric.calibrate(params, pairs)
        assert not result.fail, f"{pairs} pairs"
        held = [conversion.residues[1] for kind, conversion in converter.log if kind == "hold"]
        assert len(held) == 16 * pairs
        assert max(abs(r) for r in held) < 0.7
        assert cal.beta_value(result.beta) == pytest.approx(1 / params.gain_back, abs=1e-4)


def test_calibration_sequence_on_the_ramp():
    params = davric.Parameters(lower_start=0.65, upper_start=1.05, ramp_share=0.0)
    result, converter = davric.calibrate(params, 4)
    kinds = [kind for kind, _ in converter.log]
    assert kinds.count("reset") == 8
    assert len(kinds) == result.conversions
    starts = [conversion.residues[0] for kind, conversion in converter.log if kind == "reset"]
    assert starts == pytest.approx([-0.25] * 4 + [0.15] * 4)

    # without the sampling charge the ramp climbs one step a search conversion and stays while held
    first = kinds.index("hold")
    levels = [conversion.residues[0] for _, conversion in converter.log[1:first + 8]]
    assert np.diff(levels[:first - 1]) == pytest.approx(0.03)
    assert np.ptp(levels[first - 1:]) == 0
    assert converter.log[first - 1][1].decisions[0] == 0
    assert [c.decisions[0] for _, c in converter.log[first:first + 8]] == cal.forced_decisions(True)


def test_held_ramp_moves_toward_vcm():
    params = davric.Parameters(lower_start=0.65)
    converter = davric.Converter(params, pairs=1)
    converter.calibration_convert("reset")
    levels = [converter.vramp]
    for _ in range(3):
        converter.calibration_convert("hold", -1)
        levels.append(converter.vramp)
    assert levels[1] - levels[0] == pytest.approx((0.9 - 0.65) / 21)
    assert levels[3] - 0.9 == pytest.approx((0.65 - 0.9) * (20 / 21) ** 3)


def test_bent_ramp():
    params = davric.Parameters(ramp_linear=0.95, ramp_square=0.05, ramp_share=0.0, lower_start=0.0)
    converter = davric.Converter(params)
    converter.calibration_convert("reset")
    for _ in range(11):
        converter.calibration_convert("search")
    assert converter.vramp == pytest.approx(0.95 * 0.3 + 0.05 * 0.3 ** 2)


def test_failed_search_fails_the_figures():
    # the lower search can never flip when clock 1's lower threshold is out of the ramp's reach
    params = davric.Parameters(threshold_cal_lo=-0.5)
    result, _ = davric.calibrate(davric.product(params), 1)
    assert result.fail and result.search_fail
    with pytest.raises(davric.ModelError):
        davric.bench_gap(params, davric.SECOND_LEVELS)


def test_failed_calibration_shows_in_the_figures():
    params = corner("tt", threshold_cal_lo=-0.5)
    found = davric.figures(params, seed=1)
    assert found["cal_fail"] == 1
    assert found["beta"] == 0.5
    assert found["inl_lsb"] == found["inl_uncal_lsb"]
    assert abs(found["inl_lsb"]) > 1


def test_figures_of_an_ideal_converter():
    found = davric.figures(davric.Parameters(), seed=1)
    assert found["cal_fail"] == 0
    assert abs(found["inl_lsb"]) <= 1 / 16
    assert abs(found["transition_dnl_lsb"]) < 0.05
    assert found["sndr_db"] == pytest.approx(expected_sndr(0), abs=0.2)
    assert found["beta"] == pytest.approx(0.5, abs=1e-4)
    assert 300 < found["cal_conversions"] < 2048


def test_bench_gap_sees_the_step_ratio():
    params = davric.Parameters(step_back=0.8 * 1.002, lower_start=0.62, upper_start=1.06)
    gaps = davric.bench_gap(params, davric.SECOND_LEVELS)
    assert all(value == pytest.approx(-0.27, abs=0.02) for value in gaps)


# inputs that must fail

@pytest.mark.parametrize("call", [
    lambda: davric.Converter(davric.Parameters()).convert(float("nan")),
    lambda: davric.Converter(davric.Parameters()).convert(0.1, {15: 1}),
    lambda: davric.Converter(davric.Parameters()).convert(0.1, {2: 2}),
    lambda: davric.Converter(davric.Parameters()).calibration_convert("sweep"),
    lambda: davric.Converter(davric.Parameters()).calibration_convert("hold", None),
    lambda: davric.calibrate(davric.Parameters(), 3),
    lambda: davric.beta_word(1.5),
    lambda: davric.beta_word(1 << 18),
    lambda: davric.forced_pair_dnl(davric.Parameters(), cal.BETA_HALF, []),
    lambda: davric.transfer(davric.Parameters(gain_first=1.0, gain_back=1.0), cal.BETA_HALF),
])
def test_bad_input_fails(call):
    with pytest.raises((davric.ModelError, measure.RecordError)):
        call()
