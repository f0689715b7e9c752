# ==================================================================
# analysis.py  Coherent FFT figures of the mixer benches
# ==================================================================
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from .design import IF, IF_PERIOD, LO, RF, SECOND_TONE, TIME_STEP, TWOTONE_PERIOD

FUNDAMENTAL_DB = 0.05          # drift left after the windows, fundamentals and references
PRODUCT_DB = 0.5               # drift left after the windows, IM3 products and the LO leak
GAIN_LIMIT_DB = 8.0            # rows conversion_gain and balanced_gain
IIP3_LIMIT_DBM = -10.0         # row iip3
ISOLATION_LIMIT_DB = 35.0      # rows lo_if_isolation and lo_if_isolation_cold
FLOOR_MARGIN_DB = 20.0
SLOPE_RANGE = (2.5, 3.5)       # IM3 slope between the two levels, dB/dB
SOURCE_OHMS = 50.0
COMPRESSION_DB = 1.0
PASSBAND_DB = 1.0              # the passband is fitted to the points this far below the peak
FIT_DB = 0.05                  # largest miss of that fit at any of its points
SPLINE_MARGIN = 16             # simulator points kept beyond each end of a window
END_STEPS = 0.01               # a record's end against the deck's stop time, in time steps
LEAST_SETTLE_CONSTANTS = 2     # bias time constants before the windows, the fewest that a bench may settle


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
    if not path.read_text().strip():
        raise AnalysisError(f"{path}: waveform file is empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise AnalysisError(f"{path}: garbled waveform file: {error}") from None
    if data.shape[1] != 2 * count:
        raise AnalysisError(f"{path}: expected {count} vectors in {2 * count} columns, found {data.shape[1]} columns")
    if data.shape[0] < 2:
        raise AnalysisError(f"{path}: waveform file holds {data.shape[0]} row, too few to read")
    if not np.all(np.isfinite(data)):
        raise AnalysisError(f"{path}: waveform holds a value that is not a number")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise AnalysisError(f"{path}: time does not increase")
    return time, [data[:, 2 * index + 1] for index in range(count)]


def read_stop(folder):
    """The time step and stop time that the deck gave its transient, in seconds."""
    path = Path(folder) / "stop.txt"
    if not path.is_file():
        raise AnalysisError(f"{path}: the deck wrote no stop time")
    fields = path.read_text().split()
    try:
        step, stop = (float(field) for field in fields)
    except ValueError:
        raise AnalysisError(f"{path}: garbled step and stop time {' '.join(fields)!r}") from None
    if not (math.isfinite(step) and math.isfinite(stop) and 0 < step < stop):
        raise AnalysisError(f"{path}: step {step:g} s and stop {stop:g} s are no transient")
    return step, stop


def read_transient(folder, name, count):
    """A transient record that ends at the deck's stop time, so that no window slides."""
    step, stop = read_stop(folder)
    path = Path(folder) / name
    time, vectors = read_wrdata(path, count)
    shortfall = stop - time[-1]
    if shortfall > END_STEPS * step:
        raise AnalysisError(f"{path}: the record ends at {time[-1] * 1e9:.4f} ns, {shortfall / step:.3f} steps "
                            f"of {step * 1e12:.1f} ps before the deck's stop time of {stop * 1e9:.4f} ns, "
                            f"so the file is cut short")
    if -shortfall > END_STEPS * step:
        raise AnalysisError(f"{path}: the record ends at {time[-1] * 1e9:.4f} ns, {-shortfall / step:.3f} steps "
                            f"of {step * 1e12:.1f} ps after the deck's stop time of {stop * 1e9:.4f} ns, "
                            f"so the file is not this run's")
    return time, vectors


def bench_parameters(path="build/netlist/mixer_bench.spice"):
    path = Path(path)
    if not path.is_file():
        raise AnalysisError(f"{path}: bench parameters are missing")
    found = dict(re.findall(r"^\.param (\w+)=(\S+)$", path.read_text(), re.M))
    try:
        return {name: float(value) for name, value in found.items()}
    except ValueError as error:
        raise AnalysisError(f"{path}: garbled bench parameters: {error}") from None


def read_settling(folder):
    """The bias time constant and settling time that the deck wrote, in seconds."""
    path = Path(folder) / "settle.txt"
    if not path.is_file():
        raise AnalysisError(f"{path}: the deck wrote no settling time")
    fields = path.read_text().split()
    try:
        tau, settle = (float(field) for field in fields)
    except ValueError:
        raise AnalysisError(f"{path}: garbled settling time {' '.join(fields)!r}") from None
    if not (math.isfinite(tau) and math.isfinite(settle) and tau > 0 and settle > 0):
        raise AnalysisError(f"{path}: tau {tau:g} s and settling {settle:g} s are no positive times")
    return tau, settle


def starts(time, span, tau):
    """The two consecutive windows that end the run, after at least LEAST_SETTLE_CONSTANTS time constants.

    The deck's own settling may be longer. What drift is left after the windows is judged tone by tone,
    so that a study can read a run at any settling from the least up.
    """
    first = time[-1] - 2 * span
    if first < LEAST_SETTLE_CONSTANTS * tau * (1 - 1e-9):
        raise AnalysisError(f"the windows start at {first * 1e9:.1f} ns, before {LEAST_SETTLE_CONSTANTS} bias "
                            f"time constants of {tau * 1e9:.1f} ns, so the bias has not settled")
    return first, first + span


def bins(frequency, span):
    """The FFT bin of a frequency over a window that holds whole periods of it."""
    cycles = frequency * span
    if abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles):
        raise AnalysisError(f"a window of {span:.6g} s holds {cycles:.6f} periods of {frequency:.6g} Hz, "
                            f"not a whole number")
    return int(round(cycles))


