import importlib.util
import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from jewel_tank import model
from jewel_tank.model import ModelError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "model"

L = 3e-9
K = 0.17
C = 0.4e-12


def bench_module():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def shunt_tank(conductance=0.0, capacitance=C, coupling=K, resistance=0.0):
    def devices(omega, amplitude):
        omega = np.asarray(omega, dtype=float)
        admittance = np.zeros(omega.shape + (2, 2), dtype=complex)
        admittance[..., 0, 0] = conductance + 1j * omega * capacitance
        admittance[..., 1, 1] = conductance + 1j * omega * capacitance
        return admittance
    return model.Tank(devices, L, coupling, resistance)


def ideal_hz(sign):
    return 1 / (2 * math.pi * math.sqrt(L * C * (1 + sign * K)))


# resonator

def test_winding_resistance_gives_q_of_10_at_4p5_ghz():
    assert model.winding_resistance_ohm() == pytest.approx(8.4823, rel=1e-4)


def test_lossless_equal_windings_low_band_is_the_even_mode():
    modes = model.zero_phase_modes(shunt_tank(), 0.6, share=0.0)
    assert sorted(mode.frequency_hz for mode in modes) == pytest.approx([ideal_hz(+1), ideal_hz(-1)], rel=1e-6)
    mode = model.winning_mode(modes, band=0)
    assert mode.frequency_hz == pytest.approx(ideal_hz(+1), rel=1e-6)
    assert mode.ratio == pytest.approx(1.0, abs=1e-6)


def test_lossless_equal_windings_high_band_is_the_odd_mode():
    modes = model.zero_phase_modes(shunt_tank(), 0.6, share=1.0)
    mode = model.winning_mode(modes, band=1)
    assert mode.frequency_hz == pytest.approx(ideal_hz(-1), rel=1e-6)
    assert mode.ratio == pytest.approx(-1.0, abs=1e-6)


def test_odd_mode_with_shunt_loss_by_hand():
    # g1 = N11 - N12 = G + j(wC - 1/(wL(1-k))), so f is the ideal one, g1 = G,
    # A = (2/pi) I / G, Q = w0 C / G, and both windings dissipate A^2 G / 2
    conductance = 2e-3
    tail = 2e-3
    result = model.oscillate(shunt_tank(conductance), (tail, tail), band=1)
    assert result.frequency_hz == pytest.approx(ideal_hz(-1), rel=1e-6)
    assert result.amplitude_v == pytest.approx(2 / math.pi * tail / conductance, rel=1e-6)
    assert result.parallel_ohm == pytest.approx(250.0, rel=1e-6)
    assert result.q == pytest.approx(2 * math.pi * ideal_hz(-1) * C / conductance, rel=1e-4)
    assert result.power_w == pytest.approx(result.amplitude_v ** 2 * conductance, rel=1e-6)


def test_current_limited_swing():
    assert model.current_limited_amplitude_v(1e-3, 250.0) == pytest.approx(4 / math.pi * 0.25)


def test_series_loss_pulls_the_low_band_above_the_ideal_formula():
    result = model.oscillate(shunt_tank(resistance=model.winding_resistance_ohm()), (2e-3, 0.0), band=0)
    assert result.frequency_hz > ideal_hz(+1)
    assert result.frequency_hz < 1.03 * ideal_hz(+1)
    assert 0 < result.ratio.real < 1


def test_a_tank_without_loss_has_no_amplitude():
    with pytest.raises(ModelError):
        model.oscillate(shunt_tank(), (2e-3, 2e-3), band=1)


# calibration logic

def test_search_stops_at_the_least_code_above_target():
    amplitudes = [0.50 + 0.04 * code for code in range(16)]
    code, shortfall, trace = model.calibrated_code(amplitudes)
    assert (code, shortfall) == (4, False)
    assert trace == [("search", 8, True), ("search", 4, True), ("search", 2, False),
                     ("search", 3, False), ("confirm", 3, False)]


def test_search_keeps_code_0_when_it_is_above_target():
    code, shortfall, trace = model.calibrated_code([0.7 + 0.01 * code for code in range(16)])
    assert (code, shortfall) == (0, False)
    assert [step[1] for step in trace] == [8, 4, 2, 1, 0]


def test_search_raises_shortfall_at_code_15():
    code, shortfall, trace = model.calibrated_code([0.3 + 0.01 * code for code in range(16)])
    assert (code, shortfall) == (15, True)
    assert [step[1] for step in trace] == [8, 12, 14, 15, 15]


def test_search_from_the_middle():
    amplitudes = [0.40 + 0.02 * code for code in range(16)]
    code, _, trace = model.calibrated_code(amplitudes)
    assert code == 12
    assert [step[1] for step in trace] == [8, 12, 10, 11, 11]


def test_search_needs_16_amplitudes():
    with pytest.raises(ModelError):
        model.calibrated_code([0.6] * 15)


# phase noise

def test_leeson_by_hand():
    # Q 7, 0.57 mW, F 6 dB, 125 C, 1 MHz from 5.0 GHz
    figure = model.leeson_dbc(1e6, 5e9, 7, 10 ** 0.6, 0.57e-3, 125)
    assert figure == pytest.approx(-110.09, abs=0.01)


