# ==================================================================
# test_analysis.py  FFT, windows and bench figures on synthetic runs
# ==================================================================
import math
import random
import subprocess
import warnings

import numpy as np
import pytest

from pangem import analysis, design
from pangem.analysis import AnalysisError

from conftest import CASES, ROOT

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


def write_stop(folder, time, late=0.0):
    """The step and stop time of the deck's transient, the stop late steps past the record's end."""
    stop = time[-1] + late * design.TIME_STEP
    (folder / "stop.txt").write_text(f"{design.TIME_STEP:.5E} {stop:.10E}\n")
    return folder


def cut(path, rows):
    """A waveform file less its last rows."""
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-rows]) + "\n")


def garble(path, row=100):
    lines = path.read_text().splitlines()
    lines[row] = lines[row].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")


def beside(time, frequency, span, amplitude, start=SETTLE):
    """Tones half a grid step either side of frequency, the larger reading amplitude over two windows.

    Either tone alone leaks into the tone's bin of one window with opposite
    signs in the two windows, which the window rule refuses before the floor
    is read. The lower tone is therefore phased to cancel the upper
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


# the decks settle for 3 time constants; a post reads windows after 2 or more
@pytest.mark.parametrize("tau, settled", [(SETTLE / 3, True), (SETTLE / 2, True), (SETTLE / 2 * 1.001, False)])
def test_windows_that_start_before_two_time_constants_fail(tau, settled):
    time = run(SPAN)
    if settled:
        record = analysis.Record(time, SPAN, tau)
        assert (record.first, record.second) == pytest.approx((SETTLE, SETTLE + SPAN), rel=1e-9)
    else:
        with pytest.raises(AnalysisError, match="has not settled"):
            analysis.Record(time, SPAN, tau)


# ------------------------------------------------------------------
# Window rule
# ------------------------------------------------------------------

DRIFT_TAU = 100e-9
DRIFT_SETTLE = 14 * SPAN        # 3 time constants, rounded up to whole IF periods as the decks do
DRIFT_TIME = DRIFT_SETTLE + np.arange(-32, 2 * 1024 + 1) * SPAN / 1024
FUNDAMENTAL = 10 ** (analysis.FUNDAMENTAL_DB / 20) - 1      # 0.5773% of the tone
PRODUCT = 10 ** (analysis.PRODUCT_DB / 20) - 1              # 5.925% of the tone
MOVE = math.expm1(SPAN / DRIFT_TAU)                         # move between the windows over the drift left


def exact(values, start, frequency, span=SPAN):
    """A tone's phasor over one window by fine trapezoids, apart from the spline and the FFT."""
    time = start + np.linspace(0.0, span, 200001)
    return 2 * np.trapezoid(values(time) * np.exp(-2j * math.pi * frequency * (time - start)), time) / span


def drifting(amplitude, frequency, share=0.0, tolerance=FUNDAMENTAL, least=0.0):
    """A tone settling with tau of 100 ns whose drift left after the second window is share of its allowance."""
    def tone(time, scale):
        return (amplitude * np.cos(2 * math.pi * frequency * time + 0.3)
                + scale * np.exp(-time / DRIFT_TAU) * np.cos(2 * math.pi * frequency * time + 1.9))

    # the drift left is linear in the scale, and the allowance follows the larger window
    left = abs(exact(lambda time: tone(time, 1.0) - tone(time, 0.0), DRIFT_SETTLE + SPAN, frequency))
    scale = 0.0
    for _ in range(4):
        largest = max([least] + [abs(exact(lambda time: tone(time, scale), start, frequency))
                                 for start in (DRIFT_SETTLE, DRIFT_SETTLE + SPAN)])
        scale = share * tolerance * largest / left
    return tone(DRIFT_TIME, scale)


def test_the_drift_left_by_hand():
    # One IF period of 22.222 ns against tau of 100 ns: exp(0.22222) - 1 = 0.24885, so a move of
    # 1 mV between the windows leaves 1 / 0.24885 = 4.0185 mV after the second. Against 150 ns,
    # exp(0.14815) - 1 = 0.15968 leaves 6.2623 mV. The two-tone window of 200 ns against 100 ns,
    # exp(2) - 1 = 6.3891, leaves 0.15652 mV.
    assert analysis.residual(1.0, 1.001, SPAN, 100e-9) == pytest.approx(4.0185e-3, rel=1e-4)
    assert analysis.residual(0.02j, 0.02j + 0.001, SPAN, 150e-9) == pytest.approx(6.2623e-3, rel=1e-4)
    assert analysis.residual(1.0, 0.999, TONES, 100e-9) == pytest.approx(0.15652e-3, rel=1e-4)


def test_a_time_constant_far_below_the_window_leaves_no_drift():
    assert analysis.residual(1.0, 1.1, SPAN, 1e-14) == 0.0


def test_the_drift_left_is_what_the_second_window_still_holds():
    final = 20e-3 * np.cos(2 * math.pi * 45e6 * DRIFT_TIME + 0.3)
    moving = final + 2e-3 * np.exp(-DRIFT_TIME / DRIFT_TAU) * np.cos(2 * math.pi * 45e6 * DRIFT_TIME + 1.9)
    record = analysis.Record(DRIFT_TIME, SPAN, DRIFT_TAU)
    first, second = record.phasors(moving, 45e6)
    left = abs(second - record.phasors(final, 45e6)[1])
    assert analysis.residual(first, second, SPAN, DRIFT_TAU) == pytest.approx(left, rel=1e-6)


