"""Figures of the VCO testbenches, from the waveforms their decks write.

Run as `python3 -m jewel_tank.post BENCH [FOLDER]`; FOLDER defaults to
$SIGNOFF_DIR, then to the current folder. Figures are printed as
`name = number`.
"""

import itertools
import math
import os
import sys
from pathlib import Path

import numpy as np

from jewel_tank import measure, stress

ROOT = Path(__file__).resolve().parents[1]

COUPLING = 0.17
MODE_RATIO = math.sqrt((1 + COUPLING) / (1 - COUPLING))
FUNCTION_WINDOW_S = 40e-9
SPECTRUM_WINDOW_S = 100e-9
CORE_NODES = ("p1", "n1", "p2", "n2", "tail1", "tail2")

FUNCTION_VECTORS = CORE_NODES + (
    "en", "done", "shortfall", "code1_0", "code1_1", "code1_2", "code1_3", "supply_power", "source_power", "vdd", "band")
COVERAGE_BANDS = (0, 1)
COVERAGE_CODES = range(16)
COVERAGE_TUNES = ("0.3", "1.5")
SETTLED_WINDOW_S = 3e-9
COVERAGE_SPAN_GHZ = (4.0, 5.0)
RATIO_CODES = (0, 15)
PUSHING_STEP_V = 0.2


def rising_edge_s(time, v, level):
    """First time v rises through level."""
    crossings = measure.rising_crossings(time, np.asarray(v, dtype=float) - level)
    if len(crossings) == 0:
        raise measure.WaveformError(f"no rising edge through {level:g} V")
    return float(crossings[0])


def settled_frequency_hz(path):
    """Frequency over the last few ns of a one-vector wrdata file, once the oscillator has settled."""
    data = measure.read_wrdata(path, ("v1",), single_scale=True)
    time = data["time"]
    return measure.frequency_hz(time, data["v1"], time[-1] - SETTLED_WINDOW_S, time[-1])


def purity_db(time, v, start, stop, carrier_hz, high_band):
    """Carrier over the other mode, below the carrier in the high band and above it in the low."""
    other_hz = carrier_hz / MODE_RATIO if high_band else carrier_hz * MODE_RATIO
    return measure.mode_purity_db(time, v, start, stop, carrier_hz, other_hz)


def calibrated(data, window_s, purity=False):
    """Figures of a calibrated run over its last window_s, which must lie after done.

    The mode purity needs a window of about 70 ns or more to resolve the two modes.
    """
    time = data["time"]
    supply = float(np.median(data["vdd"]))
    enable = rising_edge_s(time, data["en"], supply / 2)
    done = rising_edge_s(time, data["done"], supply / 2)
    stop = time[-1]
    start = stop - window_s
    if start < done:
        raise measure.WaveformError(
            f"done at {done * 1e9:.1f} ns leaves less than {window_s * 1e9:.0f} ns before the end")

    tank = data["p1"] - data["n1"]
    frequency = measure.frequency_hz(time, tank, start, stop)
    keep = (time >= start) & (time <= stop)
    window = time[keep][-1] - time[keep][0]
    power, supply_power = (float(np.trapezoid(data[name][keep], time[keep])) / window
                           for name in ("source_power", "supply_power"))
    code = sum(2 ** bit for bit in range(4) if data[f"code1_{bit}"][-1] > supply / 2)
    figures = {
        "amp_v": measure.peak_differential_v(time, tank, start, stop),
        "f_ghz": frequency / 1e9,
        "done_ns": (done - enable) * 1e9,
        "power_mw": power * 1e3,
        "supply_power_mw": supply_power * 1e3,
        "tailcode": code,
        "shortfall": int(data["shortfall"][-1] > supply / 2),
    }
    if purity:
        figures["purity_db"] = purity_db(time, tank, start, stop, frequency,
                                         np.median(data["band"]) > supply / 2)
    return figures


def function(folder, window_s=FUNCTION_WINDOW_S, purity=False):
    data = measure.read_wrdata(folder / "function.txt", FUNCTION_VECTORS, single_scale=True)
    figures = calibrated(data, window_s, purity)
    nodes = measure.read_wrdata(folder / "function_nodes.txt", stress.SAVED_NETS, single_scale=True)
    devices = stress.device_terminals(ROOT / "spice" / "jewel_tank.spice", ROOT / "build" / "netlist")
    figures["stress_v"], _ = stress.largest_v(nodes, devices)
    return figures


