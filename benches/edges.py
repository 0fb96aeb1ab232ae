"""edges: calibrated figures at the ends of the range, 4.0 and 5.0 GHz.

A frequency search on the analog top with its detector, buffer and divider
load, at tail code 8, picks the capacitor code and tuning voltage; the
whole circuit then calibrates there from power-up with the logic in d_cosim.
"""

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from jewel_tank import measure, post  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TUNE_RANGE = (0.3, 1.5)
TUNE_START = 0.6
TOLERANCE = 0.002
SEARCH_STEPS = 3

SEARCH_DECK = """\
edges search: band {band}, capacitor code {capcode}, tuning {vtune:.4f} V
.include {header}
.include {netlist}
.param vdd={vdd} band={band} capcode={capcode} vtune={vtune:.4f} kick_ns=1
.option num_threads=1
.include {root}/spice/jewel_tank.spice
.include {root}/spice/transformer.spice
.include {root}/benches/lib/divider_load.spice
.include {root}/benches/lib/harness.spice
.include {root}/benches/lib/static_drive.spice
.control
save v(xdut.p1) v(xdut.n1)
tran 3p 12n 0 3p
set wr_singlescale
wrdata {name}.txt v(xdut.p1)-v(xdut.n1)
.endc
.end
"""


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
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        result = subprocess.run(["ngspice", "-b", "-o", f"{name}.log", deck.name],
                                cwd=self.folder, stdin=subprocess.DEVNULL,
                                stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            raise RuntimeError(f"ngspice failed on {deck}, see {name}.log")

    def frequency_ghz(self, capcode, vtune):
        self.runs += 1
        name = f"search_{self.runs}"
        self.ngspice(name, SEARCH_DECK.format(
            band=self.band, capcode=capcode, vtune=vtune, vdd=self.vdd, name=name,
            header=self.header, netlist=self.netlist, root=ROOT))
        data = measure.read_wrdata(self.folder / f"{name}.txt", ("v1",), single_scale=True)
        time = data["time"]
        return measure.frequency_hz(time, data["v1"], time[-1] - 4e-9, time[-1]) / 1e9

    def search(self):
        """Capacitor code by bisection at a fixed tuning voltage, then the voltage by secant steps."""
        target = self.target_ghz
        low, high = 0, 15
        found = {}
        while low < high:
            code = (low + high) // 2
            found[code] = self.frequency_ghz(code, TUNE_START)
            if found[code] > target:
                low = code + 1
            else:
                high = code
        code = low
        if code not in found:
            found[code] = self.frequency_ghz(code, TUNE_START)

        points = [(TUNE_START, found[code])]
        other = TUNE_RANGE[1] if found[code] < target else TUNE_RANGE[0]
        points.append((other, self.frequency_ghz(code, other)))
        for _ in range(SEARCH_STEPS):
            (v0, f0), (v1, f1) = points[-2], points[-1]
            if abs(f1 - target) <= TOLERANCE * target or f1 == f0:
                break
            vtune = min(max(v1 + (target - f1) * (v1 - v0) / (f1 - f0), TUNE_RANGE[0]), TUNE_RANGE[1])
            if vtune == v1:
                break
            points.append((vtune, self.frequency_ghz(code, vtune)))
        vtune, frequency = min(points, key=lambda point: abs(point[1] - target))
        return code, vtune, frequency

    def calibrate(self, capcode, vtune):
        body = (ROOT / "benches" / "function.sp").read_text().replace("$ROOT", str(ROOT))
        lines = body.splitlines()[1:]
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
    figures = bench.calibrate(capcode, vtune)
    print(f"search_capcode = {capcode}")
    print(f"search_vtune_v = {vtune:.4f}")
    print(f"search_f_ghz = {frequency:.5f}")
    print(f"search_runs = {bench.runs}")
    for name in ("amp_v", "purity_db", "done_ns", "f_ghz", "tailcode", "shortfall"):
        print(f"{name} = {figures[name]:.6g}")


if __name__ == "__main__":
    main()
