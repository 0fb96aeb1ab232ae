"""The benches' dac_lines.spice against the decode vectors of the logic's own testbench."""

import importlib.util
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
INCLUDE = ROOT / "benches" / "lib" / "dac_lines.spice"
VDD = 1.8
ON_NS = 10

LINES = ("base1", "base2", "extra1", "code1", "code2", "bypass", "bypass_n")
COLUMNS = ("band", "c2", "c3", "osc_on", "tailcode") + LINES

# osc_on still low, inside the hold, and long after it
SAMPLE_NS = {"off": 5, "hold": ON_NS + 100, "settled": ON_NS + 700}

specification = importlib.util.spec_from_file_location("fsm_bench", ROOT / "benches" / "fsm.py")
fsm = importlib.util.module_from_spec(specification)
specification.loader.exec_module(fsm)


def read_vectors(path):
    """Rows of the testbench's vector file as dicts of ints, after checking its header."""
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0].lstrip("#").split() != list(COLUMNS):
        raise ValueError(f"{path}: header is not '# {' '.join(COLUMNS)}'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise ValueError(f"{path}:{number}: {len(fields)} columns, expected {len(COLUMNS)}")
        rows.append(dict(zip(COLUMNS, (int(field) for field in fields))))
    if not rows:
        raise ValueError(f"{path}: no vectors")
    return rows


def state_of(row):
    if not row["osc_on"]:
        return "off"
    return "hold" if row["bypass"] else "settled"


DECK = """\
dac lines at band {band}, c2 {c2}, c3 {c3}, tail code {tailcode}
.param vdd={vdd}
.include {include}
vosc_on osc_on_drive 0 pwl(0 0 {on_ns}n 0 {on_end}n {vdd})
vband band 0 {band_v}
vc2 c2 0 {c2_v}
vc3 c3 0 {c3_v}
vt0 t0_drive 0 {t0}
vt1 t1_drive 0 {t1}
vt2 t2_drive 0 {t2}
vt3 t3_drive 0 {t3}
.control
tran 1n {stop_ns}n
set wr_singlescale
wrdata lines.txt {vectors}
.endc
.end
"""

NETS = ("base1", "base2", "extra1", "code1_0", "code1_1", "code1_2", "code1_3",
        "code2_0", "code2_1", "code2_2", "code2_3", "bypass", "bypass_n")


def include_lines(folder, band, c2, c3, tailcode):
    """Logic levels of the include's lines at each sample time, for one setting of its inputs."""
    bits = [VDD * (tailcode >> bit & 1) for bit in range(4)]
    deck = DECK.format(band=band, c2=c2, c3=c3, tailcode=tailcode, vdd=VDD, include=INCLUDE,
                       on_ns=ON_NS, on_end=ON_NS + 0.1, band_v=VDD * band, c2_v=VDD * c2,
                       c3_v=VDD * c3, t0=bits[0], t1=bits[1], t2=bits[2], t3=bits[3],
                       stop_ns=max(SAMPLE_NS.values()) + 10,
                       vectors=" ".join(f"v({net})" for net in NETS))
    run = folder / f"lines_{band}{c2}{c3}_{tailcode}"
    run.mkdir()
    (run / "lines.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "lines.sp"], cwd=run, capture_output=True, text=True,
                            timeout=120)
    if result.returncode != 0 or not (run / "lines.txt").is_file():
        raise RuntimeError(f"ngspice failed on {run}:\n{result.stdout}{result.stderr}")
    data = np.loadtxt(run / "lines.txt")
    if data.ndim != 2 or data.shape[1] != len(NETS) + 1:
        raise RuntimeError(f"{run / 'lines.txt'} has not {len(NETS) + 1} columns")
    found = {}
    for state, sample_ns in SAMPLE_NS.items():
        index = int(np.argmin(abs(data[:, 0] - sample_ns * 1e-9)))
        levels = {net: int(value > VDD / 2) for net, value in zip(NETS, data[index, 1:])}
        found[state] = {
            "base1": levels["base1"], "base2": levels["base2"], "extra1": levels["extra1"],
            "code1": sum(levels[f"code1_{bit}"] << bit for bit in range(4)),
            "code2": sum(levels[f"code2_{bit}"] << bit for bit in range(4)),
            "bypass": levels["bypass"], "bypass_n": levels["bypass_n"]}
    return found


@pytest.fixture(scope="module")
def vectors(tmp_path_factory):
    folder = tmp_path_factory.mktemp("fsm")
    path = folder / "vectors.txt"
    tables = [ROOT / fsm.MODEL_TABLES, ROOT / fsm.CASE_TABLES]
    plusargs = [f"+tables{index}={table}" for index, table in enumerate(tables, start=1)]
    fsm.simulate(ROOT, folder, "calibration_fsm_tb", "verif/calibration_fsm_tb.sv",
                 plusargs + [f"+vectors={path}"])
    return read_vectors(path)


def test_vectors_reach_every_state_in_both_bands(vectors):
    seen = {(row["band"], state_of(row)) for row in vectors}
    assert seen >= {(band, state) for band in (0, 1) for state in SAMPLE_NS}


def test_include_decodes_as_the_logic(vectors, tmp_path):
    settings = {(row["band"], row["c2"], row["c3"], row["tailcode"]) for row in vectors}
    found = {setting: include_lines(tmp_path, *setting) for setting in sorted(settings)}
    misses = []
    for row in vectors:
        expected = {line: row[line] for line in LINES}
        got = found[row["band"], row["c2"], row["c3"], row["tailcode"]][state_of(row)]
        if got != expected:
            misses.append(f"{row}: include gives {got}")
    assert not misses, f"{len(misses)} vectors differ, first: {misses[0]}"


# the vector file itself

def test_vector_file_is_read(tmp_path):
    path = tmp_path / "vectors.txt"
    path.write_text("# " + " ".join(COLUMNS) + "\n1 0 1 1 5 1 1 0 5 5 1 0\n")
    assert read_vectors(path) == [dict(zip(COLUMNS, (1, 0, 1, 1, 5, 1, 1, 0, 5, 5, 1, 0)))]


@pytest.mark.parametrize("text", [
    "",
    "# band c2 c3\n1 0 1\n",
    "# " + " ".join(COLUMNS) + "\n",
    "# " + " ".join(COLUMNS) + "\n1 0 1 1 5 1 1 0 5 5 1\n",
    "# " + " ".join(COLUMNS) + "\n1 0 1 1 5 1 1 0 5 x 1 0\n",
])
def test_garbled_vector_file_fails(tmp_path, text):
    path = tmp_path / "vectors.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_vectors(path)


def test_states_are_told_apart():
    row = dict(zip(COLUMNS, (0,) * len(COLUMNS)))
    assert state_of(row) == "off"
    assert state_of({**row, "osc_on": 1, "bypass": 1}) == "hold"
    assert state_of({**row, "osc_on": 1, "bypass": 0}) == "settled"