def points(span):
    """Grid points of a window, a power of two no coarser than the simulator's step."""
    return 2 ** math.ceil(math.log2(span / TIME_STEP - 1e-9))


def spline(time, values, grid):
    """A natural cubic spline through the simulator's points, evaluated on the grid.

    Linear interpolation lowers a 900 MHz tone by sinc^2(f h), 0.028 dB at a
    34.5 ps step, so the window is resampled on a cubic instead, whose error
    falls with the fourth power of the step.
    """
    low = max(int(np.searchsorted(time, grid[0], "right")) - 1 - SPLINE_MARGIN, 0)
    high = min(int(np.searchsorted(time, grid[-1], "left")) + 1 + SPLINE_MARGIN, len(time))
    time, values = time[low:high], values[low:high]
    step = np.diff(time)
    slope = np.diff(values) / step

    # second derivatives from the tridiagonal system, zero at both ends
    inner = len(time) - 2
    curvature = np.zeros(len(time))
    if inner > 0:
        diagonal = 2 * (step[:-1] + step[1:])
        right = 6 * np.diff(slope)
        sub = step[:-1]
        sup = step[1:]
        factors = np.empty(inner)
        solved = np.empty(inner)
        factors[0] = sup[0] / diagonal[0]
        solved[0] = right[0] / diagonal[0]
        for index in range(1, inner):
            pivot = diagonal[index] - sub[index] * factors[index - 1]
            factors[index] = sup[index] / pivot
            solved[index] = (right[index] - sub[index] * solved[index - 1]) / pivot
        for index in range(inner - 2, -1, -1):
            solved[index] -= factors[index] * solved[index + 1]
        curvature[1:-1] = solved

    segment = np.clip(np.searchsorted(time, grid, "right") - 1, 0, len(time) - 2)
    h = step[segment]
    before = grid - time[segment]
    after = time[segment + 1] - grid
    return ((curvature[segment] * after ** 3 + curvature[segment + 1] * before ** 3) / (6 * h)
            + (values[segment] / h - curvature[segment] * h / 6) * after
            + (values[segment + 1] / h - curvature[segment + 1] * h / 6) * before)