@pytest.mark.parametrize("share, settled", [(0.99, True), (1.01, False)])
def test_a_lone_tone_whose_drift_left_is_just_past_its_tolerance_fails(share, settled):
    # 0.5773% of the tone left after the second window is a move of 0.24885 times that between them
    moving = {"tone": (1.0 - share * FUNDAMENTAL * MOVE, 1.0)}
    if settled:
        assert analysis.settled(moving, analysis.FUNDAMENTAL_DB, "tone", SPAN, DRIFT_TAU) == \
            pytest.approx(share, rel=1e-9)
    else:
        with pytest.raises(AnalysisError, match="tone tone still drifts .* because the bias has not settled"):
            analysis.settled(moving, analysis.FUNDAMENTAL_DB, "tone", SPAN, DRIFT_TAU)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("share, settled", [(0.99, True), (1.01, False)])
def test_the_larger_tone_sets_the_allowance_in_both_orders(order, share, settled):
    readings = dict([("large", (1.0, 1.0)), ("small", (0.01 - share * FUNDAMENTAL * MOVE, 0.01))][::order])
    if settled:
        assert analysis.settled(readings, analysis.FUNDAMENTAL_DB, "tone", SPAN, DRIFT_TAU) == \
            pytest.approx(share, rel=1e-9)
    else:
        with pytest.raises(AnalysisError, match="tone small still drifts"):
            analysis.settled(readings, analysis.FUNDAMENTAL_DB, "tone", SPAN, DRIFT_TAU)


