"""Reading ngspice `wrdata` files and finding edges in them.

A bench writes its waveforms with

    set wr_singlescale
    set wr_vecnames
    wrdata NAME.txt v(a) v(b) ...

which gives one header line of vector names (the first is `time`) and one row of numbers a time point.
Anything else -- a missing file, no header, a row of the wrong width, a word where a number belongs,
time that runs backwards -- is an error: a figure is never made from a file that was not read whole.
"""

import os

import numpy as np


class WaveformError(Exception):
    """A waveform file is missing, garbled, or lacks what a measurement needs."""


def read_wrdata(path, scale="time"):
    """Return {name: array} from an ngspice wrdata file written with wr_singlescale and wr_vecnames;
    its first vector is `scale` (time, or frequency for an .ac or .noise record)."""
    if not os.path.isfile(path):
        raise WaveformError(f"{path}: no such waveform file")
    with open(path) as fh:
        header = fh.readline().split()
        if not header or header[0].lower() != scale:
            raise WaveformError(f"{path}: the first line is not a header starting with '{scale}'")
        rows = []
        for lineno, line in enumerate(fh, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise WaveformError(f"{path}:{lineno}: {len(fields)} columns, header has {len(header)}")
            try:
                rows.append([float(x) for x in fields])
            except ValueError as exc:
                raise WaveformError(f"{path}:{lineno}: not a number ({exc})") from None
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two points of {scale}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path}: {scale} runs backwards")
    return {name.lower(): data[:, i] for i, name in enumerate(header)}


def column(wave, name):
    """One vector by name (case-insensitive); a missing one is an error."""
    key = name.lower()
    if key not in wave:
        raise WaveformError(f"no vector '{name}' in the waveform (have: {', '.join(sorted(wave))})")
    return wave[key]


def crossings(t, v, level, rising=True):
    """Times at which v crosses `level` upwards (rising) or downwards, linearly interpolated."""
    above = v > level
    if rising:
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[idx], v[idx + 1]
    frac = (level - v0) / (v1 - v0)
    return t[idx] + frac * (t[idx + 1] - t[idx])


def value_at(t, v, when):
    """v interpolated at time `when`; a time outside the record is an error."""
    if when < t[0] or when > t[-1]:
        raise WaveformError(f"time {when:.4g} s lies outside the record ({t[0]:.4g} .. {t[-1]:.4g} s)")
    return float(np.interp(when, t, v))


def mean_over(t, v, start, stop):
    """Time average of v over [start, stop] (trapezoidal, on the simulator's own time points)."""
    if not (t[0] <= start < stop <= t[-1]):
        raise WaveformError(f"window {start:.4g} .. {stop:.4g} s is empty or outside the record")
    inside = (t > start) & (t < stop)
    ts = np.concatenate(([start], t[inside], [stop]))
    vs = np.concatenate(([value_at(t, v, start)], v[inside], [value_at(t, v, stop)]))
    return float(np.sum(0.5 * (vs[1:] + vs[:-1]) * np.diff(ts)) / (stop - start))


def integral_over(t, v, start, stop):
    """Time integral of v over [start, stop]."""
    return mean_over(t, v, start, stop) * (stop - start)


def print_figures(figures):
    """Print each figure as `name = number`, the form that signoff judges."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
