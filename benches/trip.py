"""trip: peak differential amplitude at which the calibration loop trips on the tank's own waveform."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from jewel_tank import measure  # noqa: E402
from jewel_tank.ngspice import run_deck  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# band, capcode and vtune of each region
CONDITIONS = {4.0: (0, 4, 0.6), 5.0: (1, 5, 0.9)}

CODE_STEP_NS = 8.0
STOP_NS = 20.0
WINDOWS_NS = ((4.0, 8.0), (16.0, 20.0))
HARMONICS = 6
TARGET_V = 0.62
SEARCH_V = (0.35, 0.95)
SEARCH_STEPS = 10

TANK_DECK = """\
trip tank: band {band}, capacitor code {capcode}, tuning {vtune} V, tail code 0 then 1
.include {header}
.include {netlist}
.param vdd={vdd} band={band} capcode={capcode} vtune={vtune} kick_ns=1
.option num_threads=1
.include {root}/spice/jewel_tank.spice
.include {root}/spice/transformer.spice
.include {root}/benches/lib/divider_load.spice
.include {root}/benches/lib/harness.spice
* osc_on high at the operating point, so the filtered dac gate lines start settled
vosc_on osc_on_drive 0 {{vdd}}
vt0 t0_drive 0 pwl(0 0 {step}n 0 {step_end}n {{vdd}})
vt1 t1_drive 0 0
vt2 t2_drive 0 0
vt3 t3_drive 0 0
* kick of about 0.3 V, so both codes settle within the run
ikick xdut.p1 xdut.n1 pulse(0 5m 0.5n 20p 20p 60p 1)
.control
save v(xdut.p1) v(xdut.n1) v(xdut.vbn)
tran 4p {stop}n 0 4p
set wr_singlescale
wrdata tank.txt v(xdut.p1) v(xdut.n1) v(xdut.vbn)
.endc
.end
"""

# the clock holds the comparator in reset until 30 ns, because the clamps take about
# 25 ns to settle the gate troughs from the operating point. The logic reads above at
# the next rising edge, 15.6 ns after the falling one.
TRIP_DECK = """\
trip search: detector and comparator on the tank waveform of tail code {code}
.include {header}
.include {netlist}
.param vdd={vdd} vtarget={vtarget}
.option num_threads=1 reltol=1e-4

vsupply vdd 0 {{vdd}}
vbias_source vbias_ref 0 1.2
rbias_source vbias_ref vbias 200
vtarget_source vtarget_ref 0 {{vtarget}}
rtarget_source vtarget_ref vtarget 200
vbn_source vbn 0 {vbn:.6f}

* the tank waveform as a harmonic series, because a pwl copy puts a breakpoint on every sample
vscale scale 0 1
btank_p inp 0 v={mean_p:.6f}+v(scale)*({wave_p})
btank_n inn 0 v={mean_n:.6f}+v(scale)*({wave_n})

vclock_source clock_ref 0 pwl(0 {{vdd}} 30n {{vdd}} 30.1n 0)
rclock_source clock_ref clock 50
xclock_buffer clock 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

xdetector vdd 0 inp inn vbias vtarget vbn det rep peak_detector
xcomparator vdd 0 clk det rep above strongarm
xload above 0 0 vdd vdd above_load sky130_fd_sc_hd__buf_2

.control
save v(above) v(det) v(rep)
let low = {low}
let high = {high}
let half = 0.5 * {vdd}
foreach step {steps}
  let scale = 0.5 * (low + high)
  alter vscale dc = $&scale
  tran 10p 45.6n 0 10p
  meas tran decision find v(above) at=45.6n
  meas tran det_v avg v(det) from=29n to=30n
  meas tran rep_v avg v(rep) from=29n to=30n
  echo "step $step scale $&scale above $&decision det $&det_v rep $&rep_v"
  if decision > half
    let high = scale
  else
    let low = scale
  end
  destroy all
