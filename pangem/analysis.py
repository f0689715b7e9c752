# ==================================================================
# analysis.py  Coherent FFT, gain, bandwidth and noise figures
# ==================================================================
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from .design import IF, RF, WINDOW_PERIODS

SPAN = WINDOW_PERIODS / IF     # one coherent window
POINTS = 2 ** 12
WINDOW_AGREEMENT_DB = 0.05
FLOOR_MARGIN_DB = 20.0


class AnalysisError(Exception):
    pass


# ------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------

def read_wrdata(path, count):
    """Time and count vectors from an ngspice wrdata file (pairs of columns)."""
    path = Path(path)
    if not path.is_file():
        raise AnalysisError(f"{path}: waveform file is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise AnalysisError(f"{path}: garbled waveform file: {error}") from None
    if data.shape[1] != 2 * count or data.shape[0] < 2:
        raise AnalysisError(f"{path}: expected {count} vectors, found {data.shape[1] / 2:g} "
                            f"in {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise AnalysisError(f"{path}: waveform holds a value that is not a number")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise AnalysisError(f"{path}: time does not increase")
    return time, [data[:, 2 * index + 1] for index in range(count)]


def bins(frequency, span):
    """The FFT bin of a frequency over a window that holds whole periods of it."""
    cycles = frequency * span
    if abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles):
        raise AnalysisError(f"a window of {span:.6g} s holds {cycles:.6f} periods of {frequency:.6g} Hz, "
                            f"not a whole number")
    return int(round(cycles))


def window(time, values, start, span, points=POINTS):
    """A waveform resampled on a uniform grid that covers [start, start + span) exactly."""
    if start < time[0] or start + span > time[-1] * (1 + 1e-12):
        raise AnalysisError(f"window {start:.6g} s to {start + span:.6g} s lies outside the run, "
                            f"which ends at {time[-1]:.6g} s")
    grid = start + np.arange(points) * (span / points)
    return np.interp(grid, time, values)


def spectrum(samples):
    """Peak amplitude and phase of every bin (rectangular window)."""
    return 2 * np.fft.rfft(samples) / len(samples)


def tone(samples, frequency, span):
    return spectrum(samples)[bins(frequency, span)]


def decibels(ratio):
    if ratio <= 0:
        raise AnalysisError(f"ratio {ratio} has no level in dB")
    return 20 * math.log10(ratio)


def floor_db(samples, frequency, span):
    """The FFT's numerical floor, as the median bin in dB below the tone."""
    values = np.abs(spectrum(samples))
    return decibels(max(float(np.median(values[1:])), 1e-30) / abs(values[bins(frequency, span)]))


def gain_db(output, reference):
    return decibels(abs(output) / abs(reference))


def lower(first, second):
    """The lower of two gains, with the drive that gave it."""
    return min(first, second, key=lambda item: item[1])


def agree(first, second, limit, what):
    if abs(first - second) > limit:
        raise AnalysisError(f"{what} differs by {abs(first - second):.3f} dB between the two windows, "
                            f"more than {limit} dB, because the bias has not settled")


# ------------------------------------------------------------------
# Responses
# ------------------------------------------------------------------

def bandwidth(frequency, gain):
    """The upper -3 dB frequency, against the largest gain of the sweep."""
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, float)
    if len(frequency) < 3 or len(frequency) != len(gain) or not np.all(np.isfinite(gain)):
        raise AnalysisError("the response is empty or garbled")
    peak = int(np.argmax(gain))
    target = gain[peak] - 3.0
    for index in range(peak + 1, len(gain)):
        if gain[index] <= target:
            low, high = gain[index - 1], gain[index]
            fraction = (low - target) / (low - high)
            return 10 ** (math.log10(frequency[index - 1])
                          + fraction * (math.log10(frequency[index]) - math.log10(frequency[index - 1])))
    raise AnalysisError(f"the response never falls 3 dB below its maximum of {gain[peak]:.2f} dB "
                        f"up to {frequency[-1]:.4g} Hz")


