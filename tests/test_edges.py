import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

specification = importlib.util.spec_from_file_location("edges_bench", ROOT / "benches" / "edges.py")
edges = importlib.util.module_from_spec(specification)
specification.loader.exec_module(edges)


def frequency_ghz(capacitance_f, band):
    mode = 1 + edges.COUPLING if band == 0 else 1 - edges.COUPLING
    return 1 / (2 * math.pi * math.sqrt(edges.INDUCTANCE_H * mode * capacitance_f / 2)) / 1e9


# tank capacitance and aim

@pytest.mark.parametrize("band", [0, 1])
def test_capacitance_rings_at_its_frequency(band):
    assert frequency_ghz(edges.tank_capacitance_f(4.5, band), band) == pytest.approx(4.5)


def test_range_ends_of_the_nominal_tank():
    assert frequency_ghz(1.03e-12, 0) == pytest.approx(3.74, abs=0.01)
    assert frequency_ghz(0.68e-12, 1) == pytest.approx(5.47, abs=0.01)


@pytest.mark.parametrize("capacitance_f", [0.70e-12, 0.8138e-12, 0.9021e-12, 1.0e-12])
def test_aim_meets_the_nominal_tank(capacitance_f):
    code, vtune = edges.aim(capacitance_f)
    assert 0 <= code <= 15
    assert edges.TUNE_RANGE[0] <= vtune <= edges.TUNE_RANGE[1]
    assert edges.nominal_capacitance_f(code, vtune) == pytest.approx(capacitance_f, abs=0.02e-15)


def test_aim_keeps_the_voltage_nearest_the_start():
    code, vtune = edges.aim(0.85e-12)
    for other in (code - 1, code + 1):
        needed = 0.85e-12 - edges.nominal_capacitance_f(other, edges.TUNE_START)
        assert abs(needed) >= abs(0.85e-12 - edges.nominal_capacitance_f(code, edges.TUNE_START))


def test_aim_holds_the_range_ends():
    assert edges.aim(1.2e-12) == (15, edges.TUNE_RANGE[0])
    assert edges.aim(0.5e-12) == (0, edges.TUNE_RANGE[1])


# search on a tank unlike the nominal one

class Tank:
    """Capacitance scaled from the nominal, with a carry error at code 8 and its own varactor."""

    def __init__(self, band, scale, least_f=0.7e-12, varactor_f=80e-15, middle_v=0.62):
        self.band = band
        self.scale = scale
        self.least_f = least_f
        self.varactor_f = varactor_f
        self.middle_v = middle_v
        self.runs = []

    def __call__(self, capcode, vtune, tailcode=8):
        self.runs.append((capcode, vtune))
        varactor = self.varactor_f / 2 * (1 - math.tanh((vtune - self.middle_v) / 0.3))
        carry = 6e-15 if capcode >= 8 else 0.0
        capacitance = self.scale * (self.least_f + capcode * 19e-15 + carry + varactor)
        return frequency_ghz(capacitance, self.band)


def bench(monkeypatch, tmp_path, target_ghz, scale, **tank):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_FGHZ", str(target_ghz))
    result = edges.Bench()
    result.frequency_ghz = Tank(result.band, scale, **tank)
    return result


@pytest.mark.parametrize("target_ghz", [4.0, 5.0])
@pytest.mark.parametrize("scale", [0.9, 1.0, 1.1])
def test_search_meets_the_tolerance(monkeypatch, tmp_path, target_ghz, scale):
    search = bench(monkeypatch, tmp_path, target_ghz, scale)
    code, vtune, frequency = search.search()
    assert abs(frequency - target_ghz) <= edges.TOLERANCE * target_ghz
    assert len(search.frequency_ghz.runs) <= edges.SEARCH_STEPS + 1
    assert search.frequency_ghz(code, vtune) == frequency


def test_search_out_of_range_ends_at_the_range_end(monkeypatch, tmp_path):
    search = bench(monkeypatch, tmp_path, 5.0, 1.4)
    code, vtune, frequency = search.search()
    assert (code, vtune) == (0, edges.TUNE_RANGE[1])
    assert frequency < 5.0 * (1 - edges.TOLERANCE)


def test_search_brackets_a_steep_varactor_and_interpolates(monkeypatch, tmp_path):
    search = bench(monkeypatch, tmp_path, 4.0, 0.9, least_f=0.62e-12, varactor_f=150e-15, middle_v=0.57)
    code, vtune, frequency = search.search()
    *aimed, last = search.frequency_ghz.runs
    below = [point for point in aimed if point[0] == code and search.frequency_ghz(*point) < 4.0]
    above = [point for point in aimed if point[0] == code and search.frequency_ghz(*point) > 4.0]
    assert below and above
    assert (code, vtune) == last
    assert min(point[1] for point in below + above) < vtune < max(point[1] for point in below + above)
    assert abs(frequency - 4.0) <= edges.TOLERANCE * 4.0
