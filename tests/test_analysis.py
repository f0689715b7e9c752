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
    assert analysis.db(abs(read) / 0.0123) == pytest.approx(0.0, abs=0.01)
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