def test_frequency_noise_by_hand():
    # 19 Hz/sqrt(Hz) at 1 MHz
    assert model.frequency_noise_dbc(1e6, 19.0 ** 2) == pytest.approx(-97.44, abs=0.01)


def test_noise_factor_and_power_sum():
    kelvin = 27 + 273.15
    thermal = 4 * model.BOLTZMANN * kelvin * 1e-3
    assert model.noise_factor(thermal, 1e-3, 27) == pytest.approx(2.0)
    assert model.total_dbc(-110.0, -110.0) == pytest.approx(-106.99, abs=0.01)


# block results

def test_fundamental_of_a_known_sine():
    time = np.linspace(0, 4e-9, 8001)
    values = 0.3 * np.sin(2 * np.pi * 4.5e9 * time + 0.4)
    assert model.fundamental(time, values, 4.5e9) == pytest.approx(0.3 * np.exp(0.4j), abs=1e-5)


def test_fundamental_of_a_short_run_fails():
    time = np.linspace(0, 1e-9, 2001)
    with pytest.raises(ModelError):
        model.fundamental(time, np.sin(2 * np.pi * 4.5e9 * time), 4.5e9)


def test_core_table_takes_out_the_limited_currents():
    devices = np.array([[0.4e-3 + 2.5e-3j, -0.9e-3 + 0.1e-3j], [-0.9e-3 + 0.07e-3j, 1.0e-3 + 2.4e-3j]])
    tails = (2.0e-3, 2.0e-3)
    runs = []
    for amplitude, ratio in ((0.62, -0.9), (0.62, -1.1), (1.0, -1.0)):
        limited = 2 / math.pi * np.array(tails) / amplitude
        total = devices + np.array([[-limited[0], 0], [limited[1], 0]])
        currents = total @ np.array([1, ratio]) * amplitude
        runs.append((amplitude, ratio, currents[0], currents[1], *tails))
    table = model.core_table(runs, 4.9e9, band=1)
    assert np.allclose(table.admittance[0], devices, atol=1e-9)
    assert np.allclose(table.admittance[1], devices, atol=1e-9)


def test_core_table_needs_three_runs():
    with pytest.raises(ModelError):
        model.core_table([(0.62, 0.6, 1j, 1j, 1e-3, 0.0)] * 2, 4.1e9, band=0)


@pytest.mark.parametrize("case", ["garbled.txt", "ragged.txt", "empty.txt", "nonfinite.txt", "absent.txt"])
def test_bad_block_results_fail(case):
    with pytest.raises(ModelError):
        model.read_columns(CASES / case, 3)


@pytest.fixture
def bench(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    instance = bench_module().Bench()
    # the decks are not run here, only their results read
    instance.deck = lambda *arguments, **fields: ""
    return instance


def test_bench_refuses_a_garbled_bank_run(bench, tmp_path):
    shutil.copy(CASES / "garbled.txt", tmp_path / "bank.txt")
    with pytest.raises(ModelError):
        bench.bank()


def test_bench_refuses_a_short_dac_run(bench, tmp_path):
    shutil.copy(CASES / "dac_short.txt", tmp_path / "dac.txt")
    with pytest.raises(ModelError):
        bench.dac()


def test_bench_refuses_missing_varactor_runs(bench):
    with pytest.raises(ModelError):
        bench.varactor()


def test_bench_exits_non_zero_without_a_simulator_result(tmp_path):
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "none.spice"),
                   "SIGNOFF_NETLIST": str(tmp_path / "none.spice"), "SIGNOFF_VDD": "1.8",
                   "SIGNOFF_TEMP": "27", "SIGNOFF_CORNER": "tt", "PATH": "/nonexistent"}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "pn_1mhz_dbc" not in result.stdout


# amplitude tables for the logic's testbench

def curves(corner, low, high):
    return {"corner": corner, "target_v": 0.62,
            "amplitude_against_code": {"band0_4.0": low, "band1_5.0": high}}


def test_amplitude_tables_format(tmp_path):
    run = tmp_path / "model_curves.json"
    run.write_text(json.dumps(curves("tt", [0.5 + 0.05 * code for code in range(16)],
                                     [0.6 + 0.05 * code for code in range(16)])))
    output = tmp_path / "tables.txt"
    subprocess.run([sys.executable, str(ROOT / "scripts" / "amplitude_tables.py"), "-o", str(output), str(run)],
                   check=True)
    lines = output.read_text().splitlines()
    assert lines[0] == ("# generated by scripts/amplitude_tables.py (make amplitude-tables) from the model "
                        "bench runs named below; do not edit")
    assert lines[1].startswith("# tt: ")
    assert lines[2].split()[:4] == ["tt_band0_4p0", "620", "500", "550"]
    assert lines[3].split()[:3] == ["tt_band1_5p0", "620", "600"]
    assert all(len(line.split()) == 18 for line in lines[2:])


def test_amplitude_tables_refuse_a_short_table(tmp_path):
    run = tmp_path / "model_curves.json"
    run.write_text(json.dumps(curves("tt", [0.5] * 15, [0.6] * 16)))
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "amplitude_tables.py"),
                             "-o", str(tmp_path / "tables.txt"), str(run)], capture_output=True)
    assert result.returncode != 0
    assert not (tmp_path / "tables.txt").exists()