def window(time, values, start, span):
    """A waveform resampled on a uniform grid that covers [start, start + span) exactly."""
    if start < time[0] or start + span > time[-1] * (1 + 1e-12):
        raise AnalysisError(f"window {start:.6g} s to {start + span:.6g} s lies outside the run, "
                            f"which ends at {time[-1]:.6g} s")
    count = points(span)
    return spline(time, values, start + np.arange(count) * (span / count))


def spectrum(samples):
    """Peak amplitude and phase of every bin (rectangular window)."""
    return 2 * np.fft.rfft(samples) / len(samples)


def tone(samples, frequency, span):
    return spectrum(samples)[bins(frequency, span)]


def decibels(ratio):
    if not ratio > 0:
        raise AnalysisError(f"ratio {ratio} has no level in dB")
    return 20 * math.log10(ratio)


def gain_db(output, reference):
    return decibels(abs(output) / abs(reference))


def dbm(amplitude):
    """Power in dBm of a peak amplitude at the pin, referred to the 50 ohm source."""
    return 10 * math.log10(amplitude ** 2 / (2 * SOURCE_OHMS) / 1e-3) if amplitude > 0 else -math.inf


# ------------------------------------------------------------------
# Windows and floor
# ------------------------------------------------------------------

class Record:
    """The two closing windows of one run, each vector resampled once."""

    def __init__(self, time, span, tau):
        self.time, self.span, self.tau = time, span, tau
        self.first, self.second = starts(time, span, tau)
        self.cache = {}

    def spectra(self, values, span, openings):
        key = (id(values), span)
        if key not in self.cache:
            self.cache[key] = (values, [spectrum(window(self.time, values, start, span)) for start in openings])
        return self.cache[key][1]

    def phasors(self, values, frequency):
        first, second = self.spectra(values, self.span, (self.first, self.second))
        index = bins(frequency, self.span)
        return first[index], second[index]

    def beside(self, values, frequency):
        """Bins half a grid step either side of a tone over both windows, and the tone itself.

        Every product of the bench lies on the window's grid, so over the two
        windows together only the simulator's own error and any drift fill the
        bins between.
        """
        span = 2 * self.span
        (lines,) = self.spectra(values, span, (self.first,))
        centre = bins(frequency, span)
        return max(abs(lines[centre - 1]), abs(lines[centre + 1])), abs(lines[centre])

    def floor_db(self, values, frequency, least=0.0):
        """The floor beside a tone, in dB below that tone or below least where the tone is smaller."""
        beside, level = self.beside(values, frequency)
        level = max(level, least)
        return decibels(max(beside, 1e-30) / level) if level > 0 else math.inf

    def settled(self, readings, limit_db, what, least=0.0):
        return settled(readings, limit_db, what, self.span, self.tau, least)


def residual(first, second, span, tau):
    """The drift still left in the second window's phasor of a tone that settles with time constant tau.

    A phasor X + C exp(-t / tau) read over windows that start at t1 and t1 + W
    moves by C exp(-t1 / tau) (1 - exp(-W / tau)) between them and still holds
    C exp(-(t1 + W) / tau), which is the move over exp(W / tau) - 1.
    """
    ratio = span / tau
    return abs(second - first) * math.exp(-ratio) / -math.expm1(-ratio)


def settled(readings, limit_db, what, span, tau, least=0.0):
    """The drift left in every tone, judged against the larger tone of its group or least.

    Returns the largest drift left over its allowance, which must not exceed one.
    """
    tones = max(max(abs(first), abs(second)) for first, second in readings.values())
    largest = max(tones, least)
    against = f"the largest {what}" if tones >= least else f"the {what} at the row's limit"
    allowed = (10 ** (limit_db / 20) - 1) * largest
    if not allowed > 0:
        raise AnalysisError(f"every {what} reads zero in both windows, so its settling is undecided")
    worst = 0.0
    for name, (first, second) in readings.items():
        left = residual(first, second, span, tau)
        if not left <= allowed:
            raise AnalysisError(f"{what} {name} still drifts by {left / largest:.3%} of {against} after the "
                                f"second window (it moved {abs(second - first) / largest:.3%} between the "
                                f"windows, and tau is {tau * 1e9:.1f} ns), more than {limit_db} dB allows, "
                                f"because the bias has not settled")
        worst = max(worst, float(left / allowed))
    return worst


