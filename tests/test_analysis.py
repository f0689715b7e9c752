# ==================================================================
# test_analysis.py  FFT, windows and bench figures on synthetic runs
# ==================================================================
import math
import random

import numpy as np
import pytest

from pangem import analysis, design
from pangem.analysis import AnalysisError

from conftest import CASES

SPAN = design.IF_PERIOD
TONES = design.TWOTONE_PERIOD
TAU = 10e-9
SETTLE = 2 * SPAN


def sine(amplitude, frequency, phase=0.0, start=0.0, stop=2e-7, step=1e-11):
    time = np.arange(start, stop, step)
    return time, amplitude * np.cos(2 * math.pi * frequency * time + phase)


def run(span, rows=1024, settle=SETTLE):
    """Simulator times of a run that settles, then holds two windows of the given rows each."""
    step = span / rows
    lead = math.ceil(settle / step - 1e-9)
    return settle + np.arange(-lead, 2 * rows + 1) * step


def write_wrdata(path, time, vectors):
    """ngspice's wrdata layout, a time column ahead of every vector."""
    columns = []
    for values in vectors:
        columns += [time, values]
    np.savetxt(path, np.column_stack(columns), fmt="% .10e", delimiter=" ", newline=" \n")


def write_settling(folder, tau=TAU, settle=SETTLE):
    (folder / "settle.txt").write_text(f"{tau:.10e} {settle:.10e}\n")
    return folder


def garble(path, row=100):
    lines = path.read_text().splitlines()
    lines[row] = lines[row].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")


def beside(time, frequency, span, amplitude, start=SETTLE):
    """Tones half a grid step either side of frequency, the larger reading amplitude over two windows.

    Either tone alone leaks into the tone's bin of one window with opposite
    signs in the two windows, which the window agreement refuses before the
    floor is read. The lower tone is therefore phased to cancel the upper
    one's leak on the analysis grid.
    """
    below, above = frequency - 0.5 / span, frequency + 0.5 / span
    count = analysis.points(span)
    grid = np.arange(count) * span / count
    probe = np.exp(-2j * math.pi * frequency * grid)
    upper = np.mean(np.cos(2 * math.pi * above * grid) * probe)
    cosine = np.mean(np.cos(2 * math.pi * below * grid) * probe)
    quadrature = np.mean(np.sin(2 * math.pi * below * grid) * probe)
    a, b = np.linalg.solve([[cosine.real, quadrature.real], [cosine.imag, quadrature.imag]],
                           [-upper.real, -upper.imag])
    scale = amplitude / max(1.0, math.hypot(a, b))
    shifted = time - start
    return scale * (np.cos(2 * math.pi * above * shifted) + a * np.cos(2 * math.pi * below * shifted)
                    + b * np.sin(2 * math.pi * below * shifted))


# ------------------------------------------------------------------
# Waveforms and resampling
# ------------------------------------------------------------------

def test_a_tone_on_the_grid_reads_back():
    time, values = sine(0.0123, 45e6, phase=0.7)
    read = analysis.tone(analysis.window(time, values, 2e-8, SPAN), 45e6, SPAN)
    assert analysis.decibels(abs(read) / 0.0123) == pytest.approx(0.0, abs=0.001)
    expected = np.exp(1j * (0.7 + 2 * math.pi * 45e6 * 2e-8))
    assert abs(read / abs(read) - expected) < 0.001


def test_a_window_one_step_long_fails():
    time, values = sine(1.0, 45e6)
    span = SPAN + SPAN / analysis.points(SPAN)
    samples = analysis.window(time, values, 0.0, span)
    with pytest.raises(AnalysisError, match="not a whole number"):
        analysis.tone(samples, 45e6, span)


def test_the_grid_is_a_power_of_two_no_coarser_than_the_step():
    # one IF period over 34.5 ps is 644 steps, and 200 ns is 5792
    assert analysis.points(SPAN) == 1024
    assert analysis.points(TONES) == 8192
    assert analysis.points(2048 * design.TIME_STEP) == 2048
    assert analysis.points(2048 * design.TIME_STEP * (1 + 1e-6)) == 4096
    assert SPAN / analysis.points(SPAN) <= design.TIME_STEP


