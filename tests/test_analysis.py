# ==================================================================
# test_analysis.py  FFT, gain and bandwidth on synthetic waveforms
# ==================================================================
import math

import numpy as np
import pytest

from pangem import analysis
from pangem.analysis import AnalysisError

from conftest import CASES

SPAN = 4 / 45e6


def sine(amplitude, frequency, phase=0.0, start=0.0, stop=2e-7, step=1e-11):
    time = np.arange(start, stop, step)
    return time, amplitude * np.cos(2 * math.pi * frequency * time + phase)


def test_a_tone_on_the_grid_reads_back():
    time, values = sine(0.0123, 45e6, phase=0.7)
    read = analysis.tone(analysis.window(time, values, 2e-8, SPAN), 45e6, SPAN)
    assert analysis.decibels(abs(read) / 0.0123) == pytest.approx(0.0, abs=0.01)
    expected = np.exp(1j * (0.7 + 2 * math.pi * 45e6 * 2e-8))
    assert abs(read / abs(read) - expected) < 0.01


def test_a_window_one_sample_long_fails():
    time, values = sine(1.0, 45e6)
    span = SPAN + SPAN / analysis.POINTS
    samples = analysis.window(time, values, 0.0, span)
    with pytest.raises(AnalysisError, match="not a whole number"):
        analysis.tone(samples, 45e6, span)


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


def test_windows_that_disagree_fail():
    analysis.agree(10.0, 10.04, 0.05, "gain")
    with pytest.raises(AnalysisError, match="has not settled"):
        analysis.agree(10.0, 10.06, 0.05, "gain")


def test_a_missing_waveform_fails(tmp_path):
    with pytest.raises(AnalysisError, match="missing"):
        analysis.read_wrdata(tmp_path / "conversion.txt", 2)


def test_a_garbled_waveform_fails():
    with pytest.raises(AnalysisError, match="garbled"):
        analysis.read_wrdata(CASES / "waveforms" / "garbled.txt", 2)


def test_a_window_past_the_run_fails():
    time, values = sine(1.0, 45e6, stop=5e-8)
    with pytest.raises(AnalysisError, match="outside the run"):
        analysis.window(time, values, 0.0, SPAN)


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
# Conversion bench on synthetic wrdata files
# ------------------------------------------------------------------

STEP = SPAN / analysis.POINTS
TSETTLE = 1024 * STEP
PARAMETERS = {"tsettle": TSETTLE}
TIME = np.arange(1024 + 2 * analysis.POINTS + 8) * STEP
SECOND = TIME >= TSETTLE + SPAN - STEP / 2


def write_wrdata(path, time, vectors):
    """ngspice's wrdata layout, a time column ahead of every vector."""
    columns = []
    for values in vectors:
        columns += [time, values]
    np.savetxt(path, np.column_stack(columns), fmt="% .10e", delimiter=" ", newline=" \n")


