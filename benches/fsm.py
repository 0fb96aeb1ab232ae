"""fsm: the calibration logic's self-checking testbench and reset test, in Icarus."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

DESIGN = "rtl/calibration_fsm.sv"
MODEL_TABLES = "verif/amplitude_tables.txt"
CASE_TABLES = "tests/cases/fsm/tables.txt"
TIMEOUT_S = 300

# top, source, the count on its last line
TESTBENCHES = (
    ("calibration_fsm_tb", "verif/calibration_fsm_tb.sv", "failures"),
    ("calibration_fsm_reset_tb", "verif/calibration_fsm_reset_tb.sv", "unknown_outputs"),
)


class BenchError(Exception):
    pass


def final_count(text, name):
    """The count that a testbench prints on its last line, or None when that line is missing."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines:
        return None
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", lines[-1])
    return int(match.group(1)) if match else None


def reported_lines(text):
    """The testbench's lines about failed checks, which carry no figure."""
    return [line for line in text.splitlines() if line.startswith(("FAIL ", "unknown output"))]


def simulate(root, folder, top, source, plusargs):
    image = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image),
               str(root / DESIGN), str(root / source)]
    build = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{top}_compile.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise BenchError(f"{source} does not compile:\n{build.stderr}")

    try:
        run = subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=folder,
                             capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{top} ran past {TIMEOUT_S} s") from None
    (folder / f"{top}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"{top} stopped with exit code {run.returncode}:\n{run.stdout}{run.stderr}")
    return run.stdout


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--model-tables", default=MODEL_TABLES)
    parser.add_argument("--case-tables", default=CASE_TABLES)
    options = parser.parse_args()

    root = Path.cwd()
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()

    # signoff refuses a command bench's figures unless it reads its netlist,
    # although the logic simulates none of it
    Path(os.environ["SIGNOFF_NETLIST"]).read_text()

    tables = [root / options.model_tables, root / options.case_tables]
    for path in tables:
        if not path.is_file():
            raise BenchError(f"missing table file {path}")
    plusargs = [f"+tables{index}={path}" for index, path in enumerate(tables, start=1)]

    counts = {}
    for top, source, name in TESTBENCHES:
        output = simulate(root, folder, top, source, plusargs)
        count = final_count(output, name)
        if count is None:
            raise BenchError(f"{top} ended without its line '{name} = N'")
        for line in reported_lines(output):
            print(line)
        counts[name] = count

    for name, count in counts.items():
        print(f"{name} = {count}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"fsm: {error}", file=sys.stderr)
        sys.exit(1)