def at_gain_limit(reference):
    """The IF tone that the gain rows' limit gives for an RF tone."""
    return abs(reference) * 10 ** (GAIN_LIMIT_DB / 20)


def floor_check(floor, what):
    if floor > -FLOOR_MARGIN_DB:
        raise AnalysisError(f"FFT floor at {floor:.1f} dB is not {FLOOR_MARGIN_DB:g} dB below {what}")


# ------------------------------------------------------------------
# Responses
# ------------------------------------------------------------------

def passband(frequency, gain):
    """The passband gain in dB and the high-pass corner in Hz, fitted within PASSBAND_DB of the peak.

    A high-pass corner fh ahead of a pole fl gives K^2 / |H|^2 = (1 + fh^2 / f^2)(1 + f^2 / fl^2),
    which is linear in 1, 1/f^2 and f^2. The passband K is the gain with neither corner, and it lies
    above the peak of the response, 1.16 dB above it for corners at 2.5 and 17.5 MHz.
    """
    peak = int(np.argmax(gain))
    low = high = peak
    while low > 0 and gain[low - 1] >= gain[peak] - PASSBAND_DB:
        low -= 1
    while high < len(gain) - 1 and gain[high + 1] >= gain[peak] - PASSBAND_DB:
        high += 1
    if high - low < 2:
        raise AnalysisError(f"only {high - low + 1} points of the sweep lie within {PASSBAND_DB} dB of the "
                            f"peak at {frequency[peak]:.4g} Hz, too few to fit the passband")

    # frequency against the peak and loss against the peak, so that the columns stay near one
    x = frequency[low:high + 1] / frequency[peak]
    loss = 10 ** ((gain[peak] - gain[low:high + 1]) / 10)
    columns = np.column_stack([np.ones(len(x)), x ** -2, x ** 2]) / loss[:, None]
    (a, b, c), *_ = np.linalg.lstsq(columns, np.ones(len(x)), rcond=None)

    # no high-pass shows within the sweep
    if b <= 0:
        (a, c), *_ = np.linalg.lstsq(columns[:, [0, 2]], np.ones(len(x)), rcond=None)
        b = 0.0
    if not (a > 0 and c > 0 and a * a >= 4 * b * c):
        raise AnalysisError(f"the response within {PASSBAND_DB} dB of its peak at {frequency[peak]:.4g} Hz "
                            f"fits no high-pass ahead of a pole, so its passband is undecided")

    # real poles fit within 0.02 dB, a pair of complex poles (Q of 0.6 and more) misses by 0.06 dB or more
    miss = float(np.max(np.abs(10 * np.log10(columns @ (a, b, c)))))
    if miss > FIT_DB:
        raise AnalysisError(f"a high-pass ahead of a pole misses the response within {PASSBAND_DB} dB of its "
                            f"peak at {frequency[peak]:.4g} Hz by {miss:.3f} dB, more than {FIT_DB} dB, "
                            f"so its passband is undecided")
    square = (a + math.sqrt(a * a - 4 * b * c)) / 2
    return gain[peak] - 10 * math.log10(square), frequency[peak] * math.sqrt(b / square)


def bandwidth(frequency, gain):
    """The upper -3 dB frequency against the passband, with the fitted high-pass taken out."""
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, float)
    if len(frequency) < 3 or len(frequency) != len(gain) or not np.all(np.isfinite(gain)):
        raise AnalysisError("the response is empty or garbled")
    level, corner = passband(frequency, gain)
    lowpass = gain + 10 * np.log10(1 + (corner / frequency) ** 2)
    target = level - 3.0
    for index in range(int(np.argmax(lowpass)) + 1, len(gain)):
        if lowpass[index] <= target:
            low, high = lowpass[index - 1], lowpass[index]
            fraction = (low - target) / (low - high)
            return 10 ** (math.log10(frequency[index - 1])
                          + fraction * (math.log10(frequency[index]) - math.log10(frequency[index - 1])))
    raise AnalysisError(f"the response never falls 3 dB below its passband of {level:.2f} dB "
                        f"up to {frequency[-1]:.4g} Hz")


