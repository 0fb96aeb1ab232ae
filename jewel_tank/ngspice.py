"""Batch ngspice runs for the command benches."""

import subprocess


def _start(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    return subprocess.Popen(["ngspice", "-b", "-o", f"{name}.log", deck.name],
                            cwd=folder, stdin=subprocess.DEVNULL,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)


def _finish(folder, name, process):
    returncode = process.wait()
    log = (folder / f"{name}.log").read_text(errors="replace")
    if returncode != 0 or "simulation(s) aborted" in log:
        raise RuntimeError(f"ngspice failed on {folder / name}.sp, see {name}.log")
    return log


def run_deck(folder, name, text):
    """Write NAME.sp in folder, run it in batch, and return its log; a failed or aborted run raises."""
    return _finish(folder, name, _start(folder, name, text))


def run_decks(folder, decks):
    """Run several decks side by side, each on one thread, and return their logs by name.

    Every deck is waited for before a failure is raised, so no ngspice is left running.
    """
    processes = {name: _start(folder, name, text) for name, text in decks.items()}
    logs, failures = {}, []
    for name, process in processes.items():
        try:
            logs[name] = _finish(folder, name, process)
        except RuntimeError as error:
            failures.append(str(error))
    if failures:
        raise RuntimeError("; ".join(failures))
    return logs
