import importlib.util
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE_TABLES = ROOT / "tests" / "cases" / "fsm" / "tables.txt"

specification = importlib.util.spec_from_file_location("fsm_bench", ROOT / "benches" / "fsm.py")
fsm = importlib.util.module_from_spec(specification)
specification.loader.exec_module(fsm)


# final line of a testbench

def test_count_on_the_last_line():
    text = "table least_03: target 475 mV\nFAIL least_03, first search\nfailures = 2\n"
    assert fsm.final_count(text, "failures") == 2


def test_trailing_blank_lines_are_skipped():
    assert fsm.final_count("unknown_outputs = 0\n\n  \n", "unknown_outputs") == 0


@pytest.mark.parametrize("text", [
    "",
    "failures = 0\nFAIL all_above, first search\n",
    "failures = \n",
    "failures = -1\n",
    "failures = 1.5\n",
    "unknown_outputs = 0\n",
    "prefix failures = 0\n",
])
def test_missing_or_malformed_last_line(text):
    assert fsm.final_count(text, "failures") is None


def test_only_failure_lines_are_passed_on():
    text = "table all_above: target 400 mV\nFAIL all_above, first search\nunknown output, en 1\nfailures = 1\n"
    assert fsm.reported_lines(text) == ["FAIL all_above, first search", "unknown output, en 1"]


# own amplitude tables

def table_rows(path):
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and not words[0].startswith("#"):
            rows.append((words[0], [int(word) for word in words[1:]]))
    return rows


def test_case_tables_have_a_name_target_and_sixteen_codes():
    rows = table_rows(CASE_TABLES)
    assert rows
    assert all(len(values) == 17 for _, values in rows)
    assert len({name for name, _ in rows}) == len(rows)


def test_case_tables_cover_every_answer():
    answers = set()
    for _, (target, *amplitudes) in table_rows(CASE_TABLES):
        above = [code for code, amplitude in enumerate(amplitudes) if amplitude > target]
        answers.add(above[0] if above else "shortfall")
    assert answers == set(range(16)) | {"shortfall"}


# decode vectors of the self-checking testbench

VECTOR_HEADER = "# band c2 c3 osc_on tailcode base1 base2 extra1 code1 code2 bypass bypass_n"


@pytest.fixture(scope="module")
def vector_lines(tmp_path_factory):
    folder = tmp_path_factory.mktemp("fsm_vectors")
    image = folder / "calibration_fsm_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "calibration_fsm_tb", "-o", str(image),
                    str(ROOT / fsm.DESIGN), str(ROOT / "verif" / "calibration_fsm_tb.sv")],
                   check=True)
    path = folder / "vectors.txt"
    run = subprocess.run(["vvp", "-n", str(image), f"+tables1={CASE_TABLES}", f"+vectors={path}"],
                         cwd=folder, capture_output=True, text=True, check=True)
    assert fsm.final_count(run.stdout, "failures") == 0
    return path.read_text().splitlines()


def test_vectors_begin_with_their_header(vector_lines):
    assert vector_lines[0] == VECTOR_HEADER


def test_vectors_follow_the_decode(vector_lines):
    settings = set()
    for line in vector_lines[1:]:
        band, c2, c3, osc_on, tailcode, base1, base2, extra1, code1, code2, bypass, bypass_n = (
            int(word) for word in line.split())
        assert base1 == osc_on
        assert base2 == osc_on & band
        assert extra1 == osc_on & (1 - band) & (c2 | c3)
        assert code1 == (tailcode if osc_on else 0)
        assert code2 == (tailcode if osc_on and band else 0)
        assert bypass_n == 1 - bypass
        assert bypass or osc_on
        settings.add((band, c2, c3, osc_on, bypass))
    assert settings == {(band, c2, c3, osc_on, bypass)
                        for band in (0, 1) for c2 in (0, 1) for c3 in (0, 1)
                        for osc_on, bypass in ((0, 1), (1, 1), (1, 0))}
