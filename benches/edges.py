"""edges: calibrated figures at the ends of the range, 4.0 and 5.0 GHz.

A frequency search on the analog top with its detector, buffer and divider
load, at tail code 8, picks the capacitor code and tuning voltage; the
whole circuit then calibrates there from power-up with the logic in d_cosim.
Each search run is aimed from the tank capacitance that the closest run so
far implies, and regula falsi on the tuning voltage finishes the search
once runs at one code lie on both sides of the target.
"""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from jewel_tank import post  # noqa: E402
from jewel_tank.model import CODE_MAX, COUPLING, INDUCTANCE_H  # noqa: E402
from jewel_tank.ngspice import run_deck  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TUNE_RANGE = (0.3, 1.5)
TUNE_START = 0.6
TOLERANCE = 0.004
SEARCH_STEPS = 3

# nominal tank per side, node to ground, code 0 at the top of TUNE_RANGE
LEAST_F = 0.68e-12
BANK_STEP_F = 19e-15

# The varactor's capacitance falls as a tanh of vtune, about 70 fF over
# TUNE_RANGE and steepest near 0.6 V. Middle and width are fitted to vtune
# sweeps of the extracted core at tt, ss_hot and ff_cold.
VARACTOR_F = 85e-15
VARACTOR_MIDDLE_V = 0.57
VARACTOR_WIDTH_V = 0.35

# done at 282.6 ns, then the 100 ns that the spectrum reads
STOP_NS = 388.25

SEARCH_DECK = """\
edges search: band {band}, capacitor code {capcode}, tuning {vtune:.4f} V, tail code {tailcode}
.include {header}
.include {netlist}
.param vdd={vdd} band={band} capcode={capcode} vtune={vtune:.4f} kick_ns=1
.option num_threads=1 klu
.include {root}/spice/jewel_tank.spice
.include {root}/spice/transformer.spice
.include {root}/benches/lib/divider_load.spice
.include {root}/benches/lib/harness.spice
.include {root}/benches/lib/static_drive.spice
.include {root}/benches/lib/dac_lines.spice
* after static_drive, whose own default would win otherwise
.param tailcode={tailcode}
.control
save v(xdut.p1) v(xdut.n1)
tran 4p 10n 0 4p
set wr_singlescale
wrdata {name}.txt v(xdut.p1)-v(xdut.n1)
shell sh {root}/scripts/ngspice_cpu.sh
.endc
.end
"""


def tank_capacitance_f(frequency_ghz, band):
    """Capacitance per side that rings at frequency_ghz in the band's mode, 1/(2 pi sqrt(L (1 +- k) C/2))."""
    mode = 1 + COUPLING if band == 0 else 1 - COUPLING
    omega = 2 * math.pi * frequency_ghz * 1e9
    return 2 / (INDUCTANCE_H * mode * omega ** 2)


def varactor_f(vtune):
    return VARACTOR_F / 2 * (1 - math.tanh((vtune - VARACTOR_MIDDLE_V) / VARACTOR_WIDTH_V))


def nominal_capacitance_f(capcode, vtune):
    return LEAST_F + capcode * BANK_STEP_F + varactor_f(vtune) - varactor_f(TUNE_RANGE[1])


def aim(capacitance_f):
    """Code and tuning voltage that give capacitance_f on the nominal tank, the voltage nearest TUNE_START."""
    fixed = LEAST_F - varactor_f(TUNE_RANGE[1])
    code = round((capacitance_f - fixed - varactor_f(TUNE_START)) / BANK_STEP_F)
    code = min(max(code, 0), CODE_MAX)
    varactor = capacitance_f - fixed - code * BANK_STEP_F
    if varactor >= varactor_f(TUNE_RANGE[0]):
        vtune = TUNE_RANGE[0]
    elif varactor <= varactor_f(TUNE_RANGE[1]):
        vtune = TUNE_RANGE[1]
    else:
        vtune = VARACTOR_MIDDLE_V + VARACTOR_WIDTH_V * math.atanh(1 - 2 * varactor / VARACTOR_F)
    return code, round(vtune, 4)