def comb(level):
    """Equal tones on every bin of a window but DC, the IF bin and Nyquist, with fixed random phases."""
    lines = np.zeros(analysis.POINTS // 2 + 1, complex)
    phases = np.random.default_rng(1).uniform(0, 2 * math.pi, len(lines))
    lines[1:-1] = level * analysis.POINTS / 2 * np.exp(1j * phases[1:-1])
    lines[analysis.bins(45e6, SPAN)] = 0
    period = np.fft.irfft(lines, analysis.POINTS)
    return period[np.arange(len(TIME)) % analysis.POINTS]


def drive(if_amplitude, rf_amplitude, current_ma, balanced=False, floor=None):
    """Output pair, RF pins and i(vdd) of one mixer copy, each a value or a pair of window values."""
    def by_window(value):
        first, second = value if isinstance(value, tuple) else (value, value)
        return np.where(SECOND, second, first)

    output = by_window(if_amplitude) * np.cos(2 * math.pi * 45e6 * TIME + 0.3)
    if floor is not None:
        output = output + comb(by_window(if_amplitude)[0] * 10 ** (floor / 20))
    rf = by_window(rf_amplitude) * np.cos(2 * math.pi * 900e6 * TIME)

    # i(vdd) reads negative for the current that the copy draws
    supply = -current_ma * 1e-3 + 2e-4 * np.sin(2 * math.pi * 855e6 * TIME)
    pins = [0.5 * rf, -0.5 * rf] if balanced else [rf]
    return [0.9 + output / 2, 0.9 - output / 2] + pins + [supply]


def conversion_file(folder, single_ended, balanced):
    write_wrdata(folder / "conversion.txt", TIME, single_ended + balanced)
    return folder


def test_gains_supply_and_pin_amplitude_read_back(tmp_path):
    # 20log10(20 / 3.133) = 16.101 dB and 20log10(25 / 6.266) = 12.020 dB
    folder = conversion_file(tmp_path, drive(20e-3, 3.133e-3, 3.1), drive(25e-3, 6.266e-3, 3.2, balanced=True))
    figures = analysis.conversion(folder, PARAMETERS)
    assert figures["gain_single_ended_db"] == pytest.approx(16.101, abs=0.002)
    assert figures["gain_balanced_db"] == pytest.approx(12.020, abs=0.002)
    assert figures["supply_ma"] == pytest.approx(3.2, abs=1e-6)
    assert figures["rf_pin_mv"] == pytest.approx(3.133, abs=1e-5)
    assert figures["floor_db"] < -100


@pytest.mark.parametrize("single_ended, balanced, lower", [
    (10e-3, 30e-3, "single_ended"),    # 10.1 dB against 13.6 dB
    (30e-3, 10e-3, "balanced"),        # 19.6 dB against 4.1 dB
])
def test_the_lower_drive_is_the_gain_in_both_orders(tmp_path, single_ended, balanced, lower):
    folder = conversion_file(tmp_path, drive(single_ended, 3.133e-3, 3.1),
                             drive(balanced, 6.266e-3, 3.1, balanced=True))
    figures = analysis.conversion(folder, PARAMETERS)
    assert figures["gain_db"] == figures[f"gain_{lower}_db"]
    assert figures["gain_db"] == pytest.approx(min(figures["gain_single_ended_db"], figures["gain_balanced_db"]))


@pytest.mark.parametrize("single_ended, balanced", [(3.1, 3.4), (3.4, 3.1)])
def test_the_greater_supply_current_is_reported_in_both_orders(tmp_path, single_ended, balanced):
    folder = conversion_file(tmp_path, drive(20e-3, 3.133e-3, single_ended),
                             drive(40e-3, 6.266e-3, balanced, balanced=True))
    assert analysis.conversion(folder, PARAMETERS)["supply_ma"] == pytest.approx(3.4, abs=1e-6)


def test_a_supply_read_with_the_wrong_sign_fails(tmp_path):
    folder = conversion_file(tmp_path, drive(20e-3, 3.133e-3, -3.1), drive(40e-3, 6.266e-3, 3.1, balanced=True))
    with pytest.raises(AnalysisError, match="wrong sign"):
        analysis.conversion(folder, PARAMETERS)


def test_the_pin_amplitude_is_read_from_the_second_window(tmp_path):
    # IF and RF grow together, so the gain of both windows agrees
    folder = conversion_file(tmp_path, drive((18e-3, 20e-3), (2.8197e-3, 3.133e-3), 3.1),
                             drive(40e-3, 6.266e-3, 3.1, balanced=True))
    assert analysis.conversion(folder, PARAMETERS)["rf_pin_mv"] == pytest.approx(3.133, abs=1e-5)


@pytest.mark.parametrize("balanced", [False, True])
@pytest.mark.parametrize("step_db, settled", [(0.04, True), (0.06, False)])
def test_windows_that_differ_past_the_limit_fail(tmp_path, balanced, step_db, settled):
    moving = (20e-3, 20e-3 * 10 ** (step_db / 20))
    single_ended = drive(20e-3 if balanced else moving, 3.133e-3, 3.1)
    other = drive(moving if balanced else 40e-3, 6.266e-3, 3.1, balanced=True)
    folder = conversion_file(tmp_path, single_ended, other)
    if settled:
        analysis.conversion(folder, PARAMETERS)
    else:
        with pytest.raises(AnalysisError, match="has not settled"):
            analysis.conversion(folder, PARAMETERS)


@pytest.mark.parametrize("balanced", [False, True])
@pytest.mark.parametrize("floor, passes", [(-20.1, True), (-19.9, False)])
def test_the_fft_floor_just_inside_and_outside_20_db(tmp_path, balanced, floor, passes):
    single_ended = drive(20e-3, 3.133e-3, 3.1, floor=None if balanced else floor)
    other = drive(40e-3, 6.266e-3, 3.1, balanced=True, floor=floor if balanced else -60.0)
    folder = conversion_file(tmp_path, single_ended, other)
    if passes:
        assert analysis.conversion(folder, PARAMETERS)["floor_db"] == pytest.approx(floor, abs=0.01)
    else:
        with pytest.raises(AnalysisError, match="FFT floor"):
            analysis.conversion(folder, PARAMETERS)


def test_a_missing_conversion_file_fails(tmp_path):
    with pytest.raises(AnalysisError, match="missing"):
        analysis.conversion(tmp_path, PARAMETERS)


def test_a_garbled_conversion_file_fails(tmp_path):
    conversion_file(tmp_path, drive(20e-3, 3.133e-3, 3.1), drive(40e-3, 6.266e-3, 3.1, balanced=True))
    lines = (tmp_path / "conversion.txt").read_text().splitlines()
    lines[2000] = lines[2000].replace("e-", "x-", 1)
    (tmp_path / "conversion.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(AnalysisError, match="garbled"):
        analysis.conversion(tmp_path, PARAMETERS)


def test_a_conversion_file_short_of_a_vector_fails(tmp_path):
    conversion_file(tmp_path, drive(20e-3, 3.133e-3, 3.1), drive(40e-3, 6.266e-3, 3.1, balanced=True)[:-1])
    with pytest.raises(AnalysisError, match="expected 9 vectors"):
        analysis.conversion(tmp_path, PARAMETERS)


def test_a_missing_settling_time_fails(tmp_path):
    folder = conversion_file(tmp_path, drive(20e-3, 3.133e-3, 3.1), drive(40e-3, 6.266e-3, 3.1, balanced=True))
    with pytest.raises(AnalysisError, match="no settling time"):
        analysis.conversion(folder, {"tstop": 1e-6})


# ------------------------------------------------------------------
# Static bench on synthetic wrdata files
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