def at(frequency, values, point):
    frequency, values = np.asarray(frequency, float), np.asarray(values, float)
    if not frequency[0] <= point <= frequency[-1]:
        raise AnalysisError(f"{point:.4g} Hz lies outside the sweep")
    return float(np.interp(math.log10(point), np.log10(frequency), values))


# ------------------------------------------------------------------
# Conversion
# ------------------------------------------------------------------

def gain_figures(record, output, drive):
    """Gain, floor, RF amplitude and drift of an IF read against the RF that drives it.

    A nearly cancelled IF (a quad with its cross-connection undone, driven
    balanced) is read rather than refused, because its drift and its floor are
    judged against the IF that the gain rows' limit gives for this RF.
    """
    reference = record.phasors(drive, RF)
    tone = record.phasors(output, IF)
    least = at_gain_limit(reference[1])
    drift = max(record.settled({"at 900 MHz": reference}, FUNDAMENTAL_DB, "RF tone"),
                record.settled({"at 45 MHz": tone}, FUNDAMENTAL_DB, "IF tone", least))
    floor = record.floor_db(output, IF, least)
    floor_check(floor, "the larger of the IF tone and the IF at the gain limit")
    return gain_db(tone[1], reference[1]), floor, float(abs(reference[1])) * 1e3, drift


def conversion(folder):
    folder = Path(folder)
    tau, _ = read_settling(folder)
    time, (if_p, if_n, rf_p, supply) = read_transient(folder, "conversion.txt", 4)
    record = Record(time, IF_PERIOD, tau)
    gain, floor, pin, drift = gain_figures(record, if_p - if_n, rf_p)

    # ngspice counts current into the source's positive terminal, so i(vdd) reads negative
    current = -float(np.mean(window(time, supply, record.second, record.span)))
    if current <= 0:
        raise AnalysisError(f"the supply current reads {1e3 * current:.3f} mA, which is no drawn current, "
                            f"so i(vdd) has the wrong sign or the mixer is not running")
    return {"gain_db": gain, "supply_ma": current * 1e3, "floor_db": floor, "rf_pin_mv": pin,
            "drift_ratio": drift}


def balanced(folder):
    folder = Path(folder)
    tau, _ = read_settling(folder)
    time, (if_p, if_n, rf_p, rf_n) = read_transient(folder, "balanced.txt", 4)
    record = Record(time, IF_PERIOD, tau)
    gain, floor, rf, drift = gain_figures(record, if_p - if_n, rf_p - rf_n)
    return {"gain_db": gain, "floor_db": floor, "rf_mv": rf, "drift_ratio": drift}


# ------------------------------------------------------------------
# Two tones
# ------------------------------------------------------------------

# each side of the two-tone test: its RF tone, its IF fundamental and its IM3 product
SIDES = {
    "lower": (RF, RF - LO, 2 * RF - SECOND_TONE - LO),
    "upper": (SECOND_TONE, SECOND_TONE - LO, 2 * SECOND_TONE - RF - LO),
}


def at_iip3_limit(pin_dbm, fundamental):
    """The IM3 product that puts the intercept at the iip3 row's limit for a tone and its fundamental."""
    return abs(fundamental) * 10 ** ((pin_dbm - IIP3_LIMIT_DBM) / 10)


def intercept(pin_dbm, fundamental, product):
    """Input IP3 in dBm from the pin power of one tone and the IF phasors of its side."""
    return pin_dbm + (decibels(abs(fundamental)) - decibels(abs(product))) / 2


def slope(low, high):
    """IM3 slope in dB/dB from (pin dBm, IM3 phasor) at two levels."""
    if high[0] - low[0] <= 0:
        raise AnalysisError(f"the two levels read {low[0]:.2f} and {high[0]:.2f} dBm at the pin, not rising")
    return (decibels(abs(high[1])) - decibels(abs(low[1]))) / (high[0] - low[0])