def expand(path):
    """Lines of a deck with the project's includes read in and $ROOT filled, as the sign-off tool runs decks."""
    lines = []
    for line in path.read_text().replace("$ROOT", str(ROOT)).splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith(str(ROOT)):
            lines.extend(expand(Path(words[1])))
        else:
            lines.append(line)
    return lines


class Bench:
    def __init__(self):
        self.folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.target_ghz = float(os.environ["SIGNOFF_FGHZ"])
        self.band = 0 if self.target_ghz < 4.5 else 1
        self.runs = 0

    def ngspice(self, name, text):
        return run_deck(self.folder, name, text)

    def frequency_ghz(self, capcode, vtune, tailcode=8):
        self.runs += 1
        name = f"search_{self.runs}"
        self.ngspice(name, SEARCH_DECK.format(
            band=self.band, capcode=capcode, vtune=vtune, tailcode=tailcode, vdd=self.vdd,
            name=name, header=self.header, netlist=self.netlist, root=ROOT))
        return post.settled_frequency_hz(self.folder / f"{name}.txt") / 1e9

    def search(self):
        """Code and tuning voltage aimed from the closest run's capacitance, regula falsi once bracketed.

        The closest run's capacitance over the nominal tank's at its code
        and voltage scales the whole nominal tank for the next aim. A
        corner moves the bank steps with the rest of the capacitance, so a
        scale predicts a jump of several codes better than an offset.
        """
        target = self.target_ghz
        goal = tank_capacitance_f(target, self.band)
        tried = []

        def error(point):
            return abs(point[2] - target)

        code, vtune = aim(goal)
        for step in range(SEARCH_STEPS + 1):
            tried.append((code, vtune, self.frequency_ghz(code, vtune)))
            best = min(tried, key=error)
            if error(best) <= TOLERANCE * target or step == SEARCH_STEPS:
                break

            # runs on both sides at the closest run's code
            below = [point for point in tried if point[0] == best[0] and point[2] < target]
            above = [point for point in tried if point[0] == best[0] and point[2] > target]
            if below and above:
                _, v0, f0 = max(below, key=lambda point: point[2])
                _, v1, f1 = min(above, key=lambda point: point[2])
                code, vtune = best[0], round(v0 + (target - f0) * (v1 - v0) / (f1 - f0), 4)
            else:
                scale = tank_capacitance_f(best[2], self.band) / nominal_capacitance_f(*best[:2])
                code, vtune = aim(goal / scale)
            if any(point[:2] == (code, vtune) for point in tried):
                break
        return best

    def calibrate(self, capcode, vtune):
        lines = expand(ROOT / "benches" / "function.sp")[1:]
        if lines[-1].strip() != ".end":
            raise RuntimeError("benches/function.sp must end with .end")
        self.ngspice("function", "\n".join([
            "edges: whole circuit calibrated at the search point",
            f".include {self.header}",
            f".include {self.netlist}",
            *lines[:-1],
            f".param vdd={self.vdd} band={self.band} capcode={capcode} vtune={vtune:.4f} stop_ns={STOP_NS}",
            ".end", ""]))
        return post.function(self.folder, post.SPECTRUM_WINDOW_S, purity=True)


def main():
    bench = Bench()
    capcode, vtune, frequency = bench.search()
    search_runs = bench.runs
    figures = bench.calibrate(capcode, vtune)
    print(f"search_capcode = {capcode}")
    print(f"search_vtune_v = {vtune:.4f}")
    print(f"search_f_ghz = {frequency:.5f}")
    print(f"search_runs = {search_runs}")
    for name in ("amp_v", "purity_db", "done_ns", "f_ghz", "tailcode", "shortfall"):
        print(f"{name} = {figures[name]:.6g}")


if __name__ == "__main__":
    main()
