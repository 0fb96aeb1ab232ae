"""Table of the ngspice CPU time of each bench in the last sign-off runs.

Every deck ends by printing `cpu_s = X`, the CPU time of its own ngspice
process (scripts/ngspice_cpu.sh), into its log. A run folder is one run of a
bench at one corner, condition and sample; its CPU is the sum of those lines
over every log in it, the decks of a command bench included. The table goes
to standard output as Markdown.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

CPU_LINE = re.compile(r"^cpu_s = ([0-9.]+)\s*$", re.M)
NGSPICE_LOG = re.compile(r"^(Circuit: |Doing analysis at TEMP|Note: Simulation executed)", re.M)


def run_cpu_s(folder):
    """CPU seconds of one run folder, or None where no log of it comes from ngspice."""
    total, ngspice = 0.0, False
    for log in sorted(folder.glob("*.log")):
        text = log.read_text(errors="replace")
        if not NGSPICE_LOG.search(text):
            continue
        ngspice = True
        times = CPU_LINE.findall(text)
        if not times:
            raise ValueError(f"{log}: an ngspice log without its CPU time")
        total += sum(float(value) for value in times)
    return total if ngspice else None


def bench_runs(signoff_folder):
    """Run folders by configuration and bench: spec/BENCH/RUN under each configuration's folder."""
    runs = defaultdict(list)
    for run in sorted(signoff_folder.glob("*/spec/*/*")):
        if run.is_dir():
            configuration, bench = run.parts[-4], run.parts[-2]
            runs[configuration, bench].append(run)
    return runs


def table(signoff_folder):
    runs = bench_runs(signoff_folder)
    if not runs:
        raise ValueError(f"{signoff_folder}: no run folder under */spec/*/*")
    lines = ["| configuration | bench | runs | CPU s | CPU s a run, mean | largest |",
             "|---|---|---|---|---|---|"]
    grand = 0.0
    for (configuration, bench), folders in sorted(runs.items()):
        times = [run_cpu_s(folder) for folder in folders]
        if all(time is None for time in times):
            lines.append(f"| {configuration} | {bench} | {len(folders)} | no ngspice run | | |")
            continue
        if any(time is None for time in times):
            raise ValueError(f"{configuration} {bench}: some runs have no ngspice log")
        total = sum(times)
        grand += total
        lines.append(f"| {configuration} | {bench} | {len(folders)} | {total:.0f} "
                     f"| {total / len(folders):.0f} | {max(times):.0f} |")
    lines.append(f"| all | | {sum(len(folders) for folders in runs.values())} | {grand:.0f} | | |")
    return "\n".join(lines)


def main(arguments):
    folder = Path(arguments[0] if arguments else "build/signoff")
    try:
        print(table(folder))
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
