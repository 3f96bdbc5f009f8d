"""Measurements on transient waveforms written by the benches with wrdata."""

import math
import os
import sys
from pathlib import Path

import numpy as np


# The seven states by their controls, in the order fwd_a rev_a fwd_b rev_b sw_a sw_b
# (the state table of benches/states.inc)
STATES = {
    (0, 0, 0, 0, 0, 0): "OFF",
    (1, 0, 1, 0, 1, 1): "DIV_DUAL",
    (1, 0, 0, 0, 1, 0): "DIV_P2",
    (0, 0, 1, 0, 0, 1): "DIV_P3",
    (0, 1, 0, 1, 1, 1): "CMB_DUAL",
    (0, 1, 0, 0, 1, 0): "CMB_P2",
    (0, 0, 0, 1, 0, 1): "CMB_P3",
}


class MeasureError(Exception):
    pass


def read_wrdata(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header or not rows:
        raise MeasureError(f"{path} holds no data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path} has a line that is not numbers: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape[1] if data.ndim == 2 else 0} columns under {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)} (has {', '.join(header)})")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not rise")
    return time, [columns[name.lower()] for name in names]


def uniform(time, value, start, stop, step):
    """The waveform resampled on a uniform grid from start to stop."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    grid = np.arange(start, stop, step)
    return grid, np.interp(grid, time, value)


def tone(time, value, frequency, start, stop, points_per_period=40):
    """Complex amplitude of one tone over a window of whole periods."""
    periods = math.floor((stop - start) * frequency + 1e-9)
    if periods < 1:
        raise MeasureError(f"window of {stop - start:g} s is shorter than one period at {frequency:g} Hz")
    stop = start + periods / frequency
    step = 1 / (frequency * points_per_period)
    grid, samples = uniform(time, value, start, stop, step)
    phasor = np.exp(-2j * math.pi * frequency * grid)
    return 2 * np.mean(samples * phasor)


def envelope(time, value, frequency, start, stop, periods=3, hop=None):
    """Amplitude of the tone in Hann windows of a few periods: window centres and amplitudes.

    A one-period moving mean is taken off first. The tone has none, but a baseband pulse on
    the port (the line's DC level moving when its current changes or the supply is kicked)
    does, and a few-period window alone lets a pulse with nanosecond edges into the tone's bin.
    """
    period = 1 / frequency
    span = periods * period
    per_period = 40
    step = period / per_period
    hop_samples = int(round((hop or 0.5 * period) / step))
    points = per_period * periods
    # uniform samples from half a period before start to half a period after stop
    first = start - period / 2
    count = int(math.floor((stop - start) / step + 1e-6)) + per_period + 1
    grid = first + np.arange(count) * step
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise MeasureError(f"window from {start:g} to {stop:g} s lies outside the run")
    samples = np.interp(grid, time, value)
    # centred one-period mean, the ends of the period at half weight
    kernel = np.ones(per_period + 1)
    kernel[0] = kernel[-1] = 0.5
    kernel /= per_period
    tone_only = samples[per_period // 2:count - per_period // 2] - np.convolve(samples, kernel, mode="valid")
    base = grid[per_period // 2:count - per_period // 2]
    weights = np.hanning(points + 2)[1:-1]
    weights /= weights.sum()
    centres, amplitudes = [], []
    index = 0
    while index + points <= len(base):
        window = slice(index, index + points)
        phasor = np.exp(-2j * math.pi * frequency * base[window])
        amplitudes.append(2 * abs(np.sum(weights * tone_only[window] * phasor)))
        centres.append(base[index] + (points - 1) * step / 2)
        index += hop_samples
    if not amplitudes:
        raise MeasureError("no whole window between start and stop")
    return np.array(centres), np.array(amplitudes)


def settle_time(time, value, frequency, edge, final_at, tolerance_db=1.0, final_window=2e-9):
    """Time from a control edge until the tone stays within tolerance_db of its final amplitude.

    The final amplitude is taken over final_window ending at final_at. A waveform
    that is still outside the tolerance just before that window never settled,
    which is an error, not a number.
    """
    final = abs(tone(time, value, frequency, final_at - final_window, final_at))
    if final <= 0:
        raise MeasureError("the final amplitude is zero")
    centres, amplitudes = envelope(time, value, frequency, edge, final_at - final_window)
    with np.errstate(divide="ignore"):
        error = np.abs(20 * np.log10(np.maximum(amplitudes, 1e-30) / final))
    outside = np.nonzero(error > tolerance_db)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(centres) - 1:
        raise MeasureError(f"the tone never settles after the edge at {edge * 1e9:g} ns")
    # The amplitude is within the tolerance from halfway between the last window that
    # failed and the first one after it that passed.
    return (centres[last] + centres[last + 1]) / 2 - edge


def sidebands(time, value, carrier, offset, start, stop):
    """Both sidebands at carrier +- offset against the carrier, in dBc: lower, upper."""
    # A window of whole periods of the offset holds whole periods of all three tones
    # when the carrier is a multiple of the offset.
    periods = math.floor((stop - start) * offset + 1e-9)
    if periods < 1:
        raise MeasureError("the window holds no whole period of the offset")
    stop = start + periods / offset
    centre = abs(tone(time, value, carrier, start, stop))
    if centre <= 0:
        raise MeasureError("no carrier")
    lower = abs(tone(time, value, carrier - offset, start, stop))
    upper = abs(tone(time, value, carrier + offset, start, stop))
    return 20 * math.log10(max(lower, 1e-30) / centre), 20 * math.log10(max(upper, 1e-30) / centre)


def largest(values, what):
    """The largest of the values; none at all is an error."""
    if not values:
        raise MeasureError(f"no {what} was measured")
    return max(values)


def smallest(values, what):
    """The smallest of the values; none at all is an error."""
    if not values:
        raise MeasureError(f"no {what} was measured")
    return min(values)


def fail(message):
    print(f"measure: {message}", file=sys.stderr)
    sys.exit(1)


def run(main):
    """Runs a bench's measurement on the run folder that signoff names, failing on any error."""
    try:
        main(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except MeasureError as error:
        fail(str(error))
