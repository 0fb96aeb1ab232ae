"""edges: calibrated figures at the ends of the range, 4.0 and 5.0 GHz.

A frequency search on the analog top with its detector, buffer and divider
load, at tail code 8, picks the capacitor code and tuning voltage; the
whole circuit then calibrates there from power-up with the logic in d_cosim.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from jewel_tank import post  # noqa: E402
from jewel_tank.ngspice import run_deck  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TUNE_RANGE = (0.3, 1.5)
TUNE_START = 0.6
TOLERANCE = 0.004
SEARCH_STEPS = 3

SEARCH_DECK = """\
edges search: band {band}, capacitor code {capcode}, tuning {vtune:.4f} V, tail code {tailcode}
.include {header}
.include {netlist}
.param vdd={vdd} band={band} capcode={capcode} vtune={vtune:.4f} kick_ns=1
.option num_threads=1
.include {root}/spice/jewel_tank.spice
.include {root}/spice/transformer.spice
.include {root}/benches/lib/divider_load.spice
.include {root}/benches/lib/harness.spice
.include {root}/benches/lib/static_drive.spice
* after static_drive, whose own default would win otherwise
.param tailcode={tailcode}
.control
save v(xdut.p1) v(xdut.n1) i(vsupply)
tran 3p 10n 0 3p
meas tran supply_a avg i(vsupply) from=7n to=10n
echo "supply_a = $&supply_a" > {name}_supply.txt
set wr_singlescale
wrdata {name}.txt v(xdut.p1)-v(xdut.n1)
.endc
.end
"""


def supply_current_a(path):
    """Mean supply current that a search run wrote, as ngspice signs it (negative into the circuit)."""
    words = path.read_text().split()
    if len(words) != 3 or words[:2] != ["supply_a", "="]:
        raise RuntimeError(f"{path}: no supply current")
    return float(words[2])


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
        self.supplies = {}

    def ngspice(self, name, text):
        return run_deck(self.folder, name, text)

    def frequency_ghz(self, capcode, vtune, tailcode=8):
        self.runs += 1
        name = f"search_{self.runs}"
        self.ngspice(name, SEARCH_DECK.format(
            band=self.band, capcode=capcode, vtune=vtune, tailcode=tailcode, vdd=self.vdd,
            name=name, header=self.header, netlist=self.netlist, root=ROOT))
        self.supplies[capcode, round(vtune, 4), tailcode] = supply_current_a(self.folder / f"{name}_supply.txt")
        return post.settled_frequency_hz(self.folder / f"{name}.txt") / 1e9

    def current_sensitivity_mhz_per_ma(self, capcode, vtune, frequency_ghz):
        """Frequency change for one tail code step at the search point, per mA of supply current."""
        stepped_ghz = self.frequency_ghz(capcode, vtune, tailcode=9)
        point = (capcode, round(vtune, 4))
        step_ma = (self.supplies[(*point, 9)] - self.supplies[(*point, 8)]) * -1e3
        if step_ma <= 0:
            raise RuntimeError(f"tail code 9 draws no more than code 8 ({step_ma:.4f} mA)")
        return (stepped_ghz - frequency_ghz) * 1e3 / step_ma

    def search(self):
        """Capacitor code by bisection at a fixed tuning voltage, then the voltage by regula falsi."""
        target = self.target_ghz
        tried = []

        def close_enough():
            return abs(tried[-1][2] - target) <= TOLERANCE * target

        def trial(code, vtune):
            tried.append((code, vtune, self.frequency_ghz(code, vtune)))
            return tried[-1][2]

        low, high = 0, 15
        while low < high:
            code = (low + high) // 2
            frequency = trial(code, TUNE_START)
            if close_enough():
                return tried[-1]
            if frequency > target:
                low = code + 1
            else:
                high = code
        code = low
        below = [point for point in tried if point[0] == code]
        if not below:
            trial(code, TUNE_START)
            if close_enough():
                return tried[-1]
            below = [tried[-1]]

        # frequency rises with the tuning voltage
        if below[0][2] < target:
            bracket = [(TUNE_START, below[0][2]), (TUNE_RANGE[1], trial(code, TUNE_RANGE[1]))]
        else:
            bracket = [(TUNE_RANGE[0], trial(code, TUNE_RANGE[0])), (TUNE_START, below[0][2])]
        if (bracket[0][1] - target) * (bracket[1][1] - target) <= 0:
            for _ in range(SEARCH_STEPS):
                if close_enough():
                    break
                (v0, f0), (v1, f1) = bracket
                vtune = v0 + (target - f0) * (v1 - v0) / (f1 - f0)
                frequency = trial(code, vtune)
                if frequency < target:
                    bracket[0] = (vtune, frequency)
                else:
                    bracket[1] = (vtune, frequency)
        return min(tried, key=lambda point: abs(point[2] - target))

    def calibrate(self, capcode, vtune):
        lines = expand(ROOT / "benches" / "function.sp")[1:]
        if lines[-1].strip() != ".end":
            raise RuntimeError("benches/function.sp must end with .end")
        self.ngspice("function", "\n".join([
            "edges: whole circuit calibrated at the search point",
            f".include {self.header}",
            f".include {self.netlist}",
            *lines[:-1],
            f".param vdd={self.vdd} band={self.band} capcode={capcode} vtune={vtune:.4f}",
            ".end", ""]))
        return post.function(self.folder)


def main():
    bench = Bench()
    capcode, vtune, frequency = bench.search()
    search_runs = bench.runs
    sensitivity = bench.current_sensitivity_mhz_per_ma(capcode, vtune, frequency)
    figures = bench.calibrate(capcode, vtune)
    print(f"search_capcode = {capcode}")
    print(f"search_vtune_v = {vtune:.4f}")
    print(f"search_f_ghz = {frequency:.5f}")
    print(f"search_runs = {search_runs}")
    print(f"current_sensitivity_mhz_per_ma = {sensitivity:.4g}")
    for name in ("amp_v", "purity_db", "done_ns", "f_ghz", "tailcode", "shortfall"):
        print(f"{name} = {figures[name]:.6g}")


if __name__ == "__main__":
    main()