def phase_deg(time, reference, v):
    """Phase of v against reference, from their rising zero crossings, in -180 to 180."""
    first = measure.rising_crossings(time, reference)
    second = measure.rising_crossings(time, v)
    if len(first) < 3 or len(second) < 3:
        raise measure.WaveformError("too few zero crossings for a phase")
    period = (first[-1] - first[0]) / (len(first) - 1)
    # circular mean, because antiphase crossings fall either side of half a period
    angle = -2 * np.pi * (second - first[0]) / period
    return float(np.degrees(np.angle(np.mean(np.exp(1j * angle)))))


def overlap_mhz(ranges, span):
    """Least overlap between the covered range so far and the next tuning range."""
    ranges = sorted(ranges)
    reach = ranges[0][1]
    least = math.inf
    for low, high in ranges[1:]:
        if span[0] <= low <= span[1] or span[0] <= reach <= span[1]:
            if low <= span[1] and reach >= span[0]:
                least = min(least, reach - low)
        reach = max(reach, high)
    if math.isinf(least):
        raise measure.WaveformError("no neighbouring tuning ranges meet within the span")
    return least * 1e3


def coverage(folder):
    frequencies = {}
    ratios = {band: [] for band in COVERAGE_BANDS}
    phases = {band: [] for band in COVERAGE_BANDS}
    for band, code, tune in itertools.product(COVERAGE_BANDS, COVERAGE_CODES, COVERAGE_TUNES):
        data = measure.read_wrdata(folder / f"coverage_{band}_{code}_{tune}.txt",
                                   ("v1", "v2"), single_scale=True)
        time = data["time"]
        stop = time[-1]
        start = stop - SETTLED_WINDOW_S
        frequencies[band, code, tune] = measure.frequency_hz(time, data["v1"], start, stop) / 1e9
        if code in RATIO_CODES:
            keep = time >= start
            first = measure.peak_differential_v(time, data["v1"], start, stop)
            second = measure.peak_differential_v(time, data["v2"], start, stop)
            ratios[band].append(second / first)
            phases[band].append(phase_deg(time[keep], data["v1"][keep], data["v2"][keep]))

    ranges = []
    for band, code in itertools.product(COVERAGE_BANDS, COVERAGE_CODES):
        ends = [frequencies[band, code, tune] for tune in COVERAGE_TUNES]
        ranges.append((min(ends), max(ends)))
    figures = {
        "f_min_ghz": min(frequencies.values()),
        "f_max_ghz": max(frequencies.values()),
        "overlap_mhz": overlap_mhz(ranges, COVERAGE_SPAN_GHZ),
    }
    for band, name in zip(COVERAGE_BANDS, ("low", "high")):
        figures[f"ratio_{name}_min"] = measure.worst(ratios[band], "min")
        figures[f"ratio_{name}_max"] = measure.worst(ratios[band], "max")
        target = 0.0 if band == 0 else 180.0
        errors = [abs((phase - target + 180.0) % 360.0 - 180.0) for phase in phases[band]]
        figures[f"phase_{name}_error_deg"] = measure.worst(errors, "max")
    lows = [frequencies[0, code, tune] for code in COVERAGE_CODES for tune in COVERAGE_TUNES]
    highs = [frequencies[1, code, tune] for code in COVERAGE_CODES for tune in COVERAGE_TUNES]
    figures["low_band_top_ghz"] = max(lows)
    figures["high_band_bottom_ghz"] = min(highs)
    return figures


def startup(folder):
    data = measure.read_wrdata(folder / "startup.txt", ("v1",), single_scale=True)
    time = data["time"]
    keep = time >= time[-1] - 5e-9
    if np.count_nonzero(keep) < 4:
        raise measure.WaveformError("startup.txt holds too few points in its last 5 ns")
    swing = data["v1"][keep]
    return {"amp_v": 0.5 * float(np.max(swing) - np.min(swing))}


def pushing(folder):
    frequencies = [settled_frequency_hz(folder / f"pushing_{side}.txt") for side in ("low", "high")]
    slope = (frequencies[1] - frequencies[0]) / PUSHING_STEP_V / 1e6
    return {"mhz_per_v": abs(slope), "signed_mhz_per_v": slope,
            "f_ghz": 0.5 * (frequencies[0] + frequencies[1]) / 1e9}


BENCHES = {"function": function, "coverage": coverage, "startup": startup, "pushing": pushing}


def main(arguments):
    if not arguments or arguments[0] not in BENCHES:
        print(f"usage: python3 -m jewel_tank.post {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(arguments[1] if len(arguments) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[arguments[0]](folder)
    except (OSError, measure.WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