def test_a_900_mhz_tone_on_an_irregular_grid_reads_back():
    # Steps of 10 to 34.5 ps. The spline reads within 1e-5 dB, linear interpolation 0.015 dB low.
    steps = np.random.default_rng(1).uniform(10e-12, 34.5e-12, 3000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    values = 0.01 * np.cos(2 * math.pi * 900e6 * time + 0.3)
    spline = analysis.tone(analysis.window(time, values, 15e-9, SPAN), 900e6, SPAN)
    assert analysis.decibels(abs(spline) / 0.01) == pytest.approx(0.0, abs=0.002)

    count = analysis.points(SPAN)
    grid = 15e-9 + np.arange(count) * SPAN / count
    linear = analysis.tone(np.interp(grid, time, values), 900e6, SPAN)
    assert analysis.decibels(abs(linear) / 0.01) < -0.01


@pytest.mark.parametrize("scale, expected", [(0.5, -6.02), (2.0, 6.02)])
def test_gain_of_half_and_twice_the_amplitude(scale, expected):
    time, reference = sine(1e-3, 900e6)
    _, output = sine(scale * 1e-3, 45e6)
    gain = analysis.gain_db(analysis.tone(analysis.window(time, output, 0.0, SPAN), 45e6, SPAN),
                            analysis.tone(analysis.window(time, reference, 0.0, SPAN), 900e6, SPAN))
    assert gain == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("first, second", [(("single_ended", 9.1), ("balanced", 8.7)),
                                           (("balanced", 8.7), ("single_ended", 9.1))])
def test_the_lower_gain_is_reported_in_both_orders(first, second):
    assert analysis.lower(first, second) == ("balanced", 8.7)


def test_pin_power_in_dbm():
    # 10 mV peak into 50 ohm is 1 uW
    assert analysis.dbm(0.01) == pytest.approx(-30.0, abs=1e-9)
    assert analysis.dbm(0.02) == pytest.approx(-23.979, abs=1e-3)
    assert analysis.dbm(0.0) == -math.inf


def test_a_missing_waveform_fails(tmp_path):
    with pytest.raises(AnalysisError, match="missing"):
        analysis.read_wrdata(tmp_path / "conversion.txt", 2)


def test_a_garbled_waveform_fails():
    with pytest.raises(AnalysisError, match="garbled"):
        analysis.read_wrdata(CASES / "waveforms" / "garbled.txt", 2)


def test_a_window_past_the_run_fails():
    time, values = sine(1.0, 45e6, stop=5e-8)
    with pytest.raises(AnalysisError, match="outside the run"):
        analysis.window(time, values, 0.0, 3 * SPAN)


# ------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------

def test_the_settling_file_reads_back(tmp_path):
    write_settling(tmp_path, 100.16e-9, 311.1e-9)
    assert analysis.read_settling(tmp_path) == pytest.approx((100.16e-9, 311.1e-9), rel=1e-12)


@pytest.mark.parametrize("text, message", [
    (None, "no settling time"),
    ("abc 1e-7", "garbled"),
    ("1e-7", "garbled"),
    ("1e-7 3e-7 5e-7", "garbled"),
    ("-1e-7 3e-7", "no positive times"),
    ("1e-7 0", "no positive times"),
    ("nan 3e-7", "no positive times"),
])
def test_a_missing_or_garbled_settling_file_fails(tmp_path, text, message):
    if text is not None:
        (tmp_path / "settle.txt").write_text(text + "\n")
    with pytest.raises(AnalysisError, match=message):
        analysis.read_settling(tmp_path)


@pytest.mark.parametrize("tau, settled", [(SETTLE / 3, True), (SETTLE / 3 * 1.001, False)])
def test_windows_that_start_before_three_time_constants_fail(tau, settled):
    time = run(SPAN)
    if settled:
        record = analysis.Record(time, SPAN, tau)
        assert (record.first, record.second) == pytest.approx((SETTLE, SETTLE + SPAN), rel=1e-9)
    else:
        with pytest.raises(AnalysisError, match="has not settled"):
            analysis.Record(time, SPAN, tau)


# ------------------------------------------------------------------
# Window agreement
# ------------------------------------------------------------------

def test_the_larger_tone_sets_the_allowance_in_both_orders():
    # the allowance is 10^(0.05/20) - 1 = 0.5773% of the larger tone
    small = (0.01, 0.0157)
    analysis.agree({"large": (1.0, 1.0), "small": small}, analysis.FUNDAMENTAL_DB, "tone")
    analysis.agree({"small": small, "large": (1.0, 1.0)}, analysis.FUNDAMENTAL_DB, "tone")
    with pytest.raises(AnalysisError, match="has not settled"):
        analysis.agree({"small": (0.01, 0.0158), "large": (1.0, 1.0)}, analysis.FUNDAMENTAL_DB, "tone")


@pytest.mark.parametrize("step_db, settled", [(0.048, True), (0.052, False)])
def test_a_lone_tone_that_moves_just_past_the_limit_fails(step_db, settled):
    moving = {"tone": (1.0, 10 ** (step_db / 20))}
    if settled:
        analysis.agree(moving, analysis.FUNDAMENTAL_DB, "tone")
    else:
        with pytest.raises(AnalysisError, match="has not settled"):
            analysis.agree(moving, analysis.FUNDAMENTAL_DB, "tone")


def test_a_floor_sets_the_least_allowance():
    analysis.agree({"leak": (0.0, 0.05)}, analysis.PRODUCT_DB, "leak", least=1.0)
    with pytest.raises(AnalysisError, match="has not settled"):
        analysis.agree({"leak": (0.0, 0.06)}, analysis.PRODUCT_DB, "leak", least=1.0)


# ------------------------------------------------------------------
# Bandwidth
# ------------------------------------------------------------------

FREQUENCY = np.logspace(6, math.log10(2e9), 400)


def response(pole, high_pass=None):
    s = 1j * FREQUENCY
    value = 1 / (1 + s / pole)
    if high_pass:
        value *= (s / high_pass) / (1 + s / high_pass)
    return 20 * np.log10(np.abs(value))


def test_a_first_order_pole_reads_within_one_percent():
    assert analysis.bandwidth(FREQUENCY, response(250e6)) == pytest.approx(250e6, rel=0.01)


def test_a_pole_behind_the_input_high_pass_reads_true_and_fails_the_row():
    # Review case R2-3: against the first point of the sweep this read about 147 MHz.
    # The second calculation solves the same response on a grid a thousand times finer.
    measured = analysis.bandwidth(FREQUENCY, response(60e6, high_pass=1.6e6))
    fine = np.logspace(6, math.log10(2e9), 400000)
    s = 1j * fine
    gain = 20 * np.log10(np.abs((s / 1.6e6) / (1 + s / 1.6e6) / (1 + s / 60e6)))
    above = np.nonzero((gain <= gain.max() - 3.0) & (fine > fine[np.argmax(gain)]))[0][0]
    assert measured == pytest.approx(fine[above], rel=0.01)
    assert measured / 1e6 < 100.0


def test_a_response_that_never_falls_fails():
    with pytest.raises(AnalysisError, match="never falls 3 dB"):
        analysis.bandwidth(FREQUENCY, response(1e12))


# ------------------------------------------------------------------
# Conversion bench
# ------------------------------------------------------------------

TIME = run(SPAN)
SECOND = TIME >= SETTLE + SPAN - SPAN / 2048


def drive(if_amplitude, rf_amplitude, current_ma, balanced=False, noise=0.0):
    """Output pair, RF pins and i(vdd) of one mixer copy, each a value or a pair of window values."""
    def by_window(value):
        first, second = value if isinstance(value, tuple) else (value, value)
        return np.where(SECOND, second, first)

    output = by_window(if_amplitude) * np.cos(2 * math.pi * 45e6 * TIME + 0.3)
    if noise:
        output = output + beside(TIME, 45e6, SPAN, noise)
    rf = by_window(rf_amplitude) * np.cos(2 * math.pi * 900e6 * TIME)

    # i(vdd) reads negative for the current that the copy draws
    supply = -current_ma * 1e-3 + 2e-4 * np.sin(2 * math.pi * 855e6 * TIME)
    pins = [0.5 * rf, -0.5 * rf] if balanced else [rf]
    return [0.9 + output / 2, 0.9 - output / 2] + pins + [supply]


def conversion_file(folder, single_ended, balanced, tau=TAU):
    write_wrdata(folder / "conversion.txt", TIME, single_ended + balanced)
    return write_settling(folder, tau)


def test_gains_supply_and_pin_amplitude_read_back(tmp_path):
    # 20log10(20 / 3.133) = 16.101 dB and 20log10(25 / 6.266) = 12.020 dB
    folder = conversion_file(tmp_path, drive(20e-3, 3.133e-3, 3.1), drive(25e-3, 6.266e-3, 3.2, balanced=True))
    figures = analysis.conversion(folder)
    assert figures["gain_single_ended_db"] == pytest.approx(16.101, abs=0.002)
    assert figures["gain_balanced_db"] == pytest.approx(12.020, abs=0.002)
    assert figures["supply_ma"] == pytest.approx(3.2, abs=1e-6)
    assert figures["rf_pin_mv"] == pytest.approx(3.133, abs=1e-5)
    assert figures["floor_db"] < -100


def test_a_nearly_cancelled_if_reads_as_the_gain(tmp_path):
    # Review case R3-2: the balanced IF sits 89 dB below the single-ended one,
    # 20log10(20 / 6.266) - 89 = -78.920 dB, and is read rather than refused.
    # Its floor, 60 dB below the single-ended tone, stands 29 dB above its own tone.
    folder = conversion_file(tmp_path, drive(20e-3, 3.133e-3, 3.1),
                             drive(20e-3 * 10 ** (-89 / 20), 6.266e-3, 3.1, balanced=True, noise=20e-6))
    figures = analysis.conversion(folder)
    assert figures["gain_balanced_db"] == pytest.approx(-78.920, abs=0.01)
    assert figures["gain_db"] == figures["gain_balanced_db"]
    assert figures["floor_db"] == pytest.approx(-60.0, abs=0.01)


def test_a_small_if_that_moves_within_the_larger_tones_allowance_passes(tmp_path):
    # 3 dB on a tone 89 dB down is far inside 0.05 dB of the single-ended tone
    small = 20e-3 * 10 ** (-89 / 20)
    folder = conversion_file(tmp_path, drive(20e-3, 3.133e-3, 3.1),
                             drive((small, small * 10 ** (3 / 20)), 6.266e-3, 3.1, balanced=True))
    assert analysis.conversion(folder)["gain_balanced_db"] == pytest.approx(-75.920, abs=0.01)


@pytest.mark.parametrize("single_ended, balanced, lower", [
    (10e-3, 30e-3, "single_ended"),    # 10.1 dB against 13.6 dB
    (30e-3, 10e-3, "balanced"),        # 19.6 dB against 4.1 dB
])
def test_the_lower_drive_is_the_gain_in_both_orders(tmp_path, single_ended, balanced, lower):
    folder = conversion_file(tmp_path, drive(single_ended, 3.133e-3, 3.1),
                             drive(balanced, 6.266e-3, 3.1, balanced=True))
    figures = analysis.conversion(folder)
    assert figures["gain_db"] == figures[f"gain_{lower}_db"]
    assert figures["gain_db"] == pytest.approx(min(figures["gain_single_ended_db"], figures["gain_balanced_db"]))


@pytest.mark.parametrize("single_ended, balanced", [(3.1, 3.4), (3.4, 3.1)])
def test_the_greater_supply_current_is_reported_in_both_orders(tmp_path, single_ended, balanced):
    folder = conversion_file(tmp_path, drive(20e-3, 3.133e-3, single_ended),
                             drive(40e-3, 6.266e-3, balanced, balanced=True))
    assert analysis.conversion(folder)["supply_ma"] == pytest.approx(3.4, abs=1e-6)


def test_a_supply_read_with_the_wrong_sign_fails(tmp_path):
    folder = conversion_file(tmp_path, drive(20e-3, 3.133e-3, -3.1), drive(40e-3, 6.266e-3, 3.1, balanced=True))
    with pytest.raises(AnalysisError, match="wrong sign"):
        analysis.conversion(folder)


def test_the_pin_amplitude_is_read_from_the_second_window(tmp_path):
    # IF and RF move together by 0.03 dB, inside the limit
    folder = conversion_file(tmp_path, drive((19.93e-3, 20e-3), (3.122e-3, 3.133e-3), 3.1),
                             drive(40e-3, 6.266e-3, 3.1, balanced=True))
    assert analysis.conversion(folder)["rf_pin_mv"] == pytest.approx(3.133, abs=1e-5)


@pytest.mark.parametrize("moving", ["single_ended", "balanced", "rf"])
@pytest.mark.parametrize("step_db, settled", [(0.048, True), (0.052, False)])
def test_the_largest_tone_moving_past_the_limit_fails(tmp_path, moving, step_db, settled):
    # 0.0503 dB of growth is the limit against the larger tone of the group
    growth = 10 ** (step_db / 20)
    single_ended = (40e-3, 40e-3 * growth) if moving == "single_ended" else 40e-3
    balanced = (40e-3, 40e-3 * growth) if moving == "balanced" else 30e-3
    rf = (6.266e-3, 6.266e-3 * growth) if moving == "rf" else 6.266e-3
    folder = conversion_file(tmp_path, drive(single_ended, 3.133e-3, 3.1), drive(balanced, rf, 3.1, balanced=True))
    if settled:
        analysis.conversion(folder)
    else:
        with pytest.raises(AnalysisError, match="has not settled"):
            analysis.conversion(folder)


@pytest.mark.parametrize("larger, noisy", [("single_ended", "balanced"), ("balanced", "single_ended"),
                                           ("single_ended", "single_ended")])
@pytest.mark.parametrize("floor, passes", [(-20.1, True), (-19.9, False)])
def test_the_floor_is_judged_against_the_larger_if_tone(tmp_path, larger, noisy, floor, passes):
    # the smaller tone is 6 dB down, so its own floor would read 6 dB higher
    amplitude = {"single_ended": 20e-3, "balanced": 20e-3}
    amplitude[larger] = 40e-3
    noise = {"single_ended": 0.0, "balanced": 0.0}
    noise[noisy] = 40e-3 * 10 ** (floor / 20)
    folder = conversion_file(tmp_path, drive(amplitude["single_ended"], 3.133e-3, 3.1, noise=noise["single_ended"]),
                             drive(amplitude["balanced"], 6.266e-3, 3.1, balanced=True, noise=noise["balanced"]))
    if passes:
        assert analysis.conversion(folder)["floor_db"] == pytest.approx(floor, abs=0.01)
    else:
        with pytest.raises(AnalysisError, match="FFT floor"):
            analysis.conversion(folder)


def test_a_conversion_run_that_has_not_settled_fails(tmp_path):
    folder = conversion_file(tmp_path, drive(20e-3, 3.133e-3, 3.1), drive(40e-3, 6.266e-3, 3.1, balanced=True),
                             tau=20e-9)
    with pytest.raises(AnalysisError, match="has not settled"):
        analysis.conversion(folder)


def test_a_missing_conversion_file_fails(tmp_path):
    write_settling(tmp_path)
    with pytest.raises(AnalysisError, match="missing"):
        analysis.conversion(tmp_path)


def test_a_garbled_conversion_file_fails(tmp_path):
    conversion_file(tmp_path, drive(20e-3, 3.133e-3, 3.1), drive(40e-3, 6.266e-3, 3.1, balanced=True))
    garble(tmp_path / "conversion.txt", 2000)
    with pytest.raises(AnalysisError, match="garbled"):
        analysis.conversion(tmp_path)


def test_a_conversion_file_short_of_a_vector_fails(tmp_path):
    conversion_file(tmp_path, drive(20e-3, 3.133e-3, 3.1), drive(40e-3, 6.266e-3, 3.1, balanced=True)[:-1])
    with pytest.raises(AnalysisError, match="expected 9 vectors"):
        analysis.conversion(tmp_path)


@pytest.mark.parametrize("text", [None, "abc 1e-7"])
def test_a_conversion_run_without_a_settling_time_fails(tmp_path, text):
    conversion_file(tmp_path, drive(20e-3, 3.133e-3, 3.1), drive(40e-3, 6.266e-3, 3.1, balanced=True))
    if text is None:
        (tmp_path / "settle.txt").unlink()
    else:
        (tmp_path / "settle.txt").write_text(text)
    with pytest.raises(AnalysisError, match="no settling time|garbled"):
        analysis.conversion(tmp_path)


# ------------------------------------------------------------------
# Two tones
# ------------------------------------------------------------------

TONE_TIME = run(TONES, rows=4096)
LOW, HIGH = 0.01, 0.02          # volts a tone at rf_p, -30 and -23.98 dBm
RAISE_DB = analysis.dbm(HIGH) - analysis.dbm(LOW)


def product(intercept_dbm, pin, fundamental):
    """The IM3 amplitude that puts the intercept where asked."""
    return fundamental * 10 ** (-(intercept_dbm - analysis.dbm(pin)) / 10)


def twotone_level(pin, fundamental, lower, upper, noise=None):
    """if_p, if_n and rf_p of one level, with the IF lines written directly."""
    t = TONE_TIME
    rf = pin * (np.cos(2 * math.pi * 900e6 * t) + np.cos(2 * math.pi * 905e6 * t + 0.4))
    output = (fundamental * (np.cos(2 * math.pi * 45e6 * t + 0.2) + np.cos(2 * math.pi * 50e6 * t + 0.5))
              + lower * np.cos(2 * math.pi * 40e6 * t + 0.9) + upper * np.cos(2 * math.pi * 55e6 * t + 1.3))
    if noise:
        output = output + beside(t, noise[0], TONES, noise[1])
    return [0.9 + output / 2, 0.9 - output / 2, rf]


def twotone_file(folder, lower=(0.0, 3.0), upper=(0.0, 3.0), noise=None, gain=2.0):
    """A run whose sides have the given (intercept dBm, IM3 slope); noise is (side, dB below its low IM3)."""
    products = {}
    for side, (intercept, slope) in {"lower": lower, "upper": upper}.items():
        low = product(intercept, LOW, gain * LOW)
        products[side] = (low, low * 10 ** (slope * RAISE_DB / 20))
    floor = None
    if noise:
        side, below_db = noise
        floor = ({"lower": 40e6, "upper": 55e6}[side], products[side][0] * 10 ** (below_db / 20))
    vectors = (twotone_level(LOW, gain * LOW, products["lower"][0], products["upper"][0], floor)
               + twotone_level(HIGH, gain * HIGH, products["lower"][1], products["upper"][1]))
    write_wrdata(folder / "twotone.txt", TONE_TIME, vectors)
    return write_settling(folder)


# y = (a1 x + a3 x^3) cos(wLO t) has its intercept where a1 A = 3/4 |a3| A^3,
# A = sqrt(4/3 x 4 / (160/3)) = 0.31623 V, 0 dBm
CUBIC = (4.0, -160.0 / 3)


def cubic(x):
    return CUBIC[0] * x + CUBIC[1] * x ** 3


@pytest.fixture(scope="module")
def cubic_twotone(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cubic_twotone")
    t = TONE_TIME
    vectors = []
    for pin in (LOW, HIGH):
        rf = pin * (np.cos(2 * math.pi * 900e6 * t) + np.cos(2 * math.pi * 905e6 * t + 0.4))
        output = cubic(rf) * np.cos(2 * math.pi * 855e6 * t)
        vectors += [0.9 + output / 2, 0.9 - output / 2, rf]
    write_wrdata(folder / "twotone.txt", t, vectors)
    return analysis.twotone(write_settling(folder))


def test_iip3_of_a_cubic_reads_back(cubic_twotone):
    expected = analysis.dbm(math.sqrt(4 / 3 * abs(CUBIC[0] / CUBIC[1])))
    assert expected == pytest.approx(0.0, abs=1e-9)
    assert cubic_twotone["iip3_dbm"] == pytest.approx(expected, abs=0.1)
    assert cubic_twotone["im3_slope"] == pytest.approx(3.0, abs=0.01)
    assert cubic_twotone["pin_low_dbm"] == pytest.approx(-30.0, abs=0.001)

    # The spline's natural end falls on the close of the run, so its error on the
    # 1.76 GHz sum products at this 48.8 ps step lifts the floor to -58 dB here.
    assert cubic_twotone["im3_floor_db"] < -50


@pytest.mark.parametrize("lower, upper", [(-1.0, 1.0), (1.0, -1.0)])
def test_the_lower_intercept_is_reported_in_both_orders(tmp_path, lower, upper):
    figures = analysis.twotone(twotone_file(tmp_path, lower=(lower, 3.0), upper=(upper, 3.0)))
    assert figures["iip3_lower_dbm"] == pytest.approx(lower, abs=0.001)
    assert figures["iip3_upper_dbm"] == pytest.approx(upper, abs=0.001)
    assert figures["iip3_dbm"] == pytest.approx(-1.0, abs=0.001)


@pytest.mark.parametrize("side", ["lower", "upper"])
@pytest.mark.parametrize("slope, passes", [(2.4, False), (2.6, True), (3.4, True), (3.6, False)])
def test_im3_slopes_outside_the_cubic_range_fail(tmp_path, side, slope, passes):
    folder = twotone_file(tmp_path, **{side: (0.0, slope)})
    if passes:
        assert analysis.twotone(folder)["im3_slope"] == pytest.approx(slope, abs=0.001)
    else:
        with pytest.raises(AnalysisError, match="not in the cubic range"):
            analysis.twotone(folder)


@pytest.mark.parametrize("side", ["lower", "upper"])
def test_a_missing_im3_product_fails(tmp_path, side):
    vectors = []
    for pin in (LOW, HIGH):
        products = {"lower": product(0.0, pin, 2 * pin), "upper": product(0.0, pin, 2 * pin)}
        products[side] = 0.0
        vectors += twotone_level(pin, 2 * pin, products["lower"], products["upper"])
    write_wrdata(tmp_path / "twotone.txt", TONE_TIME, vectors)
    with pytest.raises(AnalysisError, match="FFT floor|no level"):
        analysis.twotone(write_settling(tmp_path))


@pytest.mark.parametrize("side", ["lower", "upper"])
@pytest.mark.parametrize("floor, passes", [(-20.1, True), (-19.9, False)])
def test_the_im3_floor_just_inside_and_outside_20_db(tmp_path, side, floor, passes):
    folder = twotone_file(tmp_path, noise=(side, floor))
    if passes:
        assert analysis.twotone(folder)["im3_floor_db"] == pytest.approx(floor, abs=0.01)
    else:
        with pytest.raises(AnalysisError, match="FFT floor"):
            analysis.twotone(folder)


def test_a_missing_or_garbled_twotone_file_fails(tmp_path):
    write_settling(tmp_path)
    with pytest.raises(AnalysisError, match="missing"):
        analysis.twotone(tmp_path)
    twotone_file(tmp_path)
    garble(tmp_path / "twotone.txt", 3000)
    with pytest.raises(AnalysisError, match="garbled"):
        analysis.twotone(tmp_path)


@pytest.mark.parametrize("low, high", [(-30.0, -30.0), (-24.0, -30.0)])
def test_a_slope_between_levels_that_do_not_rise_fails(low, high):
    with pytest.raises(AnalysisError, match="not rising"):
        analysis.slope((low, 1e-5), (high, 8e-5))


def test_intercept_and_slope_by_hand():
    # 20 mV of fundamental and 20 uV of IM3 at -30 dBm put the intercept at -30 + 60 / 2 = 0 dBm
    assert analysis.intercept(-30.0, 20e-3, 20e-6) == pytest.approx(0.0, abs=1e-9)
    assert analysis.slope((-30.0, 20e-6), (-24.0, 20e-6 * 10 ** (18 / 20))) == pytest.approx(3.0, abs=1e-9)


# ------------------------------------------------------------------
# LO-to-IF isolation
# ------------------------------------------------------------------

def isolation_file(folder, leak=(4e-3, 4e-3), lo=(0.4, 0.4), noise=0.0):
    """LO pair of lo volts differential, IF pair with a leak at 855 MHz and a 45 MHz tone, per window."""
    second = TIME >= SETTLE + SPAN - SPAN / 2048
    swing = np.where(second, lo[1], lo[0]) * np.cos(2 * math.pi * 855e6 * TIME)
    output = (np.where(second, leak[1], leak[0]) * np.cos(2 * math.pi * 855e6 * TIME + 1.1)
              + 20e-3 * np.cos(2 * math.pi * 45e6 * TIME + 0.3))
    if noise:
        output = output + beside(TIME, 855e6, SPAN, noise)
    write_wrdata(folder / "isolation.txt", TIME,
                 [1.05 + swing / 2, 1.05 - swing / 2, 0.9 + output / 2, 0.9 - output / 2])
    return write_settling(folder)


def test_an_lo_leak_reads_back(tmp_path):
    # 20log10(0.4 / 0.004) = 40 dB
    figures = analysis.isolation(isolation_file(tmp_path))
    assert figures["lo_if_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["leak_mv"] == pytest.approx(4.0, abs=1e-4)
    assert figures["floor_db"] < -100


@pytest.mark.parametrize("leak_db, expected", [
    (None, 50.0),      # no leak at all
    (10.0, 50.0),      # measured 60 dB, past what the floor vouches for
    (30.0, 40.0),      # measured 40 dB, inside it
])
def test_a_leak_near_the_floor_reads_no_more_than_the_floor_allows(tmp_path, leak_db, expected):
    # the floor sits 70 dB below the LO, so the floor vouches for 70 - 20 = 50 dB
    noise = 0.4 * 10 ** (-70 / 20)
    leak = 0.0 if leak_db is None else noise * 10 ** (leak_db / 20)
    figures = analysis.isolation(isolation_file(tmp_path, leak=(leak, leak), noise=noise))
    assert figures["floor_db"] == pytest.approx(-70.0, abs=0.01)
    assert figures["lo_if_db"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("leak, lo, settled", [
    ((4e-3, 4e-3 * 10 ** (0.5 / 20)), (0.4, 0.4), True),
    ((4e-3, 4e-3 * 10 ** (0.56 / 20)), (0.4, 0.4), False),
    ((4e-3, 4e-3), (0.4, 0.4 * 10 ** (0.048 / 20)), True),
    ((4e-3, 4e-3), (0.4, 0.4 * 10 ** (0.052 / 20)), False),
])
def test_a_moving_leak_or_lo_past_its_limit_fails(tmp_path, leak, lo, settled):
    folder = isolation_file(tmp_path, leak=leak, lo=lo)
    if settled:
        analysis.isolation(folder)
    else:
        with pytest.raises(AnalysisError, match="has not settled"):
            analysis.isolation(folder)


def test_a_missing_or_garbled_isolation_file_fails(tmp_path):
    write_settling(tmp_path)
    with pytest.raises(AnalysisError, match="missing"):
        analysis.isolation(tmp_path)
    isolation_file(tmp_path)
    garble(tmp_path / "isolation.txt")
    with pytest.raises(AnalysisError, match="garbled"):
        analysis.isolation(tmp_path)


# ------------------------------------------------------------------
# Compression
# ------------------------------------------------------------------

# For the cubic the gain ratio is 1 - 3/4 |a3 / a1| A^2, so the 1 dB point lies at
# A^2 = (1 - 10^(-1/20)) 4/3 |a1 / a3|, and the intercept at A^2 = 4/3 |a1 / a3|.
# Their ratio is 1 / (1 - 0.891251) = 9.1955, or 9.636 dB.
ONE_DB = analysis.dbm(math.sqrt((1 - 10 ** (-1 / 20)) * 4 / 3 * abs(CUBIC[0] / CUBIC[1])))


def cubic_levels(pins_dbm):
    ratios = [1 + 0.75 * CUBIC[1] / CUBIC[0] * 2 * analysis.SOURCE_OHMS * 1e-3 * 10 ** (pin / 10)
              for pin in pins_dbm]
    return [(pin, 20 * math.log10(ratio)) for pin, ratio in zip(pins_dbm, ratios)]


LEVELS = cubic_levels([-20.0, -16.0, -12.0, -8.0, -4.0])


def test_the_one_db_point_of_a_cubic_reads_back():
    assert analysis.one_dB_point(LEVELS) == pytest.approx(ONE_DB, abs=0.01)


def test_iip3_less_p1db_of_the_same_cubic(cubic_twotone):
    assert cubic_twotone["iip3_dbm"] - analysis.one_dB_point(LEVELS) == pytest.approx(9.64, abs=0.05)


def test_unsorted_levels_read_the_same_in_both_orders():
    shuffled = LEVELS[:]
    random.Random(3).shuffle(shuffled)
    expected = analysis.one_dB_point(LEVELS)
    assert analysis.one_dB_point(LEVELS[::-1]) == expected
    assert analysis.one_dB_point(shuffled) == expected


@pytest.mark.parametrize("top_db, passes", [(-0.99, False), (-1.01, True)])
def test_levels_that_never_compress_by_1_db_fail(top_db, passes):
    levels = [(-20.0, -0.1), (-15.0, -0.5), (-10.0, top_db)]
    if passes:
        assert -15.0 < analysis.one_dB_point(levels) < -10.0
    else:
        with pytest.raises(AnalysisError, match="never falls"):
            analysis.one_dB_point(levels)


@pytest.mark.parametrize("bottom_db, passes", [(-1.0, False), (-0.99, True)])
def test_levels_already_compressed_at_the_lowest_level_fail(bottom_db, passes):
    levels = [(-20.0, bottom_db), (-15.0, -2.0), (-10.0, -4.0)]
    if passes:
        assert -20.0 < analysis.one_dB_point(levels) < -15.0
    else:
        with pytest.raises(AnalysisError, match="already"):
            analysis.one_dB_point(levels)


def test_a_single_level_fails():
    with pytest.raises(AnalysisError, match="fewer than two"):
        analysis.one_dB_point([(-10.0, -2.0)])


@pytest.mark.parametrize("names, passes", [
    (["0", "1", "2"], True),
    (["0", "1", "3"], False),
    (["0", "1"], False),
    (["1", "2", "3"], False),
    (["0", "1", "2", "top"], False),
])
def test_compression_files_must_run_from_zero_without_a_gap(tmp_path, names, passes):
    for name in names:
        (tmp_path / f"compression_{name}.txt").write_text("0 0 0 0 0 0\n")
    if passes:
        assert [path.name for path in analysis.compression_files(tmp_path)] == \
            ["compression_0.txt", "compression_1.txt", "compression_2.txt"]
    else:
        with pytest.raises(AnalysisError, match="without a gap|not a level file"):
            analysis.compression_files(tmp_path)


def compression_run(folder, pins_dbm, noise=None):
    """One file a level through the cubic and an ideal multiplier; noise is (level, dB below its IF)."""
    for index, pin in enumerate(pins_dbm):
        amplitude = math.sqrt(2 * analysis.SOURCE_OHMS * 1e-3 * 10 ** (pin / 10))
        rf = amplitude * np.cos(2 * math.pi * 900e6 * TIME)
        output = cubic(rf) * np.cos(2 * math.pi * 855e6 * TIME)
        if noise and noise[0] == index:
            tone = (CUBIC[0] * amplitude + 0.75 * CUBIC[1] * amplitude ** 3) / 2
            output = output + beside(TIME, 45e6, SPAN, tone * 10 ** (noise[1] / 20))
        write_wrdata(folder / f"compression_{index}.txt", TIME, [0.9 + output / 2, 0.9 - output / 2, rf])
    return write_settling(folder)


def test_a_compression_run_reads_back(tmp_path):
    # The multiplier halves a1, so the small-signal gain is 20log10(2) = 6.021 dB,
    # less 0.001 dB of compression at -40 dBm.
    (_, small), (_, top) = cubic_levels([-40.0, -4.0])
    figures = analysis.compression(compression_run(tmp_path, [-40.0, -16.0, -12.0, -8.0, -4.0]))
    assert figures["p1db_dbm"] == pytest.approx(ONE_DB, abs=0.01)
    assert figures["small_gain_db"] == pytest.approx(20 * math.log10(2) + small, abs=1e-4)
    assert figures["top_compression_db"] == pytest.approx(small - top, abs=1e-4)


@pytest.mark.parametrize("floor, passes", [(-20.1, True), (-19.9, False)])
def test_a_compression_level_with_a_high_floor_fails(tmp_path, floor, passes):
    folder = compression_run(tmp_path, [-40.0, -12.0, -8.0, -4.0], noise=(2, floor))
    if passes:
        # the worst level's floor is the one printed
        assert analysis.compression(folder)["floor_db"] == pytest.approx(floor, abs=0.01)
    else:
        with pytest.raises(AnalysisError, match="FFT floor"):
            analysis.compression(folder)


def test_a_small_signal_run_above_a_level_fails(tmp_path):
    with pytest.raises(AnalysisError, match="not below every level"):
        analysis.compression(compression_run(tmp_path, [-10.0, -12.0, -8.0, -4.0]))


def test_a_garbled_compression_level_fails(tmp_path):
    compression_run(tmp_path, [-40.0, -12.0, -8.0, -4.0])
    garble(tmp_path / "compression_2.txt")
    with pytest.raises(AnalysisError, match="garbled"):
        analysis.compression(tmp_path)


# ------------------------------------------------------------------
# Bias drift
# ------------------------------------------------------------------

def drift_file(folder, periods, tau=100e-9):
    time = np.arange(periods * 512 + 1) * SPAN / 512
    bias = 0.62 - 0.05 * np.exp(-time / tau) + 2e-3 * np.sin(2 * math.pi * 855e6 * time)

    # LO turn-on, gone within the first period
    bias += 0.03 * np.exp(-time / 3e-9)
    write_wrdata(folder / "drift.txt", time, [bias])
    return write_settling(folder, tau=98e-9, settle=time[-1])


def test_a_bias_drift_reads_its_time_constant(tmp_path):
    # 54 IF periods hold 12 time constants of 100 ns
    figures = analysis.drift(drift_file(tmp_path, 54))
    assert figures["tau_drift_ns"] == pytest.approx(100.0, rel=0.01)
    assert figures["tau_formula_ns"] == pytest.approx(98.0, rel=1e-9)
    assert figures["tau_error_pct"] == pytest.approx(100 * (98.0 / figures["tau_drift_ns"] - 1), rel=1e-9)


@pytest.mark.parametrize("periods, passes", [(8, True), (7.9, False)])
def test_a_drift_run_shorter_than_8_periods_fails(tmp_path, periods, passes):
    folder = drift_file(tmp_path, periods, tau=30e-9)
    if passes:
        assert analysis.drift(folder)["tau_drift_ns"] == pytest.approx(30.0, rel=0.01)
    else:
        with pytest.raises(AnalysisError, match="fewer than 8"):
            analysis.drift(folder)


def test_a_missing_or_garbled_drift_file_fails(tmp_path):
    write_settling(tmp_path)
    with pytest.raises(AnalysisError, match="missing"):
        analysis.drift(tmp_path)
    drift_file(tmp_path, 12)
    garble(tmp_path / "drift.txt")
    with pytest.raises(AnalysisError, match="garbled"):
        analysis.drift(tmp_path)


# ------------------------------------------------------------------
# Static bench
# ------------------------------------------------------------------

SWEEP = 10 ** (6 + np.arange(134) / 40)      # dec 40 from 1 MHz to 2 GHz


def static_files(folder, pole=250e6, noise=None):
    response = 9.0 / np.abs(1 + 1j * SWEEP / pole)
    density = 2.0e-9 + 0.4e-9 * (np.log10(SWEEP) - 6) if noise is None else noise
    write_wrdata(folder / "static_ac.txt", SWEEP, [response])
    write_wrdata(folder / "static_noise.txt", SWEEP, [density])
    return folder


def test_bandwidth_gain_and_noise_read_back(tmp_path):
    figures = analysis.static(static_files(tmp_path))
    assert figures["bw_mhz"] == pytest.approx(250.0, rel=0.01)
    # 20log10(9 / |1 + j 45/250|) = 18.943 dB, and 2.0 + 0.4 log10(45) = 2.6613 nV/rtHz
    assert figures["gain_45_db"] == pytest.approx(18.943, abs=0.01)
    assert figures["noise_nv"] == pytest.approx(2.6613, abs=1e-4)


@pytest.mark.parametrize("name", ["static_ac.txt", "static_noise.txt"])
def test_a_missing_static_file_fails(tmp_path, name):
    (static_files(tmp_path) / name).unlink()
    with pytest.raises(AnalysisError, match="missing"):
        analysis.static(tmp_path)


@pytest.mark.parametrize("name", ["static_ac.txt", "static_noise.txt"])
def test_a_garbled_static_file_fails(tmp_path, name):
    path = static_files(tmp_path) / name
    path.write_text(path.read_text().replace("e+07", "e+07 0.5", 1))
    with pytest.raises(AnalysisError, match="garbled"):
        analysis.static(tmp_path)


def test_noise_that_is_not_a_number_fails(tmp_path):
    density = np.full(len(SWEEP), 2.5e-9)
    density[60] = np.nan
    with pytest.raises(AnalysisError, match="not a number"):
        analysis.static(static_files(tmp_path, noise=density))
