from pathlib import Path

import numpy as np
import pytest

from jewel_tank.measure import (
    WaveformError,
    frequency_hz,
    mode_purity_db,
    peak_differential_v,
    read_wrdata,
    worst,
)

CASES = Path(__file__).parent / "cases"


def uneven_time(stop, least_step, most_step, seed=1):
    rng = np.random.default_rng(seed)
    count = int(2 * stop / (least_step + most_step)) + 100
    steps = rng.uniform(least_step, most_step, count)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop - least_step]
    return np.append(time, stop)


def tones(time, *lines):
    v = np.zeros_like(time)
    for amplitude, frequency, phase in lines:
        v += amplitude * np.sin(2 * np.pi * frequency * time + phase)
    return v


# frequency

def test_frequency_on_uneven_grid():
    time = uneven_time(20e-9, 4e-12, 12e-12)
    v = tones(time, (0.6, 4.321e9, 0.3))
    assert frequency_hz(time, v) == pytest.approx(4.321e9, rel=1e-3)


def test_frequency_window_selects_the_later_tone():
    time = uneven_time(40e-9, 4e-12, 12e-12)
    v = np.where(time < 20e-9, tones(time, (0.6, 4.0e9, 0.0)), tones(time, (0.6, 5.0e9, 0.0)))
    assert frequency_hz(time, v, 25e-9, 40e-9) == pytest.approx(5.0e9, rel=1e-3)
    assert frequency_hz(time, v, 0.0, 18e-9) == pytest.approx(4.0e9, rel=1e-3)


def test_frequency_counts_rising_edges_only():
    # a square wave with 25% duty has rising crossings one period apart
    time = uneven_time(20e-9, 2e-12, 6e-12)
    phase = (time * 4.5e9) % 1.0
    v = np.where(phase < 0.25, 0.4, -0.4)
    assert frequency_hz(time, v) == pytest.approx(4.5e9, rel=2e-3)


def test_frequency_needs_three_crossings():
    time = uneven_time(20e-9, 4e-12, 12e-12)
    v = tones(time, (0.6, 4.5e9, 0.0))
    with pytest.raises(WaveformError, match="crossings"):
        frequency_hz(time, v, 1e-9, 1.3e-9)


def test_frequency_window_outside_waveform():
    time = uneven_time(20e-9, 4e-12, 12e-12)
    v = tones(time, (0.6, 4.5e9, 0.0))
    with pytest.raises(WaveformError, match="outside"):
        frequency_hz(time, v, 10e-9, 30e-9)


# amplitude

def test_peak_differential_of_known_sine():
    time = uneven_time(20e-9, 4e-12, 14e-12)
    v = tones(time, (0.6, 4.5e9, 1.1)) + 0.05
    assert peak_differential_v(time, v, 2e-9, 20e-9) == pytest.approx(0.6, rel=1e-2)


def test_peak_differential_follows_window():
    time = uneven_time(40e-9, 4e-12, 12e-12)
    amplitude = np.where(time < 20e-9, 0.3, 0.75)
    v = amplitude * np.sin(2 * np.pi * 4.0e9 * time)
    assert peak_differential_v(time, v, 22e-9, 40e-9) == pytest.approx(0.75, rel=1e-2)
    assert peak_differential_v(time, v, 1e-9, 19e-9) == pytest.approx(0.3, rel=1e-2)


def test_peak_differential_needs_a_whole_cycle():
    time = uneven_time(20e-9, 4e-12, 12e-12)
    v = tones(time, (0.6, 4.5e9, 0.0))
    with pytest.raises(WaveformError, match="crossings"):
        peak_differential_v(time, v, 1e-9, 1.15e-9)


# mode purity

def test_purity_of_second_tone_35_db_down():
    time = uneven_time(100e-9, 3e-12, 9e-12)
    weak = 0.6 * 10 ** (-35 / 20)
    v = tones(time, (0.6, 4.0e9, 0.2), (weak, 4.76e9, 1.3))
    purity = mode_purity_db(time, v, 0.0, 100e-9, 4.0e9, 4.76e9)
    assert purity == pytest.approx(35.0, abs=1.0)


def test_purity_sign_with_tones_swapped():
    time = uneven_time(100e-9, 3e-12, 9e-12)
    weak = 0.6 * 10 ** (-35 / 20)
    v = tones(time, (weak, 4.0e9, 0.2), (0.6, 4.76e9, 1.3))
    purity = mode_purity_db(time, v, 0.0, 100e-9, 4.0e9, 4.76e9)
    assert purity == pytest.approx(-35.0, abs=1.0)


