import numpy as np
import pytest

from jewel_tank import post
from jewel_tank.measure import WaveformError


def sine(time, amplitude, frequency, phase_deg=0.0):
    return amplitude * np.sin(2 * np.pi * frequency * time + np.radians(phase_deg))


# overlap of tuning ranges

def test_overlap_of_touching_ranges():
    ranges = [(3.9, 4.3), (4.25, 4.6), (4.55, 5.1)]
    assert post.overlap_mhz(ranges, (4.0, 5.0)) == pytest.approx(50.0)


def test_overlap_counts_a_gap_negative():
    ranges = [(3.9, 4.3), (4.32, 4.6), (4.55, 5.1)]
    assert post.overlap_mhz(ranges, (4.0, 5.0)) == pytest.approx(-20.0)


def test_overlap_is_the_least_in_either_order():
    ranges = [(3.9, 4.3), (4.2, 4.6), (4.59, 5.1)]
    assert post.overlap_mhz(ranges, (4.0, 5.0)) == pytest.approx(10.0)
    assert post.overlap_mhz(list(reversed(ranges)), (4.0, 5.0)) == pytest.approx(10.0)


def test_overlap_ignores_ranges_outside_the_span():
    ranges = [(3.5, 3.6), (3.7, 4.6), (4.5, 5.2), (5.4, 5.5)]
    assert post.overlap_mhz(ranges, (4.0, 5.0)) == pytest.approx(100.0)


def test_overlap_of_one_range_fails():
    with pytest.raises(WaveformError):
        post.overlap_mhz([(3.8, 5.2)], (4.0, 5.0))


# phase between windings

def test_phase_of_antiphase_winding():
    time = np.linspace(0, 4e-9, 4001)
    reference = sine(time, 0.3, 4.8e9)
    assert abs(post.phase_deg(time, reference, -reference)) == pytest.approx(180.0, abs=0.5)


def test_phase_sign_of_a_lagging_winding():
    time = np.linspace(0, 4e-9, 4001)
    reference = sine(time, 0.3, 4.2e9)
    assert post.phase_deg(time, reference, sine(time, 0.3, 4.2e9, -30.0)) == pytest.approx(-30.0, abs=0.5)
    assert post.phase_deg(time, reference, sine(time, 0.3, 4.2e9, 30.0)) == pytest.approx(30.0, abs=0.5)


# edges, purity and device voltage

def test_rising_edge_is_interpolated():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    assert post.rising_edge_s(time, np.array([0.0, 0.0, 1.8, 1.8]), 0.9) == pytest.approx(1.5e-9)


def test_missing_edge_fails():
    time = np.array([0.0, 1e-9, 2e-9])
    with pytest.raises(WaveformError, match="rising edge"):
        post.rising_edge_s(time, np.zeros(3), 0.9)


def test_purity_looks_for_the_other_mode_on_the_band_side():
    time = np.linspace(0, 100e-9, 40001)
    carrier = 4.5e9
    above = sine(time, 0.3, carrier) + sine(time, 0.003, carrier * post.MODE_RATIO)
    below = sine(time, 0.3, carrier) + sine(time, 0.03, carrier / post.MODE_RATIO)
    assert post.purity_db(time, above, 0, 100e-9, carrier, high_band=False) == pytest.approx(40.0, abs=0.5)
    assert post.purity_db(time, below, 0, 100e-9, carrier, high_band=True) == pytest.approx(20.0, abs=0.5)
    assert post.purity_db(time, above, 0, 100e-9, carrier, high_band=True) > 60.0


# start-up amplitude

def test_startup_amplitude_of_a_dead_oscillator(tmp_path):
    time = np.linspace(0, 102e-9, 5001)
    np.savetxt(tmp_path / "startup.txt", np.column_stack([time, 1e-4 * np.exp(-time / 20e-9)]))
    assert post.startup(tmp_path)["amp_v"] < 1e-5


def test_startup_amplitude_of_a_running_oscillator(tmp_path):
    time = np.linspace(0, 102e-9, 200001)
    np.savetxt(tmp_path / "startup.txt", np.column_stack([time, sine(time, 0.45, 4.1e9)]))
    assert post.startup(tmp_path)["amp_v"] == pytest.approx(0.45, rel=0.01)


def test_missing_waveform_fails(tmp_path, capsys):
    assert post.main(["startup", str(tmp_path)]) == 1
    assert "no such wrdata file" in capsys.readouterr().err


def test_unknown_bench_fails(capsys):
    assert post.main(["nobench"]) == 2


# calibrated figures

def calibrated_run(supply_w=10e-3, pins_w=0.4e-3, code=5):
    time = np.arange(0, 350e-9, 4e-12)
    supply = 1.8
    data = {"time": time, "vdd": np.full_like(time, supply), "band": np.full_like(time, supply)}
    data["en"] = np.where(time > 4e-9, supply, 0.0)
    data["done"] = np.where(time > 238e-9, supply, 0.0)
    data["shortfall"] = np.zeros_like(time)
    for bit in range(4):
        data[f"code1_{bit}"] = np.full_like(time, supply if code >> bit & 1 else 0.0)
    data["p1"] = supply + sine(time, 0.3, 4.8e9)
    data["n1"] = supply - sine(time, 0.3, 4.8e9)
    # power steps up after done, so only the window's share counts
    step = np.where(time > 238e-9, 1.0, 0.5)
    data["supply_power"] = supply_w * step
    data["source_power"] = (supply_w + pins_w) * step
    return data


def test_power_counts_every_source_in_the_window():
    figures = post.calibrated(calibrated_run(supply_w=10e-3, pins_w=0.4e-3), 100e-9, purity=True)
    assert figures["power_mw"] == pytest.approx(10.4, rel=1e-3)
    assert figures["supply_power_mw"] == pytest.approx(10.0, rel=1e-3)


def test_calibrated_amplitude_code_and_done():
    figures = post.calibrated(calibrated_run(code=5), 40e-9)
    assert figures["amp_v"] == pytest.approx(0.6, rel=1e-3)
    assert figures["f_ghz"] == pytest.approx(4.8, rel=1e-4)
    assert figures["tailcode"] == 5
    assert figures["done_ns"] == pytest.approx(234.0, abs=0.01)
    assert "purity_db" not in figures


def test_purity_needs_the_long_window():
    assert post.calibrated(calibrated_run(), 100e-9, purity=True)["purity_db"] > 60
    with pytest.raises(WaveformError, match="not resolved"):
        post.calibrated(calibrated_run(), 40e-9, purity=True)


def test_done_too_late_for_the_window_fails():
    data = calibrated_run()
    data["done"] = np.where(data["time"] > 260e-9, 1.8, 0.0)
    with pytest.raises(WaveformError):
        post.calibrated(data, 100e-9)
    assert post.calibrated(data, 40e-9)["tailcode"] == 5
