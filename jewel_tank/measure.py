"""Waveform measurements for the VCO testbenches.

Time is in seconds and voltage in volts, on the variable time step that
ngspice writes. A differential signal is passed as one array (outp - outn).
"""

from pathlib import Path

import numpy as np

BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)
LOBE_BINS = 4


class WaveformError(ValueError):
    """A waveform or data file that cannot give the figure asked for."""


def read_wrdata(path, names, single_scale=False):
    """Load an ngspice wrdata file into a dict of arrays keyed "time" and names.

    By default every vector has its own time and value pair of columns.
    With single_scale the file has one time column followed by the values,
    as wrdata writes it when wr_singlescale is set. The file must hold
    numbers only, so wr_vecnames must be off.
    """
    path = Path(path)
    names = list(names)
    if not names:
        raise WaveformError("no vector names given")
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such wrdata file")

    rows = []
    width = None
    with path.open() as stream:
        for number, line in enumerate(stream, start=1):
            fields = line.split()
            if not fields:
                continue
            try:
                row = [float(field) for field in fields]
            except ValueError:
                raise WaveformError(
                    f"{path}:{number}: non-numeric field in {line.strip()!r}"
                ) from None
            if width is None:
                width = len(row)
            elif len(row) != width:
                raise WaveformError(
                    f"{path}:{number}: {len(row)} columns where the file "
                    f"starts with {width}"
                )
            rows.append(row)
    if not rows:
        raise WaveformError(f"{path}: no data")

    table = np.array(rows)
    expected = len(names) + 1 if single_scale else 2 * len(names)
    if width != expected:
        raise WaveformError(
            f"{path}: {width} columns do not fit {len(names)} vectors"
        )
    time = table[:, 0]
    if single_scale:
        values = table[:, 1:]
    else:
        for column in range(2, width, 2):
            if not np.allclose(table[:, column], time, rtol=1e-9, atol=0.0):
                raise WaveformError(f"{path}: time columns differ")
        values = table[:, 1::2]
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: non-finite value")
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time goes backwards")

    data = {"time": time}
    for index, name in enumerate(names):
        data[name] = values[:, index]
    return data