def twotone(folder):
    folder = Path(folder)
    tau, _ = read_settling(folder)
    time, vectors = read_transient(folder, "twotone.txt", 6)
    record = Record(time, TWOTONE_PERIOD, tau)

    levels = {}
    for index, level in enumerate(("low", "high")):
        if_p, if_n, rf_p = vectors[3 * index: 3 * index + 3]
        output = if_p - if_n
        levels[level] = {"output": output, "rf_p": rf_p}

    # phasors of both windows, IM3 per level against no less than the product at the iip3 limit
    fundamentals, pins, readings, drifts = {}, {}, {}, []
    for level, traces in levels.items():
        products, least = {}, 0.0
        for side, (rf, fundamental, product) in SIDES.items():
            key = f"{side} {level}"
            fundamentals[key] = record.phasors(traces["output"], fundamental)
            pins[key] = record.phasors(traces["rf_p"], rf)
            products[key] = record.phasors(traces["output"], product)
            least = max(least, at_iip3_limit(dbm(abs(pins[key][1])), fundamentals[key][1]))
        drifts.append(record.settled(products, PRODUCT_DB, "IM3 product", least))
        readings.update(products)
    drifts.append(record.settled(fundamentals, FUNDAMENTAL_DB, "IF fundamental"))
    drifts.append(record.settled(pins, FUNDAMENTAL_DB, "RF tone"))

    figures, floors, intercepts, slopes = {}, [], {}, {}
    for side, (rf, fundamental, product) in SIDES.items():
        by_level = {}
        for level, traces in levels.items():
            key = f"{side} {level}"
            pin = dbm(abs(pins[key][1]))
            floors.append(record.floor_db(traces["output"], product))
            by_level[level] = (pin, readings[key][1])
            if level == "low":
                intercepts[side] = intercept(pin, fundamentals[key][1], readings[key][1])
        slopes[side] = slope(by_level["low"], by_level["high"])

    floor = max(floors)
    floor_check(floor, "the IM3 products")
    for side, value in slopes.items():
        if not SLOPE_RANGE[0] <= value <= SLOPE_RANGE[1]:
            raise AnalysisError(f"the {side} IM3 product rises {value:.2f} dB/dB between the levels, outside "
                                f"{SLOPE_RANGE[0]} to {SLOPE_RANGE[1]}, so the levels are not in the cubic range")

    figures["iip3_dbm"] = min(intercepts.values())
    figures["iip3_lower_dbm"] = intercepts["lower"]
    figures["iip3_upper_dbm"] = intercepts["upper"]
    figures["im3_slope"] = max(slopes.values(), key=lambda value: abs(value - 3))
    figures["im3_floor_db"] = floor
    figures["pin_low_dbm"] = dbm(abs(pins["lower low"][1]))
    figures["drift_ratio"] = max(drifts)
    return figures


# ------------------------------------------------------------------
# LO-to-IF isolation
# ------------------------------------------------------------------

def isolation(folder):
    folder = Path(folder)
    tau, _ = read_settling(folder)
    time, (lo_p, lo_n, if_p, if_n) = read_transient(folder, "isolation.txt", 4)
    record = Record(time, IF_PERIOD, tau)
    reference = record.phasors(lo_p - lo_n, LO)
    output = if_p - if_n
    leak = record.phasors(output, LO)
    beside, _ = record.beside(output, LO)
    least = abs(reference[1]) * 10 ** (-ISOLATION_LIMIT_DB / 20)
    drift = max(record.settled({"at 855 MHz": reference}, FUNDAMENTAL_DB, "LO tone"),
                record.settled({"at 855 MHz": leak}, PRODUCT_DB, "LO leak", least))

    # A leak within 20 dB of the floor (a matched copy has none) reads as the
    # isolation that the floor still vouches for, never more.
    floor = decibels(max(beside, 1e-30) / abs(reference[1]))
    measured = gain_db(reference[1], leak[1]) if abs(leak[1]) > 0 else math.inf
    return {
        "lo_if_db": min(measured, -floor - FLOOR_MARGIN_DB),
        "leak_mv": float(abs(leak[1])) * 1e3,
        "floor_db": floor,
        "drift_ratio": drift,
    }


