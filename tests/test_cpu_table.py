import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "cpu"
SPEC = importlib.util.spec_from_file_location("cpu_table", ROOT / "scripts" / "cpu_table.py")
cpu_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cpu_table)


def test_run_sums_every_deck_and_analysis():
    assert cpu_table.run_cpu_s(CASES / "signoff/top/spec/sweep/tt_a") == pytest.approx(20.0)
    assert cpu_table.run_cpu_s(CASES / "signoff/top/spec/sweep/tt_b") == pytest.approx(42.0)


def test_run_without_ngspice_has_no_figure():
    assert cpu_table.run_cpu_s(CASES / "signoff/top/spec/logic/tt") is None


def test_table_counts_runs_and_picks_the_largest():
    rows = cpu_table.table(CASES / "signoff").splitlines()
    assert "| top | sweep | 2 | 62 | 31 | 42 |" in rows
    assert "| top | logic | 1 | no ngspice run | | |" in rows
    assert rows[-1].startswith("| all | | 3 | 62 |")


def test_ngspice_log_without_cpu_time_fails():
    with pytest.raises(ValueError, match="without its CPU time"):
        cpu_table.table(CASES / "untimed")


def test_missing_folder_fails(tmp_path):
    with pytest.raises(ValueError, match="no run folder"):
        cpu_table.table(tmp_path)
