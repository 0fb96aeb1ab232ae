"""Plots of the datasheet from the named runs that `make datasheet` makes.

usage: python3 scripts/datasheet_plots.py RUNS_FOLDER OUTPUT_FOLDER
"""

import itertools
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from jewel_tank import measure, post  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold")
STYLE = {"tt": "-", "ss_hot": "--", "ff_cold": ":"}
SIZE = (6.0, 3.6)
DPI = 110


def only(folder, pattern):
    """The one file that a named run wrote under folder."""
    found = sorted(Path(folder).glob(pattern))
    if len(found) != 1:
        raise SystemExit(f"error: {len(found)} files match {pattern} under {folder}, 1 expected")
    return found[0]


def finish(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def frequency_against_code(runs, output):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        folder = only(runs / f"coverage_{corner}", f"spec/coverage/{corner}*")
        for band, tune in itertools.product(post.COVERAGE_BANDS, post.COVERAGE_TUNES):
            codes = list(post.COVERAGE_CODES)
            frequencies = []
            for code in codes:
                data = measure.read_wrdata(folder / f"coverage_{band}_{code}_{tune}.txt",
                                           ("v1", "v2"), single_scale=True)
                stop = data["time"][-1]
                frequencies.append(measure.frequency_hz(
                    data["time"], data["v1"], stop - post.SETTLED_WINDOW_S, stop) / 1e9)
            label = f"{corner}" if band == 0 and tune == "0.3" else None
            axis.plot(codes, frequencies, STYLE[corner], color="C0" if band == 0 else "C3",
                      marker="o" if tune == "1.5" else ".", markersize=3, label=label)
    axis.axhspan(4.0, 5.0, color="0.9", zorder=0)
    axis.set_xlabel("capacitor code")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title("frequency against code, low band (blue) and high band (red), vtune 0.3 and 1.5 V",
                   fontsize=8)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    finish(figure, output / "generated_frequency_code.png")


def calibration_trace(runs, output):
    folder = only(runs / "function_tt", "spec/function/tt_band_0.0_stop_ns_388.25")
    data = measure.read_wrdata(folder / "function.txt", post.FUNCTION_VECTORS, single_scale=True)
    time = data["time"] * 1e9
    supply = float(np.median(data["vdd"]))
    code = sum((data[f"code1_{bit}"] > supply / 2).astype(int) * 2 ** bit for bit in range(4))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.0, 4.4), sharex=True)
    upper.plot(time, data["p1"] - data["n1"], linewidth=0.3, color="C0")
    upper.set_ylabel("v(p1) - v(n1) (V)")
    upper.grid(alpha=0.3)
    lower.step(time, code, where="post", color="C1", label="tail code")
    lower.plot(time, 15 * (data["done"] > supply / 2), color="C2", label="done (high = 15)")
    lower.set_xlabel("time (ns)")
    lower.set_ylabel("code")
    lower.legend(fontsize=7, loc="center right")
    lower.grid(alpha=0.3)
    upper.set_title("calibration from power-up at tt, band 0, capcode 8, vtune 0.9 V", fontsize=8)
    finish(figure, output / "generated_calibration.png")
    return data


def spectrum_after_calibration(data, output):
    time = data["time"]
    tank = data["p1"] - data["n1"]
    stop = time[-1]
    frequency, power = measure.spectrum(time, tank, stop - post.SPECTRUM_WINDOW_S, stop)
    power = 10 * np.log10(np.maximum(power / power.max(), 1e-30))
    figure, axis = plt.subplots(figsize=SIZE)
    keep = frequency <= 12e9
    axis.plot(frequency[keep] / 1e9, power[keep], linewidth=0.6)
    carrier = frequency[np.argmax(power)]
    axis.axvline(carrier * post.MODE_RATIO / 1e9, color="C3", linestyle=":", label="other mode")
    axis.set_ylim(-160, 5)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("relative power (dB)")
    axis.set_title("spectrum of the last 100 ns after calibration, tt, band 0 (Blackman-Harris)",
                   fontsize=8)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    finish(figure, output / "generated_spectrum.png")


def model_plots(runs, output):
    curves = json.loads(only(runs / "model_tt", "spec/model/tt*/model_curves.json").read_text())

    figure, axis = plt.subplots(figsize=SIZE)
    for key, values in sorted(curves["amplitude_against_code"].items()):
        band, ghz = key.split("_")
        axis.plot(range(len(values)), values, marker=".", label=f"band {band[-1]}, {ghz} GHz")
    target = curves.get("target_v")
    if target is not None:
        axis.axhline(target, color="0.5", linestyle=":", label="trip amplitude")
    axis.set_xlabel("tail code")
    axis.set_ylabel("peak differential amplitude (V)")
    axis.set_title("amplitude against tail code at tt (model)", fontsize=8)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    finish(figure, output / "generated_amplitude_code.png")

    noise = curves["phase_noise"]
    figure, axis = plt.subplots(figsize=SIZE)
    axis.semilogx(noise["offset_hz"], noise["dbc_per_hz"], label="total")
    for name, values in noise.get("terms", {}).items():
        axis.semilogx(noise["offset_hz"], values, linestyle="--", linewidth=0.8, label=name)
    axis.plot([1e6], [-103], "v", color="C3", label="limit at 1 MHz, -103 dBc/Hz")
    axis.set_xlabel("offset from 5.0 GHz (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.set_title("phase noise against offset at tt (Leeson estimate from the model)", fontsize=8)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3, which="both")
    finish(figure, output / "generated_phase_noise.png")


def main(arguments):
    if len(arguments) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    runs, output = Path(arguments[0]), Path(arguments[1])
    frequency_against_code(runs, output)
    data = calibration_trace(runs, output)
    spectrum_after_calibration(data, output)
    model_plots(runs, output)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
