"""Batch ngspice runs for the command benches."""

import subprocess


def run_deck(folder, name, text):
    """Write NAME.sp in folder, run it in batch, and return its log; a failed or aborted run raises."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", "-o", f"{name}.log", deck.name],
                            cwd=folder, stdin=subprocess.DEVNULL,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    log = (folder / f"{name}.log").read_text(errors="replace")
    if result.returncode != 0 or "simulation(s) aborted" in log:
        raise RuntimeError(f"ngspice failed on {deck}, see {name}.log")
    return log