@pytest.mark.parametrize("share, settled", [(0.99, True), (1.01, False)])
def test_a_least_tone_sets_the_allowance_of_a_smaller_one(share, settled):
    readings = {"leak": (0.0, share * PRODUCT * MOVE)}
    if settled:
        assert analysis.settled(readings, analysis.PRODUCT_DB, "leak", SPAN, DRIFT_TAU, least=1.0) == \
            pytest.approx(share, rel=1e-9)
    else:
        with pytest.raises(AnalysisError, match="has not settled"):
            analysis.settled(readings, analysis.PRODUCT_DB, "leak", SPAN, DRIFT_TAU, least=1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_drift_left_is_reported_in_both_orders(order):
    readings = dict([("lower", (1.0 - 0.3 * FUNDAMENTAL * MOVE, 1.0)),
                     ("upper", (1.0 - 0.7 * FUNDAMENTAL * MOVE, 1.0))][::order])
    assert analysis.settled(readings, analysis.FUNDAMENTAL_DB, "tone", SPAN, DRIFT_TAU) == \
        pytest.approx(0.7, rel=1e-9)


def test_a_group_that_reads_zero_is_undecided():
    with pytest.raises(AnalysisError, match="settling is undecided"):
        analysis.settled({"leak": (0.0, 0.0)}, analysis.PRODUCT_DB, "leak", SPAN, DRIFT_TAU)


def test_the_tones_at_the_rows_limits_by_hand():
    # 8 dB on 3.133 mV is 7.870 mV, and 35 dB below 0.4 V is 7.113 mV. An IIP3 of -10 dBm puts the
    # IM3 product 2 x (-10 + 30) = 40 dB below a 20 mV fundamental at -30 dBm, 0.2 mV.
    assert analysis.at_gain_limit(3.133e-3) == pytest.approx(7.870e-3, rel=1e-4)
    assert analysis.at_gain_limit(-3.133e-3j) == pytest.approx(7.870e-3, rel=1e-4)
    assert 0.4 * 10 ** (-analysis.ISOLATION_LIMIT_DB / 20) == pytest.approx(7.113e-3, rel=1e-4)
    assert analysis.at_iip3_limit(-30.0, 20e-3) == pytest.approx(0.2e-3, rel=1e-12)


# ------------------------------------------------------------------
# Bandwidth
# ------------------------------------------------------------------

FREQUENCY = np.logspace(6, math.log10(2e9), 400)

# dec 40 from 1 MHz to 2 GHz: ngspice's ac analysis ends on 2 GHz, its noise analysis on 1.995 GHz
GRID = 10 ** (6 + np.arange(133) / 40)
SWEEP = np.append(GRID[:-1], 2e9)
HALF_POWER = math.sqrt(10 ** 0.3 - 1)      # a first-order pole is 3 dB down at 0.99764 of its corner


def response(pole, high_pass=None, frequency=FREQUENCY, second=None):
    s = 1j * frequency
    value = 1 / (1 + s / pole)
    if high_pass:
        value *= (s / high_pass) / (1 + s / high_pass)
    if second:
        value /= 1 + s / second
    return 20 * np.log10(np.abs(value))


def test_a_first_order_pole_reads_within_one_percent():
    assert analysis.bandwidth(FREQUENCY, response(250e6)) == pytest.approx(250e6, rel=0.01)


@pytest.mark.parametrize("pole, high_pass", [
    (17.5e6, 2.5e6),      # foreign mixer, read 21.9 MHz against the band-pass peak
    (60e6, 1.6e6),        # review case R2-3, read 147 MHz against the first point of the sweep
    (254.5e6, 2.26e6),    # the design's fit at tt
    (30e6, 20e6),         # corners closer than the peak's width
])
def test_a_pole_behind_a_high_pass_reads_its_own_3_db_point(pole, high_pass):
    # The band-pass peak lies 1.16 dB below the passband for the foreign
    # mixer, so 3 dB below the peak is 4.16 dB down the pole.
    assert analysis.bandwidth(FREQUENCY, response(pole, high_pass)) == pytest.approx(pole * HALF_POWER, rel=0.002)


def test_the_foreign_mixer_on_the_static_sweep_fails_the_row():
    measured = analysis.bandwidth(SWEEP, response(17.5e6, 2.5e6, SWEEP))
    assert measured == pytest.approx(17.5e6 * HALF_POWER, rel=0.002)
    assert measured / 1e6 < 100.0


def test_a_second_pole_is_read_from_the_response():
    # poles at 250 and 600 MHz fall 3 dB together at 218.25 MHz, against 250 MHz for the first alone
    assert analysis.bandwidth(FREQUENCY, response(250e6, 2e6, second=600e6)) == pytest.approx(218.25e6, rel=0.005)


@pytest.mark.parametrize("down_db, falls", [(2.99, False), (3.01, True)])
def test_a_response_just_short_of_3_db_at_the_sweep_end_fails(down_db, falls):
    pole = 2e9 / math.sqrt(10 ** (down_db / 10) - 1)
    gain = response(pole, 2e6, SWEEP)
    if falls:
        assert analysis.bandwidth(SWEEP, gain) == pytest.approx(pole * HALF_POWER, rel=0.002)
    else:
        with pytest.raises(AnalysisError, match="never falls 3 dB"):
            analysis.bandwidth(SWEEP, gain)


def test_a_response_that_never_falls_fails():
    with pytest.raises(AnalysisError, match="never falls 3 dB"):
        analysis.bandwidth(FREQUENCY, response(1e12))


def complex_pair(quality, frequency=SWEEP):
    """A 2 MHz high-pass ahead of a pair of poles at 250 MHz of the given quality."""
    s = 1j * frequency
    return 20 * np.log10(np.abs((s / 2e6) / (1 + s / 2e6) / (1 + s / (250e6 * quality) + (s / 250e6) ** 2)))


@pytest.mark.parametrize("quality", [2.0, 0.707])
def test_a_peaking_response_fits_no_passband(quality):
    with pytest.raises(AnalysisError, match="passband is undecided"):
        analysis.bandwidth(SWEEP, complex_pair(quality))


@pytest.mark.parametrize("quality, passes", [(0.5, True), (0.590, True), (0.595, False)])
def test_a_fit_that_misses_by_more_than_0_05_db_fails(quality, passes):
    # The fit misses by 0.014, 0.048 and 0.060 dB, the last two the nearest either
    # side of the limit that this sweep gives. Two real poles at 250 MHz (quality
    # 0.5) fall 3 dB together at 0.6436 of 250 MHz.
    if passes:
        measured = analysis.bandwidth(SWEEP, complex_pair(quality))
        if quality == 0.5:
            assert measured == pytest.approx(0.6436 * 250e6, rel=0.005)
    else:
        with pytest.raises(AnalysisError, match="by 0.060 dB, more than 0.05 dB"):
            analysis.bandwidth(SWEEP, complex_pair(quality))


def test_a_sweep_too_coarse_to_fit_fails():
    frequency = np.array([1e6, 1e7, 1e8, 1e9])
    with pytest.raises(AnalysisError, match="too few to fit"):
        analysis.bandwidth(frequency, response(1e8, 1e7, frequency))


@pytest.mark.parametrize("gain", [[], [1.0, float("nan"), 0.5, 0.2]])
def test_an_empty_or_garbled_response_fails(gain):
    with pytest.raises(AnalysisError, match="empty or garbled"):
        analysis.bandwidth(FREQUENCY[:len(gain)], gain)


# ------------------------------------------------------------------
# Conversion and balanced benches
# ------------------------------------------------------------------

TIME = run(SPAN)
SECOND = TIME >= SETTLE + SPAN - SPAN / 2048
PIN = 3.133e-3
CANCELLED = 2 * PIN * 10 ** (-89 / 20)      # a balanced IF 89 dB below the RF across the inputs


def drive(if_amplitude, rf_amplitude=PIN, current_ma=3.1, balanced=False, noise=0.0):
    """if_p, if_n, the RF pins and (single ended) i(vdd), each amplitude a value or a pair of window values."""
    def by_window(value):
        first, second = value if isinstance(value, tuple) else (value, value)
        return np.where(SECOND, second, first)

    output = by_window(if_amplitude) * np.cos(2 * math.pi * 45e6 * TIME + 0.3)
    if noise:
        output = output + beside(TIME, 45e6, SPAN, noise)
    rf = by_window(rf_amplitude) * np.cos(2 * math.pi * 900e6 * TIME)
    if balanced:
        return [0.9 + output / 2, 0.9 - output / 2, rf, -rf]

    # i(vdd) reads negative for the current that the mixer draws
    supply = -current_ma * 1e-3 + 2e-4 * np.sin(2 * math.pi * 855e6 * TIME)
    return [0.9 + output / 2, 0.9 - output / 2, rf, supply]


def conversion_file(folder, vectors, tau=TAU, time=TIME, settle=SETTLE, name="conversion.txt"):
    write_wrdata(folder / name, time, vectors)
    write_stop(folder, time)
    return write_settling(folder, tau, settle)


def balanced_file(folder, vectors, **options):
    return conversion_file(folder, vectors, name="balanced.txt", **options)


def test_gain_supply_and_pin_amplitude_read_back(tmp_path):
    # 20log10(20 / 3.133) = 16.101 dB
    figures = analysis.conversion(conversion_file(tmp_path, drive(20e-3, current_ma=3.2)))
    assert figures["gain_db"] == pytest.approx(16.101, abs=0.002)
    assert figures["supply_ma"] == pytest.approx(3.2, abs=1e-6)
    assert figures["rf_pin_mv"] == pytest.approx(3.133, abs=1e-5)
    assert figures["floor_db"] < -100
    assert figures["drift_ratio"] < 1e-6


def test_a_supply_read_with_the_wrong_sign_fails(tmp_path):
    with pytest.raises(AnalysisError, match="wrong sign"):
        analysis.conversion(conversion_file(tmp_path, drive(20e-3, current_ma=-3.1)))


def test_the_pin_amplitude_is_read_from_the_second_window(tmp_path):
    folder = conversion_file(tmp_path, drive((19.93e-3, 20e-3), (3.122e-3, PIN)))
    assert analysis.conversion(folder)["rf_pin_mv"] == pytest.approx(3.133, abs=1e-5)


@pytest.mark.parametrize("tone", ["IF", "RF"])
@pytest.mark.parametrize("share, settled", [(0.99, True), (1.01, False)])
def test_a_drift_left_just_past_the_tolerance_of_the_if_or_rf_fails(tmp_path, tone, share, settled):
    # The tone moves between the windows by a quarter of the drift left, so the former rule,
    # which judged that move alone, passed every one of these runs.
    output = drifting(20e-3, 45e6, share if tone == "IF" else 0.0)
    rf = drifting(PIN, 900e6, share if tone == "RF" else 0.0)
    supply = np.full(len(DRIFT_TIME), -3.1e-3)
    folder = conversion_file(tmp_path, [0.9 + output / 2, 0.9 - output / 2, rf, supply], tau=DRIFT_TAU,
                             time=DRIFT_TIME, settle=DRIFT_SETTLE)
    if settled:
        assert analysis.conversion(folder)["drift_ratio"] == pytest.approx(share, abs=0.002)
    else:
        message = f"{tone} tone at .* MHz still drifts .* of the largest {tone} tone .* has not settled"
        with pytest.raises(AnalysisError, match=message):
            analysis.conversion(folder)


@pytest.mark.parametrize("if_share, rf_share", [(0.6, 0.3), (0.3, 0.6)])
def test_the_worse_drift_of_the_if_and_the_rf_is_reported_in_both_orders(tmp_path, if_share, rf_share):
    output = drifting(20e-3, 45e6, if_share)
    rf = drifting(PIN, 900e6, rf_share)
    supply = np.full(len(DRIFT_TIME), -3.1e-3)
    folder = conversion_file(tmp_path, [0.9 + output / 2, 0.9 - output / 2, rf, supply], tau=DRIFT_TAU,
                             time=DRIFT_TIME, settle=DRIFT_SETTLE)
    assert analysis.conversion(folder)["drift_ratio"] == pytest.approx(0.6, abs=0.002)


@pytest.mark.parametrize("amplitude", [20e-3, 4e-3])
@pytest.mark.parametrize("floor, passes", [(-20.1, True), (-19.9, False)])
def test_the_floor_is_judged_against_the_larger_of_the_if_and_the_if_at_the_gain_limit(tmp_path, amplitude,
                                                                                       floor, passes):
    # 20 mV of IF lies above the 7.870 mV that 8 dB gives on 3.133 mV, and 4 mV below it
    reference = max(amplitude, analysis.at_gain_limit(PIN))
    folder = conversion_file(tmp_path, drive(amplitude, noise=reference * 10 ** (floor / 20)))
    if passes:
        assert analysis.conversion(folder)["floor_db"] == pytest.approx(floor, abs=0.01)
    else:
        with pytest.raises(AnalysisError, match="FFT floor"):
            analysis.conversion(folder)


def test_a_conversion_run_that_has_not_settled_fails(tmp_path):
    with pytest.raises(AnalysisError, match="has not settled"):
        analysis.conversion(conversion_file(tmp_path, drive(20e-3), tau=SETTLE / 1.9))


def test_a_missing_conversion_file_fails(tmp_path):
    write_settling(tmp_path)
    with pytest.raises(AnalysisError, match="missing"):
        analysis.conversion(tmp_path)


def test_a_garbled_conversion_file_fails(tmp_path):
    conversion_file(tmp_path, drive(20e-3))
    garble(tmp_path / "conversion.txt", 2000)
    with pytest.raises(AnalysisError, match="garbled"):
        analysis.conversion(tmp_path)


@pytest.mark.parametrize("post, name, vectors", [
    (analysis.conversion, "conversion.txt", drive(20e-3)[:-1]),
    (analysis.conversion, "conversion.txt", drive(20e-3) + [TIME]),
    (analysis.balanced, "balanced.txt", drive(40e-3, balanced=True)[:-1]),
])
def test_a_file_with_a_vector_short_or_over_fails(tmp_path, post, name, vectors):
    conversion_file(tmp_path, vectors, name=name)
    with pytest.raises(AnalysisError, match="expected 4 vectors"):
        post(tmp_path)


def test_a_balanced_gain_reads_back(tmp_path):
    # 20log10(40 / 6.266) = 16.101 dB
    figures = analysis.balanced(balanced_file(tmp_path, drive(40e-3, balanced=True)))
    assert figures["gain_db"] == pytest.approx(16.101, abs=0.002)
    assert figures["rf_mv"] == pytest.approx(6.266, abs=1e-5)
    assert figures["floor_db"] < -100


def test_a_swapped_quad_reads_its_balanced_gain():
    # Design review case DR1, in tests/cases/bench/swapped_quad (written by make_swapped_quad.py):
    # the IF cancels to 89 dB below the RF across the inputs, beside 30 mV of LO on the IF pair.
    figures = analysis.balanced(CASES / "bench" / "swapped_quad")
    assert figures["gain_db"] == pytest.approx(-89.0, abs=0.5)
    assert figures["rf_mv"] == pytest.approx(6.271, abs=0.001)
    assert figures["floor_db"] < -40
    assert figures["drift_ratio"] < 0.01


def test_a_nearly_cancelled_if_reads_as_the_gain(tmp_path):
    # Review case R3-2, now on the balanced bench alone. The floor lies 60 dB below the 15.74 mV that
    # 8 dB gives on 6.266 mV, 29 dB above the tone itself, and the tone is still read.
    noise = analysis.at_gain_limit(2 * PIN) * 10 ** (-60 / 20)
    figures = analysis.balanced(balanced_file(tmp_path, drive(CANCELLED, balanced=True, noise=noise)))
    assert figures["gain_db"] == pytest.approx(-89.0, abs=0.01)
    assert figures["floor_db"] == pytest.approx(-60.0, abs=0.01)


def test_a_nearly_cancelled_if_that_moves_3_db_passes(tmp_path):
    moving = (CANCELLED, CANCELLED * 10 ** (3 / 20))
    folder = balanced_file(tmp_path, drive(moving, balanced=True))
    assert analysis.balanced(folder)["gain_db"] == pytest.approx(-86.0, abs=0.01)


@pytest.mark.parametrize("share, settled", [(0.99, True), (1.01, False)])
def test_a_nearly_cancelled_if_is_judged_against_the_if_at_the_gain_limit(tmp_path, share, settled):
    # 0.5773% of 15.74 mV is 90.9 uV of drift left, some 400 times the cancelled tone
    output = drifting(CANCELLED, 45e6, share, least=analysis.at_gain_limit(2 * PIN))
    rf = PIN * np.cos(2 * math.pi * 900e6 * DRIFT_TIME)
    folder = balanced_file(tmp_path, [0.9 + output / 2, 0.9 - output / 2, rf, -rf], tau=DRIFT_TAU,
                           time=DRIFT_TIME, settle=DRIFT_SETTLE)
    if settled:
        assert analysis.balanced(folder)["drift_ratio"] == pytest.approx(share, abs=0.002)
    else:
        with pytest.raises(AnalysisError, match="IF tone at 45 MHz still drifts .* the IF tone at the row's limit"):
            analysis.balanced(folder)


def test_a_missing_or_garbled_balanced_file_fails(tmp_path):
    write_settling(tmp_path)
    write_stop(tmp_path, TIME)
    with pytest.raises(AnalysisError, match="balanced.txt: waveform file is missing"):
        analysis.balanced(tmp_path)
    balanced_file(tmp_path, drive(40e-3, balanced=True))
    garble(tmp_path / "balanced.txt", 2000)
    with pytest.raises(AnalysisError, match="garbled"):
        analysis.balanced(tmp_path)


# ------------------------------------------------------------------
# Two tones
# ------------------------------------------------------------------

TONE_TIME = run(TONES, rows=4096)
LOW, HIGH = 0.01, 0.02          # volts a tone at rf_p, -30 and -23.98 dBm
RAISE_DB = analysis.dbm(HIGH) - analysis.dbm(LOW)


def product(intercept_dbm, pin, fundamental):
    """The IM3 amplitude that puts the intercept where asked."""
    return fundamental * 10 ** (-(intercept_dbm - analysis.dbm(pin)) / 10)


def twotone_level(pin, fundamental, lower, upper, noise=None, t=TONE_TIME):
    """if_p, if_n and rf_p of one level, with the IF lines written directly."""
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
    write_stop(folder, TONE_TIME)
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
    write_stop(folder, t)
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
    write_stop(tmp_path, TONE_TIME)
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


# tau of 200 ns / ln 2 = 288.5 ns makes exp(W / tau) - 1 = 1, so the drift left equals the move
TONE_TAU = TONES / math.log(2)
TONE_SETTLE = 39 * SPAN


@pytest.mark.parametrize("share, settled", [(0.99, True), (1.01, False)])
def test_an_im3_product_is_judged_against_no_less_than_the_product_at_the_iip3_limit(tmp_path, share, settled):
    # At -30 dBm an IIP3 of -6 dBm puts the products 48 dB below the 20 mV fundamentals (79.6 uV),
    # and the limit of -10 dBm 40 dB below (0.2 mV), so 5.925% of 0.2 mV may be left.
    time = TONE_SETTLE + np.arange(-32, 2 * 4096 + 1) * TONES / 4096
    second = time >= TONE_SETTLE + TONES - TONES / 8192
    move = share * PRODUCT * analysis.at_iip3_limit(analysis.dbm(LOW), 2 * LOW)
    vectors = []
    for pin in (LOW, HIGH):
        lower = upper = product(-6.0, pin, 2 * pin)
        if pin == LOW:
            lower = np.where(second, lower, lower - move)
        vectors += twotone_level(pin, 2 * pin, lower, upper, t=time)
    write_wrdata(tmp_path / "twotone.txt", time, vectors)
    write_stop(tmp_path, time)
    write_settling(tmp_path, TONE_TAU, TONE_SETTLE)
    if settled:
        figures = analysis.twotone(tmp_path)
        assert figures["drift_ratio"] == pytest.approx(share, abs=0.003)
        assert figures["iip3_dbm"] == pytest.approx(-6.0, abs=0.01)
    else:
        with pytest.raises(AnalysisError, match="IM3 product lower low still drifts .* has not settled"):
            analysis.twotone(tmp_path)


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
    write_stop(folder, TIME)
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


def isolation_drift(folder, leak=4e-3, leak_share=0.0, lo_share=0.0):
    """LO and leak settling with tau of 100 ns, each leaving share of its allowance after the second window."""
    swing = drifting(0.4, 855e6, lo_share)
    least = 0.4 * 10 ** (-analysis.ISOLATION_LIMIT_DB / 20)
    output = drifting(leak, 855e6, leak_share, PRODUCT, least) + 20e-3 * np.cos(2 * math.pi * 45e6 * DRIFT_TIME)
    write_wrdata(folder / "isolation.txt", DRIFT_TIME,
                 [1.05 + swing / 2, 1.05 - swing / 2, 0.9 + output / 2, 0.9 - output / 2])
    write_stop(folder, DRIFT_TIME)
    return write_settling(folder, DRIFT_TAU, DRIFT_SETTLE)


@pytest.mark.parametrize("leak", [4e-3, 12e-3])
@pytest.mark.parametrize("share, settled", [(0.99, True), (1.01, False)])
def test_a_leak_whose_drift_left_is_just_past_its_tolerance_fails(tmp_path, leak, share, settled):
    # 4 mV of leak is judged against the 7.113 mV that 35 dB leaves of 0.4 V, so 0.4215 mV may be
    # left, while 12 mV of leak is judged against itself
    folder = isolation_drift(tmp_path, leak=leak, leak_share=share)
    if settled:
        figures = analysis.isolation(folder)
        assert figures["drift_ratio"] == pytest.approx(share, abs=0.002)
        assert figures["leak_mv"] == pytest.approx(leak * 1e3, rel=0.07)
    else:
        with pytest.raises(AnalysisError, match="LO leak at 855 MHz still drifts .* has not settled"):
            analysis.isolation(folder)


@pytest.mark.parametrize("share, settled", [(0.99, True), (1.01, False)])
def test_an_lo_whose_drift_left_is_just_past_its_tolerance_fails(tmp_path, share, settled):
    folder = isolation_drift(tmp_path, lo_share=share)
    if settled:
        assert analysis.isolation(folder)["drift_ratio"] == pytest.approx(share, abs=0.002)
    else:
        with pytest.raises(AnalysisError, match="LO tone at 855 MHz still drifts .* of the largest LO tone"):
            analysis.isolation(folder)


@pytest.mark.parametrize("leak_share, lo_share", [(0.7, 0.4), (0.4, 0.7)])
def test_the_worse_drift_of_the_leak_and_the_lo_is_reported_in_both_orders(tmp_path, leak_share, lo_share):
    folder = isolation_drift(tmp_path, leak_share=leak_share, lo_share=lo_share)
    assert analysis.isolation(folder)["drift_ratio"] == pytest.approx(0.7, abs=0.002)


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
    write_stop(folder, TIME)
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


# The compression deck on the cubic mixer of tests/cases/bench, run by ngspice.
# Its pins read exactly half the source, so its 1 dB point against the -40 dBm
# reference follows from the cubic alone.
BLOCK = {"sizes": {"bias_width": 0.35, "bias_length": 8.0, "couple_side": 60.0, "gm_width": 306.0, "gm_length": 0.3},
         "ibias_ua": 50.0, "lo_common_mode": 1.05, "lo_amplitude": 0.2}
LINEAR = 4.0


def bench_run(folder, bench, p1db_dbm, reference_dbm=-40.0):
    """A bench deck in ngspice on the cubic mixer that reads p1db_dbm against its gain at the reference.

    The cubic's gain ratio is 1 - k P for a pin power P in mW, so it reads P1
    against the reference P0 where k = (1 - r) / (P1 - r P0), r = 10^(-1/20).
    """
    ratio = 10 ** (-1 / 20)
    slope = (1 - ratio) / (10 ** (p1db_dbm / 10) - ratio * 10 ** (reference_dbm / 10))
    cube = -4 / 3 * LINEAR * slope / (2 * analysis.SOURCE_OHMS * 1e-3)
    deck = (f"* {bench} on the cubic mixer\n" + design.bench_parameters(BLOCK)
            + f".param vdd=1.8 gain={LINEAR} cube={cube:.12g}\n"
            + (CASES / "bench" / "cubic_mixer.spice").read_text()
            + (ROOT / "benches" / f"{bench}.sp").read_text() + ".end\n")
    (folder / "deck.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return folder


@pytest.mark.parametrize("p1db", [3.0, -8.5, 13.9, -25.9])
def test_the_compression_bench_finds_the_1_db_point_within_six_levels(tmp_path, p1db):
    # Review case: a mixer that compressed 0.33 dB at -6.02 dBm read no 1 dB point.
    # 13.9 and -25.9 dBm lie just inside the coarse pass, which ends at +14 and -26 dBm.
    figures = analysis.compression(bench_run(tmp_path, "compression", p1db))
    assert figures["p1db_dbm"] == pytest.approx(p1db, abs=0.01)
    assert len(analysis.compression_files(tmp_path)) <= 7


@pytest.mark.parametrize("p1db, message", [(14.1, "never falls 1.0 dB up to 14.00 dBm"),
                                           (-26.1, "already 1.0.* dB down at the lowest level, -26.00 dBm")])
def test_a_1_db_point_just_past_the_coarse_pass_is_not_found(tmp_path, p1db, message):
    with pytest.raises(AnalysisError, match=message):
        analysis.compression(bench_run(tmp_path, "compression", p1db))


@pytest.mark.parametrize("bench, figure, post", [("conversion", "rf_pin_mv", analysis.conversion),
                                                 ("balanced", "rf_mv", analysis.balanced)])
def test_the_gain_decks_read_the_cubic_mixer(tmp_path, bench, figure, post):
    # The cubic mixer's IF is gain / 2 = 2 times the RF across its inputs, 6.021 dB, and its
    # inputs draw nothing, so the pins read half the source (3.162 mV, 6.325 mV across both).
    figures = post(bench_run(tmp_path, bench, 40.0))
    assert figures["gain_db"] == pytest.approx(20 * math.log10(LINEAR / 2), abs=0.01)
    assert figures[figure] == pytest.approx({"conversion": 3.1623, "balanced": 6.3246}[bench], abs=0.002)
    assert figures["drift_ratio"] < 1e-3
    if bench == "conversion":
        assert figures["supply_ma"] == pytest.approx(1e-3 * BLOCK["ibias_ua"], rel=1e-3)


# ------------------------------------------------------------------
# Bias drift
# ------------------------------------------------------------------

def drift_file(folder, periods, tau=100e-9):
    time = np.arange(periods * 512 + 1) * SPAN / 512
    bias = 0.62 - 0.05 * np.exp(-time / tau) + 2e-3 * np.sin(2 * math.pi * 855e6 * time)

    # LO turn-on, gone within the first period
    bias += 0.03 * np.exp(-time / 3e-9)
    write_wrdata(folder / "drift.txt", time, [bias])
    write_stop(folder, time)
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

def static_files(folder, pole=250e6, noise=None, ac=SWEEP, grid=GRID, sweep="dec 40 1e6 2e9"):
    response = 9.0 / np.abs(1 + 1j * ac / pole)
    density = 2.0e-9 + 0.4e-9 * (np.log10(grid) - 6) if noise is None else noise
    write_wrdata(folder / "static_ac.txt", ac, [response])
    write_wrdata(folder / "static_noise.txt", grid, [density])
    if sweep is not None:
        (folder / "sweep.txt").write_text(sweep + "\n")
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
    with pytest.raises(AnalysisError, match="waveform file is missing"):
        analysis.static(tmp_path)


@pytest.mark.parametrize("name", ["static_ac.txt", "static_noise.txt"])
def test_a_garbled_static_file_fails(tmp_path, name):
    path = static_files(tmp_path) / name
    path.write_text(path.read_text().replace("e+07", "e+07 0.5", 1))
    with pytest.raises(AnalysisError, match="garbled waveform file"):
        analysis.static(tmp_path)


def test_noise_that_is_not_a_number_fails(tmp_path):
    density = np.full(len(GRID), 2.5e-9)
    density[60] = np.nan
    with pytest.raises(AnalysisError, match="not a number"):
        analysis.static(static_files(tmp_path, noise=density))


@pytest.mark.parametrize("text, message", [
    (None, "the deck wrote no sweep"),
    ("dec 40 1e6", "garbled sweep"),
    ("dec forty 1e6 2e9", "garbled sweep"),
    ("lin 40 1e6 2e9", "no decade sweep"),
    ("dec 40 2e9 1e6", "no decade sweep"),
])
def test_a_missing_or_garbled_sweep_fails(tmp_path, text, message):
    with pytest.raises(AnalysisError, match=message):
        analysis.static(static_files(tmp_path, sweep=text))


def test_a_sweep_that_stops_at_1_ghz_fails(tmp_path):
    # The deck cut to `ac dec 40 1e6`, which ngspice ends at 1 GHz, read the same figures before.
    short = GRID[GRID <= 1e9 * (1 + 1e-9)]
    static_files(tmp_path, ac=short)
    with pytest.raises(AnalysisError, match="static_ac.txt: the sweep runs from 1e\\+06 to 1e\\+09 Hz"):
        analysis.static(tmp_path)


@pytest.mark.parametrize("name, ac, grid", [
    ("static_ac.txt", SWEEP[:-1], GRID),
    ("static_noise.txt", SWEEP, GRID[:-1]),
    ("static_ac.txt", SWEEP[1:], GRID),
    ("static_noise.txt", SWEEP, GRID[1:]),
    ("static_ac.txt", np.append(GRID, 2.1e9), GRID),
])
def test_a_sweep_a_point_short_or_long_at_either_end_fails(tmp_path, name, ac, grid):
    static_files(tmp_path, ac=ac, grid=grid)
    with pytest.raises(AnalysisError, match=f"{name}: the sweep runs from"):
        analysis.static(tmp_path)


@pytest.mark.parametrize("last, passes", [(1.0001, True), (0.9999, False)])
def test_a_sweep_ends_within_one_step_of_its_stop(tmp_path, last, passes):
    # one step of dec 40 below 2 GHz is 1.888 GHz, and the grid point before it 1.884 GHz
    last *= 2e9 / 10 ** (1 / 40)
    static_files(tmp_path, ac=np.append(GRID[:-1], last))
    if passes:
        analysis.static(tmp_path)
    else:
        with pytest.raises(AnalysisError, match="static_ac.txt: the sweep runs from"):
            analysis.static(tmp_path)


# ------------------------------------------------------------------
# Records against the deck's stop time
# ------------------------------------------------------------------

def conversion_case(folder):
    conversion_file(folder, drive(20e-3))
    return "conversion.txt", TIME, analysis.conversion


def balanced_case(folder):
    balanced_file(folder, drive(40e-3, balanced=True))
    return "balanced.txt", TIME, analysis.balanced


def twotone_case(folder):
    twotone_file(folder)
    return "twotone.txt", TONE_TIME, analysis.twotone


def isolation_case(folder):
    isolation_file(folder)
    return "isolation.txt", TIME, analysis.isolation


def compression_case(folder):
    compression_run(folder, [-40.0, -12.0, -8.0, -4.0])
    return "compression_2.txt", TIME, analysis.compression


def drift_case(folder):
    drift_file(folder, 12)
    time = np.arange(12 * 512 + 1) * SPAN / 512
    return "drift.txt", time, analysis.drift


TRANSIENTS = [conversion_case, balanced_case, twotone_case, isolation_case, compression_case, drift_case]


@pytest.mark.parametrize("case", TRANSIENTS)
@pytest.mark.parametrize("rows", [1, 10])
def test_a_record_short_of_its_last_rows_fails(tmp_path, case, rows):
    # Review case: conversion.txt less its last row or ten read a floor of -107.40 dB for -107.65 dB.
    name, _, post = case(tmp_path)
    cut(tmp_path / name, rows)
    with pytest.raises(AnalysisError, match=f"{name}: the record ends at .* before the deck's stop time "
                                            f"of .* cut short"):
        post(tmp_path)


@pytest.mark.parametrize("case", TRANSIENTS)
def test_a_record_cut_to_half_is_named_as_cut_not_as_unsettled(tmp_path, case):
    name, time, post = case(tmp_path)
    cut(tmp_path / name, len(time) // 2)
    with pytest.raises(AnalysisError, match=f"{name}: the record ends .* cut short"):
        post(tmp_path)


@pytest.mark.parametrize("case", TRANSIENTS)
def test_an_empty_record_fails_as_empty(tmp_path, case):
    name, _, post = case(tmp_path)
    (tmp_path / name).write_text("")

    # numpy warned of the empty file ahead of the old message, so a warning fails here
    with warnings.catch_warnings():
        warnings.simplefilter("error")
        with pytest.raises(AnalysisError, match=f"{name}: waveform file is empty"):
            post(tmp_path)


@pytest.mark.parametrize("case", TRANSIENTS)
@pytest.mark.parametrize("late, passes", [(0.009, True), (0.011, False), (-0.009, True), (-0.011, False)])
def test_a_record_must_end_within_a_hundredth_of_a_step_of_the_stop(tmp_path, case, late, passes):
    name, time, post = case(tmp_path)
    write_stop(tmp_path, time, late=late)
    if passes:
        post(tmp_path)
    else:
        # the stop time is shared, so the compression post names its first level
        message = "cut short" if late > 0 else "not this run's"
        with pytest.raises(AnalysisError, match=f"{name.split('_')[0]}.*: the record ends .* {message}"):
            post(tmp_path)


@pytest.mark.parametrize("case", TRANSIENTS)
@pytest.mark.parametrize("text, message", [
    (None, "the deck wrote no stop time"),
    ("3.45304E-11", "garbled step and stop"),
    ("3.45304E-11 3.55556E-07 1", "garbled step and stop"),
    ("step 3.55556E-07", "garbled step and stop"),
    ("3.55556E-07 3.45304E-11", "are no transient"),
    ("0 3.55556E-07", "are no transient"),
    ("3.45304E-11 inf", "are no transient"),
])
def test_a_missing_or_garbled_stop_time_fails(tmp_path, case, text, message):
    _, _, post = case(tmp_path)
    if text is None:
        (tmp_path / "stop.txt").unlink()
    else:
        (tmp_path / "stop.txt").write_text(text + "\n")
    with pytest.raises(AnalysisError, match=f"stop.txt: .*{message}"):
        post(tmp_path)


@pytest.mark.parametrize("case", TRANSIENTS)
@pytest.mark.parametrize("text, message", [
    (None, "the deck wrote no settling time"),
    ("", "garbled settling time"),
    ("1.00157E-07", "garbled settling time"),
    ("tau 3.11111E-07", "garbled settling time"),
    ("1.00157E-07 3.11111E-07 1", "garbled settling time"),
    ("nan 3.11111E-07", "are no positive times"),
    ("inf 3.11111E-07", "are no positive times"),
    ("0 3.11111E-07", "are no positive times"),
    ("-1.00157E-07 3.11111E-07", "are no positive times"),
])
def test_a_missing_or_garbled_settling_time_fails(tmp_path, case, text, message):
    _, _, post = case(tmp_path)
    if text is None:
        (tmp_path / "settle.txt").unlink()
    else:
        (tmp_path / "settle.txt").write_text(text + "\n")
    with pytest.raises(AnalysisError, match=f"settle.txt: .*{message}"):
        post(tmp_path)


def test_a_record_of_one_row_fails(tmp_path):
    path = tmp_path / "conversion.txt"
    path.write_text(" 1.0e-9  0.9  1.0e-9  0.9\n")
    with pytest.raises(AnalysisError, match="holds 1 row, too few"):
        analysis.read_wrdata(path, 2)


def test_a_record_with_an_odd_column_count_fails(tmp_path):
    path = tmp_path / "conversion.txt"
    path.write_text(" 1.0e-9  0.9  1.0e-9\n 2.0e-9  0.9  2.0e-9\n")
    with pytest.raises(AnalysisError, match="expected 2 vectors in 4 columns, found 3 columns"):
        analysis.read_wrdata(path, 2)