# ------------------------------------------------------------------
# Compression
# ------------------------------------------------------------------

def one_dB_point(levels, compression_db=COMPRESSION_DB):
    """Input power where the gain falls compression_db below the small-signal gain.

    levels holds (pin dBm, gain against the small-signal gain in dB). The gain
    ratio is interpolated against the input power in milliwatts, which is exact
    for a cubic transfer.
    """
    ordered = sorted(levels)
    if len(ordered) < 2:
        raise AnalysisError("fewer than two levels to bracket the 1 dB point")
    target = 10 ** (-compression_db / 20)
    if -ordered[0][1] >= compression_db:
        raise AnalysisError(f"the gain is already {-ordered[0][1]:.2f} dB down at the lowest level, "
                            f"{ordered[0][0]:.2f} dBm, so the levels do not bracket the 1 dB point")
    for (low_dbm, low_db), (high_dbm, high_db) in zip(ordered, ordered[1:]):
        if -low_db < compression_db <= -high_db:
            low_ratio, high_ratio = 10 ** (low_db / 20), 10 ** (high_db / 20)
            low_mw, high_mw = 10 ** (low_dbm / 10), 10 ** (high_dbm / 10)
            power = low_mw + (low_ratio - target) * (high_mw - low_mw) / (low_ratio - high_ratio)
            return 10 * math.log10(power)
    raise AnalysisError(f"the gain never falls {compression_db} dB up to {ordered[-1][0]:.2f} dBm "
                        f"({-ordered[-1][1]:.2f} dB down there)")


def compression_files(folder):
    """compression_0.txt, the small-signal run, then the levels in order, with no gap."""
    found = {}
    for path in Path(folder).glob("compression_*.txt"):
        match = re.fullmatch(r"compression_(\d+)\.txt", path.name)
        if not match:
            raise AnalysisError(f"{path}: not a level file of the compression bench")
        found[int(match[1])] = path
    if sorted(found) != list(range(len(found))) or len(found) < 3:
        raise AnalysisError(f"{folder}: compression levels {sorted(found)} are not 0 and at least two "
                            f"more without a gap")
    return [found[index] for index in range(len(found))]


def compression(folder):
    folder = Path(folder)
    tau, _ = read_settling(folder)
    readings, floors, drifts = [], [], []
    for path in compression_files(folder):
        time, (if_p, if_n, rf_p) = read_transient(folder, path.name, 3)
        record = Record(time, IF_PERIOD, tau)
        difference = if_p - if_n
        output = record.phasors(difference, IF)
        pin = record.phasors(rf_p, RF)
        drifts.append(record.settled({"at 45 MHz": output}, FUNDAMENTAL_DB, f"{path.name} IF tone"))
        drifts.append(record.settled({"at 900 MHz": pin}, FUNDAMENTAL_DB, f"{path.name} RF tone"))
        floors.append(record.floor_db(difference, IF))
        floor_check(floors[-1], f"the IF tone of {path.name}")
        readings.append((dbm(abs(pin[1])), gain_db(output[1], pin[1])))

    (small_dbm, small_gain), levels = readings[0], readings[1:]
    if small_dbm >= min(level for level, _ in levels):
        raise AnalysisError(f"the small-signal run at {small_dbm:.2f} dBm is not below every level")
    return {
        "p1db_dbm": one_dB_point([(level, gain - small_gain) for level, gain in levels]),
        "small_gain_db": small_gain,
        "top_compression_db": small_gain - max(levels)[1],
        "floor_db": max(floors),
        "drift_ratio": max(drifts),
    }


# ------------------------------------------------------------------
# Bias drift
# ------------------------------------------------------------------