def test_purity_of_pure_tone_is_high():
    time = uneven_time(100e-9, 3e-12, 9e-12)
    v = tones(time, (0.6, 5.0e9, 0.7))
    assert mode_purity_db(time, v, 0.0, 100e-9, 5.0e9, 4.2e9) > 60.0


def test_purity_finds_carrier_off_its_nominal_frequency():
    time = uneven_time(100e-9, 3e-12, 9e-12)
    weak = 0.6 * 10 ** (-40 / 20)
    v = tones(time, (0.6, 4.13e9, 0.0), (weak, 4.9e9, 0.0))
    purity = mode_purity_db(time, v, 0.0, 100e-9, 4.0e9, 4.76e9)
    assert purity == pytest.approx(40.0, abs=1.0)


def test_purity_window_too_short_to_resolve():
    time = uneven_time(100e-9, 3e-12, 9e-12)
    v = tones(time, (0.6, 4.0e9, 0.0))
    with pytest.raises(WaveformError, match="not resolved"):
        mode_purity_db(time, v, 90e-9, 95e-9, 4.0e9, 4.76e9)


def test_purity_window_with_too_few_points():
    time = uneven_time(100e-9, 3e-12, 9e-12)
    v = tones(time, (0.6, 4.0e9, 0.0))
    with pytest.raises(WaveformError, match="fewer than"):
        mode_purity_db(time, v, 50e-9, 50.02e-9, 4.0e9, 4.76e9)


# worst

@pytest.mark.parametrize("values", [[0.62, 0.55, 0.71], [0.71, 0.55, 0.62], [0.55, 0.71]])
def test_worst_of_lower_limited_figure(values):
    assert worst(values, "min") == 0.55


@pytest.mark.parametrize("values", [[0.62, 0.55, 0.71], [0.71, 0.55, 0.62], [0.55, 0.71]])
def test_worst_of_upper_limited_figure(values):
    assert worst(values, "max") == 0.71


def test_worst_rejects_bad_input():
    with pytest.raises(WaveformError, match="no values"):
        worst([], "min")
    with pytest.raises(WaveformError, match="non-finite"):
        worst([0.6, float("nan")], "min")
    with pytest.raises(WaveformError, match="sense"):
        worst([0.6, 0.7], "lowest")


# wrdata files

def test_read_wrdata_from_ngspice():
    data = read_wrdata(CASES / "wrdata_sine.txt", ["outp", "outn"])
    assert set(data) == {"time", "outp", "outn"}
    differential = data["outp"] - data["outn"]
    assert frequency_hz(data["time"], differential) == pytest.approx(1.0e9, rel=1e-3)
    assert peak_differential_v(data["time"], differential, 0.0, 5e-9) == pytest.approx(0.6, rel=1e-2)
    assert np.mean(data["outp"]) == pytest.approx(0.9, abs=0.01)


def test_read_wrdata_single_scale(tmp_path):
    path = tmp_path / "single.txt"
    path.write_text(" 0.0 1.0 2.0\n 1e-9 1.5 2.5\n")
    data = read_wrdata(path, ["a", "b"], single_scale=True)
    assert data["time"].tolist() == [0.0, 1e-9]
    assert data["b"].tolist() == [2.0, 2.5]


def test_read_wrdata_garbled():
    with pytest.raises(WaveformError, match=r"wrdata_garbled.txt:3: non-numeric"):
        read_wrdata(CASES / "wrdata_garbled.txt", ["outp", "outn"])


def test_read_wrdata_ragged():
    with pytest.raises(WaveformError, match=r"wrdata_ragged.txt:9: 2 columns"):
        read_wrdata(CASES / "wrdata_ragged.txt", ["outp", "outn"])


def test_read_wrdata_empty():
    with pytest.raises(WaveformError, match="no data"):
        read_wrdata(CASES / "wrdata_empty.txt", ["outp", "outn"])


def test_read_wrdata_missing():
    with pytest.raises(FileNotFoundError, match="no such wrdata file"):
        read_wrdata(CASES / "wrdata_absent.txt", ["outp", "outn"])


def test_read_wrdata_wrong_vector_count():
    with pytest.raises(WaveformError, match="do not fit"):
        read_wrdata(CASES / "wrdata_sine.txt", ["outp", "outn", "tail"])
    with pytest.raises(WaveformError, match="do not fit"):
        read_wrdata(CASES / "wrdata_sine.txt", ["outp", "outn"], single_scale=True)