def _window(time, v, start, stop, least=4):
    time = np.asarray(time, dtype=float)
    v = np.asarray(v, dtype=float)
    if time.ndim != 1 or time.shape != v.shape:
        raise WaveformError("time and voltage must be 1-D arrays of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(v))):
        raise WaveformError("waveform holds a non-finite value")
    if np.any(np.diff(time) < 0):
        raise WaveformError("time goes backwards")

    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    if stop <= start:
        raise WaveformError(f"window {start:g} to {stop:g} s is empty")
    if start < time[0] or stop > time[-1]:
        raise WaveformError(
            f"window {start:g} to {stop:g} s is outside the waveform "
            f"({time[0]:g} to {time[-1]:g} s)"
        )
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < least:
        raise WaveformError(
            f"window {start:g} to {stop:g} s holds fewer than {least} points"
        )
    return time[keep], v[keep]


def rising_crossings(time, v):
    """Times at which v rises through zero, interpolated between samples."""
    time = np.asarray(time, dtype=float)
    v = np.asarray(v, dtype=float)
    index = np.flatnonzero((v[:-1] < 0) & (v[1:] >= 0))
    fraction = -v[index] / (v[index + 1] - v[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency_hz(time, v, start=None, stop=None):
    """Frequency from the mean period between rising zero crossings."""
    time, v = _window(time, v, start, stop)
    crossings = rising_crossings(time, v)
    if len(crossings) < 3:
        raise WaveformError(
            f"{len(crossings)} rising zero crossings in the window, 3 needed"
        )
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def _vertex(time, v, index, sign):
    # parabola through the extreme sample and its neighbours, so that a
    # coarse time step does not read the crest low
    if index == 0 or index == len(v) - 1:
        return v[index]
    x0 = time[index - 1] - time[index]
    x2 = time[index + 1] - time[index]
    y0 = v[index - 1] - v[index]
    y2 = v[index + 1] - v[index]
    determinant = x0 * x2 * (x0 - x2)
    if determinant == 0:
        return v[index]
    curvature = (y0 * x2 - y2 * x0) / determinant
    slope = (y2 * x0 * x0 - y0 * x2 * x2) / determinant
    if sign * curvature >= 0:
        return v[index]
    offset = -slope / (2 * curvature)
    if not x0 <= offset <= x2:
        return v[index]
    return v[index] - slope * slope / (4 * curvature)


def peak_differential_v(time, v, start, stop):
    """Peak differential amplitude over a window.

    Each whole cycle between rising zero crossings gives half its
    peak-to-peak swing, and the result is the mean over the cycles, so a
    small offset in v does not move it.
    """
    time, v = _window(time, v, start, stop)
    index = np.flatnonzero((v[:-1] < 0) & (v[1:] >= 0)) + 1
    if len(index) < 2:
        raise WaveformError(
            f"{len(index)} rising zero crossings in the window, 2 needed"
        )

    halves = []
    for first, last in zip(index[:-1], index[1:]):
        segment = slice(first, last)
        high = first + np.argmax(v[segment])
        low = first + np.argmin(v[segment])
        crest = _vertex(time, v, high, +1)
        trough = _vertex(time, v, low, -1)
        halves.append(0.5 * (crest - trough))
    return float(np.mean(halves))


def _resample_cubic(time, v, grid):
    # four-point lagrange interpolation, because linear interpolation of a
    # 5 GHz tone on a 10 ps grid leaves a floor near -70 dB
    index = np.clip(np.searchsorted(time, grid) - 2, 0, len(time) - 4)
    points = index[:, None] + np.arange(4)
    nodes = time[points]
    values = v[points]
    result = np.zeros_like(grid)
    for j in range(4):
        weight = np.ones_like(grid)
        for m in range(4):
            if m != j:
                weight *= (grid - nodes[:, m]) / (nodes[:, j] - nodes[:, m])
        result += weight * values[:, j]
    return result


def spectrum(time, v, start, stop, points=None):
    """Power spectrum of v over a window, Blackman-Harris on a uniform grid.

    Returns frequencies in Hz and relative power per bin. The grid has
    points samples, by default as many as the window holds.
    """
    time, v = _window(time, v, start, stop, least=16)
    time, unique = np.unique(time, return_index=True)
    v = v[unique]
    count = len(time) if points is None else int(points)
    if count < 16:
        raise WaveformError(f"{count} points are too few for a spectrum")

    grid = np.linspace(time[0], time[-1], count)
    uniform = _resample_cubic(time, v, grid)
    uniform = uniform - np.mean(uniform)

    phase = 2 * np.pi * np.arange(count) / (count - 1)
    window = np.zeros(count)
    for order, coefficient in enumerate(BLACKMAN_HARRIS):
        window += (-1) ** order * coefficient * np.cos(order * phase)

    power = np.abs(np.fft.rfft(uniform * window)) ** 2
    step = (grid[-1] - grid[0]) / (count - 1)
    frequency = np.fft.rfftfreq(count, step)
    return frequency, power


def line_power(frequency, power, centre_hz, band):
    """Power of the strongest line within centre_hz * (1 +- band).

    The bins of the window's main lobe around the strongest bin are summed,
    so the result does not depend on where the line falls between bins.
    """
    inside = np.flatnonzero(np.abs(frequency - centre_hz) <= band * centre_hz)
    if len(inside) == 0:
        raise WaveformError(f"no spectrum bin within the band at {centre_hz:g} Hz")
    peak = inside[np.argmax(power[inside])]
    lobe = slice(max(peak - LOBE_BINS, 0), peak + LOBE_BINS + 1)
    return float(np.sum(power[lobe]))


def mode_purity_db(time, v, start, stop, carrier_hz, other_hz, band=0.08,
                   points=None):
    """Carrier over the strongest line near the other mode, in dB.

    Each line is searched within +-band (a fraction) of its frequency. The
    two bands and the window's main lobes must not overlap, and the window
    must be long enough to resolve them.
    """
    frequency, power = spectrum(time, v, start, stop, points)
    resolution = frequency[1] - frequency[0]
    reach = band * (carrier_hz + other_hz) + LOBE_BINS * resolution
    if abs(carrier_hz - other_hz) <= reach:
        raise WaveformError(
            f"carrier {carrier_hz:g} Hz and other mode {other_hz:g} Hz are not "
            f"resolved with +-{band:g} bands and {resolution:g} Hz bins"
        )
    if max(carrier_hz, other_hz) * (1 + band) >= frequency[-1]:
        raise WaveformError("a band reaches beyond half the sample rate")

    carrier = line_power(frequency, power, carrier_hz, band)
    other = line_power(frequency, power, other_hz, band)
    floor = np.finfo(float).tiny
    return float(10 * np.log10(max(carrier, floor) / max(other, floor)))


def worst(values, sense):
    """Worst of several figures held to a limit of the given sense.

    sense is "min" for a figure with a lower limit, whose worst is the
    smallest value, and "max" for one with an upper limit.
    """
    values = np.asarray(list(values), dtype=float)
    if values.size == 0:
        raise WaveformError("no values to choose the worst from")
    if not np.all(np.isfinite(values)):
        raise WaveformError("a non-finite value among the figures")
    if sense == "min":
        return float(np.min(values))
    if sense == "max":
        return float(np.max(values))
    raise WaveformError(f"sense must be 'min' or 'max', not {sense!r}")