def period_means(time, values, period):
    """The mean of each whole period from the start of the run."""
    count = int(math.floor(time[-1] / period + 1e-9))
    if count < 8:
        raise AnalysisError(f"the run holds {count} periods of {period * 1e9:.2f} ns, fewer than 8")
    centres = (np.arange(count) + 0.5) * period
    means = np.array([float(np.mean(window(time, values, index * period, period))) for index in range(count)])
    return centres, means


def decay(centres, means):
    """Time constant of means = A + B exp(-t / tau), by a search over tau with A and B fitted."""
    def residual(tau):
        basis = np.column_stack([np.ones(len(centres)), np.exp(-centres / tau)])
        coefficients, *_ = np.linalg.lstsq(basis, means, rcond=None)
        return float(np.sum((basis @ coefficients - means) ** 2))

    low, high = math.log(centres[1] - centres[0]), math.log(10 * centres[-1])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(100):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if residual(math.exp(left)) < residual(math.exp(right)):
            high = right
        else:
            low = left
    tau = math.exp((low + high) / 2)
    if not centres[1] - centres[0] < tau < centres[-1]:
        raise AnalysisError(f"the drift fits no time constant inside the run ({tau * 1e9:.1f} ns)")
    return tau


def drift(folder):
    folder = Path(folder)
    tau, _ = read_settling(folder)
    time, (bias,) = read_transient(folder, "drift.txt", 1)
    centres, means = period_means(time, bias, IF_PERIOD)

    # the LO starts at zero, so the first period holds its turn-on and is left out
    measured = decay(centres[1:], means[1:])
    return {"tau_drift_ns": measured * 1e9, "tau_formula_ns": tau * 1e9,
            "tau_error_pct": 100 * (tau / measured - 1)}


# ------------------------------------------------------------------
# Static bench
# ------------------------------------------------------------------

def read_sweep(folder):
    """Start, stop and points a decade of the deck's sweep, from the text that it gave ngspice."""
    path = Path(folder) / "sweep.txt"
    if not path.is_file():
        raise AnalysisError(f"{path}: the deck wrote no sweep")
    fields = path.read_text().split()
    try:
        kind, count, start, stop = fields
        count, start, stop = int(count), float(start), float(stop)
    except ValueError:
        raise AnalysisError(f"{path}: garbled sweep {' '.join(fields)!r}") from None
    if kind != "dec" or count < 1 or not 0 < start < stop < math.inf:
        raise AnalysisError(f"{path}: {' '.join(fields)!r} is no decade sweep")
    return start, stop, count


def read_response(folder, name, sweep):
    """A response that spans the sweep, up to its last point at or below the stop frequency.

    The ac analysis ends on the stop frequency, and the noise analysis on the
    last point of its grid, one step of 10^(1/points) or less below it.
    """
    start, stop, count = sweep
    path = Path(folder) / name
    frequency, (values,) = read_wrdata(path, 1)
    first, last = frequency[0], frequency[-1]
    reaches = stop / 10 ** (1 / count) < last * (1 + 1e-9) and last < stop * (1 + 1e-9)
    if not (math.isclose(first, start, rel_tol=1e-9) and reaches):
        raise AnalysisError(f"{path}: the sweep runs from {first:.6g} to {last:.6g} Hz, not from "
                            f"{start:.6g} to {stop:.6g} Hz at {count} points a decade as the deck asks")
    return frequency, values


def static(folder):
    sweep = read_sweep(folder)
    frequency, response = read_response(folder, "static_ac.txt", sweep)
    noise_frequency, noise = read_response(folder, "static_noise.txt", sweep)
    gain = 20 * np.log10(np.maximum(np.abs(response), 1e-30))
    return {
        "bw_mhz": bandwidth(frequency, gain) / 1e6,
        "gain_45_db": at(frequency, gain, IF),
        "noise_nv": at(noise_frequency, noise, IF) * 1e9,
    }


BENCHES = {"conversion": conversion, "balanced": balanced, "static": static, "twotone": twotone,
           "isolation": isolation, "compression": compression, "drift": drift}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python -m pangem.analysis {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[0]](os.environ.get("SIGNOFF_DIR", "."))
    except AnalysisError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