def at(frequency, values, point):
    frequency, values = np.asarray(frequency, float), np.asarray(values, float)
    if not frequency[0] <= point <= frequency[-1]:
        raise AnalysisError(f"{point:.4g} Hz lies outside the sweep")
    return float(np.interp(math.log10(point), np.log10(frequency), values))


# ------------------------------------------------------------------
# Bench post-processing
# ------------------------------------------------------------------

def bench_parameters(path="build/netlist/mixer_bench.spice"):
    path = Path(path)
    if not path.is_file():
        raise AnalysisError(f"{path}: bench parameters are missing")
    found = dict(re.findall(r"^\.param (\w+)=(\S+)$", path.read_text(), re.M))
    try:
        return {name: float(value) for name, value in found.items()}
    except ValueError as error:
        raise AnalysisError(f"{path}: garbled bench parameters: {error}") from None


def settle(parameters):
    """The end of the settling time, where the first window starts."""
    value = parameters.get("tsettle")
    if value is None or not value > 0:
        raise AnalysisError(f"the bench parameters hold no settling time (tsettle = {value})")
    return value


def conversion(folder, parameters):
    time, (if_p, if_n, rf_p, supply, if_p_bal, if_n_bal, rf_p_bal, rf_n_bal, supply_bal) = \
        read_wrdata(Path(folder) / "conversion.txt", 9)
    span = SPAN
    first = settle(parameters)
    starts = [first, first + span]
    drives = {
        "single_ended": (if_p - if_n, rf_p, supply),
        "balanced": (if_p_bal - if_n_bal, rf_p_bal - rf_n_bal, supply_bal),
    }

    # gain, floor and supply current of each drive in both windows
    figures, gains, floors, currents = {}, [], [], []
    for drive, (output, reference, current) in drives.items():
        readings = []
        for start in starts:
            output_samples = window(time, output, start, span)
            reference_samples = window(time, reference, start, span)
            readings.append(gain_db(tone(output_samples, IF, span), tone(reference_samples, RF, span)))
            floors.append(floor_db(output_samples, IF, span))

            # ngspice counts current into the source's positive terminal, so i(vdd) reads negative
            currents.append(-float(np.mean(window(time, current, start, span))))
        agree(readings[0], readings[1], WINDOW_AGREEMENT_DB, f"{drive} gain")
        figures[f"gain_{drive}_db"] = readings[1]
        gains.append((drive, readings[1]))

    worst_floor = max(floors)
    if worst_floor > -FLOOR_MARGIN_DB:
        raise AnalysisError(f"FFT floor at {worst_floor:.1f} dB is not {FLOOR_MARGIN_DB} dB below the IF tone")

    if min(currents) <= 0:
        raise AnalysisError(f"a supply current reads {1e3 * min(currents):.3f} mA, which is no drawn current, "
                            f"so i(vdd) has the wrong sign or a copy is not running")

    pin = window(time, rf_p, starts[1], span)
    figures["gain_db"] = lower(*gains)[1]
    figures["supply_ma"] = max(currents) * 1e3
    figures["floor_db"] = worst_floor
    figures["rf_pin_mv"] = float(abs(tone(pin, RF, span))) * 1e3
    return figures


def static(folder):
    frequency, (response,) = read_wrdata(Path(folder) / "static_ac.txt", 1)
    noise_frequency, (noise,) = read_wrdata(Path(folder) / "static_noise.txt", 1)
    gain = 20 * np.log10(np.maximum(np.abs(response), 1e-30))
    return {
        "bw_mhz": bandwidth(frequency, gain) / 1e6,
        "gain_45_db": at(frequency, gain, IF),
        "noise_nv": at(noise_frequency, noise, IF) * 1e9,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in ("conversion", "static"):
        print("usage: python -m pangem.analysis conversion|static", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        if argv[0] == "conversion":
            figures = conversion(folder, bench_parameters())
        else:
            figures = static(folder)
    except AnalysisError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
