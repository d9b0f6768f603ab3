# ============================================================================
# waveform.py : bench waveform files and fits at known frequencies
# ============================================================================
"""Waveforms written by the benches, and least-squares phasors at known frequencies."""

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform file that is missing, empty, garbled or too short for the fit asked of it."""


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------
def read_table(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two samples")
    names = [name.lower() for name in lines[0]]
    if len(set(names)) != len(names) or any(_is_number(name) for name in names):
        raise WaveformError(f"{path}: the first line does not name the columns")
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise WaveformError(f"{path}: a line is not all numbers") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise WaveformError(f"{path}: lines have {data.shape[-1] if data.ndim == 2 else 'unequal'} columns, not {len(names)}")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: a sample is not finite")
    table = {name: data[:, column] for column, name in enumerate(names)}
    if "time" in table and np.any(np.diff(table["time"]) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    return table


def column(table, name, path=""):
    try:
        return table[name.lower()]
    except KeyError:
        raise WaveformError(f"{path or 'table'}: no column {name}; there are {', '.join(table)}") from None


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------
def uniform(time, values, start, stop, step):
    """The waveform on a uniform grid from start to stop, which the samples must cover."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.size < 2 or time.size != values.size:
        raise WaveformError("a waveform needs two or more samples, one value each")
    if not (time[0] <= start < stop <= time[-1] * (1 + 1e-9)):
        raise WaveformError(f"the window {start:.4g} to {stop:.4g} s is not inside the run, {time[0]:.4g} to {time[-1]:.4g} s")
    grid = np.arange(start, stop, step)
    if grid.size < 16:
        raise WaveformError("the window holds fewer than 16 grid points")
    return grid, np.interp(grid, time, values)


def phasors(time, values, frequencies, start, stop, step=2e-12, baseline=True):
    """Fit values = dc + slope*(t - mid) + sum Re(A_k exp(j 2 pi f_k t)) over [start, stop].

    Returns (dc, [A_k]), A_k complex peak phasors in the order of frequencies.
    With baseline=False the fit has no dc and slope terms and dc is 0.
    """
    grid, sampled = uniform(time, values, start, stop, step)
    return _fit(grid, sampled, frequencies, baseline)


def reversed_phasors(positive, negative, frequencies, start, stop, step=2e-12):
    """Phasors of the odd-order response from two runs with the input's sign reversed.

    positive and negative are (time, values) pairs. Half their difference
    holds only what changes sign with the input, so settling, offset and LO
    ripple cancel and the fit needs no baseline terms.
    """
    grid, upper = uniform(*positive, start, stop, step)
    _, lower = uniform(*negative, start, stop, step)
    return _fit(grid, 0.5 * (upper - lower), frequencies, False)[1]


def _fit(grid, sampled, frequencies, baseline):
    middle, span = 0.5 * (grid[0] + grid[-1]), grid[-1] - grid[0]
    columns = [np.ones_like(grid), (grid - middle) / span] if baseline else []
    for frequency in frequencies:
        angle = 2 * np.pi * frequency * grid
        columns += [np.cos(angle), np.sin(angle)]
    basis = np.column_stack(columns)
    if np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise WaveformError("the window is too short to tell the frequencies apart")
    solution, *_ = np.linalg.lstsq(basis, sampled, rcond=None)
    first = 2 if baseline else 0
    cosine, sine = solution[first::2], solution[first + 1::2]
    return (float(solution[0]) if baseline else 0.0), list(cosine - 1j * sine)


def amplitude(time, values, frequency, start, stop, others=()):
    """Peak amplitude of the component at frequency, with other known tones fitted beside it."""
    _, found = phasors(time, values, [frequency, *others], start, stop)
    return abs(found[0])


def db20(ratio):
    if not ratio > 0:
        raise WaveformError(f"a ratio of {ratio} has no value in dB")
    return 20 * np.log10(ratio)


def worst(values, key=lambda value: value):
    """The value with the lowest key, which must exist for every value."""
    values = list(values)
    if not values:
        raise WaveformError("nothing to pick a worst from")
    return min(values, key=key)