end
echo "result $&low $&high"
.endc
.end
"""


class Bench:
    def __init__(self):
        self.folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.fghz = float(os.environ.get("SIGNOFF_FGHZ", "4.0"))
        if self.fghz not in CONDITIONS:
            raise RuntimeError(f"no condition for fghz = {self.fghz}")
        self.band, self.capcode, self.vtune = CONDITIONS[self.fghz]

    def ngspice(self, name, text):
        return run_deck(self.folder, name, text)

    def tank(self):
        self.ngspice("tank", TANK_DECK.format(
            header=self.header, netlist=self.netlist, root=ROOT, vdd=self.vdd,
            band=self.band, capcode=self.capcode, vtune=self.vtune,
            step=CODE_STEP_NS, step_end=CODE_STEP_NS + 0.1, stop=STOP_NS))
        data = np.loadtxt(self.folder / "tank.txt")
        if data[-1, 0] < STOP_NS * 1e-9 * 0.999:
            raise RuntimeError("tank run ended early, see tank.log")
        return data

    def search(self, data, code, vtarget):
        time, p1, n1, vbn = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
        start, stop = (w * 1e-9 for w in WINDOWS_NS[code])
        inside = (time >= start) & (time <= stop)

        # harmonic series over the whole cycles between the first and last rising crossings
        t, p, n = time[inside], p1[inside], n1[inside]
        swing = p - n
        crossings = np.flatnonzero((swing[:-1] < 0) & (swing[1:] >= 0)) + 1
        edges = [t[k - 1] - swing[k - 1] * (t[k] - t[k - 1]) / (swing[k] - swing[k - 1])
                 for k in (crossings[0], crossings[-1])]
        cycles = len(crossings) - 1
        omega = 2 * np.pi * cycles / (edges[1] - edges[0])
        chosen = (t >= edges[0]) & (t <= edges[1])
        t, p, n = t[chosen] - edges[0], p[chosen], n[chosen]
        columns = [np.ones_like(t)]
        for k in range(1, HARMONICS + 1):
            columns += [np.cos(k * omega * t), np.sin(k * omega * t)]
        basis = np.stack(columns, axis=1)

        fit_p, fit_n = (np.linalg.lstsq(basis, v, rcond=None)[0] for v in (p, n))

        def series(fit):
            terms = []
            for k in range(1, HARMONICS + 1):
                terms.append(f"{fit[2 * k - 1]:+.6f}*cos({k * omega:.6e}*time)")
                terms.append(f"{fit[2 * k]:+.6f}*sin({k * omega:.6e}*time)")
            return "\n+ ".join(terms)

        # amplitude of the series itself, which the scale multiplies
        phase = np.linspace(0, 2 * np.pi, 4001)
        dense = np.stack([np.ones_like(phase)] + [f(k * phase) for k in range(1, HARMONICS + 1)
                                                  for f in (np.cos, np.sin)], axis=1)
        swing = dense @ (fit_p - fit_n)
        amplitude = 0.5 * float(np.max(swing) - np.min(swing))

        # bisection of the scale in one run, so every step sees the same mismatch sample
        low, high = (v / amplitude for v in SEARCH_V)
        log = self.ngspice(f"search_{code}", TRIP_DECK.format(
            header=self.header, netlist=self.netlist, vdd=self.vdd, vtarget=vtarget, code=code,
            vbn=float(np.mean(vbn[inside])), wave_p=series(fit_p), wave_n=series(fit_n),
            mean_p=fit_p[0], mean_n=fit_n[0],
            low=low, high=high, steps=" ".join(str(k) for k in range(SEARCH_STEPS))))
        steps = [line.split() for line in log.splitlines() if line.startswith("step ")]
        result = [line.split() for line in log.splitlines() if line.startswith("result ")]
        if len(steps) != SEARCH_STEPS or not result:
            raise RuntimeError(f"search_{code} stopped early, see search_{code}.log")
        decisions = [float(step[5]) > 0.5 * self.vdd for step in steps]
        if all(decisions) or not any(decisions):
            raise RuntimeError(f"the comparator did not flip between {SEARCH_V[0]} and "
                               f"{SEARCH_V[1]} V, see search_{code}.log")
        trip = 0.5 * (float(result[0][1]) + float(result[0][2])) * amplitude
        common_mode = float(steps[-1][9])
        return trip, common_mode


def main():
    bench = Bench()
    data = bench.tank()
    vtarget = os.environ.get("SIGNOFF_VTARGET") or next(
        line.split("=")[1].split()[0]
        for line in (ROOT / "benches" / "lib" / "harness.spice").read_text().splitlines()
        if line.startswith(".param vtarget="))
    amplitudes = [measure.peak_differential_v(data[:, 0], data[:, 1] - data[:, 2],
                                              w[0] * 1e-9, w[1] * 1e-9) for w in WINDOWS_NS]

    # the waveform nearer the target amplitude keeps the scale, and the ripple's share, close to one
    code = int(np.argmin([abs(a - TARGET_V) for a in amplitudes]))
    trip, common_mode = bench.search(data, code, vtarget)
    ratio = amplitudes[1] / amplitudes[0]
    print(f"amp_code0_v = {amplitudes[0]:.4f}")
    print(f"amp_code1_v = {amplitudes[1]:.4f}")
    print(f"code_step = {ratio:.4f}")
    print(f"search_code = {code}")
    print(f"trip_cm_v = {common_mode:.4f}")
    print(f"trip_v = {trip:.4f}")
    print(f"trip_top_v = {trip * ratio:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, measure.WaveformError, OSError, ValueError, IndexError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
